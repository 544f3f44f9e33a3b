# Bias current low at ss_cold

The bias start-up bench solves the working state at each corner before it ramps the supply. At ss_cold the cell
gives ota1 13.7 uA instead of 20 uA, 31% low, which is outside the 0.7 to 1.3 bound that the bench sets on the
working state. A beta multiplier's current goes as 1/(mu R^2), and at -20 C the carrier mobility is high. The
amplifier benches feed an ideal 20 uA, so their margins at ss_cold do not yet include this.

Fix: open. A bias with less temperature dependence, or amplifier benches fed by the bias cell, comes next.
