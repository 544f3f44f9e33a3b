"""Draws ota1 with klayout.db: writes build/gds/ota1.gds and generates doc/ota1_layout.png."""

import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "ota1.gds")
PNG = os.path.join(ROOT, "doc", "ota1_layout.png")

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, LVTN, NPC, RPM, POLYRES, CAPM = (93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13), (89, 44)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5)}

SD = 0.5  # source or drain strip between gates
TRACK = 0.6  # channel track pitch
SPINE = 0.9  # vertical met3 pitch

layout = db.Layout()
layout.dbu = 0.001


def grid(value):
    return int(round(value / 0.005)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    cell.shapes(layout.layer(*layer)).insert(db.Box(grid(x1), grid(y1), grid(x2), grid(y2)))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(cell, layer, x, y1, y2, size, pitch):
    """Cuts of one size centred on x, spread evenly between y1 and y2."""
    count = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    start = (y1 + y2) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        square(cell, layer, x, start + index * pitch, size)


def row_of(cell, layer, y, x1, x2, size, pitch):
    count = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        square(cell, layer, start + index * pitch, y, size)


def label(cell, layer, x, y, text):
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, grid(x), grid(y)))


# CONTACT STACKS
def diff_strip(cell, x, y1, y2, metal=True):
    """Licon column on diffusion with local interconnect, and mcon to a met1 strip if asked."""
    column(cell, LICON, x, y1 + 0.1, y2 - 0.1, 0.17, 0.34)
    count = max(1, int((y2 - y1 - 0.37) / 0.34 + 1e-6) + 1)
    half = (count - 1) * 0.34 / 2 + 0.085 + 0.08
    middle = (y1 + y2) / 2
    rect(cell, LI, x - 0.085, middle - half, x + 0.085, middle + half)
    if metal:
        column(cell, MCON, x, middle - half, middle + half, 0.17, 0.36)
        return middle - half
    return None


