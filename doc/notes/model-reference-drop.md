# The model took the references as ideal

After the stage-1 headroom change, `cal_ramp` at tt gave model_agreement 1.08 LSB rms against its 1.0 limit
(`signoff sim cal_ramp --corner tt`, 2026-12-22 about 07:53). The transistor codes ran about 0.3% steeper than
the model's (514.0 against 512.1 LSB per volt), and had done so before the change (513.3, M3 in the design review).

## Cause

The ladder draws about 249 uA from VREFP to VREFN, through the host's 5 Ohm at each pin, so the reference
difference at the pins is 0.9975 V and not 1.000 V. Every stage's DAC and the back end's LSB take that
difference, so the codes gain 0.25%. The model used a constant 1.0 V.

## Fix

`comparator_offset`, which already simulates the ladder behind the host's source resistance, prints
`reference_v`, and the model takes it as `vref_v` (0.997513 V at tt, `signoff sim model --corner tt --samples 0`,
2026-12-22 at 10:28). With the parameters of that run and no noise, the model's 12 ramp codes equal the
transistor codes of the tt run above (0.00 LSB rms); with 1.0 V they differ by 1.08 LSB rms. The clean-clone CI
run of 2026-12-22 at 11:39 printed model_agreement 0.0 LSB at tt.
