import os
import sys

import klayout.db as db

# DEVICE SIZES
# Keyed by the schematic's instance names, with the number of instances of that size (xt1_0 to
# xt1_7 are eight xt1). Resistor segments are drawn in series and merged by LVS.
SIZES = {
    "xt1": ("npn13G2", {"Nx": 1}, 8),
    "xt2": ("npn13G2", {"Nx": 1}, 8),
    "xt3": ("npn13G2", {"Nx": 1}, 8),
    "xt4": ("npn13G2", {"Nx": 1}, 8),
    "xrbp": ("rppd", {"w": 0.5, "l": 69.9, "segments": 2}, 1),
    "xrbn": ("rppd", {"w": 0.5, "l": 69.9, "segments": 2}, 1),
    "xrb3": ("rppd", {"w": 0.5, "l": 3.8}, 1),
    "xcep": ("cmim", {"w": 9.8, "l": 4.9}, 2),
    "xcen": ("cmim", {"w": 9.8, "l": 4.9}, 2),
    "xcb": ("cmim", {"w": 9.8, "l": 9.8}, 1),
    "xrtp": ("rppd", {"w": 4.0, "l": 0.5}, 1),
    "xrtn": ("rppd", {"w": 4.0, "l": 0.5}, 1),
    "xqfp": ("npn13G2V", {"Nx": 2, "le": "2.5u"}, 1),
    "xqfn": ("npn13G2V", {"Nx": 2, "le": "2.5u"}, 1),
    "xntp": ("nmosHV", {"w": 155, "l": 1, "ng": 2}, 1),
    "xntn": ("nmosHV", {"w": 155, "l": 1, "ng": 2}, 1),
    "xccp": ("cmim", {"w": 23, "l": 23}, 1),
    "xccn": ("cmim", {"w": 23, "l": 23}, 1),
    "xrlow": ("rppd", {"w": 0.5, "l": 38}, 1),
    "xrhigh": ("rppd", {"w": 0.5, "l": 47}, 1),
    "xpsw": ("pmosHV", {"w": 4, "l": 0.5, "ng": 1}, 1),
    "xrpull": ("rhigh", {"w": 0.5, "l": 36.8}, 1),
    "xnsw": ("nmosHV", {"w": 1, "l": 0.5, "ng": 1}, 1),
    "xnref": ("nmosHV", {"w": 8, "l": 1, "ng": 2}, 1),
    "xctail": ("cmim", {"w": 20, "l": 20}, 1),
    "xqrep": ("npn13G2", {"Nx": 1}, 1),
    "xprep": ("pmosHV", {"w": 240, "l": 1, "ng": 4}, 1),
    "xrrep": ("rppd", {"w": 0.5, "l": 561.4, "segments": 8}, 1),
    "xclead": ("cmim", {"w": 5, "l": 5}, 1),
    "xpmir": ("pmosHV", {"w": 6, "l": 1, "ng": 1}, 1),
    "xnsink": ("nmosHV", {"w": 1.91, "l": 1, "ng": 1}, 1),
    "xccomp": ("cmim", {"w": 36, "l": 36}, 1),
    "xpout": ("pmosHV", {"w": 120, "l": 1, "ng": 2}, 1),
    "xrx": ("rppd", {"w": 2, "l": 2.92}, 1),
    "xqdrop": ("npn13G2V", {"Nx": 1, "le": "2.5u"}, 1),
    "xremitter": ("rppd", {"w": 2, "l": 3}, 1),
    "xrupper": ("rppd", {"w": 0.5, "l": 39}, 1),
    "xrlower": ("rppd", {"w": 0.5, "l": 37}, 1),
    "xry": ("rppd", {"w": 1, "l": 8.9}, 1),
    "xrz": ("rppd", {"w": 1, "l": 6}, 1),
    "xqcm": ("npn13G2", {"Nx": 1}, 1),
    "xcvb3": ("cmim", {"w": 20, "l": 20}, 1),
    "xcifcm": ("cmim", {"w": 30, "l": 30}, 1),
}

