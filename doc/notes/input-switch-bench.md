# Input-switch bench could not resolve the switch

The first input-switch deck measured the time constant of a unit's bottom plate after a 10 mV input step. With
about 800 Ohm and 55 fF per unit the time constant is 44 ps, shorter than the step's own 20 ps edge and the
solver's resolution, and each of its ten runs took over three minutes with a 10 ps step.

Fix: the input ramps from 0.4 V to 1.4 V in 10 ns during one sampling phase, and the resistance is each unit
switch's drain-source voltage over its own current, divided by the eight units in parallel.
