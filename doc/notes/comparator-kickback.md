# Kickback decided small overdrives

When the tail switch turns on, each input gate draws about 6 fC of channel charge, more on the higher gate. The
threshold pair sits on a ladder tap of about 1 kOhm while the signal pair sees 200 Ohm, so the kick shifted the
outer thresholds (plus and minus 5/8 of Vref) by about 30 mV and 5 mV decisions came out wrong at both signs.
A weak tail with integration capacitors, a delayed precharge release and clocked dummy devices did not fix it at
every corner.

Fix: each input gate is reached through 10 kOhm of poly with 50 fF of MIM to VSS. The kick charge now comes from
equal local capacitors and cancels between the signal and threshold gates whatever the source impedance, and the
taps see it spread over about 0.5 ns. The filter delays the input by about 0.5 ns, which at a full-scale 3.3 MHz
input is up to 10 mV of threshold error, well inside the 125 mV redundancy.

The resistors are now 20 kOhm, chosen with the larger input pairs of the offset fix (comparator-offset.md). The
delay is then about 1.2 ns, and the threshold error at a full-scale 3.3 MHz input up to about 25 mV.