# NETS, in the schematic's terminal order
NETS = {
    "xt1": ("midp", "bp", "vss"), "xt2": ("midn", "bn", "vss"),
    "xt3": ("rfp", "cb", "midp"), "xt4": ("rfn", "cb", "midn"),
    "xcep": ("bp", "loe"), "xcen": ("bn", "loe"), "xcb": ("cb", "lob"),
    "xrb3": ("vb3", "cb"),
    "xrtp": ("ifp", "vifcm"), "xrtn": ("ifn", "vifcm"),
    "xqfp": ("vcc", "ifp", "emitp"), "xqfn": ("vcc", "ifn", "emitn"),
    "xntp": ("emitp", "vtail", "vss"), "xntn": ("emitn", "vtail", "vss"),
    "xccp": ("bp", "emitp"), "xccn": ("bn", "emitn"),
    "xrlow": ("vcc", "vtail"), "xrhigh": ("nsw", "vtail"),
    "xpsw": ("nsw", "nswg", "vcc"), "xrpull": ("vcc", "nswg"),
    "xnsw": ("nswg", "range", "vss"), "xnref": ("vtail", "vtail", "vss"),
    "xctail": ("vtail", "vss"),
    "xqrep": ("col", "brep", "vss"), "xprep": ("col", "col", "vcc"),
    "xrrep": ("vbias", "brep"), "xclead": ("vbias", "brep"),
    "xpmir": ("cmp", "col", "vcc"), "xnsink": ("cmp", "vtail", "vss"),
    "xccomp": ("cmp", "vcc"), "xpout": ("vbias", "cmp", "vcc"),
    "xrx": ("vcc", "vb3"), "xqdrop": ("vb3", "divider", "emitter"), "xremitter": ("emitter", "vss"),
    "xrupper": ("vcc", "divider"), "xrlower": ("divider", "vss"),
    "xry": ("vcc", "vifcm"), "xrz": ("vifcm", "ncm"),
    "xqcm": ("ncm", "ncm", "vss"),
    "xcvb3": ("vb3", "vss"), "xcifcm": ("vifcm", "vss"),
}
DUMMIES = {"dummy_ce": "xt1", "dummy_cb": "xt3"}  # each takes its row's unit size, all pins on vss

# FLOOR PLAN
# Two rows face one channel of horizontal Metal4 tracks, one track a net. The upper row
# (quad and every MIM) drops to the channel on Metal3, the lower row rises on Metal5,
# so the two rows never meet on one layer. MIMs go in the upper row, where their tabs face
# the channel.
# The CB row stands over the CE row, each CB unit centred over the CE unit of its own half below it,
# so the middle nodes and the CB base stay on short lines between the two rows.
CE_ROW = ["dummy_ce"] + [name for name in ["xt1", "xt2", "xt2", "xt1"] * 2 for _ in range(2)] + ["dummy_ce"]
HALF = {"xt1": "xt3", "xt2": "xt4"}
CB_ROW = ["dummy_cb"] + [HALF[name] for name in CE_ROW[1:-1]] + ["dummy_cb"]
IF_MIMS = ["xccp", "xccn"]
LO_MIMS = ["xcep", "xcen", "xcen", "xcep", "xcb"]
UPPER_MIMS = ["xctail", "xcvb3", "xcifcm", "xccomp", "xclead"]
# "lo" moves the lower row on to the LO coupling MIMs, so R_B sits under them.
LOWER = ["ptap", "xrtp", "xrtn", "xqfp", "xqfn", "ptap", "xntp", "ptap", "xntn", "ptap", "lo", "rb",
         "xrlow", "xrhigh", "xrpull", "xrrep", "xry", "xrz", "xqrep", "xqcm", "ptap", "xnsw", "xnref",
         "xnsink", "xrx", "xremitter", "xrupper", "xrlower", "xqdrop", "ptap", "pmos"]
PMOS_GROUP = ["xpsw", "xpmir", "xpout", "xprep"]

# Track order from the lower row up. The base pair sits between ground tracks, so both twins see
# the same neighbours.
# A lower-row ground climbs to the lowest "vss" track, an upper-row ground drops to the highest.
TRACKS = ["divider", "emitter", "vcc", "range", "nsw", "nswg", "col", "cmp", "brep", "ncm", "vifcm",
          "ifp", "ifn", "emitp", "emitn", "vtail", "vb3", "vbias", "lob", "loe", "vss", "bp", "bn", "vss"]
