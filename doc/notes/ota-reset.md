# Output short lost to a saturated amplifier

In the sampling phase the MDAC ties both summing nodes to VCMI and shorts the amplifier outputs together, which
leaves the feedback capacitors with no differential charge. The amplifier has no feedback in that phase, so its
offset alone drove the output stage to its limits, and the output stage overpowered the 1 kOhm short: the outputs
stayed 0.23 to 0.28 V apart at the end of the sampling phase and the output common mode fell to 0.4 to 0.5 V. The
differential part adds straight to the next residue, and the common-mode step kicked VCMI by up to 0.2 V through
the next stage's top plates.

Fix: both amplifiers short their first-stage outputs in the sampling phase (PS), which balances the output stage.
The output short then carries only mismatch current; the outputs end the sampling phase equal and within a few
millivolts of VCM.
