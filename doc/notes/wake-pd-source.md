# Wake runs slow while awake

The wake runs at ss_cold and ff_hot did not finish within the 110-minute bench limit, and even at tt the wake deck
needed 6.7 Newton iterations per time point while awake against 4.5 in the calibration deck, with the same number of
time points.

Cause: PD reached the converter through 1 kOhm. The pin feeds 39 gates in the bias cell, the ladder and the four
OTAs and the clock generator's synchronizer, and the charge they kick back moved PD by -4.2 and +2.6 mV at every
rising CLK edge. Each time point then needed more Newton passes. Taking the resistor out of the wake deck gave 4.6
iterations per point at tt and 4.5 at ff_hot (from 6.7 and 7.6 over the first 1.5 us); adding it to the
calibration deck raised that deck from 4.5 to 6.1. A 50 Ohm source or an inverter pair at the pin still gave 5.1
to 12 per point between 300 and 700 ns, and `vntol=1e-5` gave 5.3 at tt and 6.0 at ff_hot over the first 700 ns,
so we did not use them for PD.

Fix: the wake deck drives PD straight from its source, as both benches already drive CAL_REQ and the weight port.
RST_N now rises before the first CLK edge and the sleep starts after exactly eight valid codes, so the deck runs
76.5 cycles instead of 81. Over the 2 us of power-down the bias nodes, CMFB capacitors, ladder taps and OTA outputs
come within 0.1 mV of their final power-down levels within 1.6 us (a 2.5 us run at tt), so the wake starts from
the state that a long sleep leaves. The exception is the folded-cascode nodes of the stage 2 and 4 amplifiers,
where every device is off and leakage still moves them by up to 4 mV/us. The amplifier currents set them again as
the bias returns; a longer sleep has not been simulated.