WIDE = {"vcc": 2.0, "vss": 2.0}
TWINS = [("bp", "bn"), ("midp", "midn"), ("ifp", "ifn"), ("emitp", "emitn"), ("rfp", "rfn")]
PORTS = {"vcc": "left", "vss": "left", "ifp": "left", "ifn": "left", "loe": "left",
         "lob": "left", "range": "right"}
BUSES = ["rfp", "rfn"]
STRAP_X = -2.5

# Lines between the CE and the CB row, from the CE row up. cb in the middle gives both middle
# nodes the same neighbours. cb never enters the channel: xcb sits last among the LO MIMs with its
# top plate lifted to the cb line, and xrb3 stands upright between xcb and the quad.
GAP_LINES = ["midp", "cb", "midn"]
GAP_PITCH = 2.0
BUS_PITCH = 2.0

PITCH = 1.0
SPACING = {"vss": 4.0, "bp": 4.0, "bn": 4.0}  # after these tracks, against coupling
STUB = 0.4
PAD = 0.4

GDS_LAYERS = {name: (number, 0) for name, number in [
    ("gatpoly", 5), ("cont", 6), ("m1", 8), ("m2", 10), ("via1", 19), ("via2", 29), ("m3", 30),
    ("via3", 49), ("m4", 50), ("via4", 66), ("m5", 67), ("topvia1", 125), ("tm1", 126),
    ("nwell", 31), ("tgo", 44)]}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("viedra_core")
layers = {name: layout.layer(*spec) for name, spec in GDS_LAYERS.items()}
taps = []  # (net, x, y, row, metal of the stub)


def fail(message):
    # klayout -r exits with status 0 on sys.exit("text"), so print and exit with 1
    print("viedra_core.py: " + message, file=sys.stderr)
    raise SystemExit(1)


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high, flat=False):
    """Vias and landing pads from metal `low` up to metal `high` at one point."""
    x, y = snap(x), snap(y)
    for level in range(METALS.index(low), METALS.index(high)):
        square(VIAS[level], x, y, 0.19)
        if METALS[level + 1] == "m2" and flat:
            box("m2", x - 0.375, y - 0.1, x + 0.375, y + 0.1)  # clears an npn emitter plate
        elif METALS[level + 1] == "m2":
            box("m2", x - 0.1, y - 0.375, x + 0.1, y + 0.375)
        else:
            square(METALS[level + 1], x, y, PAD)
    if low == "m1":
        box("m1", x - 0.195, y - 0.12, x + 0.195, y + 0.12)


def place(device, params, x, y, anchor="bottom", centre=False):
    """Place a kit PCell with its bounding box's left edge (or centre) at x and its bottom (or top) edge at y."""
    pcell = dict(params)
    for key in ("w", "l"):
        if not isinstance(pcell.get(key, ""), str):
            pcell[key] = "%gu" % pcell[key]
    if "ng" in pcell:
        pcell["ng"] = str(pcell["ng"])
    cell = layout.create_cell(device, "SG13_dev", pcell)
    if cell is None:
        fail("PCell %s did not build" % device)
    frame = cell.dbbox()
    edge = frame.top if anchor == "top" else frame.bottom
    trans = db.DCplxTrans(1, 0, False, snap(x - (frame.center().x if centre else frame.left)), snap(y - edge))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def pins(cell, trans, layer):
    found = []
    shapes = cell.begin_shapes_rec(layout.layer(layer, 2))
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(trans * shapes.dtrans()))
        shapes.next()
    return sorted(found, key=lambda b: (b.bottom, b.left))


def gap_after(index):
    if index == len(TRACKS) - 1:
        return PITCH - STUB
    return SPACING.get(TRACKS[index], PITCH - STUB)


def tap(net, x, y, row, metal=None):
    taps.append((net, snap(x), snap(y), row, metal or ("m5" if row == "lower" else "m3")))


# DEVICES

