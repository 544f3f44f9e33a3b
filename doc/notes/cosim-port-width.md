# d_cosim stalled on a wide port

The digital block was first wrapped with one 48-bit input vector and one 41-bit output vector. Icarus through
ngspice's ivlng never advanced: any port wider than 32 bits stalls it (a 33-bit identity test timed out, 32 bits
ran).

Fix: the wrapper has two input vectors (control, 21 bits; decisions, 27 bits) and two output vectors (results,
25 bits; drive, 16 bits). ivlng keeps declaration order, so the bridge lists follow the port order.
