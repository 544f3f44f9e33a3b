CPU time of the whole-converter runs
====================================

The converter has 2,292 MOSFETs in transient (27 comparators of 25, mdac1 436, three mdac2 142 each, four
amplifiers 105 each, clockgen 220) plus the logic in d_cosim. Every run pays about 175 s to read the netlist and
solve the operating point before its transient starts.

We timed the converter at tt on the way, each run beside six to seven other simulations on the eight cores:

.. list-table::
   :header-rows: 1

   * - Run
     - Cycles
     - Transient time points
     - Transient CPU
     - Per cycle
   * - ``tran 0.1n``, reltol 1e-4 (first deck)
     - 3.5
     - about 3,700 a 350 ns
     - not finished; about 220 s a cycle from its progress
     - 220 s
   * - ``tran 1n``, reltol 1e-3, ten cycles (the ``cal_ramp`` testbench stopped after ten cycles)
     - 10.5
     - 8,223 (2,058 rejected)
     - 905 s
     - 86 s
   * - as above, 4.5 cycles, default charge tolerance
     - 4.5
     - 3,266
     - 503 s
     - 112 s
   * - as above, charge tolerance 100 fC
     - 4.5
     - 1,658
     - 324 s
     - 72 s

The step cap of ``tran 0.1n``, not the circuit, set the first run's time points. With ``tran 1n`` and a charge
tolerance of 100 fC the whole-converter benches take about 70 s a cycle under full load: ``cal_ramp`` runs 61
cycles and ``wake`` 81, of which 20 are in power-down and cheap. Both benches have ``minutes = 110``. CI runs
the four corners of both at once, so its wall time is set by the slowest of those eight runs.

Solver and step options
-----------------------

We compared solver and step options on a 6.5-cycle run at tt (``tran 1n``, reltol 1e-3, charge tolerance 100 fC),
two to four runs at once on the eight cores, in the run folders of 2026-12-21. Every run spent about 156 s
expanding subcircuits and parameters and 47 s parsing before its operating point: each kit MOSFET carries its own
copy of the binned model cards, so the deck grows to 512,000 lines and 2.3 GB.

.. list-table::
   :header-rows: 1

   * - Options
     - Time points (rejected)
     - Newton iterations
     - Transient CPU
   * - default sparse solver
     - 2,644
     - 12,164
     - 319 s
   * - KLU
     - 2,511 (557)
     - 11,303
     - 179 to 195 s
   * - KLU, step cap 5 ns
     - 2,266 (606)
     - 16,780
     - 266 s
   * - KLU, Gear integration
     - 3,447 (832)
     - 16,134
     - 291 s
   * - KLU, ``trtol=10``
     - 2,511 (557)
     - 11,303
     - 203 s, same waveforms as KLU

KLU cuts the factor time from 90 s to 25 s and the solve time from 38 s to 7 s, and both whole-converter benches
now use it. A longer step cap or Gear integration costs more Newton iterations than it saves in time points. Each
cycle spends about two thirds of its time points within 5 ns of the two CLK edges.

The whole CI run of 2026-12-20 on a fresh clone started eight whole-converter runs together, four corners of each
bench. Each ``cal_ramp`` run took 4,300 to 4,400 s of wall time (tt 4,390 s), about 70 s a cycle. The ``wake``
runs had not finished after 5,400 s, the 90 minutes then set, and were stopped, so their figures are not known;
``minutes`` is now 110. The whole CI run took 91 minutes of wall time and ended in SIGNOFF FAIL: the wake rows had
no value, and the misses of convert_corners and bias_startup at ss_cold were not yet on the pending list (they are
now). Its CPU time was not recorded, since the run ended through the failing sign-off before the script's
closing lines. The CI aim of 30 minutes is not met: the eight
long runs alone need about 95 minutes on eight cores.

The CI run of 2026-12-21 on a fresh clone ran the design with the threshold-referenced bias, the low-threshold
switches and KLU. Its four ``wake`` runs started with the first block benches, and the four ``cal_ramp`` runs 16
minutes later, once the block benches had left their slots. ``cal_ramp`` took 43 to 45 minutes of wall time at tt,
ss_cold and ff_hot and 86 at ss_hot, and ``wake`` 69 minutes at tt and 77 at ss_hot. The ``wake`` runs at ss_cold
and ff_hot had not finished after the 110-minute bench limit and were stopped. The whole run took 6,615 s of wall
time and 628 minutes of CPU time (user and system) and ended in SIGNOFF FAIL. The CI aim of 30 minutes is not met: the eight whole-converter runs need
more than 440 core-minutes on eight cores.