def npn(name, x, y, row, anchor="bottom", rows=None, centre=False, metals=None):
    """An npn unit with its collector, emitter and base stacked to the row's top metal.

    rows may send a terminal ("c", "b" or "e") to another row than the unit's own, and metals
    may lift its stub to another metal."""
    device, params, _ = SIZES[DUMMIES.get(name, name)]
    nets = ("vss", "vss", "vss") if name in DUMMIES else NETS[name]
    cell, trans = place(device, params, x, y, anchor, centre)
    base, collector = pins(cell, trans, 8)
    emitter = pins(cell, trans, 10)[0]
    middle = emitter.center().x
    top_metal = "m3" if row == "upper" else "m5"
    flat = device == "npn13G2"
    points = {"c": (middle - 0.7, collector.center().y, "m1"), "e": (middle, emitter.center().y, "m2"),
              "b": (middle + 0.7, base.center().y, "m1")}
    for terminal, net in zip("cbe", nets):
        px, py, low = points[terminal]
        metal = (metals or {}).get(terminal, top_metal)
        stack(px, py, low, metal, flat and low == "m1")
        tap(net, px, py, (rows or {}).get(terminal, row), metal)
    return cell.dbbox().transformed(trans)


def resistor(name, x):
    device, params, _ = SIZES[name]
    nets = NETS[name]
    cell, trans = place(device, params, x, -0.1, "top")
    low, high = pins(cell, trans, 8)
    if low.width() > 1.5:
        stack(low.left + 0.5, low.center().y, "m1", "m5")
        stack(low.right - 0.5, high.center().y, "m1", "m5")
        tap(nets[1], low.left + 0.5, low.center().y, "lower")
        tap(nets[0], low.right - 0.5, high.center().y, "lower")
    else:
        jog = low.left - 0.8
        box("m1", jog - 0.2, low.bottom, low.right, low.top)
        stack(jog, low.center().y, "m1", "m5")
        stack(high.center().x, high.center().y, "m1", "m5")
        tap(nets[0], jog, low.center().y, "lower")
        tap(nets[1], high.center().x, high.center().y, "lower")
    return cell.dbbox().width()


def chain(name, x):
    """A long resistor as a serpentine of equal segments, joined on Metal1 at alternate ends."""
    device, params, _ = SIZES[name]
    nets = NETS[name]
    segments = params["segments"]
    pitch = 2.5
    ends = []
    for index in range(segments):
        cell, trans = place(device, {"w": params["w"], "l": params["l"] / segments}, x + index * pitch, -0.1, "top")
        ends.append(pins(cell, trans, 8))
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else 0
        a, b = ends[index][side], ends[index + 1][side]
        box("m1", a.left, a.bottom, b.right, a.top)
    first, last = ends[0][0], ends[-1][0 if segments % 2 == 0 else 1]
    jog = first.left - 0.8
    box("m1", jog - 0.2, first.bottom, first.right, first.top)
    stack(jog, first.center().y, "m1", "m5")
    tap(nets[0], jog, first.center().y, "lower")
    stack(last.center().x + 0.9, last.center().y, "m1", "m5")
    box("m1", last.left, last.bottom, last.center().x + 1.1, last.top)
    tap(nets[1], last.center().x + 0.9, last.center().y, "lower")
    return segments * pitch + 1.5


def base_resistors(x):
    """R_B of both sides as four segments in the order p n n p, one common centroid.

    The segments are joined at the far end, so both bases leave from the end nearest the channel."""
    device, params, _ = SIZES["xrbp"]
    if SIZES["xrbn"] != SIZES["xrbp"] or params["segments"] != 2:
        fail("the p n n p order needs xrbp and xrbn alike, in two segments each")
    length = params["l"] / 2
    pitch = 3.0
    ends = []
    for index in range(4):
        cell, trans = place(device, {"w": params["w"], "l": length}, x + index * pitch, -0.1, "top")
        ends.append(pins(cell, trans, 8))
    box("m1", ends[1][0].left, ends[1][0].bottom, ends[2][0].right, ends[1][0].top)
    for index in (0, 3):
        low = ends[index][0]
        square("via1", low.center().x, low.center().y, 0.19)
    box("m2", ends[0][0].center().x - 0.2, ends[0][0].center().y - 0.15,
        ends[3][0].center().x + 0.2, ends[0][0].center().y + 0.15)
    for index, net in enumerate(["vbias", "vbias", "bn", "bp"]):
        high = ends[index][1]
        stack(high.center().x, high.center().y, "m1", "m5")
        tap(net, high.center().x, high.center().y, "lower")
    return 4 * pitch + 1.5


