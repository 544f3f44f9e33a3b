# Bias current at slow devices with low resistors

`make crossings` of 2026-12-21 at 18:47 ran `bias_startup` at five corners between the sign-off corners. At
ss_cold_low (ss devices, 1.71 V, -20 C, resistors and capacitors low) the bias cell's working state was 26.5 uA,
above the 26 uA (1.3 times the 20 uA design current) that the post accepts, so the post printed no settling time
and the row was not measured there. The other four crossings gave 15.8 to 21.4 uA.

Cause: the cell's current is the threshold-referenced Vgs of XMN1 over the high-resistance poly XR. The sign-off
corners pair slow devices with high resistors, where the two shifts cancel; this crossing pairs the highest Vgs
with the lowest resistance, so they add.

Not mended. A 33% higher bias raises every amplifier's current and power, and the blocks' other benches at the
same crossing (loop margins, cmfb, input switch, comparator) were met. The case stays on the pending list under
corner_crossings until the cell's spread is brought within the post's bounds.
