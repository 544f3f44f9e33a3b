# Releasing PDH disturbed the stored CMFB charge

At the fall of PDH the sense switches and the reference ties overlapped, and the held capacitors lost charge: the
output common mode started 116 mV off. Tying the outputs to VCM during PDH instead pushed mirror mismatch current
into the weak replica node.

Fix: series sense switches that close only after the ties open, through a four-inverter delay. While PDH is high
the outputs sit near the rails and recover within about 25 ns of its release. A second cause of slow recovery was
540 to 720 fF of gate capacitance on the CMFB control nodes against 25 to 50 fF CMFB capacitors; shorter sinks,
a 160 uA output stage and 50 fF CMFB capacitors fixed it.
