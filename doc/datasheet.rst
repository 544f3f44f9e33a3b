birpipe datasheet
=================

birpipe is a 10-bit, 10 MS/s pipelined ADC for SKY130 at 1.8 V with power-up calibration of its first stage. It
converts a held differential level of 2 Vpp full scale around 0.9 V, and it returns to valid codes within 2 us of
a power-down release, so that a duty-cycled image sensor can sleep between frames.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V, 1.71 to 1.89 V
   * - INP, INN
     - input
     - held input, 0.9 V common mode, plus or minus 0.5 V each
   * - VREFP, VREFN, VCM
     - input
     - 1.40 V, 0.40 V and 0.90 V from the host, each decoupled by 100 nF at the pin
   * - CLK
     - input
     - 10 MHz, 50% duty; keeps running in power-down
   * - PD
     - input
     - power-down, active high, synchronous to CLK
   * - RST_N
     - input
     - power-on reset of the digital block; weights survive PD but not RST_N
   * - CAL_REQ
     - input
     - requests a calibration, synchronous to CLK; one also runs after RST_N
   * - CODE[9:0], CODE_VALID
     - output
     - offset-binary code, registered on the falling CLK edge three cycles after its sampling edge
   * - CAL_DONE
     - output
     - the weights are valid
   * - W_WE, W_ADDR[2:0], W_WDATA[12:0], W_RDATA[12:0]
     - in/out
     - weight port: W0 to W6, 13-bit two's complement in quarter LSB

Timing
------

Every input is taken on the rising CLK edge, and CODE changes on the falling edge.

.. list-table::
   :header-rows: 1

   * - Event
     - Timing
   * - Input sampled
     - falling CLK edge at the end of P1
   * - CODE, CODE_VALID
     - registered on the falling CLK edge three cycles after the sample
   * - PD
     - taken on a rising CLK edge; CODE_VALID is low from the first falling edge with PD high
   * - Release of PD
     - CODE_VALID stays low for 14 rising edges with PD low (the settle count), then the latency
   * - RST_N
     - asynchronous assertion, release retimed by two rising edges
   * - CAL_REQ
     - its rising edge is taken on a rising CLK edge
   * - W_WE, W_ADDR, W_WDATA
     - written on a rising CLK edge; address 7 is ignored
   * - W_RDATA
     - follows W_ADDR without a clock

Operation
---------

The input is sampled on the falling CLK edge that ends P1 (CLK high). Stage 1 and stage 3 sample in P1 and
amplify in P2, stages 2 and 4 the reverse, and the flash decides after P1. The digital block aligns the decisions
and computes

    CODE = clamp(floor(W[D1] + 32 D2 + 8 D3 + 2 D4 + F - 2) + 512, 0, 1023)

where D1 to D4 run from -3 to +3 and F from 0 to 3. The codes are centred on the input range, 512 LSB per volt.
Stage 1's end units (1 and 8), which sample the input but never change level, are 0.883 of a unit, so the DAC
step is 3% larger than a quarter of the interstage gain and S is about 132 LSB. A full-scale input then leaves
the stage-1 residue at 0.91 Vref, and the codes reach 1023 and 0 with about 12 LSB of the back end's range to
spare, whatever the stage-1 offset, which only moves the input at which they are reached. Beyond that the clamp
holds the end codes. When D2 to D4 are all +3 and F is 3 with D1 at +3, the code is also 1023 whatever the
weights, and all at their lowest with D1 at -3 give 0, a second clamp that the headroom leaves unused.

Calibration forces each stage-1 DAC level in two passes of six steps, the second with the flash thresholds a
quarter of Vref higher, and stores W_k = (k - 3) S, where S is the mean of the 12 measured steps rounded to a whole
LSB. It starts once PD has been low for 14 cycles after reset or CAL_REQ, takes 28 cycles, and holds CODE_VALID
low for 27 codes. Stage 1 takes each forced level into latches that open only in sampling, so that the level
holds through amplification while the sequencer moves on at the next CLK edge.
A write to the weight port cancels a pending calibration and sets CAL_DONE.

The first calibration needs about 45 awake cycles in a row. The calibration starts on the 14th rising edge with
PD low, the weights are stored 28 edges later, and PD must stay low on every one of these 42 edges, since PD
aborts a calibration. The first valid code follows on the falling edge after the 44th edge, and after RST_N the
reset synchronizer adds two edges, 46 in all (4.6 us). A host that sleeps before then restarts the count on the
next wake, because without valid weights the request stays pending. A CAL_REQ taken in the 14-cycle settle
window starts the calibration on the 14th edge, so CODE_VALID then stays low for 27 codes more than the settle
count alone (the 24 forced conversions and the 3 after them).

In power-down the analog clocks stop, the bias cell, every amplifier and the ladder turn off, and the amplifiers'
common-mode feedback capacitors are held on their references until two cycles after release. The digital block
stays clocked by CLK, which keeps the weights. CODE_VALID is low in power-down and for 14 cycles after release.
With valid weights stored, power-down clears a running or pending calibration; the host repeats the request when
awake.

