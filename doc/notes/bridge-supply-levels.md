# Output bridges fixed at 1.8 V

The dac_bridge outputs of spice/digital.spice were set to 0 and 1.8 V at every corner. At ff_hot (1.89 V) the
first of the two output inverters of each calibration line then had its input 90 mV below VDD, so its PMOS was not
fully off, and at 1.71 V the bridges drove above the supply. The input bridges had a fixed 0.9 V threshold too.

Fix: a dac_bridge has no supply pin, but ngspice evaluates a parameter expression in its model line, so the levels
are now out_high={vdd} and out_undef={vdd/2}, and the input threshold is {vdd/2}. Every sign-off header defines
vdd. The deck tests/cases/bridge_levels/bridge.sp runs the logic with its output inverters through a power-on
calibration, and one inv cell alone with its input at 1.8 V and at VDD (`signoff sim
tests/cases/bridge_levels/check.toml bridge_levels --corner ff_hot`). At ff_hot it gave, on 2026-12-21 at 16:32
for a copy of the old bridges and at 17:14 for the new ones:

| Quantity | out_high=1.8 | out_high={vdd} |
|---|---|---|
| bridge output high, b_cal_en | 1.80 V | 1.89 V |
| one inv cell, input high, VDD current | 94.5 nA | 31.4 nA |
| 32 output inverters, mean VDD current during calibration | 1.83 uA | 1.46 uA |

In power-down the calibration lines are low, so the power-down current does not change. tests/test_rtl.py checks
the bridge levels at 1.71, 1.8 and 1.89 V with behavioural inverters.
