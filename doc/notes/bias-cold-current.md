# Bias current low at ss_cold

The bias start-up bench solves the working state at each corner before it ramps the supply. With the first cell, a
beta multiplier on res_high_po, ss_cold gave ota1 13.7 uA instead of 20 uA, 31% low and outside the 0.7 to 1.3 bound
that the bench sets on the working state. A beta multiplier's current goes as 1/(mu R^2): cold carriers are fast,
and the slow corner pairs with high resistors, so both push the same way. Every amplifier of the converter was
starved by the same fraction at ss_cold.

Fix: the cell is now threshold-referenced. The current is the Vgs of a low-threshold NMOS over a res_high_po
resistor, closed through a source follower and an lvt PMOS mirror. A high threshold comes with high resistors at
the slow corner and a low one with low resistors at the fast corner, so most of the process spread cancels. In
`signoff sim bias_startup`, IB1 is 20.6 uA at tt, 19.4 at ss_cold, 17.8 at ss_hot and 21.9 at ff_hot. VCMI is now a
resistor ratio of VDD (0.55 V at tt, 0.52 to 0.58 V over the corners), since a current times a poly resistor moved
about 12% over the corners.

Two further faults met on the way were fixed in the same cell. With node A floating in power-down, the follower
conducted from VBP through the resistor and the cell drew 3.6 uA at ff_hot, so A is now pulled to VSS. The start-up
pull overshot the release to three times the working current, so its device is now four times longer.
