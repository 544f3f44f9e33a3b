# First ota1 layout: five rule violations

The first GDS from `layout/ota1.py` failed the KLayout deck on three rules and Magic's full rules on three
(`signoff run signoff/ota1.toml --only drc,lvs`, 2026-12-21 at about 17:25). Each had one cause in the script.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| nwell.2a (both tools) | between PMOS arrays | the guard rings of neighbouring arrays stood 1 um apart, so their wells were 0.4 um apart against 1.27 um | arrays are placed 2 um apart, so the wells clear 1.4 um |
| rpm.1a (KLayout) | the two 0.35 um bias resistors | RPM was drawn 0.2 um beyond the poly, 0.75 um wide against 1.27 um | RPM is at least 1.27 um wide, as the kit's own 0.35 um resistor draws it |
| npc.2 (KLayout) | gate contacts of the gate cells | each poly contact had its own NPC square, and contacts on adjacent levels left 0.23 um between squares against 0.27 um | one NPC rectangle covers every gate contact of a cell, and the contacts below an array |
| licon.9 + psdm.5a (Magic) | dummy gate contacts | the dummy gates are contacted above the gate bar, 0.21 um from the p-tap ring against 0.235 um | the top side of the ring moved up 0.2 um, which leaves 0.41 um |
| diff/tap.10 (Magic) | both ends of each gate-cell row | the cells draw their n-tap and well to the cell edge so that neighbours merge, which leaves the end taps with no well overlap | the well is widened by 0.3 um past both ends of each row |

The second GDS was clean in both tools.
