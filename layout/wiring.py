import math

import numpy as np

# KIT FIGURES
# SG13G2 process specification (current densities, contact and via resistances) and the
# kit's parasitics file (sheet resistance, layer heights above the substrate).
SHEET_OHM = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018, "tm2": 0.011}
VIA_OHM = {  # typical, high end
    "via1": (9.0, 20.0), "via2": (9.0, 20.0), "via3": (9.0, 20.0), "via4": (9.0, 20.0),
    "topvia1": (2.2, 4.0), "topvia2": (1.1, 2.2)}
LINE_MA_PER_UM = {"m1": 1.0, "m2": 2.0, "m3": 2.0, "m4": 2.0, "m5": 2.0, "tm1": 15.0, "tm2": 16.0}
NARROW_MA = 0.6  # Metal2 to Metal5 lines of 0.2 to 0.3 um
VIA_MA = {"via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "topvia1": 1.4, "topvia2": 10.0}
BOTTOM_UM = {"m1": 1.08, "m2": 2.00, "m3": 3.03, "m4": 4.06, "m5": 5.09, "tm1": 6.43, "tm2": 11.23}
THICKNESS_UM = {"m1": 0.42, "m2": 0.49, "m3": 0.49, "m4": 0.49, "m5": 0.49, "tm1": 2.0, "tm2": 3.0}
LAYER_NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5",
               "tm1": "TopMetal1", "tm2": "TopMetal2", "via1": "Via1", "via2": "Via2", "via3": "Via3",
               "via4": "Via4", "topvia1": "TopVia1", "topvia2": "TopVia2"}

# Every DC path is sized for its fast_cold current in the high range times this margin.
MARGIN = 1.25

MU0_PH_PER_UM = 4e-7 * math.pi * 1e6  # 1.2566 pH/um
C0_M_PER_S = 2.998e8


class WiringError(Exception):
    pass


# INDUCTANCE

def microstrip_ph_per_um(width, height):
    """Inductance per length of a strip of width over a return plane height below it.

    Hammerstad's quasi-static impedance of a microstrip in air, L = Z0 / c, with the strip's
    thickness neglected.
    """
    if width <= 0 or height <= 0:
        raise WiringError(f"strip {width} um wide at {height} um has no inductance")
    ratio = width / height
    if ratio <= 1:
        impedance = 60.0 * math.log(8.0 / ratio + ratio / 4.0)
    else:
        impedance = 120.0 * math.pi / (ratio + 1.393 + 0.667 * math.log(ratio + 1.444))
    return impedance / C0_M_PER_S * 1e6


def bar_ph(length, width, thickness):
    """Partial self-inductance of a straight rectangular bar (Rosa's formula), for via stacks."""
    if length <= 0:
        return 0.0
    side = width + thickness
    value = MU0_PH_PER_UM / (2 * math.pi) * length * (
        math.log(2 * length / side) + 0.5 + 0.2235 * side / length)
    return max(value, 0.0)


def mutual_ph(first, second, step=0.25):
    """Mutual inductance of two filament polylines by Neumann's formula, integrated numerically.

    Each polyline is a list of (x, y) points in um in one plane, and current runs from its first
    point to its last. The result is signed.
    """
    def samples(points):
        points = np.asarray(points, dtype=float)
        if points.ndim != 2 or points.shape[0] < 2:
            raise WiringError("a filament needs two points or more")
        middles, steps = [], []
        for start, end in zip(points[:-1], points[1:]):
            count = max(int(math.ceil(np.hypot(*(end - start)) / step)), 1)
            fractions = (np.arange(count) + 0.5) / count
            middles.append(start + np.outer(fractions, end - start))
            steps.append(np.repeat([(end - start) / count], count, axis=0))
        return np.vstack(middles), np.vstack(steps)

    a_points, a_steps = samples(first)
    b_points, b_steps = samples(second)
    distance = np.hypot(a_points[:, None, 0] - b_points[None, :, 0], a_points[:, None, 1] - b_points[None, :, 1])
    if np.any(distance < step):
        raise WiringError("filaments touch")
    return MU0_PH_PER_UM / (4 * math.pi) * float(np.sum((a_steps @ b_steps.T) / distance))


# RESISTANCE AND PATHS