def mos(name, x):
    """Drains joined below on Metal1, gates across the top in poly, sources above on Metal2."""
    device, params, _ = SIZES[name]
    nets = NETS[name]
    cell, trans = place(device, params, x, -3.0, "top")
    strips = []
    shapes = cell.begin_shapes_rec(layers["m1"])
    while not shapes.at_end():
        strips.append(shapes.shape().dbbox().transformed(trans * shapes.dtrans()))
        shapes.next()
    strips = sorted({(s.left, s.bottom, s.right, s.top) for s in strips})
    strips = [db.DBox(*s) for s in strips]
    bottom, top_edge = strips[0].bottom, strips[0].top
    left, right = strips[0].center().x, strips[-1].center().x
    drain_y = bottom - 0.75
    gate_y = top_edge + 0.4
    source_y = top_edge + 1.2
    for index, strip in enumerate(strips):
        middle = strip.center().x
        if index % 2:
            box("m1", middle - 0.15, drain_y - 0.15, middle + 0.15, top_edge)
        else:
            box("m1", middle - 0.15, bottom, middle + 0.15, top_edge)
            square("via1", middle, top_edge - 0.25, 0.19)
            box("m2", middle - 0.15, top_edge - 0.4, middle + 0.15, source_y)
    box("m1", strips[1].center().x - 0.15, drain_y - 0.15, strips[-2 if len(strips) % 2 else -1].center().x + 0.15, drain_y + 0.15)
    gates = [(strips[i].center().x + strips[i + 1].center().x) / 2 for i in range(len(strips) - 1)]
    gate = left - 0.7
    box("gatpoly", gate - 0.2, top_edge + 0.18, right - 0.19, top_edge + 0.62)
    for middle in gates:
        square("cont", middle, gate_y, 0.16)
    box("m1", gate - 0.2, gate_y - 0.13, gates[-1] + 0.13, gate_y + 0.13)
    box("m2", left - 0.15, source_y - 0.2, right + 0.15, source_y + 0.2)
    box("tgo", gate - 0.5, bottom - 1.2, right + 0.42, source_y + 0.5)
    stack(strips[1].center().x, drain_y, "m1", "m5")
    stack(gate, gate_y, "m1", "m5")
    stack(left, source_y, "m2", "m5")
    tap(nets[0], strips[1].center().x, drain_y, "lower")
    tap(nets[1], gate, gate_y, "lower")
    tap(nets[2], left, source_y, "lower")
    return db.DBox(gate - 0.6, drain_y - 0.5, right + 0.6, source_y + 0.5)


def mim(name, x, y, lift=False):
    """Bottom plate out on a Metal5 tab, top plate out on a TopMetal1 tab, both down to Metal3.

    With lift the top plate is left for lift_plate, and the plate's frame is returned."""
    device, params, _ = SIZES[name]
    nets = NETS[name]
    cell, trans = place(device, params, x, y + 5.0)
    plate = cell.dbbox().transformed(trans)
    bottom_x = plate.left + 1.0
    box("m5", bottom_x - 0.5, plate.bottom - 3.0, bottom_x + 0.5, plate.bottom + 0.1)
    stack(bottom_x, plate.bottom - 2.7, "m3", "m5")
    tap(nets[1], bottom_x, plate.bottom - 2.7, "upper")
    if lift:
        return plate
    top_x = plate.right - 2.0
    box("tm1", top_x - 0.9, plate.bottom - 4.6, top_x + 0.9, plate.bottom + 1.5)
    square("topvia1", top_x, plate.bottom - 3.7, 0.42)
    square("m5", top_x, plate.bottom - 3.7, 1.0)
    stack(top_x, plate.bottom - 3.7, "m3", "m5")
    tap(nets[0], top_x, plate.bottom - 3.7, "upper")
    return plate.width()


def lift_plate(plate, line_y):
    """A TopMetal1 hook from the top edge of a MIM over its right edge and down to a Metal4 line
    beside it, so the via clears the Metal5 bottom plate."""
    top_x = plate.right - 2.0
    via_x = plate.right + 1.5
    box("tm1", top_x - 0.9, plate.top - 1.5, via_x + 0.9, plate.top + 1.0)
    box("tm1", via_x - 0.9, line_y - 0.9, via_x + 0.9, plate.top + 1.0)
    square("topvia1", via_x, line_y, 0.42)
    square("m5", via_x, line_y, 1.0)
    square("via4", via_x, line_y, 0.19)
    return via_x


