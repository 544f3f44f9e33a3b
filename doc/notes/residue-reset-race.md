# Residue reset racing the next stage's comparators

With the stronger output shorts of the low-threshold switches, the residue-chain run at ss_cold showed a stage-2
decision 170 mV on the wrong side of its threshold, beyond the 125 mV that the redundancy absorbs, and the next
residue left the range.

Cause: a stage's comparators strobe at the end of its sampling phase, which is also the start of the previous
stage's sampling phase, when its output short and its amplifier's first-stage reset close. The comparators' input
filters (0.5 ns) then saw a residue that was already collapsing.

Fix: the output short and the amplifier reset of every stage run on the delayed sampling phase (P1D or P2D, which
rises 2 ns after the phase and falls with it), so the residue holds until the comparators have decided.
