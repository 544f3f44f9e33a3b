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

RESULTS_TABLE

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
