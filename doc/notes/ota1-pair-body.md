# Input pair well tied to VDD

The first LVS run of the ota1 layout (2026-12-21 at about 17:26) found the two input devices' bodies on VDD, with TAIL left
short of two body terminals. The schematic ties the pair's bodies to its sources (TAIL), which keeps the threshold
from rising with the input common mode, but the guard-ring helper tied every n-tap ring to VDD.

Fix: `mos_row` takes the ring's net, and the input pair's ring, in a well of its own, is tied to TAIL. The planted
layout fault (`tests/faults/input_pair_body.patch`) undoes exactly this, and LVS catches it.
