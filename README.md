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
| settling: stage-1 residue error 45 ns into amplification | 1 mV | 0.015 (tt), 0.019 (ss_cold), 0.057 (ss_hot), 0.012 (ff_hot) mV; 0.106 mV at ss_hot with high-threshold PMOS | CI run of 2026-12-21 at 13:25, `settling`; `signoff sim` of 18:34 (ss_hot) |
| phase_margin: ota1 at beta 0.19 | 55 deg | 80.3 (tt), 83.3 (ss_cold), 81.8 (ss_hot), 79.6 (ff_hot) deg | CI run of 2026-12-21 at 13:25, `ota1_loop` |
| ota1 crossover at beta 0.19 (budget 50 MHz at tt, 40 at ss_hot) | | 54.3 (tt), 57.1 (ss_cold), 44.2 (ss_hot), 51.4 (ff_hot) MHz | same |
| ota1 phase margin at beta 1, for information | | 60.3 (tt), 65.4 (ss_cold), 64.1 (ss_hot), 54.1 (ff_hot) deg | same |
| phase_margin_back: ota2 at beta 0.18 | 55 deg | 77.2 (tt), 78.4 (ss_cold), 78.1 (ss_hot), 77.3 (ff_hot) deg | CI run of 2026-12-21 at 13:25, `ota2_loop` |
| input_switch (own row): stage-1 input switch, 0.4 to 1.4 V | 200 Ohm | 100.8 Ohm (ss_cold) | CI run of 2026-12-21 at 13:25, `input_switch` |
| bias_startup: bias cell within 2% of its working state | 500 ns | 69.9 (tt), 80.8 (ss_cold), 93.9 (ss_hot), 67.8 (ff_hot) ns; working state 20.6, 19.4, 17.8 and 21.9 uA | CI run of 2026-12-21 at 13:25, `bias_startup` |
| reset: unknown outputs after reset in Icarus | 0 | 0 | CI run of 2026-12-21 at 13:25, `reset` |
| logic_cases (own row): failures of the Icarus logic bench | 0 | 0 | CI run of 2026-12-21 at 13:25, `logic` |
| convert_typical: calibration, then a 12-point ramp, worst distance from the best-fit line | 1 LSB | 0.86 LSB (tt), ramp gain 515 LSB/V, over-range code 1023 | CI run of 2026-12-21 at 13:25, `cal_ramp` |
| convert_corners: the same at every corner | 1.5 LSB | 0.86 (tt), 0.78 (ss_cold), 0.78 (ss_hot), 0.96 (ff_hot) LSB; the over-range point gave 1022 at ss_cold and ss_hot before the end clamp | same |
| overrange_code, underrange_code (own rows): code for +1.063 V and -1.063 V after calibration | 1023, 0 | 1023 and 0 (ss_hot; ramp unchanged at 0.78 LSB, 511 LSB/V); run before the bridges took their levels from the supply; the other corners not yet run with the end clamp | signoff sim of 2026-12-21 at 16:21, `cal_ramp --corner ss_hot` |
| active_power: VDD and reference pins over the ramp | 12 mW | 3.73 mW (tt) | same |
| wake: release to a code within 2 LSB of the pre-sleep code | 2 us | 1.68 us at tt, ss_cold, ss_hot and ff_hot; 1.68 us at ff_hot and ss_hot again with high-threshold PMOS | CI run of 2026-12-21 at 13:25, `wake`; `signoff sim` of 17:26 (ff_hot) and 17:49 (ss_hot) |
| powerdown_current: VDD and reference pins, last 0.5 us of power-down | 10 uA | 3.44 uA (ff_hot) and 0.67 uA (ss_hot) with high-threshold PMOS (`doc/notes/powerdown-leakage.md`); 0.71 (tt) and 0.56 (ss_cold) uA before that change | `signoff sim` of 2026-12-21 at 17:26 and 17:49, `wake`; CI run at 13:25 for tt and ss_cold |
| model_agreement, sndr, sfdr | | no model yet | |

The run at 13:25 ended in SIGNOFF FAIL for one reason only: convert_corners still stood on the pending list,
although it was met at every corner. The row has been taken off the list since.

The rows not yet met or not yet built are listed in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. Only its verdict
SIGNOFF PASS counts as signed off; SIGNOFF OPEN means that everything still failing is on the pending list. It
also needs ngspice 45 with d_cosim and ivlng, Icarus Verilog 13, the SKY130 kit under `$PDK_ROOT`, and Python 3
with numpy and pytest, and the klayout Python module, which draws ota1.

Set up (Python packages and the logic for d_cosim), then run the tests and every sign-off configuration:

```
python3 -m pip install pytest numpy && make rtl
make test
```

`make test` runs pytest, draws ota1 (`make layout`), and then runs `signoff run` on every configuration in
`signoff/`: `birpipe.toml` for the converter and `ota1.toml` for the drawn stage-1 amplifier (DRC, LVS and its
phase margin on the extracted netlist). The whole-converter benches take most of its time (see
`doc/cpu_time.rst`). `make crossings` runs the blocks' short benches at five corners between the sign-off corners,
outside CI, and writes `doc/crossings.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | leaf blocks, one subcircuit a file, then the stage, flash, core and top netlists that only instantiate them |
| benches/ | ngspice decks, their post scripts and the command benches |
| rtl/ | the digital block, its Icarus testbench and the d_cosim wrapper |
| signoff/ | the sign-off configuration, the locked limits it includes, and the pending list |
| layout/ | the klayout.db script that draws ota1 |
| crossings/ | the crossing corners and the report of `make crossings` |
| tests/ | pytest, planted faults (`tests/faults/`) and the project's own test inputs (`tests/cases/`) |
| doc/ | datasheet, design review, CPU time, design notes |
