# ===========================================================================
# core.py: drawn core, gm pair, quad, REQ and bias
# ===========================================================================

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
OUTPUT = os.path.join(ROOT, "build/gds/core.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")

# ---------------------------------------------------------------------------
# Layers and shapes
# ---------------------------------------------------------------------------
NUMBERS = {"activ": 1, "poly": 5, "cont": 6, "psd": 14, "nwell": 31,
           "m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126,
           "v1": 19, "v2": 29, "v3": 49, "v4": 66, "tv1": 125}
LAYER = {name: layout.layer(number, 0) for name, number in NUMBERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["v1", "v2", "v3", "v4", "tv1"]


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, x1, y1, x2, y2, width):
    """A straight wire between two points, square ends."""
    half = width / 2
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(layer, text, x, y):
    top.shapes(layout.layer(NUMBERS[layer], 25)).insert(pya.DText(text, x, y))


# ---------------------------------------------------------------------------
# Vias
# ---------------------------------------------------------------------------
# (cut, space, pad below, pad above); Metal2 to Metal5 pads stay 0.4 um
# square at least for the 0.144 um2 area rule.
CUT = {"v1": (0.19, 0.22, 0.05, 0.05), "v2": (0.19, 0.22, 0.05, 0.05), "v3": (0.19, 0.22, 0.05, 0.05),
       "v4": (0.19, 0.22, 0.05, 0.05), "tv1": (0.42, 0.42, 0.1, 0.42)}


