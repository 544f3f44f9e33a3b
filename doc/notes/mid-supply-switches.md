# Mid-supply switches open at ss_cold

At ss_cold the converter's ramp had a gain of 370 LSB/V instead of 512 and a fit error of 14 to 22 LSB, while
ss_hot was within 1.4 LSB. A private residue-chain run (stages 1 to 3 with the clock generator, bias and ladder, a
held input at seven levels) showed that in the sampling phase the stage-1 output short left 0.11 to 0.25 V of the
previous residue, and the residues were 150 to 190 mV from their ideal values.

Cause: every switch that passes a level near 0.9 V was a standard transmission gate. At 1.71 V and -20 C both of
its channels sit at threshold, and a 1/2 gate measured 172 kOhm at 0.9 V (15.7 kOhm at ss_hot). The output shorts,
the amplifiers' first-stage reset, their switched-capacitor common-mode feedback, the stage-2 to stage-4 input
switches, the flash's threshold multiplexers and the calibration switches to VCM were all affected.

Fix: a low-threshold transmission gate (`tgate_lvt`, 9 kOhm at 0.9 V at ss_cold) for all of these, and
low-threshold NMOS for the calibration switches to VCM. The same chain run then gave residues within 8 mV of
ideal at all seven levels.
