# Over-range code short of 1023 at the slow corners

`cal_ramp` converts one held input beyond full scale (+1.063 V) after the calibration. At ss_cold and ss_hot it
gave 1022, not 1023. With the back end at its top (D2 to D4 at +3, F = 3) and D1 = +3 the correction gives
floor(3 S) + 640, with S the calibrated step in LSB, so the top code depends on the corner's stage-1 gain and
reaches 1023 only while S is at least 127.67 LSB. The bottom end has the same fault. The known offset S4 of the
review (an ideal converter gave floor(v) + 513) moved both ends.

Fix: the constant is now F - 2, so an ideal converter gives floor(v) + 512 and its codes run from 0 to 1023 over
full scale. On its own this needs S of 128 LSB or more at both ends, so the correction also has an end clamp. D1
at +3 with the back end at its top gives 1023, and D1 at -3 with the back end at its bottom gives 0, whatever the
weights.

The clamp acts on a single bin, the last one of the back end, where the stage-1 residue lies within one LSB of the
back end's range. With S below about 127 LSB that bin lies wholly beyond full scale, so no code inside the range
changes. With S between 127 and 128 LSB it begins inside the last input LSB, which reads 1023 instead of 1020 to
1022, as it would on an ideal converter. With S of 128 or more the formula already reaches the ends. The Icarus
bench calibrates at six gains (S from 122.25 to 131.75 LSB) and checks the ends, the line up to one LSB inside
full scale, and that the clamp never acts further inside.

`cal_ramp` now also converts -1.063 V and prints `underrange_code`, which the row underrange_code holds at 0, as
overrange_code holds the other end at 1023. At ss_hot (`signoff sim signoff/birpipe.toml
cal_ramp --corner ss_hot`, 2026-12-21 at 16:21) the two points gave 1023 and 0, and the ramp codes fit their line
within 0.78 LSB (511.3 LSB/V), as in the CI run of 13:25.
