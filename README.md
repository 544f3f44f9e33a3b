# birpipe

birpipe is a 10-bit, 10 MS/s pipelined ADC for SKY130 at 1.8 V. It digitizes the held column level of a
duty-cycled image sensor, so it has no sample-and-hold, and it returns to valid codes within 2 us of waking from
power-down. Four 2.5-bit MDAC stages and a 2-bit flash resolve 10 bits, with one bit of redundancy in each MDAC.
Stage 1 is calibrated at power-up: a sequencer forces each of its seven DAC levels, measures the steps with the
back end, and stores seven weights that absorb the stage-1 gain error. Full scale is 2 Vpp differential.

The stage-1 amplifier is a PMOS-input folded cascode with a common-source second stage, Miller compensation with a
nulling resistor, and switched-capacitor common-mode feedback on both stages. Its MDAC keeps the feedback
capacitors out of sampling, so the loop's feedback factor is about 0.19, and the amplifier is compensated for that
loop rather than for unity gain.

```
 INP/INN ──┬─────────────────► MDAC1 ─ OTA1 ──► MDAC2 ─ OTA2 ──► MDAC3 ─ OTA2 ──► MDAC4 ─ OTA2 ──► FLASH
           └─► SUB-ADC1 (6) ─┘ D1      └─► SUB-ADC2 ─┘ D2   └─► SUB-ADC3 ─┘ D3   └─► SUB-ADC4 ─┘ D4   F (3)
 VREFP/VREFN ─► LADDER (16 segments) ─► comparator thresholds     CLK ─► CLOCKGEN ─► P1, P2, early, delayed, strobes
 BIAS ─► OTA currents, VCMI            D1..D4, F ─► DIGITAL: alignment, correction W0..W6, calibration ─► CODE[9:0]
```

## Results

Every figure below is from the schematic with estimated wire loads (no layout yet). The run that made each is
named beside it; `signoff sim signoff/birpipe.toml BENCH --corner C` repeats one.

| Row | Limit | Figure | Run |
|---|---|---|---|
| settling: stage-1 residue error 45 ns into amplification | 1 mV | 0.019 (tt), 0.274 (ss_cold), 0.033 (ss_hot), 0.016 (ff_hot) mV | CI run of 2026-12-20, `settling` |
| phase_margin: ota1 at beta 0.19 | 55 deg | 81.9 (tt), 85.0 (ss_cold), 83.6 (ss_hot), 79.9 (ff_hot) deg | CI run of 2026-12-20, `ota1_loop` |
| ota1 crossover at beta 0.19 (budget 50 MHz at tt, 40 at ss_hot) | | 54.0 (tt), 59.2 (ss_cold), 44.4 (ss_hot), 51.2 (ff_hot) MHz | same |
| ota1 phase margin at beta 1, for information | | 61.7 (tt), 63.9 (ss_cold), 63.8 (ss_hot), 56.3 (ff_hot) deg | same |
| phase_margin_back: ota2 at beta 0.18 | 55 deg | 78.2 (tt), 81.0 (ss_cold), 79.2 (ss_hot), 77.6 (ff_hot) deg | CI run of 2026-12-20, `ota2_loop` |
| input_switch (own row): stage-1 input switch, 0.4 to 1.4 V | 200 Ohm | 100.8 Ohm (ss_cold) | CI run of 2026-12-20, `input_switch` |
| bias_startup: bias cell within 2% of its working state | 500 ns | 42.8 (tt), 42.3 (ss_hot), 34.4 (ff_hot) ns; none at ss_cold, whose working state of 13.7 uA is outside 14 to 26 uA | CI run of 2026-12-20, `bias_startup` |
| reset: unknown outputs after reset in Icarus | 0 | 0 | CI run of 2026-12-20, `reset` |
| logic_cases (own row): failures of the Icarus logic bench | 0 | 0 (28,735 checks) | CI run of 2026-12-20, `logic` |
| convert_typical: calibration, then a 12-point ramp, worst distance from the best-fit line | 1 LSB | 0.91 LSB (tt), ramp gain 516 LSB/V, over-range code 1023 | CI run of 2026-12-20, `cal_ramp` |
| convert_corners: the same at every corner | 1.5 LSB | 0.73 (ff_hot), 1.38 (ss_hot), 13.99 (ss_cold, missed) LSB | same |
| active_power: VDD and reference pins over the ramp | 12 mW | 3.20 mW (tt) | same |
| wake and powerdown_current | 2 us, 10 uA | not measured yet: the wake runs did not finish within the 90 minutes then set for a bench | CI run of 2026-12-20, `wake` |
| model_agreement, sndr, sfdr | | no model yet | |

The rows not yet met or not yet built are listed in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. Only its verdict
SIGNOFF PASS counts as signed off; SIGNOFF OPEN means that everything still failing is on the pending list. It
also needs ngspice 45 with d_cosim and ivlng, Icarus Verilog 13, the SKY130 kit under `$PDK_ROOT`, and Python 3
with numpy and pytest.

Set up (Python packages and the logic for d_cosim), then run the tests and every sign-off configuration:

```
python3 -m pip install pytest numpy && make rtl
make test
```

`make test` runs pytest and then `signoff run` on every configuration in `signoff/`. The whole-converter benches
take most of its time (see `doc/cpu_time.rst`).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | leaf blocks, one subcircuit a file, then the stage, flash, core and top netlists that only instantiate them |
| benches/ | ngspice decks, their post scripts and the command benches |
| rtl/ | the digital block, its Icarus testbench and the d_cosim wrapper |
| signoff/ | the sign-off configuration, the locked limits it includes, and the pending list |
| tests/ | pytest |
| doc/ | datasheet, design review, CPU time, design notes |
