# Common-mode loop break and the summing nodes

The first cut of `cm_loop` broke ota1's first-stage common-mode loop at the sink gates inside the differential loop
bench's circuit. At tt the loop gain read 47 dB at 10 Hz with its phase near -180 degrees up to 100 kHz, as if the
loop were positive, although every transient bench shows the loop working.

Cause: with the summing nodes free at AC, the output common mode reaches the input pair's gates through the
feedback capacitors (a fifth of it), and the pair's tail turns it into a first-stage current in the direction that
raises the first stage's level further. Below about 1 MHz that path is part of what the broken loop sees. The
switched circuit resets the summing nodes to VCMI in every sampling phase, so within a 45 ns amplification phase
the path has no time to act.

Fix: `cm_loop` holds the summing nodes at AC with 1 F to ground (the DC servo still sets their level). The loop
then reads 55 dB and 0 degrees at 10 Hz; above 1 MHz both readings agree, and the crossover (97 MHz) and phase
margin (95 degrees) are the same to within a degree (tt, `signoff sim signoff/birpipe.toml cm_loop --corner tt`,
2026-12-21 16:35). The output loop gave 86 degrees either way.

A servo node that becomes a port of the broken copy also takes the outer net's name, so the bench renames the
servos' hierarchical references; without that the DC servo drove a floating node and the operating point put the
first stage at 60 mV.
