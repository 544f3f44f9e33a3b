# adc_bridge gave X between its thresholds

An adc_bridge with in_low below in_high gives X for a voltage between them, and an X edge on CLK counts as a clock
edge in the logic.

Fix: one threshold, 0.9 V, for both levels of every input bridge.
