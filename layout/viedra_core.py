import json
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wiring  # noqa: E402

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
    "xcep": ("cmim", {"w": 3.44, "l": 3.44}, 8),
    "xcen": ("cmim", {"w": 3.44, "l": 3.44}, 8),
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
    "xcep": ("loe", "bp"), "xcen": ("loe", "bn"), "xcb": ("lob", "cb"),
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

# DC CURRENTS
# mA at fast_cold in the high range, from the operating point of the schematic IP (LO and IF
# ports terminated). Every drawn DC path must carry its current times wiring.MARGIN. Terminals
# are named by the schematic's order (0, 1, 2), and every terminal not listed carries less than
# SMALL_MA. Each entry: current, vias a level in its stack, width of its stub in um.
UNIT_MA = 1.18  # each quad unit; the LO-on mean is 1.17
SMALL_MA = 0.11  # the largest of the rest is the reference diode's 0.106 mA
LATCHUP_UM = 20.0  # the kit's largest distance from any part of N+ Activ outside NWell to a substrate tie
TERMINALS = {
    ("xqfp", 0): (1.77, 6, 1.2), ("xqfp", 2): (1.85, 6, 1.2),
    ("xqfn", 0): (1.77, 6, 1.2), ("xqfn", 2): (1.85, 6, 1.2),
    ("xntp", 0): (1.85, 6, 1.2), ("xntp", 2): (1.85, 6, 1.2),
    ("xntn", 0): (1.85, 6, 1.2), ("xntn", 2): (1.85, 6, 1.2),
    ("xqrep", 0): (1.19, 4, 0.8), ("xqrep", 2): (1.19, 4, 0.8),
    ("xprep", 0): (1.19, 4, 0.8), ("xprep", 2): (1.19, 4, 0.8),
    ("xqdrop", 0): (0.44, 2, 0.4), ("xqdrop", 2): (0.44, 2, 0.4),
    ("xrx", 0): (0.46, 2, 0.4), ("xrx", 1): (0.46, 2, 0.4),
    ("xremitter", 0): (0.44, 2, 0.4), ("xremitter", 1): (0.44, 2, 0.4),
    ("xqcm", 0): (0.35, 2, 0.4), ("xqcm", 2): (0.35, 2, 0.4),
    ("xry", 0): (0.35, 2, 0.4), ("xry", 1): (0.35, 2, 0.4),
    ("xrz", 0): (0.35, 2, 0.4), ("xrz", 1): (0.35, 2, 0.4),
}
# Source and drain strips of the MOS fingers are widened on Metal1 to carry their share, or strapped
# along their length on Metal2 (drain and source strap widths), which keeps the fingers few.
STRIPS = {"xprep": 0.8}
STRAPS = {"xntp": (1.2, 0.6), "xntn": (1.2, 0.6)}
TRACK_MA = {"vcc": 5.8, "vss": 5.8, "emitp": 1.85, "emitn": 1.85, "col": 1.19, "vb3": 0.46,
            "emitter": 0.44, "vifcm": 0.35, "ncm": 0.35}

# SIDE BLOCK FLOOR PLAN
# The IF buffer, the bias mirror, R_B and the decoupling MIMs sit left of the quad. Two rows face
# one channel of horizontal Metal4 tracks, one track a net. The upper row (MIMs) drops to the
# channel on Metal3, the lower row rises on Metal5, so the two rows never meet on one layer.
IF_MIMS = ["xccp", "xccn"]
UPPER_MIMS = ["xctail", "xcvb3", "xcifcm", "xccomp", "xclead"]
LOWER = ["ptap", "xrtp", "xrtn", "xqfp", "xqfn", "ptap", "xntp", "ptap", "xntn", "ptap", "rb",
         "xrlow", "xrhigh", "xrpull", "xrrep", "xry", "xrz", "xqrep", "xqcm", "ptap", "xnsw", "xnref",
         "xnsink", "xrx", "xremitter", "xrupper", "xrlower", "xqdrop", "ptap", "pmos"]
PMOS_GROUP = ["xpsw", "xpmir", "xpout", "xprep"]

# Track order from the lower row up. The base pair sits between ground tracks, so both twins see
# the same neighbours.
# A lower-row ground climbs to the lowest "vss" track, an upper-row ground drops to the highest.
TRACKS = ["divider", "emitter", "vcc", "range", "nsw", "nswg", "col", "cmp", "brep", "ncm", "vifcm",
          "ifp", "ifn", "emitp", "emitn", "vtail", "vb3", "vbias", "vss", "bp", "bn", "vss"]
WIDE = {"vcc": 4.0, "vss": 4.0, "emitp": 1.2, "emitn": 1.2, "col": 0.8, "vb3": 0.8, "emitter": 0.8, "vifcm": 0.8,
        "ncm": 0.8}
TWINS = [("bp", "bn"), ("ifp", "ifn"), ("emitp", "emitn")]
PORTS = {"vcc": "left", "ifp": "left", "ifn": "left", "range": "left"}
JOINS = {"bp": 0.0, "bn": 1.5, "vb3": 6.0}  # tracks that rise to the quad, offsets of their risers
SHIELDS = [-1.5, 3.0]  # ground risers either side of the bp and bn pair
STRAP_X = -3.5

PITCH = 1.0
SPACING = {"vss": 4.0, "bp": 4.0, "bn": 4.0}  # after these tracks, against coupling
STUB = 0.4

# QUAD FLOOR PLAN
# One row of cascode columns, each a CE unit with the CB unit of its own half over it. T2 and
# T4 stand where T1 and T3 stand mirrored about the axis, so both halves have exactly mirrored
# wiring, and both centroids lie on the axis. A gap on the axis holds the CB base MIM and the
# crossing of the collector buses. One dummy column stands at each end.
HALF_ORDER = ["xt2", "xt2", "xt1", "xt1", "xt1", "xt1", "xt2", "xt2"]
MIRROR = {"xt1": "xt2", "xt2": "xt1"}
CE_ORDER = HALF_ORDER + [MIRROR[name] for name in reversed(HALF_ORDER)]
CB_OF = {"xt1": "xt3", "xt2": "xt4"}
COLUMN = 7.1  # unit cell and 0.4 um of pSD spacing
GAP = 13.0  # added on the axis
Y_CB = 8.0

# Vertical plan of the quad, um from the centre of the CE row
BASE_PAD = (-3.05, -1.02)
BP_LINE, BN_LINE = -3.6, -4.5  # Metal4 lines that join the bases for DC and IF, off the ground plane
# Each pair of joining lines swaps heights on the axis, so both nets of a pair see the same
# neighbours over the row.
JOIN_WIDTH = 0.4
MIM_TOP = -5.7
GROUND_TOP = -5.0
GROUND_SLITS = [-25.0, -15.0]  # one um slits between the LO tree's bars, so no plate is 30 um wide
TREE_Y = [-12.5, -17.5, -22.5, -27.5]  # TopMetal1 bars from the leaves to the root
TREE_WIDTH = 3.0
LEAF_WIDTH = 2.0
PIN_Y = -33.0
GROUND_BOTTOM = -37.0
COLLECTOR_PAD = (1.01, 2.65)
MIDP_LINE, MIDN_LINE = 3.0, 4.6  # Metal4 lines that join the middle nodes, thin and apart
MID_WIDTH = 0.3
CB_LINE = Y_CB - 1.9
CB_PAD_GRID = (3, 3)  # vias a level in each of the two base pads of a CB unit
CB_WIDTH = 1.6
BUS_Y = {"low": 15.0, "high": 23.0}  # collector buses, 4 um apart against their coupling
BUS_LAYER = {"low": "tm1", "high": "tm2"}
BUS_WIDTH = 4.0
HOP_Y = 10.35  # TopVia2 pair of a high-bus unit, 1.7 um of TopMetal1 below the low bus
CROSS_WIDTH = 2.0  # TopMetal1 of the crossing; its TopMetal2 is as wide as the pins
RF_PIN_TOP = 29.0
RF_PIN_X = 5.0
XCB_Y = 4.5
RETURN_BOTTOM = 23.6  # trap return pad on TopMetal1, 1.64 um over the crossing's TopVia2
STRIP_HALF = 6.8  # Metal1 and Metal2 return strip, clear of the CB base pads

# Where the lumped networks sit, for the feed lines of the top level: the balun's lowest edge
# above the RF pins and the LO match below the LO pins.
BALUN_GAP = 10.0
BALUN_DIAMETER = 22.0
LO_MATCH_GAP = 15.0

GDS_LAYERS = {name: (number, 0) for name, number in [
    ("gatpoly", 5), ("cont", 6), ("m1", 8), ("m2", 10), ("via1", 19), ("via2", 29), ("m3", 30),
    ("via3", 49), ("m4", 50), ("via4", 66), ("m5", 67), ("topvia1", 125), ("tm1", 126),
    ("topvia2", 133), ("tm2", 134), ("nwell", 31), ("tgo", 44)]}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]
VIA_SIZE = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42, "topvia2": 0.9}
VIA_PITCH = {"via1": 0.41, "via2": 0.41, "via3": 0.41, "via4": 0.41, "topvia1": 0.84, "topvia2": 1.96}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("viedra_core")
layers = {name: layout.layer(*spec) for name, spec in GDS_LAYERS.items()}
taps = []  # (net, x, y, row, metal of the stub, width of the stub, vias at the track)
tap_devices = []  # for each tap: (instance, schematic terminal) or None, and its via stack
tap_tracks = []  # for each tap: its track slot and the vias into it
drawn_dc = []  # (name, layer, width or via count, current in mA) for the density check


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


def via_grid(layer, x, y, columns, rows):
    """Vias of one layer centred on x, y; returns the half width and half height of the array.

    An array of more than three rows and columns needs 0.29 um between rows (Vn.b1)."""
    size, pitch = VIA_SIZE[layer], VIA_PITCH[layer]
    pitch_y = 0.48 if columns > 3 and rows > 3 and layer in VIAS else pitch
    for column in range(columns):
        for row in range(rows):
            square(layer, x + (column - (columns - 1) / 2) * pitch, y + (row - (rows - 1) / 2) * pitch_y, size)
    return (size + (columns - 1) * pitch) / 2, (size + (rows - 1) * pitch_y) / 2


def grid_shape(count, width=None):
    """Columns and rows of a via array that fits a stub of the given width."""
    fit = 3 if width is None else max(1, min(3, int((width - 0.29) / 0.41 + 1e-9) + 1))
    columns = max(columns for columns in range(1, fit + 1) if count % columns == 0)
    return columns, count // columns


def stack(x, y, low, high, count=1, flat=False, name=None, current=SMALL_MA, width=None, row=False):
    """Vias and landing pads from metal `low` up to metal `high` at one point, count vias a level.

    width is that of the stub that leaves the stack; row keeps the vias in one row, for the
    strips of an npn."""
    x, y = snap(x), snap(y)
    columns, rows = (count, 1) if row else grid_shape(count, width)
    levels = []
    for level in range(METALS.index(low), METALS.index(high)):
        half_x, half_y = via_grid(VIAS[level], x, y, columns, rows)
        levels.append((VIAS[level], columns * rows))
        drawn_dc.append((name or "stack at (%.2f, %.2f)" % (x, y), VIAS[level], columns * rows, current))
        metal = METALS[level + 1]
        if count == 1 and metal == "m2" and flat:
            box("m2", x - 0.375, y - 0.1, x + 0.375, y + 0.1)  # clears an npn emitter plate
        elif count == 1 and metal == "m2":
            box("m2", x - 0.1, y - 0.375, x + 0.1, y + 0.375)
        else:
            edge_y = 0.105 if rows > 1 else 0.02
            box(metal, x - max(half_x + 0.105, 0.2), y - max(half_y + edge_y, 0.2 if count == 1 else 0.1),
                x + max(half_x + 0.105, 0.2), y + max(half_y + edge_y, 0.2 if count == 1 else 0.1))
    if low == "m1":
        half_x, half_y = (VIA_SIZE["via1"] + (columns - 1) * 0.41) / 2, (VIA_SIZE["via1"] + (rows - 1) * 0.41) / 2
        box("m1", x - half_x - 0.1, y - max(half_y + 0.025, 0.12), x + half_x + 0.1, y + max(half_y + 0.025, 0.12))
    return levels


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