Host duties
-----------

- Hold RST_N low at power-on and keep CLK running. The first calibration then runs by itself, and CAL_DONE rises
  when it ends.
- Keep PD low for about 45 cycles in a row after the first release. A host that sleeps earlier simply restarts the
  calibration on its next wake.
- Request a calibration with CAL_REQ after a change of supply or temperature that the weights must follow. Power-down
  alone never needs one, since the weights survive it.
- Expect 27 codes with CODE_VALID low during a calibration, and 14 cycles plus the latency after each wake.
- PD during a calibration aborts it and keeps the old weights. With valid weights stored the request is dropped, so
  the host repeats it once awake. Without them it stays pending and runs on the next wake.
- Weights can be read back on the weight port and written again after RST_N. A write cancels a pending or
  running calibration and sets CAL_DONE.

Performance
-----------

ota1 is simulated from its extracted layout (capacitance only), every other block from its schematic with
estimated wire loads. The model takes its parameters from block simulations at the same corner and mismatch
seed. Each of its decks draws its own mismatch, so a model sample is not the draw of the converter run with the same
seed. Each figure names its run: "CI 19:07" is the clean-clone CI run of 2026-12-21 at 19:07 (commit 8a35474),
before the leaner stage-1 decode and the whole-LSB step, and every other run is a ``signoff sim`` of this design.
The clean-clone CI run of 2026-12-22 at 01:03 (commit 0be04f8) gave the same SNDR, SFDR, ramp, agreement, wake,
power-down and ota1 phase margin figures as the runs named here.

.. list-table::
   :header-rows: 1
   :widths: 30 10 36 10 14

   * - Figure
     - Limit
     - tt, ss_cold, ss_hot, ff_hot
     - Source
     - Run
   * - SNDR, 3.3 MHz at -1 dBFS, after calibration, three samples a corner
     - 56 dB (58 stretch)
     - 58.68 to 58.84, 59.10 to 59.22, 58.77 to 58.80, 58.06 to 58.20 dB
     - model
     - 2026-12-22 00:22
   * - SFDR, same runs
     - 63 dBc
     - 77.3 to 85.5, 77.9 to 83.2, 78.5 to 82.7, 77.1 to 83.4 dBc
     - model
     - 2026-12-22 00:22
   * - Calibration and 12-point ramp, worst distance from the best-fit line
     - 1 LSB (tt), 1.5 LSB
     - 0.38, 0.72, 0.38, 0.57 LSB; gain 513.3, 509.9, 513.3, 513.6 LSB/V
     - transistors
     - 2026-12-22 00:22 (tt), 00:25
   * - Ramp codes against the model, rms
     - 1 LSB (tt)
     - 0.91 LSB
     - both
     - 2026-12-22 00:22
   * - Input beyond full scale (+1.063 V, -1.063 V)
     - 1023, 0
     - 1023 and 0 at every corner
     - transistors
     - 2026-12-22 00:22, 00:25
   * - Active power, VDD and reference pins
     - 12 mW (tt)
     - 3.82, 3.37, 3.17, 4.34 mW
     - transistors
     - 2026-12-22 00:22, 00:25
   * - Wake, release to a code within 2 LSB of the pre-sleep code
     - 2 us
     - 1.68 us at every corner (ff_hot rerun: 1.68 us)
     - transistors
     - CI 19:07; 2026-12-22 00:25
   * - Power-down current of the analog blocks, VDD and reference pins
     - 10 uA (ff_hot)
     - 3.57 uA at ff_hot
     - transistors
     - 2026-12-22 00:25
   * - Stage-1 residue error 45 ns into amplification
     - 1 mV
     - 0.013, 0.032, 0.145, 0.0082 mV
     - transistors
     - CI 2026-12-22 01:03
   * - ota1 phase margin in the stage-1 loop; crossover
     - 55 deg
     - 74.9, 78.6, 76.1, 73.9 deg; 49.6, 50.4, 37.2, 48.9 MHz
     - extracted
     - 2026-12-22 00:18
   * - ota2 phase margin in the stage-2 loop
     - 55 deg
     - 71.7, 74.9, 72.8, 70.9 deg
     - schematic
     - CI 19:07
   * - Common-mode loops, ota1 first stage and output
     - 55 deg
     - 91.4, 71.8, 81.9, 97.0; 87.7, 62.5, 74.6, 94.8 deg
     - extracted
     - CI 19:07
   * - Common-mode loops, ota2 first stage and output
     - 55 deg
     - 95.6, 78.2, 87.6, 100.6; 99.0, 78.5, 89.0, 103.6 deg
     - schematic
     - CI 19:07
   * - Common-mode error ten cycles after a 300 mV upset
     - 10 mV
     - 7.17, 6.36, 5.92, 8.69 mV
     - extracted
     - CI 19:07
   * - Bias start-up to within 2%
     - 500 ns
     - 69.9, 80.8, 93.9, 67.8 ns
     - schematic
     - CI 19:07
   * - Stage-1 input switch, 0.4 to 1.4 V, eight units
     - 200 Ohm
     - 92.3, 100.7, 135.4, 87.6 Ohm
     - schematic
     - CI 19:07; tt again 2026-12-21 21:41
   * - Comparator offset, rms of 27 and largest, three samples a corner
     - 10 mV, 125 mV
     - 5.7 to 7.1 mV rms, 15.0 mV largest
     - schematic
     - CI 19:07
   * - ota1 input offset, largest of three samples a corner
     - 72 mV
     - 8.1 to 19.4 mV
     - extracted
     - CI 19:07
   * - Sequencer against the model; conversions to stored weights
     - 0; 32
     - 0 failures; 28
     - RTL
     - 2026-12-22 00:28
   * - Logic bench and reset test in Icarus: failures, unknown outputs
     - 0, 0
     - 0, 0
     - RTL
     - 2026-12-22 00:28
   * - Stage-1 unit capacitor spread (stretch, no limit), three samples
     - none
     - 0.066 to 0.119% at tt
     - schematic
     - 2026-12-21 21:41
   * - Calibration level held through amplification, bottom-plate movement until P2 falls, three samples
     - 1 mV
     - 0.0059 to 0.0133 mV at tt (2,000 mV before the latches)
     - schematic
     - 2026-12-22 06:56
   * - Model: codes at +1.063 V and -1.063 V, missing codes by code density, three samples a corner
     - 1023, 0, 0
     - 1023, 0 and 0 in every run
     - model
     - 2026-12-22 07:19 to 07:24
   * - Calibration with mismatch, tt and ff_hot, samples 1 to 3: stored step, step excess, gain and offset error
     - excess 0.25 LSB
     - 132 LSB in every sample; -0.22 to -0.05 LSB (tt), -0.25 to +0.07 LSB (ff_hot); +0.26 to +0.56%;
       -5.8 to +12.8 LSB; ends 1023 and 0
     - transistors
     - ``make mismatch`` 2026-12-22 07:27 (``doc/mismatch.rst``)
   * - Logic slack, slow and fast Liberty, 5% derate
     - 0 ns
     - setup 8.271 and 9.328 ns, hold 0.349 and 0.129 ns; no route violation
     - routed logic
     - 2026-12-22 00:29