def upright_resistor(name, x, y):
    """A short resistor standing on y in the upper row: first net down to Metal3, second net to
    the lines between the quad's rows."""
    device, params, _ = SIZES[name]
    nets = NETS[name]
    cell, trans = place(device, params, x, y)
    low, high = pins(cell, trans, 8)
    jog = low.left - 0.8
    box("m1", jog - 0.2, low.bottom, low.right, low.top)
    stack(jog, low.center().y, "m1", "m3")
    stack(high.center().x, high.center().y, "m1", "m3")
    tap(nets[0], jog, low.center().y, "upper")
    tap(nets[1], high.center().x, high.center().y, "gap")
    return cell.dbbox().transformed(trans)


def ptap(x, y):
    cell, trans = place("ptap1", {"w": "1u", "l": "1u"}, x, y)
    pin = pins(cell, trans, 8)[0]
    stack(pin.center().x, pin.center().y, "m1", "m5")
    tap("vss", pin.center().x, pin.center().y, "lower")
    return 2.0


def ntap_column(x, top_y, length):
    cell, trans = place("ntap1", {"w": "1u", "l": "%gu" % snap(length)}, x, top_y, "top")
    pin = pins(cell, trans, 8)[0]
    stack(pin.center().x, pin.top - 0.5, "m1", "m5")
    tap("vcc", pin.center().x, pin.top - 0.5, "lower")
    return cell.dbbox().transformed(trans)


def ntap(x, y, length):
    cell, trans = place("ntap1", {"w": "%gu" % snap(length), "l": "1u"}, x, y)
    pin = pins(cell, trans, 8)[0]
    stack(pin.left + 0.5, pin.center().y, "m1", "m5")
    tap("vcc", pin.left + 0.5, pin.center().y, "lower")


# UNIT COUNTS
drawn = {}
for name in CE_ROW + CB_ROW + LO_MIMS:
    drawn[name] = drawn.get(name, 0) + 1
for name, count in drawn.items():
    if name in SIZES and SIZES[name][2] != count:
        fail("%s has %d units in the schematic and %d in the floor plan" % (name, SIZES[name][2], count))
ce_units, cb_units = CE_ROW[1:-1], CB_ROW[1:-1]
SHARE = len(ce_units) // len(cb_units)  # CE units under each CB unit
if len(ce_units) != SHARE * len(cb_units) or any(
        {HALF[unit] for unit in ce_units[SHARE * k:SHARE * (k + 1)]} != {name} for k, name in enumerate(cb_units)):
    fail("every CB unit must stand over CE units of its own half")

# LOWER ROW
# Hangs below y = 0.
x = 0.0
for item in LOWER:
    if item == "ptap":
        x += ptap(x, -2.0) + 1.0
    elif item == "lo":
        x = max(x, sum(SIZES[name][1]["w"] + 1.2 + 3.0 for name in IF_MIMS) + 1.0)
    elif item == "rb":
        x += base_resistors(x + 1.0) + 2.0
    elif item == "pmos":
        group_left = x
        lowest = 0.0
        for name in PMOS_GROUP:
            area = mos(name, x + 2.0)
            x = area.right
            lowest = min(lowest, area.bottom)
            # Long fingers reach past the latch-up distance of the strip below, so a tie column
            # runs beside them.
            if area.height() > 30.0:
                x = ntap_column(x + 1.0, area.top - 1.0, area.height() - 2.0).right
        # One tie strip under the whole group keeps every P+ finger within the latch-up distance.
        ntap(group_left, lowest - 2.5, x - group_left)
        box("nwell", group_left - 1.0, lowest - 4.0, x + 1.0, -0.5)
        x += 3.0
    elif "segments" in SIZES[item][1]:
        x += chain(item, x + 1.0) + 2.0
    elif SIZES[item][0] in ("rppd", "rhigh"):
        x += resistor(item, x + 1.0) + 3.0
    elif SIZES[item][0].startswith("npn"):
        x += npn(item, x, 0.0, "lower", "top").width() + 0.5
    else:
        x = mos(item, x).right + 2.0