def place_at(device, params, x, y):
    """Place a kit PCell with its own origin at x, y."""
    cell = layout.create_cell(device, "SG13_dev", {key: ("%gu" % value if key in ("w", "l") else value)
                                                    for key, value in params.items()})
    if cell is None:
        fail("PCell %s did not build" % device)
    trans = db.DCplxTrans(1, 0, False, snap(x), snap(y))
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


def terminal(name, index):
    """Current, vias a level and stub width of one device terminal."""
    return TERMINALS.get((name, index), (SMALL_MA, 1, STUB))


def tap(net, x, y, row, metal=None, width=STUB, count=1, current=SMALL_MA, name=None, device=None, levels=()):
    taps.append((net, snap(x), snap(y), row, metal or ("m5" if row == "lower" else "m3"), width, count,
                 current, name or net))
    tap_devices.append((device, list(levels)))


# SIDE BLOCK DEVICES

def npn(name, x, y, row, anchor="bottom"):
    """An npn with its collector, emitter and base stacked to the row's top metal."""
    device, params, _ = SIZES[name]
    nets = NETS[name]
    cell, trans = place(device, params, x, y, anchor)
    base, collector = pins(cell, trans, 8)
    emitter = pins(cell, trans, 10)[0]
    middle = emitter.center().x
    top_metal = "m3" if row == "upper" else "m5"
    flat = device == "npn13G2"
    currents = [terminal(name, index) for index in range(3)]
    # Via arrays and wide stubs need the collector and base stacks 1.6 um off the emitter's,
    # where the strips are extended on Metal1 to reach them.
    crowded = any(count > 1 or width > STUB for _, count, width in currents) or params.get("Nx", 1) > 1
    spread = 1.6 if crowded else 0.7
    offsets = {"c": -spread, "e": 0.0, "b": spread}
    points = {"c": (collector, "m1"), "e": (emitter, "m2"), "b": (base, "m1")}
    for index, (terminal_name, net) in enumerate(zip("cbe", nets)):
        current, count, width = currents[index]
        pin, low = points[terminal_name]
        px, py = middle + offsets[terminal_name], pin.center().y
        if low == "m1":
            # An array grows away from the emitter, off the end of its strip.
            columns, rows = grid_shape(count, width)
            reach = (0.19 + (columns - 1) * 0.41) / 2 + 0.1
            py += (1 if terminal_name == "c" else -1) * (rows - 1) * 0.41 / 2
            box("m1", min(pin.left, px - reach), pin.bottom, max(pin.right, px + reach), pin.top)
        levels = stack(px, py, low, top_metal, count, flat and low == "m1" and count == 1, "%s %s" % (name, net),
                       current, width)
        tap(net, px, py, row, top_metal, width, count, current, "%s %s" % (name, net), (name, index), levels)
    return cell.dbbox().transformed(trans)


def resistor(name, x):
    device, params, _ = SIZES[name]
    nets = NETS[name]
    cell, trans = place(device, params, x, -0.1, "top")
    low, high = pins(cell, trans, 8)
    currents = [terminal(name, index) for index in (0, 1)]
    if low.width() > 1.5:
        points = [(low.right - 0.5, high.center().y), (low.left + 0.5, low.center().y)]
    else:
        jog = low.left - 0.8
        box("m1", jog - 0.2 - 0.2 * (currents[0][1] - 1), low.bottom, low.right, low.top)
        points = [(jog - 0.2 * (currents[0][1] - 1), low.center().y), (high.center().x, high.center().y)]
        points = [points[0], points[1]]
    for index, (px, py) in enumerate(points):
        current, count, width = currents[index]
        levels = stack(px, py, "m1", "m5", count, name="%s %s" % (name, nets[index]), current=current, width=width)
        tap(nets[index], px, py, "lower", "m5", width, count, current, "%s %s" % (name, nets[index]), (name, index),
            levels)
    return cell.dbbox().width() + (0.4 if low.width() <= 1.5 and currents[0][1] > 1 else 0.0)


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
    for index, (net, device) in enumerate(zip(["vbias", "vbias", "bn", "bp"],
                                              [("xrbp", 0), ("xrbn", 0), ("xrbn", 1), ("xrbp", 1)])):
        high = ends[index][1]
        levels = stack(high.center().x, high.center().y, "m1", "m5")
        tap(net, high.center().x, high.center().y, "lower", device=device, levels=levels)
    return 4 * pitch + 1.5


def mos(name, x):
    """Drains joined below on Metal1, gates across the top in poly, sources above on Metal2.

    Fingers that carry more than a PCell strip allows get their strips widened on Metal1, and the
    drain and source bars grow with the current."""
    device, params, _ = SIZES[name]
    nets = NETS[name]
    current = terminal(name, 0)[0]
    strip = STRIPS.get(name, 0.3)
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
    drains = len(strips) // 2
    sources = len(strips) - drains
    drain_bar = max(0.3, current * wiring.MARGIN / wiring.LINE_MA_PER_UM["m1"] + 0.05)
    source_bar = max(0.4, current * wiring.MARGIN / wiring.LINE_MA_PER_UM["m2"] + 0.05)
    drain_y = bottom - 0.6 - drain_bar / 2
    gate_y = top_edge + 0.4
    source_y = top_edge + 0.95 + source_bar / 2
    fingers = len(strips) - 1
    per_drain = current * min(2, fingers) / fingers  # an inner strip serves the fingers on both sides
    per_source = per_drain
    source_vias = int(math.ceil(per_source * wiring.MARGIN / wiring.VIA_MA["via1"]))
    strapped = name in STRAPS
    for index, finger in enumerate(strips):
        middle = finger.center().x
        share = current * (1 if index in (0, fingers) else 2) / fingers
        if strapped:
            # Via1 every 0.6 um hands each strip's current to its Metal2 strap as it gathers.
            width = STRAPS[name][0 if index % 2 else 1]
            box("m1", middle - 0.15, drain_y if index % 2 else bottom, middle + 0.15, top_edge)
            count = int((top_edge - bottom - 0.4) / 0.6) + 1
            for via in range(count):
                square("via1", middle, bottom + 0.295 + via * 0.6, 0.19)
            box("m2", middle - width / 2, drain_y if index % 2 else bottom, middle + width / 2,
                top_edge if index % 2 else source_y)
            drawn_dc.append(("%s strap %d" % (name, index), "m2", width, share))
            drawn_dc.append(("%s strip vias %d" % (name, index), "via1", count, share))
            continue
        drawn_dc.append(("%s strip %d" % (name, index), "m1", strip if strip > 0.3 else finger.width(), share))
        if index % 2:
            box("m1", middle - strip / 2, drain_y, middle + strip / 2, top_edge)
        else:
            box("m1", middle - strip / 2, bottom, middle + strip / 2, top_edge)
            for via in range(source_vias):
                square("via1", middle, top_edge - 0.25 - 0.41 * via, 0.19)
            drawn_dc.append(("%s source vias %d" % (name, index), "via1", source_vias, per_source))
            box("m2", middle - max(strip, 0.3) / 2, top_edge - 0.4 - 0.41 * (source_vias - 1),
                middle + max(strip, 0.3) / 2, source_y)
    bar_layer = "m2" if strapped else "m1"
    bar_half = STRAPS[name][0] / 2 if strapped else strip / 2
    box(bar_layer, strips[1].center().x - bar_half, drain_y - drain_bar / 2,
        strips[-2 if len(strips) % 2 else -1].center().x + bar_half, drain_y + drain_bar / 2)
    drawn_dc.append(("%s drain bar" % name, bar_layer, drain_bar, current))
    gates = [(strips[i].center().x + strips[i + 1].center().x) / 2 for i in range(len(strips) - 1)]
    gate = left - 0.7 - max(strip - 0.3, 0) / 2
    box("gatpoly", gate - 0.2, top_edge + 0.18, right - 0.19, top_edge + 0.62)
    for middle in gates:
        square("cont", middle, gate_y, 0.16)
    box("m1", gate - 0.2, gate_y - 0.13, gates[-1] + 0.13, gate_y + 0.13)
    box("m2", left - max(strip, 0.3) / 2, source_y - source_bar / 2, right + max(strip, 0.3) / 2, source_y + source_bar / 2)
    drawn_dc.append(("%s source bar" % name, "m2", source_bar, current))
    box("tgo", gate - 0.5, drain_y - drain_bar / 2 - 0.9, right + 0.42 + strip / 2, source_y + source_bar / 2 + 0.3)
    drain_current, drain_count, drain_width = terminal(name, 0)
    source_current, source_count, source_width = terminal(name, 2)
    drain_x = strips[3 if drain_count > 1 and len(strips) > 4 else 1].center().x
    source_x = left + (0.6 if source_count > 1 else 0.0)
    if strapped:
        # Beyond the last strip, clear of the drain stack on the middle strip
        source_x = right + 1.2
        box("m2", right, source_y - source_bar / 2, source_x + 0.7, source_y + source_bar / 2)
    drain_levels = stack(drain_x, drain_y, bar_layer, "m5", drain_count, name="%s drain" % name,
                         current=drain_current, width=drain_width)
    gate_levels = stack(gate, gate_y, "m1", "m5")
    source_levels = stack(source_x, source_y, "m2", "m5", source_count, name="%s source" % name,
                          current=source_current, width=source_width)
    tap(nets[0], drain_x, drain_y, "lower", "m5", drain_width, drain_count, drain_current, "%s drain" % name,
        (name, 0), drain_levels)
    tap(nets[1], gate, gate_y, "lower", device=(name, 1), levels=gate_levels)
    tap(nets[2], source_x, source_y, "lower", "m5", source_width, source_count, source_current, "%s source" % name,
        (name, 2), source_levels)
    return db.DBox(gate - 0.6, drain_y - drain_bar / 2 - 0.5, max(right + 0.6 + strip / 2, source_x + 1.3),
                   source_y + source_bar / 2 + 0.5)


def mim(name, x, y):
    """Bottom plate out on a Metal5 tab, top plate out on a TopMetal1 tab, both down to Metal3."""
    device, params, _ = SIZES[name]
    nets = NETS[name]
    cell, trans = place(device, params, x, y + 5.0)
    plate = cell.dbbox().transformed(trans)
    bottom_x = plate.left + 1.0
    box("m5", bottom_x - 0.5, plate.bottom - 3.0, bottom_x + 0.5, plate.bottom + 0.1)
    levels = stack(bottom_x, plate.bottom - 2.7, "m3", "m5")
    tap(nets[1], bottom_x, plate.bottom - 2.7, "upper", device=(name, 1), levels=levels)
    top_x = plate.right - 2.0
    box("tm1", top_x - 0.9, plate.bottom - 4.6, top_x + 0.9, plate.bottom + 1.5)
    square("topvia1", top_x, plate.bottom - 3.7, 0.42)
    square("m5", top_x, plate.bottom - 3.7, 1.0)
    levels = stack(top_x, plate.bottom - 3.7, "m3", "m5")
    tap(nets[0], top_x, plate.bottom - 3.7, "upper", device=(name, 0), levels=[("topvia1", 1)] + levels)
    return plate.width()


def tie_column(device, net, x, top_y, length):
    """A 1 um wide tie (ptap1 or ntap1) of the given length, top edge at top_y, stacked up near its top."""
    cell, trans = place(device, {"w": "1u", "l": "%gu" % snap(length)}, x, top_y, "top")
    pin = pins(cell, trans, 8)[0]
    stack(pin.center().x, pin.top - 0.5, "m1", "m5")
    tap(net, pin.center().x, pin.top - 0.5, "lower")
    return cell.dbbox().transformed(trans)


def ntap(x, y, length):
    cell, trans = place("ntap1", {"w": "%gu" % snap(length), "l": "1u"}, x, y)
    pin = pins(cell, trans, 8)[0]
    stack(pin.left + 0.5, pin.center().y, "m1", "m5")
    tap("vcc", pin.left + 0.5, pin.center().y, "lower")


def label(net, layer, pin):
    top.shapes(layout.layer(layer, 2)).insert(pin)
    top.shapes(layout.layer(layer, 25)).insert(db.DText(net, db.DTrans(pin.center().x, pin.center().y)))


