ota1 layout
===========

The stage-1 amplifier is drawn by ``layout/ota1.py`` with klayout.db, straight from plain rectangles. The script
writes ``build/gds/ota1.gds`` and the picture ``doc/ota1_layout.png``. The layout is 91.75 um wide and 171.25 um
high (15,711 um2), with 192 transistor fingers (dummies included), ten MIM capacitors and four poly resistors.

.. image:: ota1_layout.png

Floorplan
---------

We stack the blocks in rows, each with a routing channel above it, from the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - first-stage CMFB
     - its four 50 fF capacitors, then the reset switch and its eleven switches
   * - bias
     - the PMOS sources (every unit of the reference diode in one array), the VXREF replica, power-down devices
   * - input
     - the sinks with the VBN diode, the input pair, the two cascode-bias resistors
   * - cascode
     - NMOS and PMOS cascodes with their replicas
   * - output
     - the output devices and loads, the two nulling resistors, the output power-down devices
   * - Miller
     - the two 0.26 pF capacitors
   * - output CMFB
     - its eleven switches, then its four capacitors
   * - CMFB gates
     - the clock gates of both networks

Each CMFB network sits next to the devices that it drives, so CMC1 and CMC2 stay short and apart.

Devices
-------

- Fingers are as wide as the schematic's units (8 um for the input pair and every PMOS of 8 um, 4 or 5 um for the
  NMOS), so the extracted devices take the schematic's model bins (``doc/notes/ota1-finger-bins.md``).
- The input pair is common-centroid (ABBA, one finger on each side of each drain), in a well of its own tied to
  TAIL. The sinks alternate A and B finger by finger, and the output devices, loads, cascodes and PMOS sources are
  interdigitated in pairs of fingers that share a drain.
- Every array has shorted dummy fingers at both ends and its own guard ring (p-tap, or n-tap in its well).
- The resistors follow the kit's res_high_po geometry (slotted end contacts, each in its own p-tap ring). The MIM
  capacitors have their bottom plate on met3 and the top plate (the schematic's first node) on met4.
- inv, nor2, nand2, tgate_lvt and tgate_lvt_1 are subcells of the sizes in ``spice/``. The cells of a row share
  one frame, so their wells, implants and taps merge. The well (0.3 um) and the implants (0.125 um) run past both
  ends of each row to enclose the end taps.

Wiring
------

Every source, drain, gate bar and ring rises on met1 to its net's met2 track in the channel above its row. A net
in more than one channel gets a met3 spine in the free slot nearest the middle of its contacts. Spines keep 1.2 um
away from the Miller and output CMFB capacitors. Signal tracks (the differential path and both CMFB networks)
alternate with supply, bias and clock tracks, and signal spines keep a free slot between them
(``doc/notes/ota1-cmfb-coupling.md``). The ports and the nets that the benches probe are labelled on met2 in the
top cell. PA has no device in ota1, so its label sits on a pad of its own.

Checks
------

``make layout`` writes the GDS. ``signoff run signoff/ota1.toml`` runs both DRC decks, LVS, the extraction, the
phase-margin row at the four corners on the extracted netlist and the planted fault
(``tests/faults/input_pair_body.patch``, which ties the pair's well to VDD and is caught by LVS). Neither DRC
deck has the implant enclosure rules nsd.5a and psd.5a (0.125 um of nsdm or psdm around diffusion and tap);
``tests/test_ota1_implants.py`` checks them on the GDS with klayout.db, in ``make test``
(``doc/notes/ota1-implant-enclosure.md``). In
``signoff/birpipe.toml`` ota1 has its layout key, so every converter bench simulates the extracted ota1.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
     - Run
   * - DRC, KLayout deck and Magic's full rules
     - no violation
     - ``signoff run signoff/ota1.toml``, 2026-12-24 at 20:38 (UTC)
   * - LVS
     - 121 devices and 14 ports match
     - same
   * - area (ota1.area_um2)
     - 15,711 um2
     - same
   * - extracted wiring (ota1.wiring_fF)
     - 1,316 fF, of which 61 to 66 fF on XA, XB, OUTP and OUTN each
     - same
   * - phase_margin (``ota1_loop``, at least 55 degrees)
     - 74.9 (tt), 78.6 (ss_cold), 76.1 (ss_hot), 73.9 (ff_hot) degrees
     - same
   * - crossover at beta 0.19
     - 49.6 (tt), 50.4 (ss_cold), 37.2 (ss_hot), 48.9 (ff_hot) MHz
     - same
   * - phase margin at beta 1, for information
     - 60.5 (tt), 68.5 (ss_cold), 63.9 (ss_hot), 53.7 (ff_hot) degrees
     - same
   * - implant enclosure, nsd.5a and psd.5a
     - no violation
     - ``python3 -m pytest tests/test_ota1_implants.py``, 2026-12-24

The converter's benches that reach ota1 were run on the extracted ota1 from ``signoff/birpipe.toml`` (commit
977fda9), the rest of the converter on its schematics:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted ota1
     - Run
   * - settling, stage-1 residue error
     - 1 mV
     - 0.0158 mV (tt)
     - ``signoff sim signoff/birpipe.toml settling --corner tt``, 2026-12-21 at 18:16
   * - cm_loop_first, first-stage common-mode loop
     - 55 degrees
     - 93.7 (tt), 72.9 (ss_cold), 83.7 (ss_hot), 98.5 (ff_hot) degrees
     - ``signoff sim signoff/birpipe.toml cm_loop --corner C``, 2026-12-21 at 18:24
   * - cm_loop_out, output common-mode loop
     - 55 degrees
     - 85.9 (tt), 60.7 (ss_cold), 72.8 (ss_hot), 93.5 (ff_hot) degrees
     - same
   * - cmfb, common-mode error after an upset
     - 10 mV
     - 7.17 (tt), 6.35 (ss_cold), 5.93 (ss_hot), 8.69 (ff_hot) mV; the schematic gave 6.66, 5.90, 5.42 and 7.89
     - ``signoff sim signoff/birpipe.toml cmfb --corner C``, 2026-12-21: tt at 18:16, ff_hot at 18:20, ss_hot at
       18:27, ss_cold at 18:37

The schematic gave 64.5 degrees for the output loop at ss_cold, so the layout costs that loop 4 degrees there.
The crossover at ss_hot, 37.2 MHz, is below the plan's budget of 40 MHz. Settling was run at tt only, and
``cal_ramp`` and ``wake`` were not run on the extracted ota1.
