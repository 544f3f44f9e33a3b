# Whole-converter transient limited to 0.1 ns steps

The first whole-converter deck ran `tran 0.1n`, which caps the time step at 0.1 ns: 3.5 cycles took 3,700 time
points and about 3.7 minutes a cycle. A stage-1 deck with the same step needed the same number of points, so the
cap and not the circuit set the step.

Fix: `tran 1n`, so the step follows the truncation error (about 500 accepted points a cycle), and a Newton
tolerance of 1e-3 in the whole-converter benches, which keeps node errors near 1 mV, 0.13 LSB at the stage-1
output. The block benches keep 1e-4.

The wake deck kept `tran 0.1n` after this fix, and its four runs in the CI run of 2026-12-20 were stopped by the
90-minute bench limit. It now runs `tran 1n` like the calibration bench.
