CPU time
========

The converter has 2,192 MOSFETs in transient (27 comparators of 25, mdac1 336, three mdac2 of 142, four amplifiers
of 105, clockgen 220) plus the logic in d_cosim. Two benches run the whole converter: ``cal_ramp`` for 62.5 cycles
(settle count, 28 calibration slots, 12 ramp points and two beyond full scale, latency) and ``wake`` for 76.5
cycles, 20 of them in power-down. Both run at the four corners, so CI starts eight whole-converter runs. Each is one ngspice thread, and
CI has eight cores, so the CI wall time is set by the slowest run plus the time that it waited for a free core.

Budget
------

The CI run of 2026-12-21 at 13:25 (commit 7a0904e, a fresh clone with an empty HOME) took 2,693 s of wall time
and 304 minutes of CPU time (user and system). The whole-converter runs took these minutes, each one thread, read
from the times of each run's files:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``settling``
     - 7.0
     - 7.3
     - 7.0
     - 6.7
   * - ``wake``
     - 33.7
     - 34.4
     - 36.7
     - 33.1
   * - ``cal_ramp``
     - 33.4
     - 35.9
     - 37.7
     - 31.8

The CI run of 2026-12-21 at 14:15 (commit 4f327a9, which differs from 7a0904e only in documents and the pending
list, a fresh clone with an empty HOME) ended in SIGNOFF OPEN with every figure equal to the run above. It took
2,425 s of wall time and 276.5 minutes of CPU time, within the 60-minute budget; its longest runs were
``cal_ramp`` at ss_hot (34.2 minutes) and ``wake`` at ss_hot (33.0 minutes).

The under-range point adds one cycle to ``cal_ramp``. Its first run, at ss_hot (signoff sim of 2026-12-21 at
16:21, on a machine shared with other runs), took 46.4 minutes of wall time and about 42 minutes of CPU time.

High-threshold PMOS in the clock generator, comparators and MDAC logic (``doc/notes/powerdown-leakage.md``)
made ``wake`` slower: 36.6 CPU minutes at ff_hot and 39.5 at ss_hot in ``signoff sim`` runs of 2026-12-21 at
17:26 and 17:49, two at once, against 23.9 and 28.8 in the runs that ended at 13:00 and 13:15 before the change.
The Newton iterations stayed within 2% (110,708 against 108,716 at ff_hot), but the matrix load time per
iteration rose 1.4 to 1.5 times. We have not found why. ``cal_ramp`` has the same cells and has not been rerun.

Every other bench took under half a minute a run (``input_switch`` 25 s, ``bias_startup`` 4 to 6 s, both loop
benches 1 to 2 s, ``logic`` and ``reset`` under 1 s). ``comparator``, ``ladder`` and ``clockgen`` have no row, so
``signoff run`` does not start them. The four ``settling`` runs start first and hold four cores, so ``cal_ramp``
starts about 7.5 minutes in, and its ss_hot run, the longest at 37.7 minutes, ends the sign-off at about 45
minutes. The bench limit is 90 minutes for both whole-converter benches, about two and a half times their longest
run.

``sequencer`` (no corners) took 4.5 s of CPU, 0.08 minutes, for its one run (``signoff sim`` of 2026-12-21 at 23:04).

The sampled benches run three samples at each of the four corners, 12 runs a bench (``signoff sim`` of
2026-12-21, 17:05 to 17:16, two runs at a time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Seconds a run
     - CPU minutes for 12 runs
   * - ``comparator_offset`` (rows comparator_offset and comparator_offset_worst share its runs)
     - 29 to 43 (ss_cold the longest)
     - 7.0
   * - ``ota1_offset``
     - 4 to 7
     - 1.1
   * - ``mdac1_caps``
     - 2 to 3
     - 0.5

Model
-----

The command bench ``model`` runs six decks one after the other, each one ngspice thread, and then the Python
model, which takes about a second. Its three tt samples took 204 s of user CPU in all, about 70 s a run, in
``signoff sim signoff/birpipe.toml model --corner tt -j 3`` of 2026-12-22 at 00:10. CI runs the bench at the four
corners with three samples each, about 15 CPU minutes, and the planted fault fault_circuit_model runs the same 12
again. The decks' own CPU seconds, from ``signoff sim`` runs of the parameter decks alone on 2026-12-22 (tt at
00:01, 00:04 and 00:09 UTC, ss_cold at 00:03 UTC), vary with the load on the machine, from 56 to 96 s for the same
tt work:

.. list-table::
   :header-rows: 1

   * - Deck
     - tt, 00:01
     - tt, 00:04
     - tt, 00:09
     - ss_cold
   * - ``comparator_offset``
     - 36.4
     - 21.3
     - 17.8
     - 32.1
   * - ``stage1_residue``
     - 34.9
     - 29.3
     - 23.2
     - 37.6
   * - ``stage2_residue``
     - 17.9
     - 12.9
     - 11.1
     - 16.6
   * - ``input_switch_ramp``
     - 2.8
     - 1.8
     - 1.7
     - 2.7
   * - ``mdac1_caps`` and ``mdac2_caps``
     - 3.8
     - 2.9
     - 2.4
     - 3.4
   * - Total
     - 95.8
     - 68.3
     - 56.1
     - 92.3

ota1 layout
-----------

``make layout`` draws ota1 in 0.8 s. ``tests/test_ota1_implants.py`` (nsd.5a and psd.5a on the drawn GDS) took 0.32 s
in pytest on 2026-12-24, with the GDS already drawn. Measured one check at a time with ``signoff run signoff/ota1.toml --only``
(2026-12-21 at 18:16), the DRC took 15.7 s of CPU (KLayout deck and Magic's full rules), LVS 3.9 s and the
extraction 3.9 s. The whole ``signoff run signoff/ota1.toml`` at 18:14, with ``ota1_loop`` at the four corners and
the planted layout fault, took 24 s of wall time and 65 s of CPU.

The CI run of 2026-12-21 at 19:07 (commit 8a35474, a fresh clone with an empty HOME) is the first with every
bench added after the run of 14:15: the extracted ota1, the high-threshold gates, the larger comparators, the sampled benches
(three samples at each corner), ``cmfb``, ``cm_loop``, ``input_switch`` at every corner, the under-range point and
the planted faults. It took 2,846 s of wall time and 361 minutes of CPU time. The whole-converter runs took these
minutes of elapsed time each, read from ngspice's own totals:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``wake``
     - 34.1
     - 39.3
     - 34.4
     - 33.1
   * - ``cal_ramp``
     - 35.7
     - 38.3
     - 35.6
     - 35.8

``settling`` held four cores for its first 8 minutes, so ``cal_ramp`` started then and ended the sign-off at
about 47 minutes, with the short benches filling the cores that the ``wake`` runs freed after 35 to 40 minutes.
Against the run of 13:25 the CI's CPU time grew by 57 minutes, of which the sampled benches and ``cmfb`` take
about 20; the rest is the slower whole-converter runs with the high-threshold gates and the extracted ota1.

The CI run of 2026-12-22 at 01:03 (commit 0be04f8, a fresh clone with an empty HOME) added the model bench
(12 runs), the sequencer bench, the flow and the planted model fault. It took 3,240 s of wall time and 330 minutes
of CPU time: 2,646 s for the rows and 547 s for the planted faults, whose model fault reruns the 12 model runs.
It ended in SIGNOFF FAIL for birpipe, on that fault alone (``doc/notes/model-fault-size.md``), and SIGNOFF PASS
for ota1.

Stage-1 latches and headroom
----------------------------

The CI run of 2026-12-22 at 11:39 (commit 3ef7eaf, a fresh clone with an empty HOME, nothing else running) added
``cal_hold`` (12 runs of mdac1 with the clock generator, about 40 s each measured beside other runs), the model's
end figures and its extended amplifier transfers. It took 2,198 s of wall time and 250.8 minutes of CPU time (248.0
user, 2.8 system) and ended in SIGNOFF PASS for birpipe (36 of 36 rows, three faults caught, 2,168 s) and ota1.
On two cores the same CPU time would take about 125 minutes. ``make mismatch`` (six ``cal_steps`` runs of 130
cycles at tt and ff_hot) runs outside CI; its run of 07:27 took 37 minutes of wall time, six runs at once beside one other whole-converter run.

The CI run of 2026-12-23 at 00:17 (commit e40a2f5, which differs from 3ef7eaf only in documents and the pending
list, a fresh clone beside the shared lock with an empty HOME, nothing else running) ended in SIGNOFF PASS for
birpipe (36 of 36 rows in 3,096 s, three faults caught in 517 s) and ota1. It took 3,653 s of wall time, 53 s over
the 60-minute budget, and 405.0 minutes of CPU time (402.1 user, 2.9 system); on two cores that would take about
203 minutes, beyond CI's 120-minute stop. The whole-converter runs took these minutes of ngspice elapsed time, each
one thread with all eight cores busy:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``wake`` (started 00:21)
     - 30.7
     - 34.6
     - 29.6
     - 30.0
   * - ``cal_ramp`` (started 00:26)
     - 31.3
     - 32.9
     - 31.9
     - 30.2

These eight runs alone took about 251 CPU minutes, as much as the whole CI run of 11:39 on the same netlists, so the
same decks ran markedly slower; we have not found why. The flow started at 00:56, when the whole-converter runs
freed their cores, and its 13 minutes ended the rows at 01:09. An earlier run of the same commit at 23:35, in a
clone with no shared lock beside it, took 3,737 s and 410.9 CPU minutes.

The CI run of 2026-12-24 at 20:40 UTC (commit ada46ad, which differs from 42db166 only in ota1's implants at the
row ends, a test and documents, with the extracted ota1 netlist equal byte for byte; a fresh clone beside the shared
lock with an empty HOME, nothing else running) ended in SIGNOFF PASS for birpipe (36 of 36 rows in 4,192 s, three
faults caught in 1,049 s) and ota1. It took 5,315 s of wall time, 1,715 s over the 60-minute budget, and 570.3
minutes of CPU time (565.7 user, 4.7 system); on two cores that would take about 285 minutes, beyond CI's
120-minute stop. The whole-converter runs took these minutes of ngspice elapsed time, each one thread with all
eight cores busy:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``wake`` (started 20:47)
     - 41.4
     - 46.9
     - 41.3
     - 40.4
   * - ``cal_ramp`` (started 20:54)
     - 42.5
     - 44.5
     - 42.2
     - 40.1

These eight runs took about 339 CPU minutes, a third more than the same decks on the same netlists at 00:17 on
2026-12-23; nothing else ran on the machine, and we have not found why. The flow ran from 21:34 to 21:51.

Per cycle at tt
---------------

.. list-table::
   :header-rows: 1

   * - Deck
     - Set-up before the transient
     - Transient CPU per cycle
     - Newton iterations per time point
   * - ``cal_ramp`` before this work (CI run of 2026-12-21)
     - about 175 s
     - about 44 s under full load
     - 4.9
   * - ``cal_ramp`` with fixed-size gate cells (signoff sim of 2026-12-21, 10:34)
     - 14 s
     - 44 s (2,705 s for 61.5 cycles, beside nine other simulations)
     - 4.6
   * - ``wake`` before this work (CI run of 2026-12-21; iterations from its first 1.5 us)
     - about 175 s
     - about 50 s (69 minutes for 81 cycles)
     - 6.7
   * - ``wake`` with PD driven from its source (signoff sim at ss_cold and ff_hot, 12:05)
     - 14 s
     - 25 s (1,898 to 1,914 s for 76.5 cycles, 20 of them in power-down)
     - 4.5 to 4.6
   * - ``cal_ramp`` with the absolute tolerances as well (signoff sim, 12:36, five simulations at once)
     - 14 s
     - 24 s (1,495 s), codes equal to the run above
     - 4.4
   * - ``cal_ramp`` in the CI run at 13:25, eight simulations at once
     - 11 s
     - 32 s (1,990 s)
     - 4.4
   * - ``wake`` in the CI run at 13:25
     - 14 s
     - 26 s (2,005 s)
     - 4.2

The target of 25 s a cycle at tt is met with five simulations on the eight cores, and missed by 7 s a cycle for
``cal_ramp`` with all eight busy, which is how CI runs it. In the CI run of 19:07, with the high-threshold gates
and the extracted ota1, ``cal_ramp`` at tt took 2,144 s for 62.5 cycles, 34 s a cycle, so the target is missed by
9 s a cycle under CI load.

The leaner stage-1 unit decode (below) was measured against the design before it, both ``cal_ramp`` at tt in
``signoff sim`` runs started together on 2026-12-21 at 21:52 (with a ``settling`` run beside them for its first
7 minutes, the machine otherwise idle). The codes of both runs are equal, every one.

.. list-table::
   :header-rows: 1

   * - Design
     - Transient CPU
     - Per cycle
     - Newton iterations per time point
   * - Commit 524ec50, before the change
     - 2,169 s
     - 34.7 s
     - 4.3
   * - Leaner stage-1 unit decode
     - 2,060 s
     - 33.0 s
     - 4.3

So with the high-threshold gates and the extracted ota1 a cycle takes about 33 s at tt even with two runs on the
machine, and the target of 25 s is missed by 8 s whatever the load.

At tt ``cal_ramp`` also runs the model's parameter decks and the model, about 70 s of CPU after the transient, to
print model_rms_lsb. Its run of 2026-12-22 at 00:22, beside seven other simulations, took 1,763 s in ngspice.

What changed
------------

- **Gate cells of fixed size.** signoff's ``.spiceinit`` sets ``ngbehavior=hsa``, in which ngspice keeps only the
  model bin that a device needs when its w and l are plain numbers. The gate cells took their sizes as parameters,
  so each of their 1,602 devices carried all 40 to 48 bins. Each size in use is now its own cell (``inv_4`` is an
  inverter with a 4 um NMOS). The set-up before the transient fell from about 175 s to 14 s. The block benches gave
  the same figures to the fifth digit (comparator, ladder, bias_startup, input_switch, both loop benches,
  clockgen, at tt).
- **Settling bench.** KLU, and the step left to the truncation error instead of a 0.2 ns cap: 1,088 s of CPU at
  tt became 415 s, and the error moved from 0.0177 to 0.0153 mV at tt. At ss_hot it moved from 0.018 to 0.057 mV
  (CI run at 13:25), still a seventeenth of the 1 mV limit. The deck holds four of CI's eight cores at the
  start, so ``cal_ramp`` waits for it.
- **Wake deck.** PD came through 1 kOhm, and the charge that its gates kick back cost 1.5 times the Newton
  iterations per time point at tt and twice at ff_hot (``doc/notes/wake-pd-source.md``). PD now comes straight
  from its source. RST_N rises before the first CLK edge and the sleep follows exactly eight valid codes, so the
  deck runs 76.5 cycles instead of 81. The wake figure's own definition needs about 76: reset, settle count and
  latency (18), eight codes, 20 cycles of power-down, and after release room for a wake up to 2 us plus the 1 us
  of codes that must follow it. The plan's 45 cycles can't hold that definition.
- **Stage-1 unit decode.** Units 1 and 8 have a fixed level, so they lost their level select and reference
  decode, and take the phase gates straight on their own level's switches. In units 2 to 7 two pass gates on the
  static CAL_EN replace the three NAND gates of the level select. mdac1 went from 436 to 336 MOSFETs and
  ``cal_ramp`` at tt from 2,169 to 2,060 s (table above), with equal codes. ``settling`` at tt moved from 0.032 to
  0.013 mV (signoff sim of 2026-12-21 at 21:41), because the end units' reference switches now turn on two gate
  delays earlier.
- **ss_hot.** The calibration deck needed twice the Newton iterations per time point at ss_hot. The calibration
  lines into stage 1 sit at 0 V and are kicked at every clock edge, and near 0 V the default absolute tolerances
  (1 uV, 1 pA) govern the convergence test. With ``abstol=1e-10 vntol=1e-5`` ss_hot came down from 8.8 to 4.8
  iterations per point, the tt figure, in 900 ns cuts of the deck (``doc/notes/sshot-convergence.md``). Over the
  whole run ss_hot now needs 5.1 iterations per point against 4.4 at tt, and its CI run took 37.7 minutes
  against 86 before. The tt codes are the same with and without these tolerances.

Tried and not kept
------------------

- ``.option bypass=1`` on ``cal_ramp`` at tt (run of 2026-12-21, 10:34): 16% less transient CPU (2,266 s against
  2,705 s), but the codes moved by up to 2 LSB at the top of the ramp, the gain from 515.2 to 516.9 LSB/V and the
  fit error from 0.865 to 0.908 LSB. Its error is of the size that the rows judge, so neither whole-converter deck
  uses it. On the settling deck it moved the error from 0.015 to 0.086 mV.
- An inverter pair at the PD pin, or a 50 Ohm source, in place of the straight drive: 5.1 to 12 iterations per
  point between 300 and 700 ns at tt and ff_hot.
- On the calibration lines, 30 fF of wire load each, or output drivers four times as wide: no change at ss_hot.
- A charge tolerance of 3e-13 or looser gave a wrong stage-1 decision, and Gear integration cost 42% more (earlier
  runs of 2026-12-21); the decks keep 1e-13 and trapezoidal integration.

The way to 30 minutes
---------------------

The eight whole-converter runs need 32 to 38 minutes each under full load, so CI can't reach 30 minutes by
solver options alone, and the leaner stage-1 decode saved only 5%. We measured a chain of 300 inverters with
standard and with high-threshold PMOS (ngspice at tt, 200 ns): the matrix load time per Newton iteration differs
by 7%, so the high-threshold cells alone do not explain the slower runs after the power-down work. The steps left
are:

- the CMFB phase logic made once in the clock generator instead of in each amplifier (four copies of 12 gates,
  about 80 MOSFETs to save, but ota1 is drawn, so its layout must change with it);
- a ``cal_ramp`` that spends fewer awake cycles before the calibration starts (the digital block waits its settle
  count of 14 after reset, and the deck starts from an operating point that is already settled);
- the ``wake`` and ``cal_ramp`` runs at the four corners started first, before ``settling``, so that no long run
  waits for a free core.

OpenROAD flow
-------------

``flow/run_flow.py`` takes the logic through the stock OpenROAD-flow-scripts flow on sky130hd with two threads,
then times the routed block in one OpenROAD session for each Liberty corner. Its run in ``signoff sim
signoff/birpipe.toml flow`` of 2026-12-21 at 23:14, on a machine shared with other simulations, took 16.7 minutes
of CPU time and 10.4 minutes of wall time. Routing took most of it: 389 s for detailed routing (five iterations
from 629 violations to none), and 125 s for global routing with its repair passes. The router's pin access alone
took 3.7 CPU minutes in global routing and 3.9 in detailed routing, since each step computes it afresh. Synthesis,
placement and the clock tree took under a minute together, and the three reading sessions about 15 s. A second
run, by hand with an empty HOME at 23:27, gave the same figures in 14.8 CPU minutes and 9.4 minutes of wall time,
and a third in ``signoff sim`` at 23:39 gave them again in 14.1 CPU minutes and 8.9 minutes.

The run reported these figures, all from the routed block:

- setup slack 8.224 ns at the slow corner and 9.304 ns at the fast corner. The worst path runs from PD, with its
  40 ns host budget after the rising edge, into the falling-edge CODE_VALID register.
- hold slack 0.338 ns slow and 0.122 ns fast, both on the removal check of the synchronized reset.
- no detailed-route or antenna violation.
- 6.55 nW of leakage from the typical Liberty, and a core of 31,637 um2 (1,422 cells after synthesis).

After the step was rounded to a whole LSB, ``signoff sim signoff/birpipe.toml flow`` of 2026-12-22 at 00:29 gave
setup slack of 8.271 and 9.328 ns, hold slack of 0.349 and 0.129 ns, no violation, 6.35 nW and 29,796 um2, in
about 12 minutes of wall time beside four whole-converter runs.
