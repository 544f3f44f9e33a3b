# Settling bench measured the start-up, not the amplifier

The first settling deck stretched the third and fourth amplification phases. At ss_hot the positive residue was
still 68 mV from its final value 45 ns into the phase, while the negative one, a cycle later, was within 0.3 mV:
the first stretched phase came only 50 ns after PDH fell, while both CMFB loops were still pulling the common mode
back.

Fix: eight ordinary cycles before the two stretched phases, which are now 200 ns long. At ss_hot the error is
0.030 mV; the recovery after power-down is judged by the wake bench.
