# Twice the Newton iterations at ss_hot

The calibration deck took 86 minutes at ss_hot in CI against 43 to 45 at the other corners. Over its first 600 ns
it needed 9.0 Newton iterations per time point at ss_hot and 4.5 at tt, with the same number of time points. The
excess sat in the first 8 ns after each falling CLK edge.

Stage 1 and 2 with the clock generator, bias cell and ladder (the settling deck) showed no excess, nor did the
analog core with its calibration lines and decision outputs tied off. Within the whole converter, tying the 16
calibration lines (CAL_EN, CAL_THERM, CAL_VCM, CAL_SHIFT) to ideal 0 V sources brought ss_hot down to 4.5 per
point; disconnecting the decision inputs of the logic did not. The lines sit at 0 V and the gates they drive in the
stage-1 units kick them by up to 20 mV at every clock edge, at tt as much as at ss_hot. Neither 30 fF of wire load
on each line nor output drivers four times as wide changed the count.

Cause: the convergence test. Near 0 V a node's tolerance is the absolute one, 1 uV, and a device current's is
1 pA. At ss_hot the kicked lines did not settle within them in the usual number of passes. With `vntol=1e-5` the
count fell to 5.2 per point, and with `abstol=1e-10` as well to 4.8, the tt figure.

Fix: both whole-converter decks use `abstol=1e-10 vntol=1e-5`. A 10 uV node error is a thousandth of a stage-1
LSB, and 100 pA for 100 ns moves a 50 fF unit by 0.2 uV. The decks of this search were 600 to 1,500 ns cuts of
the calibration deck at ss_hot and tt.