lower_right = x

# UPPER ROW
# Sits above the channel, whose height follows from the track list.
channel_bottom = 2.0
channel_top = channel_bottom + sum(WIDE.get(name, STUB) + gap_after(index) for index, name in enumerate(TRACKS)) + 1.0
row = channel_top + 3.0
x = 0.0
for name in IF_MIMS:
    x += mim(name, x, row) + 3.0
x += 1.0
for name in LO_MIMS:
    if name == "xcb":
        lifted = mim(name, x, row, lift=True)
        x = lifted.right + 3.0
    else:
        x += mim(name, x, row) + 3.0
x = upright_resistor("xrb3", x + 1.0, row + 4.0).right + 2.0

# QUAD
# CE bases and emitters drop to the channel, CE collectors climb to the lines between the rows.
# Base stubs run on Metal5, because on Metal3 they would run 0.3 um from the emitter stub all
# the way down.
ce_boxes = []
for name in CE_ROW:
    active = name not in DUMMIES
    area = npn(name, x, row + 4.0, "upper", rows={"c": "gap"} if active else None,
               metals={"b": "m5"} if active else None)
    ce_boxes.append(area)
    x = area.right + 0.4  # pSD.b
ce_top = max(area.top for area in ce_boxes)
gap_ys = {net: ce_top + 1.0 + index * GAP_PITCH for index, net in enumerate(GAP_LINES)}
cb_bottom = ce_top + 1.0 + len(GAP_LINES) * GAP_PITCH

# A CB dummy is centred on the CE dummy under it, so their ground stubs coincide on the way down.
groups = [ce_boxes[:1]] + [ce_boxes[1 + SHARE * k:1 + SHARE * (k + 1)] for k in range(len(cb_units))] + [ce_boxes[-1:]]
cb_boxes = []
for name, group in zip(CB_ROW, groups):
    middle = (group[0].left + group[-1].right) / 2
    rows = None
    if name not in DUMMIES:
        rows = {"c": "bus" if NETS[name][0] in BUSES else "upper", "b": "gap", "e": "gap"}
    cb_boxes.append(npn(name, middle, cb_bottom, "upper", rows=rows, centre=True,
                        metals={"b": "m5"} if rows else None))
cb_top = max(area.top for area in cb_boxes)
x = max(area.right for area in ce_boxes + cb_boxes) + 3.0

for name in UPPER_MIMS:
    x += mim(name, x, row) + 4.0
upper_right = x

# CHANNEL
right_edge = max(upper_right, lower_right)
slots = []
y = channel_bottom
for index, name in enumerate(TRACKS):
    net = "vss" if name == "shield" else name
    width = WIDE.get(name, STUB)
    slots.append({"name": name, "net": net, "y": y + width / 2, "width": width, "xs": []})
    y += width + gap_after(index)


def track_for(net, row_name):
    choices = [slot for slot in slots if slot["name"] == net]
    if not choices:
        fail("net %s has no track" % net)
    return max(choices, key=lambda s: s["y"]) if row_name == "upper" else min(choices, key=lambda s: s["y"])


columns = {}
for net, tx, ty, row_name, metal in taps:
    for other_net, other_x in columns.get(row_name, []):
        if other_net != net and abs(other_x - tx) < STUB + 0.25:
            fail("%s and %s climb too close at x = %.2f" % (net, other_net, tx))
    columns.setdefault(row_name, []).append((net, tx))

# A stub to one of a pair of tracks runs on to the far one, so each twin is crossed as often as
# the other.
twin_of = dict(TWINS + [(second, first) for first, second in TWINS])
channel_nets = {slot["name"] for slot in slots}
VIA_UNDER = {"m3": "via3", "m5": "via4"}  # from a stub to the Metal4 below or above it
for net, tx, ty, row_name, metal in taps:
    if row_name not in ("upper", "lower"):
        continue
    slot = track_for(net, row_name)
    slot["xs"].append(tx)
    end = slot["y"]
    if twin_of.get(net) in channel_nets:
        twin_y = track_for(twin_of[net], row_name)["y"]
        end = min(end, twin_y) if row_name == "upper" else max(end, twin_y)
    if row_name == "upper":
        box(metal, tx - STUB / 2, end - STUB / 2, tx + STUB / 2, ty + STUB / 2)
    else:
        box(metal, tx - STUB / 2, ty - STUB / 2, tx + STUB / 2, end + STUB / 2)
    square(VIA_UNDER[metal], tx, slot["y"], 0.19)

