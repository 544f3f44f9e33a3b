# Settle counter wrapped above 16

The settle counter of the logic was four bits wide whatever SETTLE was. SETTLE = 17 compared the counter with
4'(16), which is 0, so the block woke after a few edges and gave valid codes long before the settle count. No
warning was given, since the truncation was explicit.

Fix: the counter width is $clog2(SETTLE), at least one bit, and it stops at SETTLE - 1. A SETTLE below 1 stops
elaboration with an error. tests/test_rtl.py runs the whole Icarus bench with SETTLE 17 and 20, whose wake and
start timings are written in terms of SETTLE, and checks that SETTLE 0 does not elaborate.
