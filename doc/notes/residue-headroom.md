# Stage-1 residue headroom at the ends

With mismatch, inputs beyond full scale did not always read 0 and 1023, and some end codes never appeared
(design review V17). The stage had no headroom at its ends.

## Cause

A 2.5-bit stage whose DAC step is exactly a quarter of its interstage gain leaves a residue of exactly Vref at a
full-scale input, and the back end's range is +-Vref. In the codes, CODE = floor(W[D1] + B - 2) + 512 with
W_k = (k - 3) S reaches 1023 at the back end's top only while S is 128 LSB or more, and 0 at its bottom under
the same condition, so a design centred on S = 128 has no margin at either end:

- a step one LSB short loses codes at both ends (the top code is then 1020 before the end clamp jumps to 1023);
- a step too large, or a stage-1 offset, drives the back end into saturation while the code is still short of its
  end, and an amplifier that clips a little short of the back end's exact end pattern leaves the end clamp idle,
  so an input beyond full scale reads a few codes from the end (the model read 4 to 8 at -1.063 V).

## Fix

The end units 1 and 8 sample the input but never change level, so their size sets the gain and not the step. They
are now 0.883 of a unit (44.2 fF, 4.55 um square) and the feedback units 48.5 fF (4.775 um square), which keeps the
interstage gain at 4.00 while the DAC step becomes 1.031 of a quarter of the gain:

| Quantity | Before | After |
|---|---|---|
| Sampling capacitance a side | 400 fF | 388 fF |
| Feedback capacitance a side | 100 fF | 97 fF |
| Interstage gain | 4.00 | 4.00 |
| DAC step at the residue | 1.000 Vref | 1.031 Vref |
| Stored step S | 128 LSB | about 132 LSB |
| Residue at full scale | 1.00 Vref | 0.91 Vref |
| Back-end value at code 1023 and 0 | 129 and -126, the ends | 117 and -114 |

The codes still follow 512 LSB per volt, so the full scale stays 2 Vpp. Code 1023 needs B = 513 - 3 S and code 0
needs B = 3 S - 510, about 12 LSB inside the back end's range at each end. A stage-1 offset does not use up that
margin, because it moves only the input at which an end code is reached and the back end measures the residue
with the offset. Beyond that input the formula clamps, and the back end, which saturates further out, can only
push the code further past its end. The residues at the stage-1 thresholds widen from +-0.5 Vref to +-0.59 Vref,
well inside the redundancy. The feedback factor and the sampled kT/C change by under 3%.

The calibration is unchanged: it measures units 2 to 7, and the end units never enter a step.

## Check

`mdac1_caps` at tt gives end units of 44.1 to 44.2 fF, feedback units of 48.4 to 48.6 fF and a gain of 4.000 to
4.007 over samples 1 to 3 (`signoff sim`, 2026-12-22 at 06:35).
