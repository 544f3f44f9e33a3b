# The two CMFB networks coupled in the layout

With the second floorplan of the ota1 layout, `cm_loop` failed at tt: the output common-mode loop read 23.6 dB at
10 Hz with its phase at -174 degrees, a positive loop (`signoff sim signoff/birpipe.toml cm_loop --corner tt`,
2026-12-21 at about 17:50). The schematic reads 19.9 dB at 7 degrees.

Cause: the extraction put 9.1 fF between CMC1 and CMC2. Their tracks were neighbours in the channels (the tracks
were in alphabetical order), and both spines ran side by side for most of the height. A step on the load gates
moved CMC2, the coupling moved the first-stage loop's held charge, and that loop moved XA and XB by 8% of the step,
which drove the outputs harder through the output devices than the loads did directly. The first-stage loop's
sense and reference nodes (S1A, S1B, R1A to R1C) picked up another 3 fF from the output network.

Fix, in three steps:
- Tracks of the differential path and of both CMFB networks alternate with quiet tracks (supplies, bias, clocks),
  and the second side of each pair takes a track after all first sides.
- Their spines keep a free slot between them.
- Each CMFB network's switches sit under their own capacitors: the first stage's at the bottom, next to the sinks
  that CMC1 drives, and the output stage's right above the Miller capacitors, next to the loads.

CMC1 to CMC2 is now 1.4 fF and the rest of the cross terms are under 0.7 fF. The loop reads 20.1 dB and 86 degrees
at tt, and the worst corner is ss_cold with 60.7 degrees (schematic 64.5), see `doc/ota1_layout.rst`.
