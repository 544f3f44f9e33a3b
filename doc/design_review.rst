Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it step by step, and the plan
was fixed before design work began. A second reading of the plan and the specification found three more cases,
which were then run against the first circuit. The first circuit's own review added the C rows, and the model and
its benches added the M rows. A review of the built design ran the whole converter with mismatch and added V17 and
V18. The table keeps each finding, its fix, and the test or run that covers it. "Pending"
names the row of ``signoff/pending`` that stands for the missing part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Per-step weights from single conversions carry about 0.33 LSB rms of quantization and noise, more than the
       unit mismatch they remove; 13% of draws missed 56 dB or 63 dBc.
     - blocks SFDR
     - Common step: W_k = (k - 3) S, S the mean of the 12 step measurements, with one exact rounding. The
       rounding is now to a whole LSB, S = floor((sum + 6) / 12), see M1.
     - Icarus bench ``rtl/tb_birpipe_digital.sv`` checks the weights against (k - 3) S from a converter with 3%
       low and 2% high gain; the ``sequencer`` bench checks them against the model; rows sndr and sfdr on the
       ``model`` bench.
   * - R2
     - One pass of step measurements leaves back-end quantization in the weights: 53 dB worst over 40 draws.
     - blocks SNDR
     - Second pass with the flash thresholds a quarter of Vref higher (CAL_SHIFT).
     - Icarus bench (CAL_SHIFT timing against each second-pass conversion); ``cal_ramp`` runs both passes on
       transistors. Against the model: pending.
   * - R3
     - ota2 at a quarter of ota1's current drives 180 fF per side; phase margin 36 to 41 degrees.
     - blocks phase_margin_back
     - ota2's output stage keeps 0.6 of ota1's gm; first stage and Cc scale to a quarter.
     - ``ota2_loop`` at every corner with a 180 fF per side load.
   * - R4
     - An output CMFB referenced away from the ladder's middle moves every comparator threshold by twice the
       common-mode error, up to 134 mV.
     - blocks SNDR, SFDR
     - Both OTAs' output CMFB take the VCM pin, which is also the ladder's middle.
     - ``ota1`` and ``ota2`` netlists (the reference is the VCM port); row cmfb; the model takes every comparator's
       threshold from ``comparator_offset`` at the residue common mode.
   * - R5
     - Without a sample-and-hold a mid-rail transmission gate at ss_cold gives HD3 of -49 dBc.
     - risks SFDR
     - Bootstrapped input switch, eight units of 1.5 um, 200 Ohm or less across 0.4 to 1.4 V, and no DC path from
       the input (the first bootstrap drew 100 uA, see the design notes).
     - Own row ``input_switch`` at every corner (see C3). The model's tracking term takes the switch's resistance
       against input level from ``benches/input_switch_ramp.sp``; rows sfdr and sndr.
   * - R6
     - CODE = round(... - 1.5) leaves 400 empty codes and disagrees with the model on ties.
     - risks SNDR
     - CODE = clamp(floor(W[D1] + 32 D2 + 8 D3 + 2 D4 + F - 1) + 512, 0, 1023) in quarter-LSB integers.
     - Icarus bench: every code, 2400 random thermometers, clamping at 0 and 1023. ``tests/test_model_rtl.py``
       and the ``sequencer`` bench compare every code and weight of the RTL with the model, ties and ends
       included.
   * - R7
     - Calibration not interlocked with PD, CAL_REQ and the weight port; CODE_VALID high during calibration.
     - breaks calibration
     - Start after the settle count with PD low; PD aborts and keeps the old weights; a port write cancels; weights
       written together; CODE_VALID low through calibration.
     - Icarus bench, all 16 orders of RST_N, PD, CAL_REQ and W_WE; ``cal_ramp`` starts from an operating point.
   * - R8
     - A settle count of 12 flags a code sampled 0.9 us after release; a slow CMFB is still 55 to 98 mV off.
     - risks wake
     - CMFB capacitors held on their references in PD and two cycles after (PDH from the clock generator);
       switched and held capacitors equal; settle count 14.
     - ``wake`` at every corner. The cmfb row is pending.
   * - R9
     - A stale code through PD reads as a wake of 0 us; a comparator on its threshold; pin capacitors recharging
       inflate the PD current.
     - false pass or fail
     - Only valid codes after release count, against the mean of 8 pre-sleep codes, for 1 us; input held
       mid-code; currents read at the IP's pins.
     - ``tests/test_convert.py``: stale code, late drift, never settling, too short a record.
   * - R10
     - A 35 MHz crossover leaves 1.0 to 1.6 mV at 45 ns once non-overlap and P2D take 3 ns.
     - risks settling
     - Crossover 50 MHz at tt and 40 MHz or more at ss_hot; phase margin target 62 degrees.
     - ``settling`` with clockgen's phases at every corner; ``ota1_loop`` prints crossover_mhz.
   * - R11
     - 2,100 MOSFETs at 30 to 45 s a cycle put the whole-converter runs past the CI aim.
     - blocks the CI aim
     - Time a short run first and set minutes from it; start from an operating point; aim faults at block rows.
     - ``doc/cpu_time.rst``.
   * - S1
     - Awake with good weights, a CAL_REQ followed by PD leaves a pending calibration that holds CODE_VALID low
       for 27 more cycles after the 14-cycle settle, a first valid code 4.1 us after release; a host that sleeps
       every 4 us never sees a valid code.
     - breaks wake
     - With valid weights, PD clears a running or pending calibration, and CAL_REQ is ignored while PD is high.
       Without valid weights (after reset) the request stays pending.
     - Icarus bench ordering cases (PD during and after a request, with and without valid weights). The sequencer
       row against the model is pending.
   * - S2
     - Currents into VREFP and VREFN cancel in a plain sum, so a ladder left on in PD (250 uA) passes the 10 uA
       limit.
     - false pass
     - The figure is the sum of the magnitudes of each pin's mean current.
     - ``tests/test_convert.py`` (a 250 uA ladder gives 502 uA, not 2 uA); ``wake`` prints it.
   * - S3
     - A bias cell stuck in its zero-current state is within 2% of its own final current at once, so its start-up
       time reads near zero.
     - false pass
     - The reference current is a separately solved working state, which must lie within 0.7 to 1.3 times the
       20 uA design current; a start that does not reach it gives no figure.
     - ``bias_startup`` deck and post at every corner.
   * - S4
     - With the planned thresholds an ideal converter gives CODE = floor(v) + 513, not + 512: code 0 is never
       reached and 1023 spans two input LSB. Found while checking the correction.
     - offset only
     - Fixed with C13: the constant is F - 2, so an ideal converter gives floor(v) + 512.
     - Icarus bench, ideal converter with ideal weights, every code against floor(v) + 512.
   * - C1
     - The CI run of 2026-12-21 (02:57) took 6,615 s of the 7,200 allowed, and the wake runs at ss_cold and
       ff_hot did not finish within their 110-minute limit.
     - blocks CI
     - Gate cells of fixed size; the settling deck on KLU; PD driven straight from its source in the wake deck,
       which also runs 76.5 cycles instead of 81; absolute tolerances of 100 pA and 10 uV in both whole-converter
       decks, for ss_hot; a leaner stage-1 unit decode (100 fewer MOSFETs). The 25 s a cycle at tt is still missed
       (33 s).
     - ``doc/cpu_time.rst`` and the CI run that it names.
   * - C2
     - The loop benches lumped the next stage's six comparators as 48 fF and biased the amplifier from an ideal
       20 uA. With the real comparators (10 kOhm into 50 fF each) and the bias cell, ota1's crossover at ss_hot
       fell from 44.2 to about 40 MHz, and ota2's margin fell by 5 to 7 degrees.
     - risks settling
     - Both loop benches now load the amplifier with a stage 2 in its sampling phase (array through the input
       switches, six comparators with their input filters, amplifier in reset) and bias it from the bias cell.
       In the CI run of 2026-12-21 at 19:07, with ota1 extracted: ota1 73.9 to 78.6 degrees, crossover 37.2 MHz
       at ss_hot, below the plan's 40 MHz, with settling still at 0.137 mV there; ota2 70.9 to 74.9 degrees.
     - ``ota1_loop`` and ``ota2_loop`` at every corner (rows phase_margin and phase_margin_back); settling at ss_hot
       covers the crossover.
   * - C3
     - The input_switch row ran only at ss_cold, but ss_hot is worse (135 against 101 Ohm).
     - risks SFDR
     - The row is judged at every corner, with the input driven through 200 Ohm and the array switched by the
       clock generator's phases.
     - Row ``input_switch`` at every corner: 92.3, 100.7, 135.4 and 87.6 Ohm at tt, ss_cold, ss_hot and ff_hot.
   * - C4
     - No deck had run with mismatch. Every multiplied device of ota1 and ota2 (tail, sinks, cascodes, top
       sources, output devices, loads) was written with m=, which gives all copies one draw at the sigma of a
       single unit, so a device of eight units drew sqrt(8) times too wide a mismatch.
     - false pass or fail
     - Each multiplied device carries mult equal to its m, which scales the kit's draw with the whole area and
       leaves the current alone (checked against eight separate instances for nfet_01v8, pfet_01v8 and
       pfet_01v8_lvt, ``doc/notes/mismatch-draws.md``). The comparator and the ladder have no m=, and every mdac1
       and mdac2 capacitor unit is its own instance. Sampled benches for the comparator offset, ota1's offset and
       the stage-1 units.
     - Rows comparator_offset, comparator_offset_worst and ota1_offset, and the stretch row mdac1_unit_spread, at
       every corner with 3 samples (``signoff sim``, 2026-12-21, 17:05 to 17:16). ``ota1_loop``, ``ota2_loop``
       and ``settling`` at tt gave the figures of before (80.32 deg, 77.23 deg, 0.0153 mV). Pending:
       comparator_offset, 11.1 to 14.2 mV rms against 10 mV.
   * - C5
     - The common-mode loops' stability was not shown; the loop benches open them with 1e12 H.
     - risks every row
     - ``cm_loop`` breaks each amplifier's first-stage loop at the sink gates and its output loop at the load gates
       in a copy of the signed-off netlist, inside the differential loop bench's circuit, and injects voltage and
       current after Middlebrook. The summing nodes are held at AC there (see the bench). The recovery from a
       300 mV upset in the switched circuit is the locked row cmfb.
     - Rows ``cm_loop_first``, ``cm_loop_out``, ``cm_loop_back_first`` and ``cm_loop_back_out`` (55 degrees) at
       every corner, and row ``cmfb``.
   * - C6
     - VREFP, VREFN, VCM, INP and INN had no estimated wire loads in the core.
     - risks settling
     - 100 fF on each reference, 60 fF on VCM and 40 fF on each input, in ``spice/core.spice``.
     - ``cal_ramp`` and ``wake`` at every corner.
   * - C7
     - The logic's output bridges drove 1.8 V at every corner, 90 mV below VDD at ff_hot, so the first output
       inverter of each calibration line drew 94.5 nA instead of 31.4 nA, and the input threshold was a fixed
       0.9 V. The logic draws no current in active_power.
     - figure bias
     - Bridge levels from the deck's supply parameter (out_high={vdd}, threshold {vdd/2}) in
       ``rtl/make_digital.py``. The logic's power is estimated at 0.15 to 0.22 mW at tt in the datasheet, from
       Yosys and OpenSTA with the kit's Liberty (``rtl/power_estimate.sh``).
     - ``tests/test_rtl.py`` (bridge levels at 1.71, 1.8 and 1.89 V); ``tests/cases/bridge_levels`` at ff_hot
       (2026-12-21, 17:14): bridge high 1.89 V, see ``doc/notes/bridge-supply-levels.md``.
   * - C8
     - The logic bench planted its check bug through an ifdef (BREAK_CHECK) in the bench itself, so the product's
       bench carried a switch and no sign-off fault stood for the logic.
     - false pass
     - The switch is gone. ``tests/faults/logic_step_rounding.patch`` drops the rounding term of the step
       (now the 6 of S = floor((sum + 6) / 12), see M1), and the [[fault]] fault_logic applies it.
     - The fault's own run in ``signoff run --only faults`` (2026-12-21, 16:22) failed logic_cases with 1433
       failures. The check's clean half reruns every spec row at every corner and was ended (SIGTERM) after
       5 minutes, so the clean row was run alone (``--only =spec --items=logic_cases``, 16:27): 0 failures.
       ``tests/test_rtl.py`` applies the same patch.
   * - C9
     - The bench's reference sequencer repeats the RTL's expressions, so a slip made in both passes.
     - false pass
     - Monitors written from the specified timing alone: no valid code sooner than the settle count plus latency
       after PD falls and a valid code then if CAL_DONE stays set and nothing is forced, CAL_DONE falls only on
       RST_N, the weights change only on RST_N, a port write to that address, or a store 28 edges after a start.
     - Icarus bench (5 wakes and 39 weight changes checked), and a request in the settle window delays the first
       valid code by exactly 27 codes.
   * - C10
     - SETTLE above 16 wrapped the 4-bit settle counter silently (17 gave valid codes after 4 edges).
     - breaks wake
     - Counter sized from SETTLE with $clog2; a SETTLE below 1 stops elaboration.
     - ``tests/test_rtl.py``: the whole bench with SETTLE 17 and 20, and SETTLE 0 refused.
   * - C11
     - The datasheet did not say how long the first calibration needs the converter awake, nor what a CAL_REQ in
       the settle window costs.
     - risks wake
     - Datasheet: 42 edges with PD low to store the weights, the first valid code after 44 (46 after RST_N), and 27
       codes more for a request taken in the settle window.
     - Icarus bench: start 16 edges after RST_N, first valid code 30 edges after the start, and 27 more invalid
       codes for a request in the settle window.
   * - C12
     - ``convert.settle_time`` and ``benches/bias_startup_post.py`` had no tests.
     - false pass
     - Tests with known answers and broken records.
     - ``tests/test_bias_startup.py``: known exponential settling (1%), a late excursion, a record stuck at zero,
       a swapped sign, working currents of half, twice and minus the design value, missing and garbled files.
   * - C13
     - With the back end at its ends the top code is floor(3 S) + 640, so an input beyond full scale gave 1022 at
       ss_cold and ss_hot, where S is below 127.67 LSB. The bottom end had the same fault, and S4 shifted both.
     - breaks over-range
     - Constant F - 2 (S4), and an end clamp: D1 and the back end at the same end give 1023 or 0 whatever the
       weights. The end bin begins at most one LSB inside full scale, where an ideal converter gives the end code
       too, so no code further inside moves.
     - Icarus bench at six values of S (122.25 to 131.75 LSB): ends, the line up to one LSB inside full scale, and
       no clamp further inside. Rows overrange_code and underrange_code on ``cal_ramp`` at every corner; at
       ss_hot 1023 and 0, ramp codes unchanged (``signoff sim cal_ramp --corner ss_hot``, 2026-12-21 at 16:21).
   * - M1
     - The weights kept two fractional bits, but the back end resolves whole LSB, so each stage-1 level took its own
       offset of up to one LSB through the floor. The model lost about 2 dB of SNDR to it (56.87 dB at ff_hot,
       sample 3).
     - risks SNDR
     - The step is rounded to a whole LSB, S = floor((sum + 6) / 12), and stored as W_k = (k - 3) S in quarter LSB.
       The port keeps its fractional bits for written weights.
     - ``tests/test_model_steps.py``, ``tests/test_model_rtl.py``, the Icarus bench and the ``sequencer`` bench;
       rows sndr and sfdr (``doc/notes/step-fraction.md``).
   * - M2
     - The sequencer bench's bound after RST_N (settle count, calibration, latency) left out the two edges of the
       reset synchronizer, so the first valid code on falling edge 47 read as a failure.
     - false fail
     - The bound counts the synchronizer, as the datasheet does.
     - Row sequencer (``doc/notes/reset-synchronizer-edges.md``).
   * - M3
     - The model calibrates from forced conversions quantized to one back-end LSB, so an offset of a fraction of an
       LSB that the parameter decks leave out (the amplifiers' switching offset, about 1 mV at tt) moves its step.
       With quarter-LSB weights the model's step was 510 quarter LSB where the transistors' gain implies about
       513, and the ramp codes differed by 1.61 LSB rms at tt.
     - blocks model_agreement
     - The whole-LSB step (M1) gives both the same step. The switching offset is still left out, so the margin is
       small.
     - Row model_agreement: 0.91 LSB rms at tt (``signoff sim cal_ramp``, 2026-12-22 at 00:22).
   * - M4
     - The stage-1 amplifier's noise from .noise is 0.36 mV rms at the stage-1 input at tt, over the plan's 0.25 mV
       budget for all thermal noise at 85 C; ota1's folding sinks give most of it.
     - risks SNDR
     - None yet. The model adds it to every conversion, calibration included, and the SNDR rows hold.
     - Rows sndr and sndr_stretch on the ``model`` bench.
   * - V17
     - With mismatch the ends failed on transistors and in the model. The top ramp point (+0.964 V) read 1023 in
       two of six samples at tt and ff_hot, and in the model -1.063 V read 4 to 8 in eight samples of 12 and
       +1.063 V read 1018 in four, with 3 to 13 end codes missing from a sine of 1.02 full scale. The stage-1
       residue met the back end's range exactly at full scale, and the code formula reached its ends only while
       S was 128 LSB or more.
     - breaks over-range, missing codes
     - End units 1 and 8 at 0.883 of a unit and feedback units at 48.5 fF: the gain stays 4, the DAC step is 3%
       above a quarter of it, S is about 132 LSB and the residue at full scale 0.91 Vref, so the codes reach 0
       and 1023 with about 12 LSB of back-end range to spare (``doc/notes/residue-headroom.md``). The model's
       amplifier transfers now run into clipping (ideal residues to +-2 V), so its ends are those of the
       transistors.
     - Rows overrange_code and underrange_code on ``cal_ramp`` at every corner; model rows model_overrange,
       model_underrange and model_missing_codes at every corner and sample; ``make mismatch`` with samples 1 to 3
       at tt and ff_hot (``doc/mismatch.rst``).
   * - V18
     - With mismatch the stored step exceeded the step that the conversions take by 1 to 2.3 LSB (130, 129, 129 and
       131, 129, 130 LSB read from the weight port at tt and ff_hot against 128 without mismatch). The sequencer's
       controls changed on the CLK edge, 0.7 ns after it, while P2D held the DAC until 1.8 ns, so the DAC took the
       next level under the residue that stage 2 was sampling. Mismatch moved the forced residues next to the
       stage-2 thresholds, where the kick beat the redundancy, always towards the next level.
     - blocks SNDR and SFDR
     - Latches in stage 1 pass CAL_EN and CAL_THERM only in sampling and hold them through amplification
       (``doc/notes/calibration-race.md``). The model needs no term for it. ``cal_ramp`` prints the measured and
       stored step and the excess over the step that the conversions take.
     - Row cal_hold (bottom plates held until P2 falls, controls switched on the CLK edge, every corner, three
       samples): 2,000 mV before the latches, under 0.02 mV after; ``make mismatch`` (``doc/mismatch.rst``).
   * - V19
     - The datasheet said every clock stops in power-down, yet the logic's 193 flip-flops stay on CLK; the 3.57 uA
       leaves their clock power out.
     - misleads hosts
     - Datasheet and README say so.
     - No run; documents only.

