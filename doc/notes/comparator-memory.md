# Comparator repeated its previous decision

The first comparator drove a NAND SR latch straight from the StrongARM outputs. The latch loaded the two outputs
differently in each of its states, so the next regeneration leaned towards the last decision, a hysteresis of
about 5 mV.

Fix: two equal inverters buffer the StrongARM outputs, and a NOR latch follows them, so the load on each output
no longer depends on the stored state.