def poly_head(cell, x, y):
    """Poly pad with a licon and local interconnect, centred on (x, y)."""
    rect(cell, POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    square(cell, LICON, x, y, 0.17)
    rect(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def via1_at(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    rect(cell, M1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def via2_at(cell, x, y):
    square(cell, VIA2, x, y, 0.2)


def tap_ring(cell, x1, y1, x2, y2, kind):
    """Tap ring with licons and local interconnect; kind 'p' ties the substrate, 'n' the well."""
    width = 0.41
    for bx1, by1, bx2, by2 in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                               (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        rect(cell, TAP, bx1, by1, bx2, by2)
        rect(cell, LI, bx1 + 0.04, by1 + 0.04, bx2 - 0.04, by2 - 0.04)
        rect(cell, PSDM if kind == "p" else NSDM, bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)
    middle = width / 2
    row_of(cell, LICON, y1 + middle, x1 + 0.5, x2 - 0.5, 0.17, 0.5)
    row_of(cell, LICON, y2 - middle, x1 + 0.5, x2 - 0.5, 0.17, 0.5)
    column(cell, LICON, x1 + middle, y1 + 0.5, y2 - 0.5, 0.17, 0.5)
    column(cell, LICON, x2 - middle, y1 + 0.5, y2 - 0.5, 0.17, 0.5)
    if kind == "n":
        rect(cell, NWELL, x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
    # The rail leaves from the top left corner.
    square(cell, MCON, x1 + middle, y2 - middle, 0.17)
    return x1 + middle, y2 - middle - 0.115


# TRANSISTOR ROW
def mos_row(cell, x0, y0, kind, w, l, islands, top=None, bottom=None, lvt=False, body=None):
    """Fingers of one width and length in diffusion islands, inside a guard ring.

    Each island alternates strip nets and gate nets; the gate "D" is a dummy tied to its outer strip.
    Gates on net top are contacted above the diffusion, gates on net bottom below. Returns the met1
    drops (x, y, net) that the channel above collects, and the ring's outer box.
    """
    drops, heads, dummies = [], {"top": [], "bottom": []}, []
    x, first, last = x0, None, None
    y1, y2 = y0, y0 + w
    for island in islands:
        start = x
        for index, item in enumerate(island):
            if index % 2 == 0:
                low = diff_strip(cell, x, y1, y2)
                drops.append((x, low - 0.03, item))
                first = x if first is None else first
                last = x
                x += SD / 2
            else:
                gate = x + l / 2
                if item == "D":
                    outer = x - SD / 2 if index == 1 else x + l + SD / 2
                    dummies.append((gate, outer))
                    rect(cell, POLY, x, y1 - 0.13, x + l, y2 + 1.1)
                elif item == top:
                    heads["top"].append(gate)
                    rect(cell, POLY, x, y1 - 0.13, x + l, y2 + 0.46)
                elif item == bottom:
                    heads["bottom"].append(gate)
                    rect(cell, POLY, x, y1 - 0.46, x + l, y2 + 0.13)
                else:
                    raise ValueError(f"gate {item} is neither {top} nor {bottom}")
                x += l + SD / 2
        rect(cell, DIFF, start - SD / 2, y1, x, y2)
        x += 0.4 + SD / 2
    right = last + SD / 2
    left = first - SD / 2
    implant = PSDM if kind == "p" else NSDM
    rect(cell, implant, left - 0.125, y1 - 0.125, right + 0.125, y2 + 0.125)

    # gate bars
    drop_right, drop_left = last + 0.6, first - 0.6
    if heads["top"]:
        for gate in heads["top"]:
            poly_head(cell, gate, y2 + 0.465)
        rect(cell, LI, min(heads["top"]) - 0.165, y2 + 0.34, drop_right + 0.12, y2 + 0.59)
        square(cell, MCON, drop_right, y2 + 0.465, 0.17)
        drops.append((drop_right, y2 + 0.35, top))
    if heads["bottom"]:
        for gate in heads["bottom"]:
            poly_head(cell, gate, y1 - 0.465)
        rect(cell, LI, drop_left - 0.12, y1 - 0.59, max(heads["bottom"]) + 0.165, y1 - 0.34)
        square(cell, MCON, drop_left, y1 - 0.465, 0.17)
        drops.append((drop_left, y1 - 0.58, bottom))

    # dummies
    for gate, outer in dummies:
        poly_head(cell, gate, y2 + 1.095)
        rect(cell, LI, min(gate - 0.165, outer - 0.085), y2 + 0.97, max(gate + 0.165, outer + 0.085), y2 + 1.22)
        square(cell, MCON, outer, y2 + 1.095, 0.17)
    if dummies or heads["top"]:
        rect(cell, NPC, left, y2 + 0.28, right, y2 + (1.28 if dummies else 0.65))
    if heads["bottom"]:
        rect(cell, NPC, left, y1 - 0.65, right, y1 - 0.28)
    ring = (drop_left - 0.7, y1 - (1.3 if heads["bottom"] else 0.9), drop_right + 0.7, y2 + 2.0)
    if lvt:
        rect(cell, LVTN, left - 0.2, y1 - 0.8, right + 0.2, y2 + 1.45)
    rx, ry = tap_ring(cell, *ring, "n" if kind == "p" else "p")
    drops.append((rx, ry, body or ("VDD" if kind == "p" else "VSS")))
    return drops, ring


# POLY RESISTOR
def resistor(cell, x0, y0, width, length, a, b):
    """res_high_po of one width, drawn along x, in its own substrate ring. Returns drops and ring."""
    head = 2.08
    y1, y2 = y0, y0 + width
    xa, xb = x0 + head, x0 + head + length
    rect(cell, POLY, x0, y1, xb + head, y2)
    rect(cell, POLYRES, xa, y1, xb, y2)
    middle = (y1 + y2) / 2
    rpm = max(width / 2 + 0.2, 0.635)
    rect(cell, RPM, x0 - 0.2, middle - rpm, xb + head + 0.2, middle + rpm)
    rect(cell, NPC, x0 - 0.095, y1 - 0.095, xb + head + 0.095, y2 + 0.095)
    rect(cell, PSDM, x0 - 0.575, y1 - 0.575, xb + head + 0.575, y2 + 0.575)
    slots = [middle] if width < 1 else [middle - 0.355, middle + 0.355]
    drops = []
    for end, sign, net in ((xa, -1, a), (xb, 1, b)):
        for slot in slots:
            rect(cell, LICON, end, slot - 0.095, end + sign * 2.0, slot + 0.095)
        rect(cell, LI, end - sign * 0.08, y1, end + sign * 2.08, y2)
        outer = end + sign * 1.04
        mcons = [middle] if width < 1 else [middle - 0.36, middle, middle + 0.36]
        for y in mcons:
            row_of(cell, MCON, y, min(end, end + sign * 2.0) + 0.06, max(end, end + sign * 2.0) - 0.06, 0.17, 0.36)
        rect(cell, M1, end - sign * 0.055, y1 + 0.01 if width > 1 else middle - 0.145,
             end + sign * 2.05, y2 - 0.01 if width > 1 else middle + 0.145)
        drops.append((outer, middle, net))
    ring = (x0 - 0.9, y1 - 0.9, xb + head + 0.9, y2 + 0.9)
    rx, ry = tap_ring(cell, *ring, "p")
    drops.append((rx, ry, "VSS"))
    return drops, ring


# MIM CAPACITOR
def capacitor(cell, x0, y0, side):
    """cap_mim_m3_1 of one square side; returns the met3 plate box and the met4 plate box."""
    rect(cell, CAPM, x0, y0, x0 + side, y0 + side)
    rect(cell, M3, x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    rect(cell, M4, x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
    count = int((side - 0.6 - 0.2) / 0.4) + 1
    start = x0 + side / 2 - (count - 1) * 0.2
    for i in range(count):
        for j in range(count):
            square(cell, VIA3, start + i * 0.4, start - x0 + y0 + j * 0.4, 0.2)
    return (x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2), (x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)


# GATE CELLS
def gate_cell(name, wn, wp, ln, lp, strips, gates, frame, lvt=False):
    """A gate as a subcell: NMOS below, PMOS above, pins as met1 columns ending at the top edge.

    strips lists (nmos net, pmos net) per strip, None for an uncontacted one. gates lists
    (nmos gate, pmos gate) per finger; equal nets share one poly line. Cells of one row share a frame
    (widest NMOS, widest PMOS, most gate levels), so their wells, implants and taps line up.
    Returns the cell, its pin columns, its width and its height.
    """
    cell = layout.create_cell(name)
    pitch = SD + max(ln, lp)
    pins = ["VSS", "VDD"] + list(dict.fromkeys(net for pair in gates for net in pair))
    pin_x = {net: 0.35 + 0.6 * index for index, net in enumerate(pins)}
    first = 0.35 + 0.6 * len(pins) + 0.2
    strip_x = [first + index * pitch for index in range(len(strips))]
    width = strip_x[-1] + SD / 2 + 0.45

    # heights
    yn0 = 1.0
    yn1 = yn0 + wn
    frame_wn, frame_wp, frame_levels = frame
    levels = []
    for pair in gates:
        levels += [pair[0]] if pair[0] == pair[1] else list(pair)
    level_y = {net: yn0 + frame_wn + 0.465 + 0.6 * index for index, net in enumerate(levels)}
    yp0 = yn0 + frame_wn + 0.6 + 0.6 * frame_levels
    yp1 = yp0 + wp
    tap_y = yp0 + frame_wp + 0.5
    top = tap_y + 0.41 + 0.5

    # taps and wells
    rect(cell, TAP, 0, 0.1, width, 0.51)
    rect(cell, LI, 0, 0.14, width, 0.47)
    rect(cell, PSDM, 0, -0.025, width, 0.635)
    row_of(cell, LICON, 0.305, 0.2, width - 0.2, 0.17, 0.5)
    rect(cell, TAP, 0, tap_y, width, tap_y + 0.41)
    rect(cell, LI, 0, tap_y + 0.04, width, tap_y + 0.37)
    rect(cell, NSDM, 0, tap_y - 0.125, width, tap_y + 0.535)
    row_of(cell, LICON, tap_y + 0.205, 0.2, width - 0.2, 0.17, 0.5)
    rect(cell, NWELL, 0, yp0 - 0.4, width, tap_y + 0.41 + 0.3)
    rect(cell, NSDM, 0, yn0 - 0.125, width, yn0 + frame_wn + 0.125)
    rect(cell, PSDM, 0, yp0 - 0.125, width, yp0 + frame_wp + 0.125)
    if lvt:
        rect(cell, LVTN, 0, yn0 - 0.4, width, yp0 + frame_wp + 0.4)

    # diffusion and strips
    rect(cell, DIFF, strip_x[0] - SD / 2, yn0, strip_x[-1] + SD / 2, yn1)
    rect(cell, DIFF, strip_x[0] - SD / 2, yp0, strip_x[-1] + SD / 2, yp1)
    spans = {}
    for x, (nnet, pnet) in zip(strip_x, strips):
        for net, y1, y2, power, rail in ((nnet, yn0, yn1, "VSS", 0.3), (pnet, yp0, yp1, "VDD", tap_y + 0.2)):
            if net is None:
                continue
            low = diff_strip(cell, x, y1, y2, metal=net != power)
            if net == power:
                rect(cell, LI, x - 0.085, min(rail, y1 + 0.1), x + 0.085, max(rail, y2 - 0.1))
            else:
                span = spans.setdefault((net, x), [low - 0.03, y2 - low + y1 + 0.03])
                span[0], span[1] = min(span[0], low - 0.03), max(span[1], y2 - low + y1 + 0.03)

    # gates
    rect(cell, NPC, 0.2, yn0 + frame_wn + 0.28, width - 0.2, max(level_y.values()) + 0.185)
    for index, (ngate, pgate) in enumerate(gates):
        x = strip_x[index] + SD / 2 + (pitch - SD) / 2
        if ngate == pgate:
            rect(cell, POLY, x - ln / 2, yn0 - 0.13, x + ln / 2, yp1 + 0.13)
            heads = [(ngate, ln)]
        else:
            rect(cell, POLY, x - ln / 2, yn0 - 0.13, x + ln / 2, level_y[ngate])
            rect(cell, POLY, x - lp / 2, level_y[pgate], x + lp / 2, yp1 + 0.13)
            heads = [(ngate, ln), (pgate, lp)]
        for net, _ in heads:
            y = level_y[net]
            poly_head(cell, x, y)
            rect(cell, LI, pin_x[net] - 0.085, y - 0.125, x + 0.165, y + 0.125)
            square(cell, MCON, pin_x[net], y, 0.17)
            rect(cell, M1, pin_x[net] - 0.145, y - 0.115, pin_x[net] + 0.145, top)

    # rails
    square(cell, MCON, pin_x["VSS"], 0.305, 0.17)
    rect(cell, M1, pin_x["VSS"] - 0.145, 0.19, pin_x["VSS"] + 0.145, top)
    square(cell, MCON, pin_x["VDD"], tap_y + 0.205, 0.17)
    rect(cell, M1, pin_x["VDD"] - 0.145, tap_y + 0.09, pin_x["VDD"] + 0.145, top)

    # signal columns
    jog = yn0 + frame_wn + 0.3 + 0.6 * frame_levels / 2
    for net in dict.fromkeys(net for net, _ in spans):
        xs = sorted(x for other, x in spans if other == net)
        for x in xs:
            low, high = spans[net, x]
            if len(xs) > 1:
                low, high = min(low, jog - 0.15), max(high, jog + 0.15)
            if x == xs[-1]:
                high = top
            rect(cell, M1, x - 0.145, low, x + 0.145, high)
        if len(xs) > 1:
            rect(cell, M1, xs[0], jog - 0.15, xs[-1], jog + 0.15)
        pin_x[net] = xs[-1]
    return cell, pin_x, width, top


# CELLS OF THE GATES
LOGIC_FRAME = (0.84, 1.68, 2)
SWITCH_FRAME = (1.0, 2.0, 2)
INV = gate_cell("inv", 0.42, 0.84, 0.15, 0.15, [("VSS", "VDD"), ("Y", "Y")], [("A", "A")], LOGIC_FRAME)
NOR2 = gate_cell("nor2", 0.42, 1.68, 0.15, 0.15, [("Y", "VDD"), ("VSS", None), ("Y", "Y")],
                 [("A", "A"), ("B", "B")], LOGIC_FRAME)
NAND2 = gate_cell("nand2", 0.84, 0.84, 0.15, 0.15, [("Y", "Y"), (None, "VDD"), ("VSS", "Y")],
                  [("A", "A"), ("B", "B")], LOGIC_FRAME)
TGATE = gate_cell("tgate_lvt", 0.42, 0.84, 0.15, 0.35, [("A", "A"), ("B", "B")], [("EN", "ENB")], SWITCH_FRAME, lvt=True)
TGATE_1 = gate_cell("tgate_lvt_1", 1.0, 2.0, 0.15, 0.35, [("A", "A"), ("B", "B")], [("EN", "ENB")], SWITCH_FRAME, lvt=True)

LOGIC = [
    (INV, "PDH PDHB"), (INV, "PDH PDHD1"), (INV, "PDHD1 PDHD2"), (INV, "PDHD2 PDHD3"), (INV, "PDHD3 PDHD"),
    (NOR2, "PDH PDHD SEN"), (INV, "SEN SENB"), (NAND2, "PSB PDHB RF"), (INV, "RF RFB"),
    (NOR2, "PAB PDH SH"), (INV, "SH SHB"), (INV, "PD PDB"),
]
SWITCHES = [
    (TGATE_1, "XA XB PS PSB"),
    (TGATE, "XA S1A SEN SENB"), (TGATE, "XB S1B SEN SENB"), (TGATE, "S1A VXREF PDH PDHB"),
    (TGATE, "S1B VXREF PDH PDHB"), (TGATE, "CMC1 VBN PDH PDHB"), (TGATE, "R1A VXREF RF RFB"),
    (TGATE, "R1B VXREF RF RFB"), (TGATE, "R1C VBN RF RFB"), (TGATE, "R1A S1A SH SHB"),
    (TGATE, "R1B S1B SH SHB"), (TGATE, "R1C CMC1 SH SHB"),
    (TGATE, "OUTP S2A SEN SENB"), (TGATE, "OUTN S2B SEN SENB"), (TGATE, "S2A VCM PDH PDHB"),
    (TGATE, "S2B VCM PDH PDHB"), (TGATE, "CMC2 IBIAS PDH PDHB"), (TGATE, "R2A VCM RF RFB"),
    (TGATE, "R2B VCM RF RFB"), (TGATE, "R2C IBIAS RF RFB"), (TGATE, "R2A S2A SH SHB"),
    (TGATE, "R2B S2B SH SHB"), (TGATE, "R2C CMC2 SH SHB"),
]
PINS = {"inv": "A Y", "nor2": "A B Y", "nand2": "A B Y", "tgate_lvt": "A B EN ENB", "tgate_lvt_1": "A B EN ENB"}

# CAPACITORS: side, top plate, bottom plate
MILLER = [(11.2, "ZA", "OUTP"), (11.2, "ZB", "OUTN")]
HELD = [
    (4.85, "S1A", "CMC1"), (4.85, "S1B", "CMC1"), (4.85, "R1A", "R1C"), (4.85, "R1B", "R1C"),
    (4.85, "S2A", "CMC2"), (4.85, "S2B", "CMC2"), (4.85, "R2A", "R2C"), (4.85, "R2B", "R2C"),
]


def units(source, gate, drains):
    """Units of two fingers, each pair sharing its drain between sources."""
    strips = [source]
    for drain in drains:
        strips += [gate, drain, gate, source]
    return strips


def with_dummies(island):
    return [island[0], "D"] + island + ["D", island[-1]]


def lone_dummy(net):
    return [net, "D", net]


# TRANSISTOR ROWS: each entry draws one guarded array at (x, y)
# Fingers are as wide as the schematic's units, so that the extracted devices fall in the same model bins.
BIAS_ROW = [
    # PMOS sources, all units of the reference diode
    lambda x, y: mos_row(top, x, y, "p", 8, 0.5, [
        lone_dummy("VDD"), units("VDD", "IBIAS", "PA1 PB1 TAIL TAIL".split()),
        ["IBIAS", "IBIAS", "VDD", "IBIAS", "VBNC"], ["VBN", "IBIAS", "VDD", "IBIAS", "VXREF"],
        units("VDD", "IBIAS", "TAIL TAIL PB1 PA1".split()), lone_dummy("VDD")], top="IBIAS"),
    lambda x, y: mos_row(top, x, y, "p", 1, 0.15, [["IBIAS", "PDB", "VDD", "PDB", "VBPC"]], top="PDB"),
    lambda x, y: mos_row(top, x, y, "n", 5.3, 0.5, [with_dummies(["VSS", "VXREF", "VXREF"])], top="VXREF"),
    lambda x, y: mos_row(top, x, y, "n", 1, 0.15, [["VBN", "PD", "VSS", "PD", "VBNC"], ["VXREF", "PD", "VSS"]], top="PD"),
]
INPUT_ROW = [
    # sinks with the VBN diode and the cascode-bias pull-down
    lambda x, y: mos_row(top, x, y, "n", 4, 0.5, [with_dummies(
        ["VBPC", "VBN", "VSS"] + units("VSS", "CMC1", "FA FB FB FA FA FB FB FA".split())[1:]
        + ["VBN", "VBN"])], top="CMC1", bottom="VBN"),
    # input pair, common centroid, one finger a side of each drain
    lambda x, y: mos_row(top, x, y, "p", 8, 0.35, [
        lone_dummy("TAIL"), ["FA", "INP", "TAIL", "INN", "FB", "INN", "TAIL", "INP", "FA"], lone_dummy("TAIL")],
        top="INP", bottom="INN", lvt=True, body="TAIL"),
    lambda x, y: resistor(top, x, y, 0.35, 14, "VBNC", "NCREP"),
    lambda x, y: resistor(top, x, y, 0.35, 21, "PCREP", "VBPC"),
]
CASCODE_ROW = [
    # NMOS cascodes and their replica
    lambda x, y: mos_row(top, x, y, "n", 5, 0.5, [
        lone_dummy("VSS"), units("FA", "VBNC", ["XA"]), units("FB", "VBNC", ["XB", "XB"]), units("FA", "VBNC", ["XA"]),
        ["VSS", "NCREP", "NCREP"], lone_dummy("VSS")], top="VBNC", bottom="NCREP"),
    # PMOS cascodes and their replica
    lambda x, y: mos_row(top, x, y, "p", 8, 1, [
        lone_dummy("VDD"), units("PA1", "VBPC", ["XA"]), units("PB1", "VBPC", ["XB", "XB"]), units("PA1", "VBPC", ["XA"]),
        ["VDD", "PCREP", "PCREP"], lone_dummy("VDD")], top="VBPC", bottom="PCREP", lvt=True),
]
OUTPUT_ROW = [
    lambda x, y: resistor(top, x, y, 1.41, 3, "XA", "ZA"),
    # output devices, common centroid
    lambda x, y: mos_row(top, x, y, "n", 5, 0.5, [with_dummies(
        ["VSS"] + sum((["XA" if net == "OUTP" else "XB", net, "XA" if net == "OUTP" else "XB", "VSS"]
                       for net in "OUTP OUTN OUTN OUTP OUTP OUTN OUTN OUTP".split()), []))], top="XA", bottom="XB"),
    lambda x, y: resistor(top, x, y, 1.41, 3, "XB", "ZB"),
    lambda x, y: mos_row(top, x, y, "n", 0.42, 0.15, [["XA", "PD", "VSS", "PD", "XB"]], top="PD"),
    # output loads
    lambda x, y: mos_row(top, x, y, "p", 8, 0.5, [with_dummies(units("VDD", "CMC2", "OUTP OUTN OUTN OUTP".split() * 2))],
                         top="CMC2"),
]
# Nets whose coupling to one another upsets the loops: the differential path and both CMFB networks.
SIGNALS = set("INP INN FA FB XA XB ZA ZB OUTP OUTN CMC1 CMC2 S1A S1B S2A S2B R1A R1B R1C R2A R2B R2C".split())
PORTS = "VDD VSS INP INN OUTP OUTN VCM IBIAS PS PSB PA PAB PDH PD".split()
PROBED = "VBN VXREF S1A S1B S2A S2B CMC1 CMC2 XA XB".split()


# ASSEMBLY
top = layout.create_cell("ota1")
channels = []  # per channel: {net: track y}, drops, cap tabs


def draw_row(builders, y, gap=2.0):
    drops, x, height = [], 0.0, 0.0
    for build in builders:
        new, ring = build(x + 2.0, y + 1.4)
        drops += new
        x = ring[2] + gap
        height = max(height, ring[3])
    return drops, height


def draw_cells(cells, y):
    drops, x, height = [], 0.0, 0.0
    for cell, nets in cells:
        template, pin_x, width, cell_top = cell
        top.insert(db.CellInstArray(template.cell_index(), db.Trans(grid(x), grid(y))))
        names = dict(zip(PINS[template.name].split(), nets.split()), VSS="VSS", VDD="VDD")
        drops += [(x + pin_x[pin], y + cell_top, net) for pin, net in names.items()]
        x += width
        height = max(height, y + cell_top)
    # The cells draw their taps to the cell edge so that neighbours merge; the well (0.3 um) and the
    # implants (0.125 um) run past both ends of the row to enclose the end taps.
    for layer, reach in ((NWELL, 0.3), (NSDM, 0.125), (PSDM, 0.125)):
        index = layout.layer(*layer)
        row = db.Region(db.Box(grid(-1), grid(y - 0.1), grid(x + 1), grid(height)))
        band = db.Region(top.begin_shapes_rec(index)) & row
        for polygon in band.merged().each():
            edge = polygon.bbox()
            top.shapes(index).insert(db.Box(edge.left - grid(reach), edge.bottom, edge.right + grid(reach), edge.top))
    return drops, height


def partner(net):
    """The other side of a differential pair: XA and XB, OUTP and OUTN."""
    return net[:-1] + {"A": "B", "B": "A", "P": "N", "N": "P"}.get(net[-1], net[-1])


def channel(drops, y, tabs=()):
    """Tracks for every net that drops into this channel; returns the tracks and the channel top."""
    nets = sorted({net for _, _, net in drops} | {net for _, net, _ in tabs})
    # Signal tracks alternate with quiet ones (supplies, bias, clocks) as far as these last, and the second
    # side of each pair follows the first sides, away from its partner.
    loud = [net for net in nets if net in SIGNALS]
    loud = [net for net in loud if not (net[-1] in "BN" and partner(net) in loud)] + \
        [net for net in loud if net[-1] in "BN" and partner(net) in loud]
    quiet = [net for net in nets if net not in SIGNALS]
    nets = []
    while loud or quiet:
        nets.append(quiet.pop(0) if quiet and (not loud or not nets or nets[-1] in SIGNALS) else loud.pop(0))
    tracks = {net: y + 0.5 + TRACK * index for index, net in enumerate(nets)}
    for x, y_from, net in drops:
        rect(top, M1, x - 0.145, y_from, x + 0.145, tracks[net])
        via1_at(top, x, tracks[net])
    channels.append((tracks, drops, tabs))
    return tracks, y + 0.5 + TRACK * len(nets) + 0.4


def capacitor_row(caps, drops, y, below=False):
    """Capacitors next to a channel, their plates brought into it: above it, or below it if asked.

    Returns the next free height and the x taken.
    """
    tabs, places, x = [], [], 0.5
    for side, top_net, bottom_net in caps:
        places.append((x, side, top_net, bottom_net))
        tabs += [(x + 0.5, bottom_net, "m3"), (x + side - 1.2, top_net, "m4")]
        x += side + 2.0
    height = max(side for side, _, _ in caps)
    base = y + 0.2 if below else None
    tracks, top_y = channel(drops, y + height + 1.4 if below else y, tabs)
    base = base if below else top_y + 1.0
    for x, side, top_net, bottom_net in places:
        plate3, plate4 = capacitor(top, x, base, side)
        edge3, edge4 = (plate3[3] - 0.1, plate4[3] - 0.1) if below else (plate3[1] + 0.1, plate4[1] + 0.1)
        rect(top, M3, x + 0.25, tracks[bottom_net] + (0.2 if below else -0.2), x + 0.75, edge3)
        via2_at(top, x + 0.5, tracks[bottom_net])
        tab = x + side - 1.2
        rect(top, M4, tab - 0.25, tracks[top_net] + (0.2 if below else -0.2), tab + 0.25, edge4)
        rect(top, M3, tab - 0.25, tracks[top_net] - 0.2, tab + 0.75, tracks[top_net] + 0.2)
        square(top, VIA3, tab, tracks[top_net], 0.2)
        via2_at(top, tab + 0.5, tracks[top_net])
    # Other met3 keeps 1.2 um from a bottom plate.
    return (top_y if below else base + height + 0.5), (-1.5, x + side + 1.7)


# The first-stage CMFB capacitors and switches sit below the bias sources, next to the sinks that they
# drive; above them the input pair, the cascodes and the output stage, whose Miller capacitors sit right
# above it; then the output CMFB switches under their capacitors, and the CMFB gates on top.
y, _ = capacitor_row(HELD[:4], [], 0.0, below=True)
drops, height = draw_cells(SWITCHES[:12], y + 0.5)
tracks, y = channel(drops, height + 0.3)
for builders in (BIAS_ROW, INPUT_ROW, CASCODE_ROW):
    drops, height = draw_row(builders, y)
    tracks, y = channel(drops, height + 0.8)
drops, height = draw_row(OUTPUT_ROW, y)
y, miller = capacitor_row(MILLER, drops, height + 0.8)
drops, height = draw_cells(SWITCHES[12:], y + 0.5)
y, output_cmfb = capacitor_row(HELD[4:], drops, height + 0.3)
drops, height = draw_cells(LOGIC, y + 0.5)
channel(drops, height + 0.3)

# met2 tracks, and met3 spines for nets in more than one channel
spread, reach = {}, {}
for index, (tracks, drops, tabs) in enumerate(channels):
    for net in tracks:
        spread.setdefault(net, []).append(index)
        reach.setdefault(net, []).extend(x for x, _, other in drops if other == net)
        reach[net].extend(x for x, other, _ in tabs if other == net)

# Each spine takes the free slot nearest the middle of its net's drops, clear of the capacitor tabs and
# of the Miller and output CMFB capacitors, which a spine from below to above them would cross.
width = top.bbox().right * layout.dbu
slots = [1.0 + SPINE * index for index in range(int((width - 1.0) / SPINE) + 1)]
blocked = [(x - 0.4, x + 1.0) for x, _, _ in channels[0][2]] + [miller, output_cmfb]
free = [slot for slot in slots if not any(low - 0.4 < slot < high + 0.4 for low, high in blocked)]
spine = {}
for net in sorted((net for net, where in spread.items() if len(where) > 1),
                  key=lambda net: (net not in SIGNALS, len(reach[net]))):
    xs = sorted(reach[net])
    middle = xs[len(xs) // 2]
    # Signal spines keep a free slot between them.
    taken = [spine[other] for other in spine if other in SIGNALS] if net in SIGNALS else []
    slot = min((slot for slot in free if all(abs(slot - other) > 1.5 * SPINE for other in taken)),
               key=lambda slot: abs(slot - middle))
    free.remove(slot)
    spine[net] = slot
for tracks, drops, tabs in channels:
    for net, track in tracks.items():
        xs = [x for x, _, other in drops if other == net]
        xs += [x + (0.5 if kind == "m4" else 0) for x, other, kind in tabs if other == net]
        if net in spine:
            xs.append(spine[net])
            via2_at(top, spine[net], track)
        rect(top, M2, min(xs) - 0.2, track - 0.15, max(xs) + 0.2, track + 0.15)
for net, x in spine.items():
    ys = [tracks[net] for tracks, _, _ in channels if net in tracks]
    rect(top, M3, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

# labels on the first track of each net; PA has no device, so it gets a pad of its own
for net in PORTS + PROBED:
    if net == "PA":
        rect(top, M2, -3.0, 0.0, -2.0, 0.3)
        label(top, M2, -2.5, 0.15, net)
        continue
    tracks, drops, tabs = next(entry for entry in channels if net in entry[0])
    xs = [x for x, _, other in drops if other == net]
    xs += [x + (0.5 if kind == "m4" else 0) for x, other, kind in tabs if other == net]
    label(top, M2, min(xs), tracks[net], net)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
box = top.bbox()
print(f"ota1: {box.width() * layout.dbu:.2f} x {box.height() * layout.dbu:.2f} um")

# PICTURE
# The PNG in doc/ is generated here from the GDS just written.
try:
    import klayout.lay as lay
except ImportError:
    lay = None
if lay is not None:
    view = lay.LayoutView()
    view.load_layout(GDS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 800, 800)