def cuts(level, x, y, width, height):
    """An array of cuts between metal level and level + 1 (0 = Metal1) in a box centred on (x, y)."""
    size, space, below, above = CUT[CUTS[level]]
    columns = max(1, int((width - 2 * above + space) // (size + space)))
    rows = max(1, int((height - 2 * above + space) // (size + space)))
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    for column in range(columns):
        for row in range(rows):
            left = x - span_x / 2 + column * (size + space)
            bottom = y - span_y / 2 + row * (size + space)
            box(CUTS[level], left, bottom, left + size, bottom + size)
    for metal, margin in ((METALS[level], below), (METALS[level + 1], above)):
        half_x = max(span_x / 2 + margin, width / 2, 0.2)
        half_y = max(span_y / 2 + margin, height / 2, 0.2)
        box(metal, x - half_x, y - half_y, x + half_x, y + half_y)


def stack(x, y, low, high, width=0.4, height=0.4):
    """Vias from metal low up to metal high (0 = Metal1), centred on (x, y)."""
    for level in range(low, high):
        if CUTS[level] == "tv1":
            cuts(level, x, y, max(width, 1.7), max(height, 1.7))
        else:
            cuts(level, x, y, width, height)


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
kit = pya.Layout()
kit.read(KIT_CELLS)
NPN = layout.create_cell("npn13G2")
NPN.copy_tree(kit.cell("npn13G2"))


def pcell(kind, params):
    return layout.create_cell(kind, "SG13_dev", params)


def place(cell, transform):
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))


def shapes_of(cell, layer, transform):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(NUMBERS[layer], 0)))
    region.merge()
    found = [transform * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(found, key=lambda shape: (shape.left, shape.bottom))


def mos(kind, params, x, y, nets, stubs):
    """A MOS with its source bar below, drain bar and gate bar above; returns its top."""
    cell = pcell(kind, params)
    transform = pya.DCplxTrans(1, 0, False, x, y)
    place(cell, transform)
    strips = shapes_of(cell, "m1", transform)
    gates = shapes_of(cell, "poly", transform)
    finger = strips[0].height()
    right = strips[-1].right + 0.07
    sources, drains = strips[0::2], strips[1::2]

    # source bar
    for strip in sources:
        box("m1", strip.left, y - 0.7, strip.right, y)
    box("m1", sources[0].left, y - 1.0, max(sources[-1].right, sources[0].left + 0.6), y - 0.7)
    stubs.append((sources[0].center().x, y - 0.85, nets["s"], 0))

    # drain bar, run out to the right for its stub
    for strip in drains:
        box("m1", strip.left, y + finger, strip.right, y + finger + 1.3)
    box("m1", drains[0].left, y + finger + 1.0, right + 0.9, y + finger + 1.3)
    stubs.append((right + 0.6, y + finger + 1.15, nets["d"], 0))

    # gate bar, contacted left of the device
    for gate in gates:
        box("poly", gate.left, gate.top, gate.right, y + finger + 0.6)
    box("poly", x - 1.0, y + finger + 0.3, gates[-1].right, y + finger + 0.6)
    box("cont", x - 0.85, y + finger + 0.37, x - 0.69, y + finger + 0.53)
    box("m1", x - 1.0, y + finger + 0.3, x - 0.5, y + finger + 0.6)
    stubs.append((x - 0.77, y + finger + 0.45, nets["g"], 0))
    return y + finger + 1.3


def resistor(kind, params, x, y, nets, stubs):
    """A resistor turned to lie along x, from x rightwards; pad a is on the right."""
    cell = pcell(kind, params)
    turned = pya.DCplxTrans(1, 90, False, 0, 0) * cell.dbbox()
    transform = pya.DCplxTrans(1, 90, False, x - turned.left, y - turned.bottom)
    place(cell, transform)
    pads = sorted(shapes_of(cell, "m1", transform), key=lambda pad: -pad.left)
    for pad, terminal in zip(pads, ("a", "b")):
        stubs.append((pad.center().x, pad.center().y, nets[terminal], 0))
    return (transform * cell.dbbox()).top


def npn(kind, params, x, y, nets, stubs):
    """The kit's npn13G2 cell, base below; the collector is led out above the ring."""
    cx, cy = x + 3.15, y + 3.13
    place(NPN, pya.DCplxTrans(1, 0, False, cx, cy))
    box("m1", cx - 1.9, cy - 1.26, cx - 0.9, cy - 1.02)
    stubs.append((cx - 1.6, cy - 1.14, nets["b"], 0))
    stubs.append((cx - 0.2, cy, nets["e"], 1))
    box("m1", cx + 0.5, cy + 1.01, cx + 0.9, cy + 4.3)
    stubs.append((cx + 0.7, cy + 4.0, nets["c"], 0))
    return cy + 4.3


def mim(kind, params, x, y, nets, stubs):
    """A MIM with its tabs on the right: Metal5 for the bottom plate, TopMetal1 for the top."""
    cell = pcell(kind, params)
    transform = pya.DCplxTrans(1, 0, False, x + 0.6, y + 0.6)
    place(cell, transform)
    plate = shapes_of(cell, "m5", transform)[0]
    upper = shapes_of(cell, "tm1", transform)[0]
    box("m5", plate.right, plate.bottom, plate.right + 1.4, plate.bottom + 1.4)
    stack(plate.right + 0.8, plate.bottom + 0.7, 1, 4)
    stubs.append((plate.right + 0.8, plate.bottom + 0.7, nets["bottom"], 1))
    box("tm1", upper.right - 1.0, upper.top - 2.0, plate.right + 4.4, upper.top)
    stack(plate.right + 3.4, upper.top - 1.0, 1, 5, 1.0, 1.0)
    stubs.append((plate.right + 3.4, upper.top - 1.0, nets["top"], 1))
    return plate.top


def tap_strip(kind, left, right, y):
    """A contacted strip of substrate (ptap) or well (ntap) tie, 0.6 um tall."""
    box("activ", left, y, right, y + 0.6)
    if kind == "ptap":
        box("psd", left - 0.18, y - 0.18, right + 0.18, y + 0.78)
    position = left + 0.2
    while position + 0.36 <= right:
        box("cont", position, y + 0.22, position + 0.16, y + 0.38)
        position += 0.5
    box("m1", left + 0.05, y + 0.12, position - 0.29, y + 0.48)


DRAW = {"nmos": mos, "pmos": mos, "rppd": resistor, "rsil": resistor, "npn": npn, "cmim": mim}

# ---------------------------------------------------------------------------
# Bias devices
# ---------------------------------------------------------------------------
# One row a list, bottom row first: (name, kind, parameters, x, nets).
# MOS terminals are d g s, resistors a b, npn c b e and MIM top bottom. A
# device wider than a row is split into parallel halves, which LVS merges.
# Every terminal is led up on a Metal2 stub to its net's Metal3 track in
# the channel above its row.
BIAS_ROWS = [
    ("caps", None, [
        ("xccm", "cmim", {"w": "12u", "l": "12u"}, 0, {"top": "VCM", "bottom": "VCC"}),
        ("xcrb", "cmim", {"w": "20u", "l": "20u"}, 34, {"top": "VBG", "bottom": "base"}),
        ("xcbg", "cmim", {"w": "26u", "l": "26u"}, 62, {"top": "VBG", "bottom": "VEE"}),
    ]),
    ("reference_cap", None, [
        ("xcref", "cmim", {"w": "18u", "l": "18u"}, 0, {"top": "reference", "bottom": "VEE"}),
    ]),
    ("reference", "ptap", [
        ("xsrn", "nmos", {"w": "16u", "l": "0.13u", "ng": "4"}, 1, {"d": "reference", "g": "pd_bar", "s": "IREF"}),
        ("xsrl", "nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 7, {"d": "reference", "g": "PD", "s": "VEE"}),
        ("xscl", "nmos", {"w": "32u", "l": "0.13u", "ng": "8"}, 11, {"d": "reference", "g": "pd_bar", "s": "master_drain"}),
        ("xmc0", "nmos", {"w": "128u", "l": "0.25u", "ng": "32"}, 19, {"d": "master_drain", "g": "cascode_gate", "s": "sink0"}),
        ("xmn0", "nmos", {"w": "32u", "l": "0.5u", "ng": "8"}, 42.5, {"d": "sink0", "g": "mirror_gate", "s": "mirror_source"}),
        ("xmf", "nmos", {"w": "44u", "l": "0.5u", "ng": "11"}, 52.5, {"d": "VCC", "g": "reference", "s": "mirror_gate"}),
        ("xmn6", "nmos", {"w": "8u", "l": "0.5u", "ng": "2"}, 66, {"d": "replica_bias", "g": "mirror_gate", "s": "mirror_source"}),
        ("xmcr", "nmos", {"w": "1.5u", "l": "0.25u", "ng": "1"}, 71, {"d": "cascode_gate", "g": "cascode_gate", "s": "replica_source"}),
        ("xrp", "rppd", {"w": "1u", "l": "1.5u"}, 77, {"a": "replica_source", "b": "replica_low"}),
        ("xsrs", "nmos", {"w": "4u", "l": "0.13u", "ng": "1"}, 83, {"d": "replica_low", "g": "pd_bar", "s": "VEE"}),
        ("xsml", "nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, 87, {"d": "master_drain", "g": "PD", "s": "VEE"}),
    ]),
    ("copies", "ptap", [
        ("xmn1", "nmos", {"w": "16u", "l": "0.5u", "ng": "4"}, 1, {"d": "sink1", "g": "mirror_gate", "s": "mirror_source"}),
        ("xmc1", "nmos", {"w": "64u", "l": "0.25u", "ng": "16"}, 11, {"d": "VBP", "g": "cascode_gate", "s": "sink1"}),
        ("xmn3", "nmos", {"w": "16u", "l": "0.5u", "ng": "4"}, 34.1, {"d": "sink3", "g": "mirror_gate", "s": "mirror_source"}),
        ("xmc3", "nmos", {"w": "64u", "l": "0.25u", "ng": "16"}, 40.5, {"d": "vbn_gate", "g": "cascode_gate", "s": "sink3"}),
        ("xmn4", "nmos", {"w": "16u", "l": "0.5u", "ng": "4"}, 53.5, {"d": "sink4", "g": "mirror_gate", "s": "mirror_source"}),
        ("xmn5", "nmos", {"w": "4u", "l": "0.5u", "ng": "1"}, 60, {"d": "sink5", "g": "mirror_gate", "s": "mirror_source"}),
        ("xmc5", "nmos", {"w": "16u", "l": "0.25u", "ng": "4"}, 63.8, {"d": "kick_sense", "g": "cascode_gate", "s": "sink5"}),
        ("xkh", "nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, 69.5, {"d": "kick_sense", "g": "PD", "s": "VEE"}),
        ("xmc4", "nmos", {"w": "64u", "l": "0.25u", "ng": "16"}, 73, {"d": "VCM", "g": "cascode_gate", "s": "sink4"}),
    ]),
    ("replica_sinks", "ptap", [
        ("xmn2", "nmos", {"w": "40u", "l": "0.5u", "ng": "10"}, 1, {"d": "sink2", "g": "mirror_gate", "s": "mirror_source"}),
        ("xmc2", "nmos", {"w": "160u", "l": "0.25u", "ng": "40"}, 12.7, {"d": "replica_gate", "g": "cascode_gate", "s": "sink2"}),
        ("xks", "nmos", {"w": "20u", "l": "0.13u", "ng": "4"}, 71, {"d": "kick_drain", "g": "pd_bar", "s": "VEE"}),
    ]),
    ("mirror_source", "ptap", [
        ("xsm", "nmos", {"w": "200u", "l": "0.13u", "ng": "50"}, 1, {"d": "mirror_source", "g": "pd_bar", "s": "VEE"}),
        ("xrf", "rppd", {"w": "1u", "l": "9.6u"}, 30, {"a": "mirror_gate", "b": "VEE"}),
        ("xrsm", "rppd", {"w": "0.5u", "l": "38u"}, 44, {"a": "mirror_source", "b": "VEE"}),
    ]),
    ("switches", "ptap", [
        ("xmnd", "nmos", {"w": "4u", "l": "0.5u", "ng": "2"}, 1, {"d": "VBN", "g": "VBN", "s": "VEE"}),
        ("xsbg", "nmos", {"w": "2u", "l": "0.13u", "ng": "1"}, 10, {"d": "VBG", "g": "PD", "s": "VEE"}),
        ("xsbn", "nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 14, {"d": "VBN", "g": "PD", "s": "VEE"}),
        ("xpin", "nmos", {"w": "4u", "l": "0.13u", "ng": "1"}, 18, {"d": "pd_bar", "g": "PD", "s": "VEE"}),
        ("xin0", "nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, 22, {"d": "trim0_bar", "g": "TRIM0", "s": "VEE"}),
        ("xin1", "nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, 26, {"d": "trim1_bar", "g": "TRIM1", "s": "VEE"}),
        ("xin2", "nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, 30, {"d": "trim2_bar", "g": "TRIM2", "s": "VEE"}),
        ("xq0", "npn", {}, 34, {"c": "VBG", "b": "base", "e": "emitter"}),
        ("xre1", "rsil", {"w": "4u", "l": "1.6u"}, 42, {"a": "emitter", "b": "e1"}),
        ("xre2", "rsil", {"w": "4u", "l": "1.6u"}, 46, {"a": "e1", "b": "e2"}),
        ("xre3", "rsil", {"w": "4u", "l": "1.6u"}, 50, {"a": "e2", "b": "e3"}),
        ("xre4", "rsil", {"w": "4u", "l": "1.6u"}, 54, {"a": "e3", "b": "VEE"}),
        ("xrb1", "rppd", {"w": "0.5u", "l": "3.6u"}, 58, {"a": "VBG", "b": "b1"}),
        ("xrb2", "rppd", {"w": "0.5u", "l": "3.6u"}, 64, {"a": "b1", "b": "b2"}),
        ("xrb3", "rppd", {"w": "0.5u", "l": "3.6u"}, 70, {"a": "b2", "b": "b3"}),
        ("xrb4", "rppd", {"w": "0.5u", "l": "3.6u"}, 76, {"a": "b3", "b": "base"}),
    ]),
    ("load", "ptap", [
        ("xrcm", "rppd", {"w": "1u", "l": "21.8u"}, 1, {"a": "VCC", "b": "VCM"}),
    ]),
    ("master", "ntap", [
        ("xmpr", "pmos", {"w": "160u", "l": "1.5u", "ng": "16"}, 1, {"d": "replica_gate", "g": "replica_gate", "s": "source_master"}),
        ("xmpt0", "pmos", {"w": "80u", "l": "1.5u", "ng": "8"}, 37, {"d": "VBG", "g": "replica_gate", "s": "source0"}),
        ("xkc", "pmos", {"w": "21u", "l": "1.5u", "ng": "2"}, 57, {"d": "kick_sense", "g": "replica_gate", "s": "VCC"}),
    ]),
    ("base_a", "ntap", [
        ("xmpb_a", "pmos", {"w": "240u", "l": "1.5u", "ng": "24"}, 1, {"d": "VBG", "g": "replica_gate", "s": "source_base"}),
        ("xmpt1", "pmos", {"w": "160u", "l": "1.5u", "ng": "16"}, 52, {"d": "VBG", "g": "replica_gate", "s": "source1"}),
    ]),
    ("base_b", "ntap", [
        ("xmpb_b", "pmos", {"w": "240u", "l": "1.5u", "ng": "24"}, 1, {"d": "VBG", "g": "replica_gate", "s": "source_base"}),
    ]),
    ("trim", "ntap", [
        ("xmpt2_a", "pmos", {"w": "160u", "l": "1.5u", "ng": "16"}, 1, {"d": "VBG", "g": "replica_gate", "s": "source2"}),
        ("xmpt2_b", "pmos", {"w": "160u", "l": "1.5u", "ng": "16"}, 37, {"d": "VBG", "g": "replica_gate", "s": "source2"}),
    ]),
    ("switch", "ntap", [
        ("xsw", "pmos", {"w": "40u", "l": "0.13u", "ng": "4"}, 1, {"d": "source_master", "g": "VEE", "s": "VCC"}),
        ("xswb", "pmos", {"w": "120u", "l": "0.13u", "ng": "12"}, 8, {"d": "source_base", "g": "VEE", "s": "VCC"}),
        ("xsw0", "pmos", {"w": "20u", "l": "0.13u", "ng": "2"}, 17, {"d": "source0", "g": "trim0_bar", "s": "VCC"}),
        ("xsw1", "pmos", {"w": "40u", "l": "0.13u", "ng": "4"}, 21, {"d": "source1", "g": "trim1_bar", "s": "VCC"}),
        ("xsw2", "pmos", {"w": "80u", "l": "0.13u", "ng": "8"}, 26, {"d": "source2", "g": "trim2_bar", "s": "VCC"}),
        ("xk", "pmos", {"w": "40u", "l": "0.13u", "ng": "4"}, 33, {"d": "kick_drain", "g": "kick_sense", "s": "replica_gate"}),
        ("xsrp", "pmos", {"w": "32u", "l": "0.13u", "ng": "8"}, 50, {"d": "reference", "g": "PD", "s": "IREF"}),
        ("xpip", "pmos", {"w": "8u", "l": "0.13u", "ng": "2"}, 59, {"d": "pd_bar", "g": "PD", "s": "VCC"}),
        ("xscp", "pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 64, {"d": "cascode_gate", "g": "pd_bar", "s": "VCC"}),
        ("xsbp", "pmos", {"w": "2u", "l": "0.13u", "ng": "1"}, 68, {"d": "VBP", "g": "pd_bar", "s": "VCC"}),
        ("xsgt", "pmos", {"w": "2u", "l": "0.13u", "ng": "1"}, 72, {"d": "replica_gate", "g": "pd_bar", "s": "VCC"}),
        ("xsfd", "pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 76, {"d": "vbn_gate", "g": "pd_bar", "s": "VCC"}),
    ]),
    ("small", "ntap", [
        ("xmp0", "pmos", {"w": "16u", "l": "0.5u", "ng": "4"}, 1, {"d": "vbn_gate", "g": "vbn_gate", "s": "VCC"}),
        ("xmp1", "pmos", {"w": "32u", "l": "0.5u", "ng": "8"}, 9, {"d": "VBN", "g": "vbn_gate", "s": "VCC"}),
        ("xmp6", "pmos", {"w": "16u", "l": "0.5u", "ng": "4"}, 21, {"d": "replica_bias", "g": "replica_bias", "s": "VCC"}),
        ("xmp7", "pmos", {"w": "16u", "l": "0.5u", "ng": "4"}, 29, {"d": "cascode_gate", "g": "replica_bias", "s": "VCC"}),
        ("xip0", "pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 37, {"d": "trim0_bar", "g": "TRIM0", "s": "VCC"}),
        ("xip1", "pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 41, {"d": "trim1_bar", "g": "TRIM1", "s": "VCC"}),
        ("xip2", "pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 45, {"d": "trim2_bar", "g": "TRIM2", "s": "VCC"}),
        ("xsbh", "pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, 49, {"d": "replica_bias", "g": "pd_bar", "s": "VCC"}),
    ]),
    ("vbp_reference", "ntap", [
        ("xmpd", "pmos", {"w": "48u", "l": "0.25u", "ng": "6"}, 1, {"d": "VBP", "g": "VBP", "s": "VCC"}),
    ]),
]

# Nets that leave the rows: a Metal4 trunk each, left to right from TRUNK_X
TRUNKS = ["VCC", "VEE", "VBG", "IREF", "PD", "TRIM0", "TRIM1", "TRIM2", "VBP", "VBN", "VCM", "VBQ",
          "replica_gate", "vbn_gate", "pd_bar", "trim0_bar", "trim1_bar", "trim2_bar",
          "source_master", "source_base", "source0", "source1", "source2", "base",
          "kick_sense", "kick_drain", "mirror_gate", "cascode_gate", "reference",
          "mirror_source", "replica_bias"]
BOTTOM_PORTS = ["IREF", "PD", "TRIM0", "TRIM1", "TRIM2", "VCC", "VEE"]
RIGHT_PORTS = ["VBP", "VBN", "VCM", "VBQ"]
WIDE = {"VCC": 0.8, "VEE": 0.8, "VBG": 0.6}
TRUNK_X = 94.0
trunk_x, position = {}, TRUNK_X
for net in TRUNKS:
    trunk_x[net] = position + WIDE.get(net, 0.4) / 2
    position += WIDE.get(net, 0.4) + 0.6
RIGHT = position + 2.0


def channel(stubs, y):
    """Tracks for the nets of stubs from y upwards, and the stubs led to them."""
    names = sorted({net for _, _, net, _ in stubs}, key=lambda net: (net not in WIDE, net))
    tracks = {}
    for net in names:
        width = WIDE.get(net, 0.3)
        tracks[net] = y + width / 2
        y += width + 0.5
    for x, start, net, level in stubs:
        if level == 0:
            stack(x, start, 0, 1)
        elif level > 1:
            stack(x, start, 1, level)
        wire("m2", x, start, x, tracks[net], 0.3)
        stack(x, tracks[net], 1, 2, 0.4, max(WIDE.get(net, 0.3), 0.4))
    for net, track in tracks.items():
        xs = [x for x, _, other, _ in stubs if other == net]
        reach = trunk_x[net] if net in trunk_x else max(xs)
        wire("m3", min(xs), track, reach, track, WIDE.get(net, 0.3))
        if net in trunk_x:
            stack(trunk_x[net], track, 2, 3, WIDE.get(net, 0.4), WIDE.get(net, 0.3))
            spans.setdefault(net, []).append(track)
    return tracks, y


spans = {}
y = 0.0
wells = []
right_tracks = {}
for row_name, tie, devices in BIAS_ROWS:
    stubs = []
    height = y
    for name, kind, params, x, nets in devices:
        base = y + 1.2 if kind in ("nmos", "pmos") else y
        height = max(height, DRAW[kind](kind, params, x, base, nets, stubs))
    row_right = max(x for x, _, _, _ in stubs) + 1.0
    if tie:
        tap_strip(tie, -1.2, row_right + 1.0, height + 0.5)
        stubs.append((row_right + 0.5, height + 0.8, "VCC" if tie == "ntap" else "VEE", 0))
        height += 1.1
    if tie == "ntap":
        wells.append((y, height))
    tracks, y = channel(stubs, height + 1.0)
    for net in RIGHT_PORTS:
        if net in tracks:
            right_tracks[net] = tracks[net]
    y += 0.6

# one well for every PMOS row
box("nwell", -1.6, wells[0][0] - 0.2, 90.0, wells[-1][1] + 0.4)

# ---------------------------------------------------------------------------
# gm pair
# ---------------------------------------------------------------------------
# Two rows of six npn13G2 cells on a 5.8 um pitch, which shares their
# substrate rings: D A B B A D below and D B A A B D above (A = RFP side,
# B = RFN side, D = dummy). The upper row is mirrored, so both rows bring
# their collectors into the gap between them and their bases outwards.
PITCH = 5.8
GAP = 14.6
X0 = 6.0
Y1 = y + 14.0
Y2 = Y1 + GAP
YG = (Y1 + Y2) / 2
GM_ROWS = [(Y1, 1, "DABBAD"), (Y2, -1, "DBAABD")]
SIDE = {"A": {"c": "C1P", "b": "RFP", "e": "e1", "shift": -0.5},
        "B": {"c": "C1N", "b": "RFN", "e": "e2", "shift": 0.5}}
CLINE = {"C1P": YG - 1.7, "C1N": YG + 1.7}
RFLINE = {(Y1, "RFN"): Y1 - 5.6, (Y1, "RFP"): Y1 - 7.4, (Y2, "RFP"): Y2 + 5.6, (Y2, "RFN"): Y2 + 7.4}
ELINE = {"e1": -0.45, "e2": 0.45}
# The RF trunks stand 2.5 um apart, since closer they add some 9 fF across
# the RF input.
RF_TRUNK = {"RFP": -10.0, "RFN": -6.5}
X_E = {"e1": X0 + 5 * PITCH + 4.4, "e2": X0 + 5 * PITCH + 5.9}
up_stubs = []  # Metal2 stubs led down to the channel above the bias rows


def npn_at(x, y, flip):
    place(NPN, pya.DCplxTrans(1, 0, flip < 0, x, y))


def dummy(x, y, flip, stub_side):
    """A dummy npn13G2 with collector, base and emitter tied to its contacted ring."""
    npn_at(x, y, flip)
    for side in (-1, 1):
        box("m1", x + side * 3.1, y - 2.6 * flip, x + side * 2.7, y + 3.05 * flip)
        position = -2.5
        while position <= 2.9:
            box("cont", x + side * 2.98, y + flip * position, x + side * 2.82, y + flip * (position + 0.16))
            position += 0.5
    box("m1", x - 2.9, y - 0.15, x - 0.35, y + 0.15)
    box("m1", x - 2.9, y + flip * -1.26, x - 0.9, y + flip * -1.02)
    box("m1", x - 2.9, y + flip * 1.01, x - 0.9, y + flip * 1.25)
    up_stubs.append((x + stub_side * 2.9, y, "VEE", 0))


for row_y, flip, pattern in GM_ROWS:
    for index, kind in enumerate(pattern):
        x = X0 + index * PITCH
        if kind == "D":
            outer = -1 if index == 0 else 1
            dummy(x, row_y, flip, outer * flip)
            continue
        side = SIDE[kind]
        npn_at(x, row_y, flip)

        # collector into the gap, then up or down on Metal4 to its line
        xc = x + side["shift"]
        box("m1", xc - 0.2, row_y + flip * 1.01, xc + 0.2, row_y + flip * 4.7)
        stack(xc, row_y + flip * 4.5, 0, 3)
        wire("m4", xc, row_y + flip * 4.5, xc, CLINE[side["c"]], 0.4)
        stack(xc, CLINE[side["c"]], 3, 4)

        # base outwards to its RF line
        box("m1", x - 0.2, row_y - flip * 1.02, x + 0.2, row_y - flip * 4.7)
        stack(x, row_y - flip * 4.5, 0, 3)
        line = RFLINE[row_y, side["b"]]
        wire("m4", x, row_y - flip * 4.5, x, line, 0.4)
        stack(x, line, 3, 4)

        # emitter onto its Metal3 line
        cuts(1, x, row_y + ELINE[side["e"]], 1.6, 0.5)

    # emitter lines of the row
    for net, offset in ELINE.items():
        wire("m3", X0 - 2.0, row_y + offset, X_E[net], row_y + offset, 0.5)
        stack(X_E[net], row_y + offset, 2, 3, 0.5, 0.5)

    # RF lines of the row, out to the trunks on the left
    for (line_row, net), line_y in RFLINE.items():
        if line_row == row_y:
            wire("m5", RF_TRUNK[net], line_y, X0 + 4 * PITCH + 0.5, line_y, 1.0)

# collector lines
for net, line_y in CLINE.items():
    wire("m5", 1.0, line_y, X0 + 4 * PITCH + 1.0, line_y, 1.0)

# emitter verticals join the rows; the degeneration resistors sit on the row ends
for net in ("e1", "e2"):
    wire("m4", X_E[net], Y1 + ELINE[net], X_E[net], Y2 + ELINE[net], 0.5)

xre = pcell("rsil", {"w": "4u", "l": "1.6u"})
for net, row_y, x in (("e1", Y1, X_E["e2"] + 2.0), ("e2", Y2, X_E["e2"] + 6.0)):
    line_y = row_y + ELINE[net]
    transform = pya.DCplxTrans(1, 90, False, x + 2.13, line_y - 2.0)
    place(xre, transform)
    pads = sorted(shapes_of(xre, "m1", transform), key=lambda pad: pad.left)
    wire("m3", X_E[net], line_y, pads[0].center().x, line_y, 0.5)
    cuts(0, pads[0].center().x, line_y, 0.26, 3.0)
    cuts(1, pads[0].center().x, line_y, 0.4, 3.0)
    up_stubs.append((pads[1].center().x, line_y, "VEE", 0))

# RF trunks on the left
for net, x in RF_TRUNK.items():
    ends = [line_y for (_, other), line_y in RFLINE.items() if other == net]
    wire("m4", x, min(ends), x, max(ends), 1.0)
    for line_y in ends:
        stack(x, line_y, 3, 4, 1.0, 1.0)
    label("m4", net, x, YG)

# neutralization: C1P over RFN below the collector lines, C1N over RFP above
xcn = pcell("cmim", {"w": "2.1u", "l": "2.1u"})
for top_net, bottom_net, y_plate in (("C1P", "RFN", YG - 4.2), ("C1N", "RFP", YG + 0.9)):
    trunk = RF_TRUNK[bottom_net]
    transform = pya.DCplxTrans(1, 0, False, -3.4, y_plate + 0.6)
    place(xcn, transform)
    upper = shapes_of(xcn, "tm1", transform)[0]
    line_y = CLINE[top_net]
    box("tm1", upper.left, min(upper.bottom, line_y - 0.85), 2.2, max(upper.top, line_y + 0.85))
    stack(1.4, line_y, 4, 5, 1.0, 1.0)
    wire("m5", trunk, y_plate + 1.65, -4.0, y_plate + 1.65, 1.0)
    stack(trunk, y_plate + 1.65, 3, 4, 1.0, 1.0)

# base resistors from VBG, left of the trunks
xrb = pcell("rppd", {"w": "0.5u", "l": "3.6u"})
for net, x, y_body in (("RFP", -14.5, Y1 - 3.0), ("RFN", -13.0, Y1 - 1.5)):
    trunk = RF_TRUNK[net]
    transform = pya.DCplxTrans(1, 0, False, x, y_body)
    place(xrb, transform)
    pads = sorted(shapes_of(xrb, "m1", transform), key=lambda pad: pad.bottom)
    high = pads[1].center()
    stack(high.x, high.y, 0, 2)
    wire("m3", high.x, high.y, trunk, high.y, 0.4)
    stack(trunk, high.y, 2, 3, 1.0, 0.4)
    up_stubs.append((pads[0].center().x, pads[0].center().y, "VBG", 0))

# collector leads on TopMetal1 up to the transformer edge
CENTRE = X0 + 2.5 * PITCH
LEADS = {"C1P": CENTRE - 4.0, "C1N": CENTRE + 4.0}
TOP = Y2 + 10.0
for net, x in LEADS.items():
    stack(x, CLINE[net], 4, 5, 1.0, 1.0)
    wire("tm1", x, CLINE[net], x, TOP - 1.0, 2.0)
    label("tm1", net, x, TOP - 1.5)

# ---------------------------------------------------------------------------
# REQ, the quad tail
# ---------------------------------------------------------------------------
REQ_X = X_E["e2"] + 12.0
req = pcell("rsil", {"w": "4u", "l": "5u"})
transform = pya.DCplxTrans(1, 0, False, REQ_X, Y2 - 2.0)
place(req, transform)
pads = sorted(shapes_of(req, "m1", transform), key=lambda pad: pad.bottom)
stack(pads[1].center().x, pads[1].center().y, 0, 4, 3.8, 0.26)
stack(pads[1].center().x, pads[1].center().y + 1.0, 4, 5, 2.0, 2.0)
box("m5", pads[1].left, pads[1].center().y - 0.2, pads[1].right, pads[1].center().y + 1.9)
wire("tm1", pads[1].center().x, pads[1].center().y + 1.0, pads[1].center().x, TOP - 1.0, 2.0)
label("tm1", "CT2", pads[1].center().x, TOP - 1.5)
up_stubs.append((pads[0].center().x + 1.5, pads[0].center().y, "VEE", 0))
cuts(0, pads[0].center().x + 1.5, pads[0].center().y, 0.4, 0.26)

# ---------------------------------------------------------------------------
# Quad
# ---------------------------------------------------------------------------
# Two rows D Q Q D; S1 is the left column and S2 the right, so the layout
# is mirrored about the LO axis (S1 to S2) and every LO line passes both
# columns alike. The upper row carries LOP, the lower LON, and both bring
# their bases into the gap; their collectors go out to the X tracks.
QX0 = REQ_X + 12.0
QUAD = {(Y2, 1): ("XP", "LOP", "S1"), (Y2, 2): ("XN", "LOP", "S2"),
        (Y1, 1): ("XN", "LON", "S1"), (Y1, 2): ("XP", "LON", "S2")}
LOLINE = {"LOP": YG + 1.0, "LON": YG - 1.0}
XTRACK = {(Y2, "XP"): Y2 + 5.5, (Y2, "XN"): Y2 + 6.5, (Y1, "XN"): Y1 - 5.5, (Y1, "XP"): Y1 - 6.5}
X_X = {"XP": QX0 + 3 * PITCH + 4.4, "XN": QX0 + 3 * PITCH + 5.6}
for row_y, flip in ((Y2, 1), (Y1, -1)):
    for index in range(4):
        x = QX0 + index * PITCH
        if index in (0, 3):
            outer = -1 if index == 0 else 1
            dummy(x, row_y, flip, outer * (1 if row_y == Y1 else -1))
            continue
        collector, base, emitter = QUAD[row_y, index]
        npn_at(x, row_y, flip)

        # base into the gap and onto its LO line
        box("m1", x - 0.2, row_y - flip * 1.02, x + 0.2, row_y - flip * 4.7)
        stack(x, row_y - flip * 4.5, 0, 3)
        wire("m4", x, row_y - flip * 4.5, x, LOLINE[base], 0.4)
        stack(x, LOLINE[base], 3, 4)

        # collector outwards to its X track
        box("m1", x - 0.2, row_y + flip * 1.01, x + 0.2, row_y + flip * 4.7)
        stack(x, row_y + flip * 4.5, 0, 1)
        wire("m2", x, row_y + flip * 4.5, x, XTRACK[row_y, collector], 0.4)
        stack(x, XTRACK[row_y, collector], 1, 2)

        # emitter up to its TopMetal1 column
        stack(x, row_y, 1, 4, 1.6, 1.4)
        stack(x, row_y, 4, 5, 1.7, 1.7)

for net, index in (("S1", 1), ("S2", 2)):
    x = QX0 + index * PITCH
    wire("tm1", x, Y1, x, TOP - 1.0, 2.0)
    label("tm1", net, x, TOP - 1.5)

# LO lines to the right edge, run out past S1 as far as the line runs past S2
# on its way out, so both columns see the same fringe
for net, line_y in LOLINE.items():
    wire("m5", QX0 + 1.0, line_y, RIGHT, line_y, 1.0)
    label("m5", net, RIGHT - 0.5, line_y)

# X tracks, joined by trunks on the right of the quad
for (row_y, net), track in XTRACK.items():
    reach = RIGHT if row_y == Y2 else X_X[net]
    wire("m3", QX0 + PITCH - 0.5, track, reach, track, 0.5)
    stack(X_X[net], track, 2, 3, 0.5, 0.5)
    if row_y == Y2:
        label("m3", net, RIGHT - 0.5, track)
for net, x in X_X.items():
    ends = [track for (_, other), track in XTRACK.items() if other == net]
    wire("m4", x, min(ends), x, max(ends), 0.5)

# LO base resistors from VBQ, right of the X trunks
xrbq = pcell("rppd", {"w": "0.5u", "l": "2.3u"})
for net, x, y_body in (("LOP", X_X["XN"] + 3.0, YG + 2.5), ("LON", X_X["XN"] + 1.0, YG - 3.5)):
    turned = pya.DCplxTrans(1, 90, False, 0, 0) * xrbq.dbbox()
    transform = pya.DCplxTrans(1, 90, False, x - turned.left, y_body - turned.bottom)
    place(xrbq, transform)
    pads = sorted(shapes_of(xrbq, "m1", transform), key=lambda pad: pad.left)
    near = pads[0].center()
    stack(near.x, near.y, 0, 3)
    wire("m4", near.x, near.y, near.x, LOLINE[net], 0.4)
    stack(near.x, LOLINE[net], 3, 4)
    up_stubs.append((pads[1].center().x, pads[1].center().y, "VBQ", 0))

# ---------------------------------------------------------------------------
# Channel under the gm pair and the quad
# ---------------------------------------------------------------------------
tracks, _ = channel([(x, start, net, level) for x, start, net, level in up_stubs], y + 0.5)
right_tracks["VBQ"] = tracks["VBQ"]

# ---------------------------------------------------------------------------
# Trunks and ports
# ---------------------------------------------------------------------------
for net, ends in spans.items():
    low = -2.0 if net in BOTTOM_PORTS else min(ends)
    wire("m4", trunk_x[net], low, trunk_x[net], max(ends), WIDE.get(net, 0.4))
    if net in BOTTOM_PORTS:
        label("m4", net, trunk_x[net], -1.5)
for net in RIGHT_PORTS:
    wire("m3", trunk_x[net], right_tracks[net], RIGHT, right_tracks[net], WIDE.get(net, 0.3))
    label("m3", net, RIGHT - 0.5, right_tracks[net])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