With the offsets above, the codes 0 and 1023 are reached within 12.8 LSB (25 mV) of the full-scale ends, so an input
range of -0.975 to +0.975 V differential converts without clipping in every sample run, and inputs beyond
+-1.063 V read 0 and 1023. The SNDR and SFDR rows above predate the model's reference at the pins
(``doc/notes/model-reference-drop.md``).

The rows still open are in ``signoff/pending``, which CI prints. The crossings between the sign-off corners are in
``doc/crossings.rst``, and the CPU time of every bench in ``doc/cpu_time.rst``.

Power and area
--------------

The analog blocks draw 3.82 mW at tt from the VDD and reference pins (table above). That figure holds no share of
the digital block, whose cosimulation model draws no current. We estimate that share at 0.15 to 0.22 mW at tt and
10 MHz, from ``rtl/power_estimate.sh`` of 2026-12-21: Yosys maps the logic to 1,145 sky130_fd_sc_hd cells (193
flip-flops, 10,890 um2 of cells) and OpenSTA reports vectorless power with the tt_025C_1v80 Liberty energies, the
thermometer inputs toggling at 0.1 to 0.5 per cycle. Flip-flops take 0.09 to 0.11 mW of it. Wiring and the clock
tree are not included. In power-down the retained logic leaks 6.35 nW by the typical Liberty (flow run of
2026-12-22 at 00:29). In power-down the flip-flops stay on the running CLK, so their clock power adds to the
analog blocks' power-down current. It is not included in this figure or in the 3.57 uA.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - ota1
     - 91.75 x 171.25 um, 15,711 um2
     - layout (``doc/ota1_layout.rst``)
   * - Digital block
     - 29,796 um2 core
     - routed, flow run of 2026-12-22 at 00:29

The other blocks are not drawn yet, so the converter's area is not known.

Plots
-----

``doc/plots.py`` draws these from the run folders that it is given and writes the run of each in its footer.

.. image:: model_spectrum.png

The model's spectrum at the worst corner and sample of the SNDR runs above (ff_hot, sample 2).

.. image:: model_linearity.png

DNL and INL of the same model over a slow ramp inside full scale, 64 conversions a code with the model's noise. The
steps in INL sit at stage-1 decisions.

.. image:: wake.png

Valid codes and pin current of the whole converter at ff_hot, through 2 us of power-down and the wake.

.. image:: ota1_loop_gain.png

ota1's loop gain in the stage-1 feedback network at the four corners, extracted layout.

.. image:: ota1_layout.png

The ota1 layout.
