# Calibration controls moved the DAC during amplification

With mismatch, the stored stage-1 step came out 1 to 2.3 LSB above the step that the conversions take (design
review V18). The cause was a race between the sequencer's outputs and the clock generator's phases, which the
mismatch made visible.

## What the whole converter showed

We ran `cal_ramp` of commit 9d02a26 with the stage-1 and stage-2 residues, every comparator output and the weight
port saved, and with twelve more ramp points beside the stage-1 thresholds (`signoff sim cal_ramp --corner
tt,ff_hot --samples 2`, 2026-12-22 from 06:23, a copy of the project with these saves added). The codes of the first
twelve points equal those of the review's runs.

- At tt sample 1 the stage-1 residues of the forced conversions differ by 0.9956 to 0.9973 V between conversions A
  and B of every step, so stage 1 itself forced the right charge. The back end read 78 and -51 for most steps
  (step 129), but for conversion B of step 6 it read -61 in the first pass and -56 in the second, for the same
  stage-1 residue of -0.406 V: stage 2's residue was -0.956 V and -0.772 V where its input and decision give
  -0.62 V. The port read W0 = -1560 quarter LSB, a stored step of 130 LSB.
- At tt sample 2 the first conversion of each pass read 65 where the others read 73. Stage 2 decided 4 ones for a
  residue of +0.548 V, 173 mV above its +3/8 threshold and beyond the redundancy. Both conversions follow a change
  of three or six units under a running amplification (below). Stored step 129.
- Without mismatch the same conversions go wrong (stage-2 residue -1.354 V for conversion B of step 6), but the
  back end was already near its end there and read -62 against -63, so the stored step stayed 128.

## Cause

The sequencer's CAL_EN, CAL_THERM and CAL_VCM change on the rising CLK edge. Saved at the end of step 6 in tt sample
1, each unit's level select followed CAL_THERM 0.73 to 0.77 ns after the edge, while P2E fell at 1.22 ns, P2 and
P2D at 1.80 ns, STR2 rose at 2.07 ns and P1 at 3.3 ns. The reference switches follow the level whenever P2D is
high, so the DAC took the next conversion's level while stage 1 was still amplifying, stage 2 was still sampling
and its comparators were about to decide. The stage-1 output had moved by 20 mV when P2E fell and by about 0.2 V
when STR2 rose.

An ordinary change from A to B moves one unit, a step of about 1 V at the residue, and the end of a pass moves six,
which also drives ota1 into its rails and upsets its common mode in the next conversion. Without mismatch the
forced residues sit at +-0.5 V, 125 mV from the stage-2 thresholds, and the redundancy hides most of it. With
mismatch, ota1's offset moves them (+0.59 and -0.41 V in tt sample 1) to within tens of mV of the thresholds at
+-3/8 and +-5/8 Vref, so the kick sends stage 2 past its redundancy. The kick always points towards the next
forced level, which is why the stored step came out too large in five samples of six and never much too small.

## Fix

Stage 1 latches CAL_EN and CAL_THERM (`mdac1_latch` in `spice/mdac1.spice`, seven latches of eight devices). The
latches are open while P1 is high and hold through amplification, as the comparators' SR latches hold D1, so the
DAC changes level only when P1 rises, exactly as in an ordinary conversion. CAL_VCM needs no latch, because it acts
only through gates that P1 enables.

## Check

`cal_hold` drives mdac1 through the clock generator with the calibration controls switched exactly on the CLK
edge, the earliest that the logic can move them, across the changes from an ordinary conversion into calibration,
from level 6 to level 0, from level 0 to level 1 and back out. It prints the largest movement of a unit's
differential bottom plate between 5 ns before the edge and the fall of P2. At commit 9d02a26 (node names adapted)
it gave 2,000 mV, the whole step, and with the latches 0.0039 mV without mismatch and 0.0059 to 0.0133 mV over
samples 1 to 3 (tt, `signoff sim cal_hold`, 2026-12-22 at 06:53 and 06:56). Row cal_hold holds it to 1 mV at every
corner and sample. `make mismatch` repeats the whole-converter runs (`doc/mismatch.rst`).