def line(layer, length, width, height, shares=1):
    """A piece of a path: a line over a return plane height below it.

    shares weights the piece in the element that one unit sees when all N units of a net carry
    the same current: n^2 / N for a piece that carries the current of n units, so that the units'
    mean voltage drop is kept, and N for a piece that carries all of it, which goes to the common
    element.
    """
    if layer not in SHEET_OHM:
        raise WiringError(f"no sheet resistance for {layer}")
    if length < 0 or width <= 0:
        raise WiringError(f"{layer} line of {length} x {width} um")
    resistance = SHEET_OHM[layer] * length / width
    return {"kind": "line", "layer": layer, "length_um": round(length, 3), "width_um": round(width, 3),
            "height_um": round(height, 3), "shares": shares,
            "r_typ_ohm": resistance, "r_high_ohm": resistance,
            "l_ph": microstrip_ph_per_um(width, height) * length if length > 0 else 0.0}


def tapped(layer, width, height, distances, units):
    """Pieces of a line fed at one end and tapped by units at the given distances from it.

    Each stretch carries the units beyond it, and is weighted n^2 / units."""
    pieces, last = [], 0.0
    remaining = len(distances)
    for distance in sorted(distances):
        if distance < last:
            raise WiringError("taps out of order")
        pieces.append(line(layer, distance - last, width, height, remaining ** 2 / units))
        last = distance
        remaining -= 1
    return pieces


def vias(layer, count, shares=1):
    if layer not in VIA_OHM:
        raise WiringError(f"no via resistance for {layer}")
    if count < 1:
        raise WiringError(f"{layer} with {count} vias")
    typical, high = VIA_OHM[layer]
    return {"kind": "vias", "layer": layer, "vias": count, "shares": shares,
            "r_typ_ohm": typical / count, "r_high_ohm": high / count, "l_ph": 0.0}


def riser(length, width, shares=1):
    """The inductance of a vertical via stack, whose resistance its vias carry."""
    return {"kind": "riser", "layer": "stack", "length_um": round(length, 3), "width_um": round(width, 3),
            "shares": shares, "r_typ_ohm": 0.0, "r_high_ohm": 0.0, "l_ph": bar_ph(length, width, width)}


def totals(pieces):
    """Series sum from the pin to the farthest device, and the same piece by piece weighted by
    the units that share each piece, which is the element that one unit sees when every unit
    carries the same current."""
    if not pieces:
        raise WiringError("a path with no pieces")
    series = {key: sum(piece[key] for piece in pieces) for key in ("r_typ_ohm", "r_high_ohm", "l_ph")}
    return series


def split(pieces, units):
    """Per-unit and common elements for the bounding run.

    A piece shared by every unit goes to the common element, any other enters the per-unit
    element times its weight.
    """
    unit = {"r_typ_ohm": 0.0, "r_high_ohm": 0.0, "l_ph": 0.0}
    common = dict(unit)
    for piece in pieces:
        shares = piece["shares"]
        if shares <= 0 or shares > units:
            raise WiringError(f"piece weighted {shares} for {units} units")
        for key in unit:
            if shares == units:
                common[key] += piece[key]
            else:
                unit[key] += piece[key] * shares
    return unit, common


# LADDERS

def ladder_faults(ladder):
    """Everything that keeps a ladder from being a tree from root with its taps on it."""
    faults, parent = [], {}
    for index, segment in enumerate(ladder.get("segments", [])):
        start, end = segment.get("from"), segment.get("to")
        if end == "root" or end in parent or start == end:
            faults.append(f"segment {index} feeds {end} again")
        parent[end] = start
        for key in ("r_typ_ohm", "r_high_ohm", "l_ph", "length_um"):
            value = segment.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                faults.append(f"segment {index} has {key} {value!r}")
        if isinstance(segment.get("r_typ_ohm"), (int, float)) and isinstance(segment.get("r_high_ohm"), (int, float)) \
                and segment["r_high_ohm"] < segment["r_typ_ohm"]:
            faults.append(f"segment {index} is below its typical resistance at the high end")
    reached = {"root"}
    for node in parent:
        path, here = [], node
        while here not in reached and here in parent and here not in path:
            path.append(here)
            here = parent[here]
        if here in reached:
            reached.update(path)
    faults += [f"node {node} is not reached from root" for node in parent if node not in reached]
    faults += [f"tap on {tap.get('node')} is off the ladder" for tap in ladder.get("taps", [])
               if tap.get("node") not in reached]
    return faults