# Twins get the same length
by_name = {slot["name"]: slot for slot in slots}
for first, second in TWINS:
    if first in by_name and second in by_name:
        both = by_name[first]["xs"] + by_name[second]["xs"]
        by_name[first]["xs"], by_name[second]["xs"] = list(both), list(both)

# Shields take the span of their neighbours, and every ground track reaches the strap at the left edge.
for index, slot in enumerate(slots):
    if slot["name"] == "shield":
        neighbours = slots[max(index - 1, 0)]["xs"] + slots[min(index + 1, len(slots) - 1)]["xs"]
        slot["xs"] = neighbours or [0.0]
    if slot["net"] == "vss":
        slot["xs"].append(STRAP_X)
        square("via3", STRAP_X, slot["y"], 0.19)
grounds = [slot["y"] for slot in slots if slot["net"] == "vss"]
box("m3", STRAP_X - STUB / 2, min(grounds) - STUB / 2, STRAP_X + STUB / 2, max(grounds) + STUB / 2)


def label(net, layer, pin):
    top.shapes(layout.layer(layer, 2)).insert(pin)
    top.shapes(layout.layer(layer, 25)).insert(db.DText(net, db.DTrans(pin.center().x, pin.center().y)))


for slot in slots:
    if not slot["xs"]:
        continue
    net = slot["name"]
    low, high = min(slot["xs"]) - 0.4, max(slot["xs"]) + 0.4
    if PORTS.get(net) == "left":
        low = -4.0
    elif PORTS.get(net) == "right":
        high = right_edge + 4.0
    half = slot["width"] / 2
    box("m4", low, slot["y"] - half, high, slot["y"] + half)
    if net in PORTS:
        end = low + 0.5 if PORTS[net] == "left" else high - 0.5
        label(net, 50, db.DBox(end - 0.4, slot["y"] - half, end + 0.4, slot["y"] + half))


def local_lines(kind, ys, extra):
    """Metal4 lines over the quad. Every stub crosses every line, for the same reason as above."""
    xs = {net: list(extra.get(net, [])) for net in ys}
    low, high = min(ys.values()), max(ys.values())
    for net, tx, ty, row_name, metal in taps:
        if row_name != kind:
            continue
        if net not in ys:
            fail("net %s has no line over the quad" % net)
        xs[net].append(tx)
        if ty < low:
            box(metal, tx - STUB / 2, ty - STUB / 2, tx + STUB / 2, high + STUB / 2)
        else:
            box(metal, tx - STUB / 2, low - STUB / 2, tx + STUB / 2, ty + STUB / 2)
        square(VIA_UNDER[metal], tx, ys[net], 0.19)
    for first, second in TWINS:
        if first in xs and second in xs:
            xs[first] = xs[second] = xs[first] + xs[second]
    for net, line_y in ys.items():
        if not xs[net]:
            fail("line %s has no stub" % net)
        box("m4", min(xs[net]) - 0.4, line_y - STUB / 2, max(xs[net]) + 0.4, line_y + STUB / 2)
    return xs


# BETWEEN THE ROWS
local_lines("gap", gap_ys, {"cb": [lift_plate(lifted, gap_ys["cb"])]})

# COLLECTOR BUSES
# The collectors leave upwards on their own Metal4 buses above the CB row, clear of the channel.
bus_ys = {net: cb_top + 1.5 + index * BUS_PITCH for index, net in enumerate(BUSES)}
bus_xs = local_lines("bus", bus_ys, {})
for net, bus_y in bus_ys.items():
    high = max(bus_xs[net]) + 0.4
    label(net, 50, db.DBox(high - 0.8, bus_y - STUB / 2, high, bus_y + STUB / 2))

# OUTPUT
target = os.environ.get("GDS", "build/gds/viedra_core.gds")
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
print("wrote %s, %.1f x %.1f um" % (target, top.dbbox().width(), top.dbbox().height()))
