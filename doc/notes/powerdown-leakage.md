# Power-down current at ff_hot

The first whole-converter wake run at ff_hot gave 21.6 uA into VDD over the last 0.5 us of power-down, against a
limit of 10 uA. The reference and VCM pins carried almost nothing, and the current was flat between CLK edges, so
it is static and not the running clock.

A private run of the core at ff_hot with each block's supply through its own source, and a second one that split
the clock generator, stage 1 and stage 2 down to their instances, put the current here:

| Block | Current in power-down |
|---|---|
| clock generator | 12.3 uA, of which 10.1 uA in the six phase drivers |
| stage 1 | 2.7 uA (MDAC logic 1.7, amplifier 0.2, comparators 0.14 each) |
| stages 2 to 4 | 1.4 to 1.6 uA each (MDAC 0.6, amplifier 0.2, comparators 0.14 each) |
| flash, ladder, bias | 0.4, 0.12 and 0.04 uA |

Cause: subthreshold leakage of minimum-length devices at the fast corner and 85 C. Every CMOS stage leaks through
its off device, and the phase drivers are the widest. In each comparator the tail switch leaks under the
precharged input pair.

Fix: open. High-threshold PMOS and longer NMOS in the phase drivers and comparator tails, or cutting the drivers'
supply in power-down, come next. The row stays on the pending list until then.
