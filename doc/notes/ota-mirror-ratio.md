# OTA mirror ratios and common-mode level

Wide single PMOS devices carried about 12% less current per micrometre than the 5 um diode that set them, and
with only part of the sinks and loads under common-mode control the first-stage level sat about 40 mV off, which
starved the output stage and left the output common mode at 1.30 V.

Fix: every mirror is built from units of the reference's width, the whole sink and the whole load are under
common-mode control, and the output-stage replica is made 6% wide to cancel the drain-voltage difference between
replica and output devices. The static common-mode error is now -3.7 to +1.0 mV over the corners.
