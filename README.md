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

The datasheet (`doc/datasheet.rst`) holds the results by corner, each figure with its source (model, schematic,
extracted layout or routed logic) and its run. In short, from `signoff sim` runs of 2026-12-22:

- SNDR 58.06 dB and SFDR 77.1 dBc at the worst corner and sample (model, ff_hot, 3.3 MHz, after calibration);
- a transistor-level calibration and 12-point ramp within 0.38 LSB of a straight line at tt (0.72 LSB at the worst
  corner, ss_cold), and 0.91 LSB rms from the model's codes at tt;
- 3.82 mW at tt, 3.57 uA in power-down at ff_hot (analog blocks; the logic's clock power is not included), and
  valid codes 1.68 us after release at every corner;
- ota1 drawn, DRC clean and LVS matched, with 73.9 to 78.6 degrees of phase margin extracted;
- the logic routed with no violation, 8.271 ns of setup and 0.129 ns of hold slack at the worst corner.

`signoff sim signoff/birpipe.toml BENCH --corner C` repeats one figure. The rows not yet met or not yet built are
listed in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. Only its verdict
SIGNOFF PASS counts as signed off; SIGNOFF OPEN means that everything still failing is on the pending list. It
also needs ngspice 45 with d_cosim and ivlng, Icarus Verilog 13, the SKY130 kit under `$PDK_ROOT`, and Python 3
with numpy and pytest, and the klayout Python module, which draws ota1. The logic's flow needs Yosys, OpenROAD,
KLayout, GNU time and OpenROAD-flow-scripts in `$FLOW_HOME`. `make plots` redraws the datasheet's plots from run
folders of `signoff` and needs matplotlib; CI does not run it.

Set up (Python packages and the logic for d_cosim), then run the tests and every sign-off configuration:

```
python3 -m pip install pytest numpy && make rtl
make test
```

`make test` runs pytest, draws ota1 (`make layout`), and then runs `signoff run` on every configuration in
`signoff/`: `birpipe.toml` for the converter and `ota1.toml` for the drawn stage-1 amplifier (DRC, LVS and its
phase margin on the extracted netlist). The whole-converter benches take most of its time (see
`doc/cpu_time.rst`). `make crossings` runs the blocks' short benches at five corners between the sign-off corners,
outside CI, and writes `doc/crossings.rst`. `make mismatch` runs the whole converter's calibration and ramp
with mismatch samples 1 to 3 at tt and ff_hot, also outside CI, and writes `doc/mismatch.rst`. `make plots SIGNOFF_RUN="FOLDER ..."` draws the datasheet's plots from
the run folders given, and each plot names the run that made it.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | leaf blocks, one subcircuit a file, then the stage, flash, core and top netlists that only instantiate them |
| benches/ | ngspice decks, their post scripts and the command benches |
| model/ | the Python model of the pipeline, its calibration and correction, and its FFT and linearity figures |
| rtl/ | the digital block, its Icarus testbench, the harness that drives it with the model's decisions, and the d_cosim wrapper |
| flow/ | the OpenROAD-flow-scripts configuration, the SDC and the script that runs the flow and reads its figures |
| signoff/ | the sign-off configuration, the locked limits it includes, and the pending list |
| layout/ | the klayout.db script that draws ota1 |
| crossings/ | the crossing corners and the report of `make crossings` |
| mismatch/ | the report of `make mismatch` |
| tests/ | pytest, planted faults (`tests/faults/`) and the project's own test inputs (`tests/cases/`) |
| doc/ | datasheet and its plots (`doc/plots.py`), design review, CPU time, design notes |
