# Ladder switches shrank the reference span

The first power-down switches (PMOS 160 um, NMOS 40 um) were about 30 Ohm each against a 4 kOhm string, a 6.6 mV
error at the outer taps.

Fix: PMOS 480 um in its own well on VREFP and NMOS 120 um, about 10 Ohm each. Together with the 5 Ohm pin
resistance the span still shrinks by 0.7%, which moves every threshold by the same ratio and is absorbed by the
redundancy. A first power-down reading of 7.8 uA was the 100 nF pin capacitors recharging; the current is now read
at the pins.
