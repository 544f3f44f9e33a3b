# Multiplied devices drew one unit's mismatch

No deck had run with mismatch before the sampled benches. ota1 and ota2 built their tail, sinks, cascodes, top
sources, output devices and loads with `m=`. The kit's MOSFET subcircuits draw a threshold shift once per
instance, at a sigma of 1/sqrt(w l mult), and ngspice's `m=` multiplies the device without touching the draw. A
device of eight units therefore had one draw at a single unit's sigma, sqrt(8) times too wide.

Fix: every multiplied device also carries `mult=` equal to its `m=`. The kit uses mult only in the draw, so the
current is unchanged and the sigma scales with the whole area. The comparator, ladder, bias and clock generator
have no multiplied devices, and in mdac1 and mdac2 every capacitor unit is its own instance.

`tests/cases/mult_draw.py` compares three builds of the same device, 200 copies each, at seed 11 (about six
minutes, since it loads the kit with `.lib`). Run of 2026-12-21 at 17:16:

| Device | Eight instances | m=8 | m=8 mult=8 |
|---|---|---|---|
| nfet_01v8, 4/0.5, 157 uA | 1.27% | 3.48% | 1.25% |
| pfet_01v8, 8/0.5, 0.72 uA | 1.95% | 5.35% | 1.91% |
| pfet_01v8_lvt, 8/1, 40.5 uA | 1.28% | 3.66% | 1.36% |

The spread is the standard deviation of the drain current over its mean. Mean currents agree within 0.2%.

The loop benches gave the same figures after the change (ota1 phase margin 80.32 deg, ota2 77.23 deg, `signoff
sim` at tt, 16:19), and so did settling (0.0153 mV, tt, 16:20), since without a seed the draw is zero.

## Draws follow the deck's order

ngspice takes the draws in the order in which it expands the instances. One extra capacitor placed ahead of mdac1
in the `mdac1_caps` deck changed every unit's value at the same seed (unit p1 from 50.109 to 49.931 fF). The same
seed therefore gives different draws in different decks, and the converter decks draw their own. A model that
needs the capacitors or comparator thresholds of a sample must take them from the run of the bench that printed
them (`mdac1_caps`, `comparator_offset`), not from another deck at the same seed. The corner does not change which
draw a device gets: at one seed the stage-1 gain terms of `mdac1_caps` agree within 0.0002 at all four corners.
