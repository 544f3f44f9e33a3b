# Row-end taps without implant enclosure

A run of commit 42db166 from a clean checkout reported two rules of the kit that neither DRC deck run by
`signoff run signoff/ota1.toml` checks: nsd.5a and psd.5a, min. enclosure of diffusion or tap by nsdm and by
psdm, 0.125 um. Each had six violations, at the left and right ends of the three rows of gate cells.

Cause: the gate cells draw their taps and implants to the cell edge, so that neighbours in a row merge. At the
two ends of a row the tap and its implant end on the same edge, with no enclosure. The well had the same gap and
was already widened past both ends of each row; the implants were not.

Fix: `draw_cells` in `layout/ota1.py` widens nsdm and psdm by 0.125 um past both ends of each row, as it widens
the well by 0.3 um. `tests/test_ota1_implants.py` checks both rules on the GDS with klayout.db; it found the six
violations of each rule in the old layout and none in the new one. The extracted netlist is the same as before
(compared byte for byte), so no simulated figure changes.
