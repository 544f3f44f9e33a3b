"""Implant enclosure of ota1's diffusion and taps, which neither DRC deck that signoff runs checks.

Rules nsd.5a and psd.5a: min. enclosure of diffusion or tap by nsdm, and by psdm, 0.125 um. Every edge of
diffusion or tap under an implant is held to it here, with no exception for butting edges.
"""

import os
import subprocess

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "ota1.gds")
ENCLOSURE = 0.125  # um, nsd.5a and psd.5a


def merged(layout, cell, layer, datatype):
    return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()


@pytest.mark.parametrize("rule, implant", [("nsd.5a", (93, 44)), ("psd.5a", (94, 20))])
def test_implant_encloses_diffusion_and_tap(rule, implant):
    subprocess.run(["make", "-s", "layout"], cwd=ROOT, check=True)
    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    active = (merged(layout, top, 65, 20) + merged(layout, top, 65, 44)).merged()
    region = merged(layout, top, *implant)
    covered = active & region
    assert not covered.is_empty(), f"{rule}: no diffusion or tap under the implant"
    errors = region.enclosing_check(covered, round(ENCLOSURE / layout.dbu))
    # An implant edge flush with the diffusion (zero enclosure) is among the errors.
    places = [(round(e.first.p1.x * layout.dbu, 3), round(e.first.p1.y * layout.dbu, 3)) for e in errors.each()]
    assert not places, f"{rule}: {len(places)} edges enclosed by less than {ENCLOSURE} um, at {places[:6]}"
