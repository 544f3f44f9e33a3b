# Narrow fingers moved the crossover

The first extracted ota1 crossed over at 42.9 MHz at tt and 32.8 MHz at ss_hot in `ota1_loop`, against 54.3 and
44.2 MHz on the schematic (`signoff run signoff/ota1.toml`, 2026-12-21 at about 17:30). Removing every extracted
capacitor from the netlist gave back only part of it (50.3 MHz at tt).

Cause: the rest came from the model bins. The first layout drew the 16 um input devices as 2 um fingers and the
8 um PMOS units as 4 um fingers, and the kit's models take different parameters below 3, 5 and 7 um of finger
width, so the drawn pair had less transconductance than the schematic's. The wiring (XA, XB and OUTP at about
130 fF each, with every spine at the right-hand edge) took the crossover from 50 to 43 MHz.

Fix: fingers are as wide as the schematic's units (the input pair in 8 um fingers, the PMOS sources, cascodes and
loads in 8 um fingers), and each spine takes the free slot nearest the middle of its net. The crossover is now
50.3 MHz at tt and 37.6 MHz at ss_hot with phase margins of 73.6 to 77.7 degrees. The ss_hot crossover is still
below the plan's budget of 40 MHz. Settling was run at tt only, where it is met with a wide margin (see
`doc/ota1_layout.rst`).