# UNIT COUNTS
drawn = {}
for name in CE_ORDER:
    drawn[name] = drawn.get(name, 0) + 1
    drawn[CB_OF[name]] = drawn.get(CB_OF[name], 0) + 1
    drawn["xcep" if name == "xt1" else "xcen"] = drawn.get("xcep" if name == "xt1" else "xcen", 0) + 1
for name, count in drawn.items():
    if SIZES[name][2] != count:
        fail("%s has %d units in the schematic and %d in the floor plan" % (name, SIZES[name][2], count))
if [MIRROR[name] for name in reversed(CE_ORDER)] != CE_ORDER:
    fail("T2 must stand where T1 stands mirrored about the axis")

# LOWER ROW
# Hangs below y = 0.
x = 0.0
ties = []  # (index in LOWER, x) of each substrate tie, drawn once its neighbours' depths are known
areas = {}  # index in LOWER of each MOS, its drawn area
for index, item in enumerate(LOWER):
    if item == "ptap":
        ties.append((index, x))
        x += 3.0
    elif item == "rb":
        x = max(x, sum(SIZES[name][1]["w"] + 1.2 + 3.0 for name in IF_MIMS) + 1.0)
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
                x = tie_column("ntap1", "vcc", x + 1.0, area.top - 1.0, area.height() - 2.0).right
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
        areas[index] = mos(item, x)
        x = areas[index].right + 2.0
lower_right = x
# Every part of an NMOS finger stays within the latch-up distance of a substrate tie: a tie beside
# fingers longer than that runs down their whole length, a column on each side of the device.
TIE_TOP = -0.94
for index, tie_x in ties:
    depth = min([areas[i].bottom for i in (index - 1, index + 1) if i in areas] + [TIE_TOP])
    # A PCell tie's frame is 0.06 um longer than its Activ.
    tie_column("ptap1", "vss", tie_x, TIE_TOP, 1.0 if depth > -LATCHUP_UM else TIE_TOP - depth - 0.06)
tie_places = {index for index, _ in ties}
for index, area in areas.items():
    if area.bottom < -LATCHUP_UM and not {index - 1, index + 1} <= tie_places:
        fail("%s reaches %.1f um down without a substrate tie on each side" % (LOWER[index], -area.bottom))

# UPPER ROW
# Sits above the channel, whose height follows from the track list.
channel_bottom = 2.0
channel_top = channel_bottom + sum(WIDE.get(name, STUB) + gap_after(index) for index, name in enumerate(TRACKS)) + 1.0
row = channel_top + 3.0
x = 0.0
for name in IF_MIMS + UPPER_MIMS:
    x += mim(name, x, row) + (3.0 if name in IF_MIMS else 4.0)
upper_right = x
side_right = max(upper_right, lower_right)

# CHANNEL
slots = []
y = channel_bottom
for index, name in enumerate(TRACKS):
    width = WIDE.get(name, STUB)
    slots.append({"name": name, "net": name, "y": y + width / 2, "width": width, "xs": []})
    y += width + gap_after(index)


def track_for(net, row_name):
    choices = [slot for slot in slots if slot["name"] == net]
    if not choices:
        fail("net %s has no track" % net)
    return max(choices, key=lambda s: s["y"]) if row_name == "upper" else min(choices, key=lambda s: s["y"])


columns = {}
for net, tx, ty, row_name, metal, width, count, current, name in taps:
    for other_net, other_x, other_width in columns.get(row_name, []):
        if other_net != net and abs(other_x - tx) < (width + other_width) / 2 + 0.25:
            fail("%s and %s climb too close at x = %.2f" % (net, other_net, tx))
    columns.setdefault(row_name, []).append((net, tx, width))

# A stub to one of a pair of tracks runs on to the far one, so each twin is crossed as often as
# the other.
twin_of = dict(TWINS + [(second, first) for first, second in TWINS])
channel_nets = {slot["name"] for slot in slots}
VIA_UNDER = {"m3": "via3", "m5": "via4"}  # from a stub to the Metal4 below or above it
for net, tx, ty, row_name, metal, width, count, current, name in taps:
    slot = track_for(net, row_name)
    slot["xs"] += [tx - width / 2 + 0.2, tx + width / 2 - 0.2]
    end = slot["y"]
    if twin_of.get(net) in channel_nets:
        twin_y = track_for(twin_of[net], row_name)["y"]
        end = min(end, twin_y) if row_name == "upper" else max(end, twin_y)
    half = width / 2
    if row_name == "upper":
        box(metal, tx - half, end - max(half, slot["width"] / 2), tx + half, ty + half)
    else:
        box(metal, tx - half, ty - half, tx + half, end + max(half, slot["width"] / 2))
    drawn_dc.append(("%s stub" % name, metal, width, current))
    columns_here, rows_here = grid_shape(count, min(width, slot["width"]) if row_name == "lower" else width)
    via_grid(VIA_UNDER[metal], tx, slot["y"], columns_here, rows_here)
    tap_tracks.append((slot, VIA_UNDER[metal], columns_here * rows_here))
    drawn_dc.append(("%s at its track" % name, VIA_UNDER[metal], columns_here * rows_here, current))

# Twins get the same length
by_name = {slot["name"]: slot for slot in slots}
for first, second in TWINS:
    if first in by_name and second in by_name:
        both = by_name[first]["xs"] + by_name[second]["xs"]
        by_name[first]["xs"], by_name[second]["xs"] = list(both), list(both)

# Every ground track reaches the strap at the left edge.
for slot in slots:
    if slot["net"] == "vss":
        slot["xs"].append(STRAP_X)
        via_grid("via3", STRAP_X, slot["y"], 3, 3)
grounds = [slot["y"] for slot in slots if slot["net"] == "vss"]
box("m3", STRAP_X - 2.0, min(grounds) - 2.0, STRAP_X + 2.0, max(grounds) + 2.0)
drawn_dc.append(("ground strap", "m3", 4.0, TRACK_MA["vss"]))

# QUAD POSITION
# The quad's CE row sits high enough that its RF pins form the core's top edge, and the quad
# stands right of the side block with room for the lines that join them.
quad_x = side_right + 12.0 + 8 * COLUMN + GAP / 2 + 1.5 * COLUMN
quad_y = row + 40.0 - RF_PIN_TOP
join_x = side_right + 6.0

for slot in slots:
    if not slot["xs"]:
        continue
    net = slot["name"]
    low, high = min(slot["xs"]) - 0.4, max(slot["xs"]) + 0.4
    if PORTS.get(net) == "left" or net == "vss":
        low = -6.0
    if net in JOINS:
        high = join_x + JOINS[net] + 0.4
    if net == "vss":
        high = max(high, join_x + max(SHIELDS) + 0.4)
    half = slot["width"] / 2
    box("m4", low, slot["y"] - half, high, slot["y"] + half)
    drawn_dc.append(("%s track" % net, "m4", slot["width"], TRACK_MA.get(net, SMALL_MA)))
    if net in PORTS:
        end = low + 0.5
        label(net, 50, db.DBox(end - 0.4, slot["y"] - half, end + 0.4, slot["y"] + half))

# QUAD
# Everything below is placed relative to the CE row's centre (quad_x, quad_y).
paths = {}


def qx(value):
    return quad_x + value


def qy(value):
    return quad_y + value


def qbox(layer, x1, y1, x2, y2):
    box(layer, qx(x1), qy(y1), qx(x2), qy(y2))


def qvias(layer, x, y, columns, rows):
    return via_grid(layer, qx(x), qy(y), columns, rows)


def column_x(index):
    side = -1 if index < len(CE_ORDER) // 2 else 1
    return (index - (len(CE_ORDER) - 1) / 2) * COLUMN + side * GAP / 2


positions = [column_x(index) for index in range(len(CE_ORDER))]
dummy_x = [positions[0] - COLUMN, positions[-1] + COLUMN]
left_edge, right_edge = dummy_x[0] - 3.35, dummy_x[1] + 3.35


def unit(name, x, y):
    device, params, _ = SIZES[name]
    place_at(device, params, qx(x), qy(y))


# CE ROW
for name, x in zip(CE_ORDER, positions):
    unit(name, x, 0.0)
for x in dummy_x:
    unit("xt1", x, 0.0)
    unit("xt3", x, Y_CB)

# CB ROW
for name, x in zip(CE_ORDER, positions):
    unit(CB_OF[name], x, Y_CB)

# EMITTERS AND GROUND
# The CE emitters join a Metal1 and Metal2 bar through the row, which drops between the columns
# into a Metal1 and Metal2 plane under the MIMs, the LO tree and the pins.
bands = [GROUND_BOTTOM] + [edge for slit in GROUND_SLITS for edge in (slit - 0.5, slit + 0.5)] + [GROUND_TOP]
for layer in ("m1", "m2"):
    qbox(layer, left_edge, -0.785, right_edge, 0.77)
    for low_y, high_y in zip(bands[::2], bands[1::2]):
        qbox(layer, left_edge, low_y, right_edge, high_y)
straps = [(a + b) / 2 for a, b in zip([dummy_x[0]] + positions, positions + [dummy_x[1]])]
straps = [x for x in straps if abs(x) > 1.0] + [-GAP / 2 + 0.5, GAP / 2 - 0.5]
STRAP_WIDTH = 3.0
for x in straps:
    for layer in ("m1", "m2"):
        qbox(layer, x - STRAP_WIDTH / 2, GROUND_BOTTOM, x + STRAP_WIDTH / 2, -0.785)
    qvias("via1", x, (GROUND_TOP - 0.785) / 2, 3, 4)
    drawn_dc.append(("ground strap at %.1f" % x, "m1", STRAP_WIDTH, UNIT_MA))
for x in [left_edge + 2.0 + 6.0 * k for k in range(int((right_edge - left_edge - 4.0) / 6.0) + 1)]:
    for y in (GROUND_BOTTOM + 1.0, GROUND_TOP - 1.0):
        qvias("via1", x, y, 3, 2)
quad_ma = UNIT_MA * len(CE_ORDER)
# Metal1 and Metal2 share the current by their sheet resistance. The worst cut is beside the
# VSS pin, with half the quad and all of the side block on one side of it.
plane_width = sum(high_y - low_y for low_y, high_y in zip(bands[::2], bands[1::2]))
m1_share = wiring.SHEET_OHM["m2"] / (wiring.SHEET_OHM["m1"] + wiring.SHEET_OHM["m2"])
for layer, share in (("m1", m1_share), ("m2", 1 - m1_share)):
    drawn_dc.append(("quad ground plane %s" % layer, layer, plane_width, share * (quad_ma / 2 + TRACK_MA["vss"])))
for x in straps:
    cell, trans = place("ptap1", {"w": "1u", "l": "1u"}, qx(x), qy(-8.0), centre=True)
label("vss", 10, db.DBox(qx(-2.0), qy(GROUND_BOTTOM), qx(2.0), qy(GROUND_BOTTOM + 1.0)))

# Dummy columns: base and collector of the CE dummy on the emitter bar, the CB dummy on its own
# emitter.
for x in dummy_x:
    qbox("m1", x - 0.975, -1.26, x + 0.975, -0.7)
    qbox("m1", x - 0.925, 0.7, x + 0.925, 1.25)
    qbox("m1", x - 0.925, Y_CB + 0.7, x + 0.925, Y_CB + 1.25)
    qbox("m1", x - 0.975, Y_CB - 1.26, x + 0.975, Y_CB - 0.7)

def line_y(first_name, name, x, first_y, second_y):
    """Height of a unit's joining line: the first net's line runs at first_y left of the axis."""
    left = x < 0
    return first_y if (name == first_name) == left else second_y