def between(segments, first, second, key="l_ph"):
    """The value between two groups of nodes, each group tied, with the segments as a network of
    that quantity (series adds, parallel adds reciprocals)."""
    first, second = set(first), set(second)
    if not first or not second or first & second:
        raise WiringError("two separate groups of nodes are needed")
    nodes = sorted({segment["from"] for segment in segments} | {segment["to"] for segment in segments})
    missing = (first | second) - set(nodes)
    if missing:
        raise WiringError("no segment reaches " + ", ".join(sorted(missing)))
    index = {node: 0 if node in first else 1 if node in second else None for node in nodes}
    count = 2
    for node in nodes:
        if index[node] is None:
            index[node], count = count, count + 1
    matrix = np.zeros((count, count))
    for segment in segments:
        value = segment.get(key)
        if not isinstance(value, (int, float)) or not value > 0:
            raise WiringError(f"segment {segment.get('from')} to {segment.get('to')} has {key} {value!r}")
        a, b = index[segment["from"]], index[segment["to"]]
        if a == b:
            continue
        for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            matrix[i, j] += sign / value
    kept = [k for k in range(count) if k != 1]
    reduced = matrix[np.ix_(kept, kept)]
    if np.linalg.matrix_rank(reduced) < len(kept):
        raise WiringError("the two groups are not joined by the segments")
    return float(np.linalg.solve(reduced, np.eye(count)[kept, 0])[0])


# CURRENT DENSITY

def line_limit_ma(layer, width):
    if layer not in LINE_MA_PER_UM:
        raise WiringError(f"no current density for {layer}")
    if layer in ("m2", "m3", "m4", "m5") and width <= 0.3:
        return NARROW_MA if width >= 0.2 else 0.0
    return LINE_MA_PER_UM[layer] * width


def via_limit_ma(layer, count):
    if layer not in VIA_MA:
        raise WiringError(f"no current density for {layer}")
    return VIA_MA[layer] * count


def density_faults(drawn):
    """Every drawn DC element that carries less than its current times MARGIN.

    drawn holds (name, layer, width or via count, current in mA).
    """
    faults = []
    for name, layer, size, current in drawn:
        limit = via_limit_ma(layer, size) if layer in VIA_MA else line_limit_ma(layer, size)
        if limit < current * MARGIN:
            what = f"{size} vias" if layer in VIA_MA else f"{size:g} um"
            faults.append(f"{name}: {what} of {LAYER_NAMES[layer]} carry {limit:.2f} mA, "
                          f"{current:.2f} mA x {MARGIN} needed")
    return faults


# REPORT FIGURES

PATHS = {"lo": ["loe", "lob", "bp", "bn", "cb"], "rf": ["midp", "midn", "rfp", "rfn", "vss"]}


def largest(report, group):
    """The path of a group with the largest high-end resistance, and that resistance."""
    if not isinstance(report, dict) or not isinstance(report.get("paths"), list):
        raise WiringError("report has no list of paths")
    found = {}
    for path in report["paths"]:
        try:
            name, value = path["name"], float(path["r_high_ohm"])
        except (KeyError, TypeError, ValueError):
            raise WiringError(f"path without a name or a high-end resistance: {path!r}")
        if not math.isfinite(value) or value <= 0:
            raise WiringError(f"path {name} has a resistance of {value}")
        found[name] = value
    missing = [name for name in PATHS[group] if name not in found]
    if missing:
        raise WiringError("report lacks the paths " + ", ".join(missing))
    name = max(PATHS[group], key=lambda key: found[key])
    return name, found[name]


def main(argv=None):
    import argparse
    import json
    import sys

    parser = argparse.ArgumentParser(description="Largest LO-path and RF-path resistance of the drawn core")
    parser.add_argument("report", help="the layout script's wiring report (JSON)")
    args = parser.parse_args(argv)
    try:
        try:
            with open(args.report) as handle:
                report = json.load(handle)
        except (OSError, ValueError) as error:
            raise WiringError(f"{args.report}: {error}")
        for group in ("lo", "rf"):
            name, value = largest(report, group)
            print(f"{group}_path_ohm = {value:.6g}")
            print(f"{group} path with the largest resistance: {name}", file=sys.stderr)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