def twisted(layer, bridge, via, width, first_y, second_y, start, stop):
    """Two joining lines that swap heights on the axis. The first crosses on the bridge layer."""
    half = width / 2
    qbox(layer, start, first_y - half, -1.5 + half, first_y + half)
    qbox(bridge, -1.5 - 0.2, min(first_y, second_y) - 0.2, -1.5 + 0.2, max(first_y, second_y) + 0.2)
    qbox(bridge, -1.5 - 0.2, second_y - 0.2, 3.0 + 0.2, second_y + 0.2)
    for x, y in ((-1.5, first_y), (3.0, second_y)):
        qbox(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        qvias(via, x, y, 1, 1)
    qbox(layer, 3.0 - half, second_y - half, stop, second_y + half)
    qbox(layer, start, second_y - half, 1.5 + half, second_y + half)
    qbox(layer, 1.5 - half, min(first_y, second_y) - half, 1.5 + half, max(first_y, second_y) + half)
    qbox(layer, 1.5 - half, first_y - half, stop, first_y + half)


# CE BASES AND LO MIMS
# Each base has its own LO coupling MIM right under it. The base's Metal1 grows down into a pad
# with 16 vias a level up to the Metal5 bottom plate of the MIM.
mim_params = SIZES["xcep"][1]
mim_half = mim_params["w"] / 2
mim_y = MIM_TOP - mim_half
plate_half = mim_half - 0.455
for name, x in zip(CE_ORDER, positions):
    qbox("m1", x - 0.975, BASE_PAD[0], x + 0.975, -1.02)
    qvias("via1", x, BASE_PAD[0] + 0.05 + 0.815, 4, 4)
    for level, metal in zip(VIAS[1:], METALS[1:]):
        qbox(metal, x - 0.975, BASE_PAD[0], x + 0.975, BASE_PAD[1] - 0.04)
        qvias(level, x, (BASE_PAD[0] + BASE_PAD[1]) / 2, 4, 4)
    qbox("m5", x - 0.975, BASE_PAD[0], x + 0.975, BASE_PAD[1] - 0.04)
    qbox("m5", x - 0.9, mim_y + mim_half + 0.6 - 0.1, x + 0.9, BASE_PAD[0] + 0.1)
    place_at("cmim", {"w": mim_params["w"], "l": mim_params["l"]}, qx(x - mim_half), qy(mim_y - mim_half))
    # DC and IF join on Metal4 under the pads, reached by a Metal3 stub that crosses both lines
    line = line_y("xt1", name, x, BP_LINE, BN_LINE)
    qbox("m3", x - 0.2, BN_LINE - JOIN_WIDTH / 2, x + 0.2, BASE_PAD[0] + 0.1)
    qvias("via3", x, line, 1, 1)
twisted("m4", "m5", "via4", JOIN_WIDTH, BP_LINE, BN_LINE, join_x - quad_x - 0.25, positions[-1] + 0.5)

# LO TREE
# TopMetal1 from the LOE pin on the axis to every MIM's top plate, a binary tree whose every
# branch point sits midway between the two it feeds, so every unit has the same path.
level_nodes = [positions]
while len(level_nodes[-1]) > 1:
    previous = level_nodes[-1]
    level_nodes.append([(previous[2 * k] + previous[2 * k + 1]) / 2 for k in range(len(previous) // 2)])
if len(level_nodes) != len(TREE_Y) + 1:
    fail("the LO tree needs %d levels for %d units" % (len(level_nodes) - 1, len(positions)))
for x in positions:
    qbox("tm1", x - LEAF_WIDTH / 2, TREE_Y[0], x + LEAF_WIDTH / 2, mim_y - plate_half + 0.2)
for level, bar_y in enumerate(TREE_Y):
    children, parents = level_nodes[level], level_nodes[level + 1]
    for k, parent in enumerate(parents):
        a, b = children[2 * k], children[2 * k + 1]
        half = (LEAF_WIDTH if level == 0 else TREE_WIDTH) / 2
        qbox("tm1", a - half, bar_y - TREE_WIDTH / 2, b + half, bar_y + TREE_WIDTH / 2)
        below = TREE_Y[level + 1] if level + 1 < len(TREE_Y) else PIN_Y
        qbox("tm1", parent - TREE_WIDTH / 2, below, parent + TREE_WIDTH / 2, bar_y)
label("loe", 126, db.DBox(qx(-1.5), qy(PIN_Y), qx(1.5), qy(PIN_Y + 1.0)))

# CB BASE MIM AND LOB
# The CB base MIM stands in the gap on the axis. LOB climbs to its top plate on TopMetal2 over
# the LO tree's root, and its bottom plate reaches the cb line by a Metal5 tab each side.
xcb_half = SIZES["xcb"][1]["w"] / 2
place_at("cmim", {"w": SIZES["xcb"][1]["w"], "l": SIZES["xcb"][1]["l"]}, qx(-xcb_half), qy(XCB_Y - xcb_half))
qbox("tm2", -2.0, PIN_Y, 2.0, XCB_Y + 2.0)
qvias("topvia2", 0.0, XCB_Y, 2, 2)
label("lob", 134, db.DBox(qx(-2.0), qy(PIN_Y), qx(2.0), qy(PIN_Y + 1.0)))
TAB_VIAS = 9  # each side, Via3 and Via4
tab_x = xcb_half + 0.6 + 0.8
for side in (-1, 1):
    qbox("m5", side * (xcb_half + 0.5), CB_LINE - CB_WIDTH / 2, side * (tab_x + 0.7), CB_LINE + CB_WIDTH / 2)
    for level, metal in (("via3", "m4"), ("via4", "m5")):
        qbox(metal, side * tab_x - 0.7, CB_LINE - CB_WIDTH / 2, side * tab_x + 0.7, CB_LINE + CB_WIDTH / 2)
        qvias(level, side * tab_x, CB_LINE, *grid_shape(TAB_VIAS))

# MIDDLE NODES
# The CE collector grows up into a pad with 12 vias to Metal2, which runs straight up into the
# CB emitter above. Metal4 lines join the middle nodes of each half.
for name, x in zip(CE_ORDER, positions):
    qbox("m1", x - 0.925, COLLECTOR_PAD[0], x + 0.925, COLLECTOR_PAD[1])
    qvias("via1", x, 1.30 + 0.505, 4, 3)
    qbox("m2", x - 0.925, 1.06, x + 0.925, COLLECTOR_PAD[1])
    qbox("m2", x - 0.75, COLLECTOR_PAD[1] - 0.1, x + 0.75, Y_CB - 0.7)
    line = line_y("xt1", name, x, MIDP_LINE, MIDN_LINE)
    for level, metal in (("via2", "m3"), ("via3", "m4")):
        qbox(metal, x - 0.5, line - 0.2, x + 0.5, line + 0.2)
        qvias(level, x, line, 2, 1)
for x in dummy_x:
    qbox("m2", x - 0.925, 1.06, x + 0.925, COLLECTOR_PAD[1])
    qbox("m2", x - 0.75, COLLECTOR_PAD[1] - 0.1, x + 0.75, Y_CB + 2.65)
    qvias("via1", x, 1.30 + 0.505, 4, 3)
    qbox("m1", x - 0.925, COLLECTOR_PAD[0], x + 0.925, COLLECTOR_PAD[1])
    qbox("m1", x - 0.925, Y_CB + 1.01, x + 0.925, Y_CB + 2.65)
    qvias("via1", x, Y_CB + 1.30 + 0.505, 4, 3)
twisted("m4", "m3", "via3", MID_WIDTH, MIDP_LINE, MIDN_LINE, positions[0] - 0.5, positions[-1] + 0.5)

# CB BASES
# The base strip runs out to a pad each side of the middle node's Metal2, and both pads drop to
# the cb line on Metal3.
for x in positions:
    qbox("m1", x - 3.0, Y_CB - 1.26, x + 3.0, Y_CB - 1.02)
    for side in (-1, 1):
        pad_x = x + side * 2.3
        qbox("m1", pad_x - 0.7, Y_CB - 2.45, pad_x + 0.7, Y_CB - 1.02)
        qvias("via1", pad_x, Y_CB - 1.86, *CB_PAD_GRID)
        qbox("m2", pad_x - 0.7, Y_CB - 2.45, pad_x + 0.7, Y_CB - 1.3)
        qvias("via2", pad_x, Y_CB - 1.86, *CB_PAD_GRID)
        qvias("via3", pad_x, CB_LINE, *CB_PAD_GRID)
# The cb line runs on Metal3 and Metal4 together.
qbox("m3", join_x - quad_x + 8.0, CB_LINE - CB_WIDTH / 2, positions[-1] + 3.0, CB_LINE + CB_WIDTH / 2)
qbox("m4", positions[0] - 3.0, CB_LINE - CB_WIDTH / 2, positions[-1] + 3.0, CB_LINE + CB_WIDTH / 2)

# COLLECTORS
# Each CB collector climbs with 12 vias a level and four TopVia1 to a TopMetal1 stub. The low bus
# runs on TopMetal1 and takes the stubs of its units as they are. A unit of the high bus goes up
# to TopMetal2 through two TopVia2 below the low bus and crosses over it.
bus_of = {}
for index, (name, x) in enumerate(zip(CE_ORDER, positions)):
    net = NETS[CB_OF[name]][0]
    left = index < len(CE_ORDER) // 2
    bus_of[index] = "high" if (net == "rfp") == left else "low"
    qbox("m1", x - 0.925, Y_CB + 1.01, x + 0.925, Y_CB + 2.65)
    qvias("via1", x, Y_CB + 1.30 + 0.505, 4, 3)
    for level, metal in zip(VIAS[1:], METALS[1:]):
        qbox(metal, x - 0.925, Y_CB + 1.06, x + 0.925, Y_CB + 2.65)
        qvias(level, x, Y_CB + 1.855, 4, 3)
    qbox("m5", x - 0.925, Y_CB + 1.06, x + 0.925, Y_CB + 2.65)
    qvias("topvia1", x, Y_CB + 1.855, 2, 2)
    if bus_of[index] == "low":
        qbox("tm1", x - 1.05, Y_CB + 0.8, x + 1.05, BUS_Y["low"] + BUS_WIDTH / 2)
        continue
    qbox("tm1", x - 1.05, Y_CB + 0.8, x + 1.05, HOP_Y)
    half_x, half_y = qvias("topvia2", x, HOP_Y, 2, 1)
    qbox("tm1", x - half_x - 0.5, HOP_Y - half_y - 0.5, x + half_x + 0.5, HOP_Y + half_y + 0.5)
    qbox("tm2", x - half_x - 0.5, HOP_Y - 1.0, x + half_x + 0.5, HOP_Y + 1.0)  # 2 um, TopMetal2's least width
    qbox("tm2", x - 1.05, HOP_Y, x + 1.05, BUS_Y["high"] + BUS_WIDTH / 2)

# Buses: in the left half rfp runs on the high bus and rfn on the low one, in the right half the
# other way round. The high buses reach the RF pins, the low ones end at their inner units.
half_count = len(CE_ORDER) // 2
for level in ("high", "low"):
    y, layer = BUS_Y[level], BUS_LAYER[level]
    inner = -RF_PIN_X + 2.0 if level == "high" else positions[half_count - 1] + 1.05
    qbox(layer, positions[0] - 1.05, y - BUS_WIDTH / 2, inner, y + BUS_WIDTH / 2)
    qbox(layer, -inner, y - BUS_WIDTH / 2, positions[-1] + 1.05, y + BUS_WIDTH / 2)

# CROSSING
# Each net changes layer once, through two TopVia2. rfp drops from its pin to the low level
# under the RFP pin and runs on TopMetal1 to the right low bus. rfn rises from the left low bus on
# TopMetal1, passes under the RFP pin, climbs to TopMetal2 on the axis and runs into the RFN pin.
# A mirror image would put both nets on one layer where they cross on the axis, so the two are
# drawn with the same length on each layer instead, and the script stops when they differ.
drop = (-RF_PIN_X, BUS_Y["low"])
rise = (0.0, BUS_Y["low"] + RF_PIN_X)
cross_lengths = {
    "rfp": (BUS_Y["high"] - drop[1], positions[half_count] - drop[0]),
    "rfn": (RF_PIN_X - rise[0] + BUS_Y["high"] - rise[1], rise[1] - BUS_Y["low"] + rise[0] - positions[half_count - 1]),
}
if abs(cross_lengths["rfp"][0] - cross_lengths["rfn"][0]) > 1e-6 or \
        abs(cross_lengths["rfp"][1] - cross_lengths["rfn"][1]) > 1e-6:
    fail("the crossing gives rfp and rfn different lengths: %r" % cross_lengths)
cross_vias = {}
for net, (x, y) in (("rfp", drop), ("rfn", rise)):
    half_x, half_y = qvias("topvia2", x, y, 1, 2)
    for layer in ("tm1", "tm2"):
        qbox(layer, x - half_x - 0.5, y - half_y - 0.5, x + half_x + 0.5, y + half_y + 0.5)
    cross_vias[net] = (half_x + 0.5, half_y + 0.5)
half = CROSS_WIDTH / 2
qbox("tm1", drop[0], drop[1] - half, positions[half_count] - 1.05, drop[1] + half)
inner_x = positions[half_count - 1]
qbox("tm1", inner_x - half, BUS_Y["low"], inner_x + half, rise[1] + half)
qbox("tm1", inner_x - half, rise[1] - half, rise[0], rise[1] + half)
qbox("tm2", rise[0] - cross_vias["rfn"][0], rise[1] - BUS_WIDTH / 2, RF_PIN_X + 2.0, rise[1] + BUS_WIDTH / 2)

# RF PINS
# rfp's pin line reaches down to its TopVia2 pair, rfn's to the TopMetal2 from the axis.
for net, side, bottom in (("rfp", -1, drop[1] - cross_vias["rfp"][1]), ("rfn", 1, rise[1] - BUS_WIDTH / 2)):
    qbox("tm2", side * RF_PIN_X - 2.0, bottom, side * RF_PIN_X + 2.0, RF_PIN_TOP)
    label(net, 134, db.DBox(qx(side * RF_PIN_X - 2.0), qy(RF_PIN_TOP - 1.0), qx(side * RF_PIN_X + 2.0), qy(RF_PIN_TOP)))

# TRAP RETURN
# The balun's common-mode trap returns to the quad's ground through a TopMetal1 pad on the axis
# between the RF pins, a via wall down to Metal1 and a Metal1 and Metal2 strip down the gap into
# the emitter bar. Between the gap's ground straps the strip runs on into the plane.
return_half = RF_PIN_X - 2.0
qbox("tm1", -return_half, RETURN_BOTTOM, return_half, RF_PIN_TOP)
return_middle = (RETURN_BOTTOM + RF_PIN_TOP) / 2
return_vias = {"topvia1": (6, 5)}
return_vias.update({level: (12, 10) for level in VIAS})
for level, metal in zip(VIAS + ["topvia1"], METALS[1:] + ["tm1"]):
    qvias(level, 0.0, return_middle, *return_vias[level])
    if metal != "tm1":
        qbox(metal, -return_half, RETURN_BOTTOM, return_half, RF_PIN_TOP)
for layer in ("m1", "m2"):
    qbox(layer, -STRIP_HALF, 0.0, STRIP_HALF, RF_PIN_TOP)
    qbox(layer, -GAP / 2 + 2.0, GROUND_TOP, GAP / 2 - 2.0, 0.0)
label("vss", 126, db.DBox(qx(-return_half), qy(RF_PIN_TOP - 1.0), qx(return_half), qy(RF_PIN_TOP)))

# CB BASE BIAS
# xrb3 stands left of the quad with its upper end at the cb line, fed with vb3 from below.
resistor_x = quad_x + left_edge - 4.0
cell, trans = place("rppd", {"w": "0.5u", "l": "3.8u"}, resistor_x, qy(CB_LINE) - 4.6)
rb3_low, rb3_high = pins(cell, trans, 8)
rb3_levels = {"cb": stack(rb3_high.center().x, rb3_high.center().y, "m1", "m3")}
qbox("m3", resistor_x - quad_x - 0.3, CB_LINE - CB_WIDTH / 2, positions[0], CB_LINE + CB_WIDTH / 2)
rb3_levels["vb3"] = stack(rb3_low.center().x, rb3_low.center().y, "m1", "m5")

# SIDE BLOCK TO QUAD
# bp, bn and vb3 rise on Metal5 from their tracks left of the quad. The upper ground track runs
# on into the quad's ground plane.
for net, offset in JOINS.items():
    slot = by_name[net]
    x = join_x + offset
    if net == "vb3":
        end_y, end_x = rb3_low.center().y, rb3_low.center().x
        box("m5", x - 0.3, slot["y"] - 0.3, x + 0.3, end_y + 0.3)
        box("m5", x - 0.3, end_y - 0.3, end_x + 0.3, end_y + 0.3)
    else:
        end_y = qy(BP_LINE if net == "bp" else BN_LINE)
        box("m5", x - 0.3, slot["y"] - 0.3, x + 0.3, end_y + 0.3)
        square("via4", x, end_y, 0.19)
    square("via4", x, slot["y"], 0.19)
ground = max((s for s in slots if s["net"] == "vss"), key=lambda s: s["y"])
lowest = min((s for s in slots if s["net"] == "vss"), key=lambda s: s["y"])
for offset in SHIELDS:
    x = join_x + offset
    box("m5", x - 0.3, lowest["y"] - 0.3, x + 0.3, qy(BP_LINE) + 0.3)
    for slot in (lowest, ground):
        square("via4", x, slot["y"], 0.19)
plane_x = quad_x + left_edge + 2.0
box("m4", join_x, ground["y"] - ground["width"] / 2, plane_x + 1.5, ground["y"] + ground["width"] / 2)
for level, metal in (("via3", "m3"), ("via2", "m2"), ("via1", "m1")):
    via_grid(level, plane_x, ground["y"], 3, 7)
    box(metal, plane_x - 1.5, ground["y"] - ground["width"] / 2, plane_x + 1.5, ground["y"] + ground["width"] / 2)
    drawn_dc.append(("ground into the quad", level, 21, TRACK_MA["vss"]))

# WIRING REPORT
# Resistance and inductance of every RF path from its pin to its farthest device, through the
# via stacks at the units, which the extraction does not see. Heights are over the ground plane
# where a path runs over it, else over the substrate.
via_centres = {}


def vias_in(layer, x1, y1, x2, y2):
    """Vias of one layer drawn in the top cell inside a box of quad coordinates."""
    if layer not in via_centres:
        centres = []
        for shape in top.shapes(layers[layer]).each():
            centre = shape.dbbox().center()
            centres.append((centre.x - quad_x, centre.y - quad_y))
        via_centres[layer] = centres
    return sum(1 for cx, cy in via_centres[layer] if x1 <= cx <= x2 and y1 <= cy <= y2)


def fewest(layer, xs, x_half, y1, y2):
    """The fewest vias that any unit of xs has in its box, which sets that path's worst unit."""
    counts = [vias_in(layer, x - x_half, y1, x + x_half, y2) for x in xs]
    if min(counts) < 1:
        fail("a unit has no %s on its path" % layer)
    return min(counts)


t1_x = [x for name, x in zip(CE_ORDER, positions) if name == "xt1"]
t2_x = [x for name, x in zip(CE_ORDER, positions) if name == "xt2"]
# QUAD CURRENT DENSITY
# Via counts as drawn, the fewest at any unit.
cb_rows = (Y_CB + 1.0, Y_CB + 2.7)
drawn_dc += [("CE collector Via1", "via1", fewest("via1", positions, 0.925, *COLLECTOR_PAD), UNIT_MA)]
drawn_dc += [("CB collector %s" % wiring.LAYER_NAMES[level], level, fewest(level, positions, 0.925, *cb_rows), UNIT_MA)
             for level in VIAS + ["topvia1"]]
high_x = [x for index, x in enumerate(positions) if bus_of[index] == "high"]
hop_box = (HOP_Y - 1.0, HOP_Y + 1.0)
cross_counts = {net: vias_in("topvia2", x - 1.0, y - 2.0, x + 1.0, y + 2.0)
                for net, (x, y) in (("rfp", drop), ("rfn", rise))}
drawn_dc += [
    ("CB collector TopVia2", "topvia2", fewest("topvia2", high_x, 2.0, *hop_box), UNIT_MA),
    ("CB collector TopMetal1 stub", "tm1", 2.1, UNIT_MA),
    ("CB collector TopMetal2 stub", "tm2", 2.1, UNIT_MA),
    ("middle node Metal2", "m2", 1.5, UNIT_MA),
    ("CE emitter bar Metal1", "m1", 1.555, UNIT_MA),
    ("collector high bus", BUS_LAYER["high"], BUS_WIDTH, quad_ma / 2),
    ("collector low bus", BUS_LAYER["low"], BUS_WIDTH, quad_ma / 2),
    ("crossing TopVia2", "topvia2", min(cross_counts.values()), quad_ma / 4),
    ("crossing TopMetal1", "tm1", CROSS_WIDTH, quad_ma / 4),
    ("crossing TopMetal2", "tm2", BUS_WIDTH, quad_ma / 4),
    ("RF pin", "tm2", 4.0, quad_ma / 2),
]
if cross_counts["rfp"] != cross_counts["rfn"]:
    fail("the crossing has %(rfp)d TopVia2 on rfp and %(rfn)d on rfn" % cross_counts)
faults = wiring.density_faults(drawn_dc)
if faults:
    fail("current density:\n  " + "\n  ".join(faults))

over_plane = {layer: wiring.BOTTOM_UM[layer] - wiring.BOTTOM_UM["m2"] - wiring.THICKNESS_UM["m2"]
              for layer in ("m3", "m4", "m5", "tm1", "tm2")}
over_substrate = dict(wiring.BOTTOM_UM)
units = len(CE_ORDER)
half_units = units // 2


def riser(low, high, width, shares=1):
    return wiring.riser(wiring.BOTTOM_UM[high] - wiring.BOTTOM_UM[low], width, shares)


# LOE: the tree from the pin to the farthest MIM's top plate
tree = []
tree.append(wiring.line("tm1", TREE_Y[-1] - PIN_Y, TREE_WIDTH, over_plane["tm1"], units))
for level in range(len(TREE_Y) - 1, -1, -1):
    parents, children = level_nodes[level + 1], level_nodes[level]
    shares = len(positions) // len(parents) // 2
    span = abs(children[-1] - parents[-1])
    tree.append(wiring.line("tm1", span, TREE_WIDTH if level else LEAF_WIDTH, over_plane["tm1"], shares))
    if level:
        tree.append(wiring.line("tm1", TREE_Y[level - 1] - TREE_Y[level], TREE_WIDTH, over_plane["tm1"], shares))
tree.append(wiring.line("tm1", mim_y - TREE_Y[0], LEAF_WIDTH, over_plane["tm1"], 1))

# LOB: TopMetal2 up the axis to the CB base MIM
lob = [wiring.line("tm2", GROUND_TOP - PIN_Y, 4.0, over_plane["tm2"], 1),
       wiring.line("tm2", XCB_Y - GROUND_TOP, 4.0, over_substrate["tm2"], 1),
       wiring.vias("topvia2", vias_in("topvia2", -2.0, XCB_Y - 2.0, 2.0, XCB_Y + 2.0), 1)]

# bp, bn: from the MIM's bottom plate to the base
def base_path(xs):
    return [wiring.line("m5", BASE_PAD[0] - mim_y, 1.8, over_plane["m5"], 1), riser("m1", "m5", 1.6)] + [
        wiring.vias(level, fewest(level, xs, 0.975, BASE_PAD[0], BASE_PAD[1]), 1) for level in VIAS]


# cb: from the CB base MIM's bottom plate through its tabs and the cb line (Metal3 and Metal4
# together) to the farthest base. Both halves of the line carry eight bases each.
tab_vias = {level: vias_in(level, -tab_x - 0.7, CB_LINE - 1.0, -tab_x + 0.7, CB_LINE + 1.0)
            + vias_in(level, tab_x - 0.7, CB_LINE - 1.0, tab_x + 0.7, CB_LINE + 1.0) for level in ("via3", "via4")}
right_half = [x for x in positions if x > 0]
cb_line = wiring.tapped("m3", 2 * CB_WIDTH, over_substrate["m3"], [x - tab_x for x in right_half], units)
cb = [wiring.vias("via4", tab_vias["via4"], units), wiring.vias("via3", tab_vias["via3"], units)] + cb_line + [
    wiring.vias(level, fewest(level, positions, 3.0, Y_CB - 2.5, Y_CB - 1.0), 1) for level in ("via3", "via2", "via1")]
cb_extra = [dict(piece) for piece in cb_line]


# midp, midn: CE collector to the CB emitter above it
def middle_path(xs):
    return [wiring.vias("via1", fewest("via1", xs, 0.925, COLLECTOR_PAD[0], COLLECTOR_PAD[1]), 1),
            wiring.line("m2", Y_CB - 0.785 - COLLECTOR_PAD[1], 1.5, over_substrate["m2"], 1)]


# rfp, rfn: from the farthest collector to the pin. Four units of each net sit on each bus. A
# net's far units are on the low bus of the other half and reach the pin through the crossing;
# the other four reach it along the high bus.
def collector_path(xs):
    return [wiring.vias(via, fewest(via, xs, 0.925, Y_CB + 1.0, Y_CB + 2.7), 1) for via in VIAS + ["topvia1"]] + [
        riser("m1", "tm1", 1.8), wiring.line("tm1", BUS_Y["low"] - (Y_CB + 1.855), 2.1, over_substrate["tm1"], 1)]


group = half_units // 2
group_share = group ** 2 / half_units
bus_low = dict(layer=BUS_LAYER["low"], width=BUS_WIDTH, height=over_substrate[BUS_LAYER["low"]], units=half_units)
bus_high = dict(layer=BUS_LAYER["high"], width=BUS_WIDTH, height=over_substrate[BUS_LAYER["high"]], units=half_units)
pin_line = wiring.line("tm2", RF_PIN_TOP - BUS_Y["high"], 4.0, over_substrate["tm2"], half_units)


def crossing(net):
    return [wiring.line("tm1", cross_lengths[net][1], CROSS_WIDTH, over_substrate["tm1"], group_share),
            wiring.vias("topvia2", cross_counts[net], group_share),
            wiring.line("tm2", cross_lengths[net][0], BUS_WIDTH, over_substrate["tm2"], group_share)]


far_p = [x for x in t1_x if x > 0]
far_n = [x for x in t2_x if x < 0]
rfp = collector_path(far_p) + wiring.tapped(distances=[x - positions[half_count] for x in far_p], **bus_low)
rfp += crossing("rfp") + [pin_line]
rfp_extra = wiring.tapped(distances=[-x - RF_PIN_X for x in t1_x if x < 0], **bus_high)
rfn = collector_path(far_n) + wiring.tapped(distances=[positions[half_count - 1] - x for x in far_n], **bus_low)
rfn += crossing("rfn") + [dict(pin_line)]
rfn_extra = wiring.tapped(distances=[x - RF_PIN_X for x in t2_x if x > 0], **bus_high)

# vss: CE emitter along the bar to its strap, down the strap, and through the plane to the pin.
# The plane carries the LO current's return right under the LO tree, so the loop's inductance is
# the tree's. The partial inductance of the bar and the strap is given; Metal1 and Metal2 run
# together.
bar_length = COLUMN / 2 - STRAP_WIDTH / 2 - 0.925
plane_height = bands[1] - bands[0]
emitter = [wiring.line("m2", bar_length, 1.555 * 1.8, 1.0, 1), wiring.line("m2", -0.785 - GROUND_TOP, 1.8 * STRAP_WIDTH, 1.0, 1)]
emitter += wiring.tapped("m2", 1.8 * plane_height, 1.0, [abs(x) for x in right_half], units)
for piece, width in zip(emitter[:2], (1.555, STRAP_WIDTH)):
    piece["l_ph"] = wiring.bar_ph(piece["length_um"], width, 0.9)
for piece in emitter[2:]:
    piece["l_ph"] = 0.0
emitter_extra = [dict(piece) for piece in emitter[2:]]

# LADDERS
# The drawn wiring of each net as a tree of segments from its root, which is the net's port or,
# for an inner net, the point that the first segment names. Taps hang device terminals on the
# nodes; a terminal that no tap names stays on root. Lines carry their drawn length, via arrays
# none. Where the drawing closes a loop, the ladder is cut on one side and the segment says so.
ladders = []

# Magic's model and node order for each side-block device that a ladder taps, one entry a finger.
# Fingers with the same node list cannot be told apart and stay on root (xprep).
EXTRACTED = {
    "xqfp": [("npn13g2v", ["vcc", "ifp", "xbuffer_emitp", "vss"])],
    "xqfn": [("npn13g2v", ["vcc", "ifn", "xbuffer_emitn", "vss"])],
    "xqdrop": [("npn13g2v", ["vb3", "xbias_divider", "xbias_emitter", "vss"])],
    "xccp": [("cap_cmim", ["bp", "xbuffer_emitp"])],
    "xccn": [("cap_cmim", ["bn", "xbuffer_emitn"])],
    "xccomp": [("cap_cmim", ["xbias_cmp", "vcc"])],
    "xclead": [("cap_cmim", ["vbias", "xbias_brep"])],
    "xcvb3": [("cap_cmim", ["vb3", "vss"])],
    "xrx": [("rppd", ["vcc", "vb3", "vss"])],
    "xrlow": [("rppd", ["vtail", "vcc", "vss"])],
    "xrupper": [("rppd", ["xbias_divider", "vcc", "vss"])],
    "xry": [("rppd", ["vifcm", "vcc", "vss"])],
    "xrpull": [("rhigh", ["xbias_nswg", "vcc", "vss"])],
    "xpsw": [("sg13_hv_pmos", ["xbias_nsw", "xbias_nswg", "vcc", "vcc"])],
    "xpmir": [("sg13_hv_pmos", ["xbias_cmp", "xbias_col", "vcc", "vcc"])],
    "xpout": [("sg13_hv_pmos", ["vcc", "xbias_cmp", "vbias", "vcc"]),
              ("sg13_hv_pmos", ["vbias", "xbias_cmp", "vcc", "vcc"])],
}


def ladder(net):
    entry = {"net": net, "segments": [], "taps": []}
    ladders.append(entry)
    return entry


def link(entry, start, end, piece, what):
    length = piece.get("length_um", 0.0) if piece["kind"] == "line" else 0.0
    entry["segments"].append({"from": start, "to": end, "r_typ_ohm": round(piece["r_typ_ohm"], 6),
                              "r_high_ohm": round(piece["r_high_ohm"], 6), "l_ph": round(piece["l_ph"], 6),
                              "length_um": round(length, 4), "what": what})


def through(*pieces):
    """Pieces in series with no tap between, as one segment."""
    total = {key: sum(piece[key] for piece in pieces) for key in ("r_typ_ohm", "r_high_ohm", "l_ph")}
    lines = [piece for piece in pieces if piece["kind"] == "line"]
    total["kind"] = "line" if lines else "vias"
    total["length_um"] = sum(piece["length_um"] for piece in lines)
    return total


def stack_vias(levels):
    return through(*[wiring.vias(level, count) for level, count in levels])


def unit_tap(entry, node, kind, column, terminal):
    entry["taps"].append({"node": node, "device": kind, "column": column, "terminal": terminal})


def device_taps(entry, node, instance, net):
    """Taps of every finger of a side-block device whose terminal lies on net, bulk aside."""
    for model, nodes in EXTRACTED[instance]:
        for terminal, name in enumerate(nodes[:-1] if len(nodes) > 2 else nodes):
            if name == net:
                entry["taps"].append({"node": node, "device": {"model": model, "nodes": list(nodes)},
                                      "terminal": terminal})


def chain(entry, start, start_x, stops, piece, what):
    """Nodes along a line from start at start_x through the stops (x, node), nearest first."""
    last_node, last_x = start, start_x
    for x, node in sorted(stops, key=lambda stop: abs(stop[0] - start_x)):
        link(entry, last_node, node, piece(abs(x - last_x)), what)
        last_node, last_x = node, x


def m12(length, width, height):
    """Metal1 and Metal2 side by side: their joint sheet resistance, the inductance of one strip."""
    piece = wiring.line("m2", length, 1.8 * width, height)
    piece["l_ph"] = wiring.microstrip_ph_per_um(width, height) * length if length > 0 else 0.0
    return piece


def column_stack(x, low, high, vias, box, width):
    """One unit's vias from metal low to metal high, counted in its own box, with their riser."""
    counts = [(level, vias_in(level, x + box[0], box[1], x + box[2], box[3])) for level in vias]
    return through(stack_vias(counts), riser(low, high, width))


columns_report = [{"x_um": round(x, 4), "half": "p" if name == "xt1" else "n"} for name, x in zip(CE_ORDER, positions)]

# LOE: the TopMetal1 tree from the pin on the axis, its branch points midway between the units
loe_ladder = ladder("loe")
link(loe_ladder, "root", "b3_0", wiring.line("tm1", TREE_Y[-1] - PIN_Y, TREE_WIDTH, over_plane["tm1"]),
     "TopMetal1 trunk up the axis from the LOE pin, 3 um")
for level in range(len(TREE_Y) - 1, -1, -1):
    parents, children = level_nodes[level + 1], level_nodes[level]
    for k, parent in enumerate(parents):
        for c in (2 * k, 2 * k + 1):
            link(loe_ladder, "b%d_%d" % (level, k), "j%d_%d" % (level, c),
                 wiring.line("tm1", abs(children[c] - parent), TREE_WIDTH, over_plane["tm1"]),
                 "TopMetal1 tree bar %d, half to a branch, 3 um" % level)
            if level:
                link(loe_ladder, "j%d_%d" % (level, c), "b%d_%d" % (level - 1, c),
                     wiring.line("tm1", TREE_Y[level - 1] - TREE_Y[level], TREE_WIDTH, over_plane["tm1"]),
                     "TopMetal1 riser to tree bar %d, 3 um" % (level - 1))
            else:
                link(loe_ladder, "j0_%d" % c, "leaf%d" % c,
                     wiring.line("tm1", mim_y - TREE_Y[0], LEAF_WIDTH, over_plane["tm1"]),
                     "TopMetal1 leaf riser to the LO MIM's top plate, 2 um")
                unit_tap(loe_ladder, "leaf%d" % c, "lo_mim", c, 0)

# LOB: TopMetal2 up the axis to the CB base MIM
lob_ladder = ladder("lob")
link(lob_ladder, "root", "edge", wiring.line("tm2", GROUND_TOP - PIN_Y, 4.0, over_plane["tm2"]),
     "TopMetal2 up the axis from the LOB pin, over the plane, 4 um")
link(lob_ladder, "edge", "top", wiring.line("tm2", XCB_Y - GROUND_TOP, 4.0, over_substrate["tm2"]),
     "TopMetal2 on to the CB base MIM, 4 um")
link(lob_ladder, "top", "plate", wiring.vias("topvia2", vias_in("topvia2", -2.0, XCB_Y - 2.0, 2.0, XCB_Y + 2.0)),
     "TopVia2 onto the MIM's top plate")
lob_ladder["taps"].append({"node": "plate", "device": {"model": "cap_cmim", "nodes": ["lob", "xquad_cb"]},
                           "terminal": 0})


# SIDE BLOCK
def side_ladder(net, root_instance, root_what, extra_stops=()):
    """A net of the side block: its Metal4 track from root, a node at each tapped device's stub and
    each extra stop, and a branch down every tapped stub. Returns the ladder and its track nodes."""
    entry = ladder(net)
    stubs = [index for index, item in enumerate(taps) if item[0] == net]
    if root_instance is None:
        root_x = -5.5  # the pin's label at the track's left end
        slot = by_name[net]
    else:
        at = [index for index in stubs if tap_devices[index][0] and tap_devices[index][0][0] == root_instance]
        if not at:
            fail("no stub of %s on %s for the ladder's root" % (root_instance, net))
        root_x, slot = taps[at[0]][1], tap_tracks[at[0]][0]
    tapped = [index for index in stubs if tap_devices[index][0] and tap_devices[index][0][0] in EXTRACTED
              and tap_devices[index][0][0] != root_instance]
    stops = [(taps[index][1], "s%d" % k) for k, index in enumerate(tapped)] + list(extra_stops)
    track = lambda length: wiring.line("m4", length, slot["width"], over_substrate["m4"])
    left = [stop for stop in stops if stop[0] < root_x]
    right = [stop for stop in stops if stop[0] >= root_x]
    chain(entry, "root", root_x, left, track, "Metal4 track, %g um" % slot["width"])
    chain(entry, "root", root_x, right, track, "Metal4 track, %g um" % slot["width"])
    entry["segments"][0]["what"] += ", " + root_what
    for k, index in enumerate(tapped):
        item = taps[index]
        slot_here, via, count = tap_tracks[index]
        metal, width = item[4], item[5]
        stub = wiring.line(metal, abs(item[2] - slot_here["y"]), width, over_substrate[metal])
        link(entry, "s%d" % k, "d%d" % k, through(wiring.vias(via, count), stub, stack_vias(tap_devices[index][1])),
             "%s stub of %s and its vias, %g um" % (wiring.LAYER_NAMES[metal], tap_devices[index][0][0], width))
        device_taps(entry, "d%d" % k, tap_devices[index][0][0], net)
    return entry


side_ladder("vcc", None, "from the VCC pin at the track's left end")
side_ladder("vbias", "xrbp", "root at R_B's end on the track (R_B and xrrep stay on root)")
vb3_join = join_x + JOINS["vb3"]
vb3_ladder = side_ladder("vb3", "xrx", "root at xrx's end on the track (xrx stays on root)", [(vb3_join, "join")])
link(vb3_ladder, "join", "rb3", through(
    wiring.vias("via4", 1),
    wiring.line("m5", abs(rb3_low.center().y - by_name["vb3"]["y"]), 0.6, over_substrate["m5"]),
    wiring.line("m5", abs(rb3_low.center().x - vb3_join), 0.6, over_substrate["m5"]),
    stack_vias(rb3_levels["vb3"])), "Metal5 riser from the track to xrb3 beside the quad, 0.6 um, and its vias")
vb3_ladder["taps"].append({"node": "rb3", "device": {"model": "rppd", "nodes": ["xquad_cb", "vb3", "vss"]},
                           "terminal": 1})


# BASES: from the side block along the twisted Metal4 lines to each unit's pad stack
def base_ladder(net, first):
    name = "xt1" if net == "bp" else "xt2"
    join = join_x + JOINS[net]
    entry = side_ladder(net, "xrbp" if net == "bp" else "xrbn", "root at R_B's end on the track (R_B stays on root)",
                        [(join, "join")])
    line_y = BP_LINE if first else BN_LINE
    link(entry, "join", "l0", through(wiring.line("m5", qy(line_y) - by_name[net]["y"], 0.6, over_substrate["m5"]),
                                      wiring.vias("via4", 1)),
         "Metal5 riser from the track into the quad, 0.6 um")
    xs = [x for n, x in zip(CE_ORDER, positions) if n == name]
    line = lambda length: wiring.line("m4", length, JOIN_WIDTH, over_substrate["m4"])
    start = join - quad_x
    left = [(x, "c%d" % positions.index(x)) for x in xs if x < 0]
    right = [(x, "c%d" % positions.index(x)) for x in xs if x > 0]
    chain(entry, "l0", start, left + [(-1.5 if first else 1.5, "swap")], line,
          "Metal4 joining line, %g um" % JOIN_WIDTH)
    if first:
        bridge = wiring.line("m5", abs(BP_LINE - BN_LINE) + 4.5, 0.4, over_substrate["m5"])
        link(entry, "swap", "over", through(wiring.vias("via4", 1), bridge, wiring.vias("via4", 1)),
             "Metal5 bridge where the pair swaps heights on the axis, 0.4 um")
        chain(entry, "over", 3.0, right, line, "Metal4 joining line, %g um" % JOIN_WIDTH)
    else:
        link(entry, "swap", "over", line(abs(BP_LINE - BN_LINE)), "Metal4 jog where the pair swaps heights on the axis")
        chain(entry, "over", 1.5, right, line, "Metal4 joining line, %g um" % JOIN_WIDTH)
    for x in xs:
        c = positions.index(x)
        here = (BP_LINE if x < 0 else BN_LINE) if first else (BN_LINE if x < 0 else BP_LINE)
        link(entry, "c%d" % c, "pad%d" % c, through(wiring.vias("via3", 1), wiring.line("m3", BASE_PAD[0] - here, 0.4,
                                                                                       over_substrate["m3"])),
             "Metal3 stub up to the unit's pad stack, 0.4 um")
        link(entry, "pad%d" % c, "mim%d" % c,
             through(column_stack(x, "m3", "m5", ["via3", "via4"], (-0.975, BASE_PAD[0], 0.975, BASE_PAD[1]), 1.6),
                     wiring.line("m5", BASE_PAD[0] - mim_y, 1.8, over_plane["m5"])),
             "16 Via3 and Via4 up the pad, Metal5 down to the LO MIM's bottom plate, 1.8 um")
        link(entry, "pad%d" % c, "base%d" % c,
             column_stack(x, "m1", "m3", ["via1", "via2"], (-0.975, BASE_PAD[0], 0.975, BASE_PAD[1]), 1.6),
             "16 Via1 and Via2 down the pad to the base")
        unit_tap(entry, "mim%d" % c, "lo_mim", c, 1)
        unit_tap(entry, "base%d" % c, "ce", c, 1)


base_ladder("bp", True)
base_ladder("bn", False)

# CB BASES: from the CB base MIM's bottom plate through its tabs along the cb line (Metal3 and
# Metal4 together) to each CB unit, with xrb3 at the line's left end
cb_ladder = ladder("xquad_cb")
cb_line_piece = lambda length: wiring.line("m3", length, 2 * CB_WIDTH, over_substrate["m3"])
for side, name in ((-1, "left"), (1, "right")):
    tab_counts = [(level, vias_in(level, side * tab_x - 0.7, CB_LINE - 1.0, side * tab_x + 0.7, CB_LINE + 1.0))
                  for level in ("via4", "via3")]
    link(cb_ladder, "root", "tab_" + name,
         through(wiring.line("m5", tab_x - xcb_half, CB_WIDTH, over_substrate["m5"]), stack_vias(tab_counts),
                 riser("m3", "m5", 1.4)),
         "root at the CB base MIM's bottom plate: Metal5 tab, 9 Via4 and 9 Via3 down to the cb line")
    chain(cb_ladder, "tab_" + name, side * tab_x,
          [(x, "c%d" % c) for c, x in enumerate(positions) if side * x > 0], cb_line_piece,
          "cb line, Metal3 and Metal4 together, %g um" % CB_WIDTH)
rb3_x = rb3_high.center().x - quad_x
link(cb_ladder, "c0", "rb3", through(wiring.line("m3", positions[0] - rb3_x, CB_WIDTH, over_substrate["m3"]),
                                     stack_vias(rb3_levels["cb"])),
     "Metal3 on to xrb3 beside the quad, %g um, and its vias" % CB_WIDTH)
cb_ladder["taps"].append({"node": "rb3", "device": {"model": "rppd", "nodes": ["xquad_cb", "vb3", "vss"]},
                          "terminal": 0})
for c, x in enumerate(positions):
    link(cb_ladder, "c%d" % c, "base%d" % c,
         column_stack(x, "m1", "m4", ["via3", "via2", "via1"], (-3.0, Y_CB - 2.5, 3.0, Y_CB - 1.0), 1.4),
         "both base pads, 18 Via3, Via2 and Via1")
    unit_tap(cb_ladder, "base%d" % c, "cb", c, 1)


# MIDDLE NODES: each unit's Metal2 from the CE collector to the CB emitter, and the twisted Metal4
# lines that join the units of a half
def middle_ladder(net, first):
    name = "xt1" if first else "xt2"
    entry = ladder("xquad_" + net)
    line = lambda length: wiring.line("m4", length, MID_WIDTH, over_substrate["m4"])
    xs = [x for n, x in zip(CE_ORDER, positions) if n == name]
    left = [(x, "c%d" % positions.index(x)) for x in xs if x < 0]
    right = [(x, "c%d" % positions.index(x)) for x in xs if x > 0]
    if first:
        chain(entry, "root", -1.5, left, line, "Metal4 joining line, %g um" % MID_WIDTH)
        entry["segments"][0]["what"] += ", root at the left end of the Metal3 bridge on the axis"
        bridge = wiring.line("m3", abs(MIDP_LINE - MIDN_LINE) + 4.5, 0.4, over_substrate["m3"])
        link(entry, "root", "over", through(wiring.vias("via3", 1), bridge, wiring.vias("via3", 1)),
             "Metal3 bridge where the pair swaps heights on the axis, 0.4 um")
        chain(entry, "over", 3.0, right, line, "Metal4 joining line, %g um" % MID_WIDTH)
    else:
        chain(entry, "root", 1.5, left, line, "Metal4 joining line, %g um" % MID_WIDTH)
        entry["segments"][0]["what"] += ", root at the Metal4 jog on the axis"
        link(entry, "root", "over", line(abs(MIDP_LINE - MIDN_LINE)), "Metal4 jog where the pair swaps heights")
        chain(entry, "over", 1.5, right, line, "Metal4 joining line, %g um" % MID_WIDTH)
    for x in xs:
        c = positions.index(x)
        here = (MIDP_LINE if (x < 0) == first else MIDN_LINE) if first else (MIDN_LINE if x < 0 else MIDP_LINE)
        link(entry, "c%d" % c, "riser%d" % c,
             column_stack(x, "m2", "m4", ["via3", "via2"], (-0.5, here - 0.3, 0.5, here + 0.3), 1.0),
             "2 Via3 and 2 Via2 down to the unit's Metal2")
        link(entry, "riser%d" % c, "ce%d" % c,
             through(wiring.line("m2", here - COLLECTOR_PAD[1], 1.5, over_substrate["m2"]),
                     wiring.vias("via1", vias_in("via1", x - 0.925, COLLECTOR_PAD[0], x + 0.925, COLLECTOR_PAD[1]))),
             "Metal2 down to the CE collector pad, 1.5 um, and its 12 Via1")
        link(entry, "riser%d" % c, "cb%d" % c, wiring.line("m2", Y_CB - 0.785 - here, 1.5, over_substrate["m2"]),
             "Metal2 up into the CB emitter, 1.5 um")
        unit_tap(entry, "ce%d" % c, "ce", c, 0)
        unit_tap(entry, "cb%d" % c, "cb", c, 2)


middle_ladder("midp", True)
middle_ladder("midn", False)


# COLLECTORS: from the RF pin down its line, along the high bus of its half and through the
# crossing to the low bus of the other half, then down each unit's stub and stack
def collector_ladder(net, side):
    entry = ladder(net)
    pin_x = side * RF_PIN_X
    link(entry, "root", "foot", wiring.line("tm2", RF_PIN_TOP - BUS_Y["high"], 4.0, over_substrate["tm2"]),
         "TopMetal2 pin line from the %s pin down to the high bus, 4 um" % net.upper())
    high_line = lambda length: wiring.line(BUS_LAYER["high"], length, BUS_WIDTH, over_substrate[BUS_LAYER["high"]])
    low_line = lambda length: wiring.line(BUS_LAYER["low"], length, BUS_WIDTH, over_substrate[BUS_LAYER["low"]])
    mine = [c for c, name in enumerate(CE_ORDER) if NETS[CB_OF[name]][0] == net]
    high = [(positions[c], "b%d" % c) for c in mine if bus_of[c] == "high"]
    low = [(positions[c], "b%d" % c) for c in mine if bus_of[c] == "low"]
    outer = positions[0] - 1.05 if side < 0 else positions[-1] + 1.05
    chain(entry, "foot", pin_x, high + [(outer, "high_end")], high_line, "high bus, TopMetal2, 4 um")
    entry["segments"][-1]["what"] += ", on past the last unit"
    tm2_length, tm1_length = cross_lengths[net]
    link(entry, "foot", "cross", wiring.line("tm2", tm2_length, BUS_WIDTH, over_substrate["tm2"]),
         "crossing, TopMetal2, %g um" % BUS_WIDTH)
    link(entry, "cross", "under", wiring.vias("topvia2", cross_counts[net]), "crossing, TopVia2")
    inner = min(low, key=lambda stop: abs(stop[0]))
    link(entry, "under", inner[1], wiring.line("tm1", tm1_length, CROSS_WIDTH, over_substrate["tm1"]),
         "crossing, TopMetal1, %g um" % CROSS_WIDTH)
    chain(entry, inner[1], inner[0], [stop for stop in low if stop != inner] + [(-outer, "low_end")], low_line,
          "low bus, TopMetal1, 4 um")
    entry["segments"][-1]["what"] += ", on past the last unit"
    for c in mine:
        x = positions[c]
        node = "b%d" % c
        if bus_of[c] == "high":
            link(entry, node, "hop%d" % c, wiring.line("tm2", BUS_Y["high"] - HOP_Y, 2.1, over_substrate["tm2"]),
                 "TopMetal2 stub over the low bus, 2.1 um")
            link(entry, "hop%d" % c, "stub%d" % c,
                 wiring.vias("topvia2", vias_in("topvia2", x - 2.0, HOP_Y - 1.0, x + 2.0, HOP_Y + 1.0)),
                 "TopVia2 down to the TopMetal1 stub")
            stub_length = HOP_Y - (Y_CB + 1.855)
            node = "stub%d" % c
        else:
            stub_length = BUS_Y["low"] - (Y_CB + 1.855)
        link(entry, node, "top%d" % c, wiring.line("tm1", stub_length, 2.1, over_substrate["tm1"]),
             "TopMetal1 stub, 2.1 um")
        link(entry, "top%d" % c, "col%d" % c,
             column_stack(x, "m1", "tm1", VIAS + ["topvia1"], (-0.925, Y_CB + 1.0, 0.925, Y_CB + 2.7), 1.8),
             "collector stack, 12 Via1 to Via4 and 4 TopVia1")
        unit_tap(entry, "col%d" % c, "cb", c, 0)


collector_ladder("rfp", -1)
collector_ladder("rfn", 1)

# VSS: each CE emitter along the bar to the strap on its outer side, down the strap and through
# the plane to the VSS pin. The plane's inductance is left out, because the LO tree's figure over
# the plane is already the loop's. The dummies, the side block and the trap return stay on root.
vss_ladder = ladder("vss")
plane_piece = lambda length: dict(wiring.line("m2", length, 1.8 * plane_height, 1.0), l_ph=0.0)
for side in (-1, 1):
    feet = [(x + side * COLUMN / 2, "f%d" % c) for c, x in enumerate(positions) if side * x > 0]
    chain(vss_ladder, "root", 0.0, feet, plane_piece, "plane, Metal1 and Metal2, its inductance in the LO tree's")
for c, x in enumerate(positions):
    strap = m12(-0.785 - GROUND_TOP, STRAP_WIDTH, 1.0)
    strap["l_ph"] = wiring.bar_ph(strap["length_um"], STRAP_WIDTH, 0.9)
    bar = m12(bar_length, 1.555, 1.0)
    bar["l_ph"] = wiring.bar_ph(bar_length, 1.555, 0.9)
    link(vss_ladder, "f%d" % c, "s%d" % c, strap,
         "strap up from the plane on the unit's outer side, Metal1 and Metal2, 3 um")
    link(vss_ladder, "s%d" % c, "e%d" % c, bar,
         "emitter bar to the unit, Metal1 and Metal2; the bar on to the inner strap closes a loop, cut here")
    unit_tap(vss_ladder, "e%d" % c, "ce", c, 2)

# TRAP RETURN
# From the balun's trap down to the pad on TopMetal1 between the RF feed lines (BALUN_GAP long and
# as wide as the pad), down the via wall and along the Metal1 and Metal2 strip to the plane's top
# edge. Lines take their inductance over the substrate like every other line, the wall Rosa's.
wall_counts = [(level, vias_in(level, -return_half, RETURN_BOTTOM, return_half, RF_PIN_TOP))
               for level in VIAS + ["topvia1"]]
trap_return = through(
    wiring.line("tm1", BALUN_GAP, 2 * return_half, over_substrate["tm1"]),
    stack_vias(wall_counts), riser("m1", "tm1", 2 * return_half),
    m12(return_middle - GROUND_TOP, 2 * STRIP_HALF, over_substrate["m1"]))

for entry in ladders:
    problems = wiring.ladder_faults(entry)
    if problems:
        fail("ladder of %s: %s" % (entry["net"], "; ".join(problems)))
unit_terminals = [(tap["device"], tap["column"], tap["terminal"]) for entry in ladders for tap in entry["taps"]
                  if isinstance(tap["device"], str)]
wanted = [(kind, column, terminal) for column in range(units)
          for kind, count in (("ce", 3), ("cb", 3), ("lo_mim", 2)) for terminal in range(count)]
if sorted(unit_terminals) != sorted(wanted):
    fail("the ladders tap the quad's unit terminals %d times for %d terminals" % (len(unit_terminals), len(wanted)))

PATHS = [
    ("loe", "lo", "LOE pin", "top plate of the end unit's LO MIM", tree, [], "cap_cmim", 0, "loe", None, units),
    ("lob", "lo", "LOB pin", "top plate of the CB base MIM", lob, [], "cap_cmim", 0, "lob", None, 1),
    ("bp", "lo", "bottom plate of a unit's LO MIM", "its T1 base", base_path(t1_x), [], "npn13g2", 1, "bp", None,
     half_units),
    ("bn", "lo", "bottom plate of a unit's LO MIM", "its T2 base", base_path(t2_x), [], "npn13g2", 1, "bn", None,
     half_units),
    ("cb", "lo", "bottom plate of the CB base MIM", "base of the end CB unit", cb, cb_extra, "npn13g2", 1,
     "xquad_cb", None, units),
    ("midp", "rf", "T1 collector", "T3 emitter above it", middle_path(t1_x), [], "npn13g2", 0, "xquad_midp", None,
     half_units),
    ("midn", "rf", "T2 collector", "T4 emitter above it", middle_path(t2_x), [], "npn13g2", 0, "xquad_midn", None,
     half_units),
    ("rfp", "rf", "T3 collector at the far end", "RFP pin", rfp, rfp_extra, "npn13g2", 0, "rfp", None, half_units),
    ("rfn", "rf", "T4 collector at the far end", "RFN pin", rfn, rfn_extra, "npn13g2", 0, "rfn", None, half_units),
    ("vss", "rf", "CE emitter at the far end", "VSS pin", emitter, emitter_extra, "npn13g2", 2, "vss",
     {"terminal": 0, "nets": ["xquad_midp", "xquad_midn"]}, units),
]


def rounded(values):
    return {key: round(value, 4) for key, value in values.items()}


report = {"columns": columns_report, "ladders": ladders, "paths": [], "insertions": [], "couplings": [],
          "feeds": {}, "mutual_ph": {},
          "quad_box_um": [round(qx(left_edge) - 8.0, 2), round(qy(GROUND_BOTTOM) - 2.0, 2),
                          round(qx(right_edge) + 2.0, 2), round(qy(RF_PIN_TOP) + 2.0, 2)]}
for name, kind, start, end, pieces, extra, model, index, net, also, count in PATHS:
    total = wiring.totals(pieces)
    report["paths"].append(dict({"name": name, "group": kind, "from": start, "to": end,
                                 "length_um": round(sum(piece.get("length_um", 0.0) for piece in pieces
                                                        if piece["kind"] == "line"), 2),
                                 "pieces": [{key: (round(value, 4) if isinstance(value, float) else value)
                                             for key, value in piece.items()} for piece in pieces]},
                                **rounded(total)))
    unit_part, common_part = wiring.split(pieces + extra, count)
    report["insertions"].append({"net": net, "model": model, "terminal": index, "also": also, "units": count,
                                 "unit": rounded(unit_part), "common": rounded(common_part)})

# FEEDS TO THE LUMPED NETWORKS
# The LO match sits below the LO pins and the balun above the RF pins; the lines between are
# lumped series elements of the top level.
feeds = {
    "lloe": wiring.line("tm1", LO_MATCH_GAP, TREE_WIDTH, over_plane["tm1"]),
    "llob": wiring.line("tm2", LO_MATCH_GAP, 4.0, over_plane["tm2"]),
    "lrfp": wiring.line("tm2", BALUN_GAP, 4.0, over_substrate["tm2"]),
    "lrfn": wiring.line("tm2", BALUN_GAP, 4.0, over_substrate["tm2"]),
    "ltrap": trap_return,  # balun's trap to the plane: TopMetal1 and strip as lines over the substrate, wall by Rosa
}
report["feeds"] = {name: rounded({key: piece[key] for key in ("r_typ_ohm", "l_ph")}) for name, piece in feeds.items()}

# MUTUAL INDUCTANCE OF THE LO FEED AND THE RF PATHS
# Filaments in the plane of the layout, quad coordinates. The LO current splits evenly at every
# branch point of the tree. The balun's primary is two octagonal turns of 24 and 12 um mean
# diameter, centred on the axis, with its ends at the RF feeds and its centre tap at the top.
def octagon(radius, centre_y, start_angle, stop_angle, steps=64):
    points = []
    for step in range(steps + 1):
        angle = math.radians(start_angle + (stop_angle - start_angle) * step / steps)
        corner = math.pi / 8
        sector = math.floor((angle + corner) / (2 * corner))
        local = angle - sector * 2 * corner
        r = radius * math.cos(corner) / math.cos(local)
        points.append((r * math.sin(angle), centre_y - r * math.cos(angle)))
    return points


balun_y = RF_PIN_TOP + BALUN_GAP + (BALUN_DIAMETER - 4.0) / 2
lo_filaments = [((0.0, PIN_Y - LO_MATCH_GAP), (0.0, TREE_Y[-1]), 1.0)]
for level in range(len(TREE_Y) - 1, -1, -1):
    parents, children = level_nodes[level + 1], level_nodes[level]
    weight = 1.0 / len(children)
    for k, parent in enumerate(parents):
        for child in children[2 * k:2 * k + 2]:
            lo_filaments.append(((parent, TREE_Y[level]), (child, TREE_Y[level]), weight))
            end_y = TREE_Y[level - 1] if level else mim_y
            lo_filaments.append(((child, TREE_Y[level]), (child, end_y), weight))
lob_filaments = [((0.0, PIN_Y - LO_MATCH_GAP), (0.0, XCB_Y), 1.0)]


def rf_path(side):
    """RF pin line and the balun's primary half on one side, from the pin to the centre tap, the
    single turn as a filament at its mean diameter."""
    pin_x = side * RF_PIN_X
    line = [((pin_x, BUS_Y["high"]), (pin_x, RF_PIN_TOP + BALUN_GAP), 1.0),
            ((pin_x, RF_PIN_TOP + BALUN_GAP), (0.0, RF_PIN_TOP + BALUN_GAP), 1.0)]
    turn = octagon((BALUN_DIAMETER - 4.0) / 2, balun_y, 0.0, side * 180.0)
    return line + [(start, end, 1.0) for start, end in zip(turn[:-1], turn[1:])]


def mutual(sources, victims):
    return sum(weight * other * wiring.mutual_ph([start, end], [a, b])
               for start, end, weight in sources for a, b, other in victims)


m_loe = {side_name: mutual(lo_filaments, rf_path(side)) for side_name, side in (("rfp", -1), ("rfn", 1))}
m_lob = {side_name: mutual(lob_filaments, rf_path(side)) for side_name, side in (("rfp", -1), ("rfn", 1))}
report["mutual_ph"] = {"loe_rfp": round(m_loe["rfp"], 4), "loe_rfn": round(m_loe["rfn"], 4),
                       "lob_rfp": round(m_lob["rfp"], 4), "lob_rfn": round(m_lob["rfn"], 4)}
# The LO feeds lie one over the other on the axis, TopMetal2 4.8 um above TopMetal1, and the RF
# feeds run side by side; their own couplings keep the matrix of the four lines physical.
feed_mutual = {
    ("lloe", "llob"): wiring.mutual_ph([(0.0, 0.0), (0.0, LO_MATCH_GAP)], [(4.8, 0.0), (4.8, LO_MATCH_GAP)]),
    ("lrfp", "lrfn"): wiring.mutual_ph([(-RF_PIN_X, 0.0), (-RF_PIN_X, BALUN_GAP)],
                                      [(RF_PIN_X, 0.0), (RF_PIN_X, BALUN_GAP)]),
}
for source, values in (("lloe", m_loe), ("llob", m_lob)):
    for victim in ("rfp", "rfn"):
        feed_mutual[(source, "l" + victim)] = values[victim]
for (first, second), value in feed_mutual.items():
    k = value / math.sqrt(feeds[first]["l_ph"] * feeds[second]["l_ph"])
    report["couplings"].append({"first": first, "second": second, "k": round(k, 6)})

# OUTPUT
target = os.environ.get("GDS", "build/gds/viedra_core.gds")
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
with open(os.path.splitext(target)[0] + "_wiring.json", "w") as handle:
    json.dump(report, handle, indent=1)
print("wrote %s, %.1f x %.1f um" % (target, top.dbbox().width(), top.dbbox().height()))
