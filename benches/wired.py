import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys

GENERATOR = "benches/wired.py"
CELL = "viedra_core"
REPORT = "build/gds/viedra_core_wiring.json"

# Typical via resistance where the kit's resistors are typical or fast, high-end where slow
LEVELS = {"tt": "typ", "fast_cold": "typ", "fast_hot": "typ", "slow_cold": "high", "slow_hot": "high"}

# Quad units as the extraction names their nets, per half of the floor plan
UNITS = {
    ("ce", "p"): ("npn13g2", ["xquad_midp", "bp", "vss", "vss"]),
    ("ce", "n"): ("npn13g2", ["xquad_midn", "bn", "vss", "vss"]),
    ("cb", "p"): ("npn13g2", ["rfp", "xquad_cb", "xquad_midp", "vss"]),
    ("cb", "n"): ("npn13g2", ["rfn", "xquad_cb", "xquad_midn", "vss"]),
    ("lo_mim", "p"): ("cap_cmim", ["loe", "bp"]),
    ("lo_mim", "n"): ("cap_cmim", ["loe", "bn"]),
}

# The side block's supply and bias lines go in as their resistance alone. They carry DC and the
# IF, their inductance sits behind decoupling, and as R and L they would add about a fifth to the
# step time.
RESISTIVE = {"vcc", "vbias", "vb3"}
SUPPLIES = {"vss", "vcc"}  # AC grounds, whose own ladders carry no share of other nets' capacitance
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


class WiredError(Exception):
    pass


# NETLIST TEXT

def read_text(path, what):
    if not path or not os.path.isfile(path):
        raise WiredError(f"{path}: no {what}")
    with open(path) as handle:
        return handle.read()


def split_comment(line):
    cut = min((line.find(mark) for mark in (";", " $ ") if mark in line), default=len(line))
    return line[:cut].rstrip(), line[cut:].strip()


def logical_lines(text):
    """Lines with '+' continuations joined on and their inline comments moved to the end."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines or not lines[-1][1].strip() or lines[-1][1].lstrip().startswith("*"):
                raise WiredError(f"line {number}: a continuation with no element before it")
            body, comment = split_comment(lines[-1][1])
            more, extra = split_comment(line[1:])
            notes = " ".join(part for part in (comment, extra) if part)
            joined = f"{body} {more.strip()}"
            lines[-1] = (lines[-1][0], f"{joined} {notes}" if notes else joined)
        else:
            lines.append((number, line))
    return lines


def subckt_span(lines, name):
    """Indices of the .subckt line of name and of its .ends; exactly one definition."""
    found, current = [], None
    for index, (number, line) in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise WiredError(f"line {number}: a subckt inside {current[0]}")
            if len(fields) < 2:
                raise WiredError(f"line {number}: a subckt with no name")
            current = (fields[1].lower(), index)
        elif keyword == ".ends":
            if current is None:
                raise WiredError(f"line {number}: .ends with no subckt open")
            if current[0] == name:
                found.append((current[1], index))
            current = None
    if current is not None:
        raise WiredError(f"subckt {current[0]} has no .ends")
    if len(found) != 1:
        raise WiredError(f"{len(found)} definitions of subckt {name}, one expected")
    return found[0]


class Element:
    def __init__(self, name, nodes, model, parameters, comment):
        self.name = name
        self.nodes = nodes
        self.original = list(nodes)
        self.model = model
        self.parameters = parameters
        self.comment = comment

    def text(self):
        fields = [self.name] + self.nodes + ([self.model] if self.model else []) + self.parameters
        return " ".join(fields) + (f" {self.comment}" if self.comment else "")


def parse_element(number, line):
    """A device (X), R, C or L line. Anything else in the cell is not understood."""
    body, comment = split_comment(line)
    tokens = body.split()
    letter = tokens[0][0].lower()
    if letter == "x":
        first = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
        if first < 3:
            raise WiredError(f"line {number}: device {tokens[0]} has no model")
        return Element(tokens[0], tokens[1:first - 1], tokens[first - 1], tokens[first:], comment)
    if letter in "rcl":
        if len(tokens) < 4:
            raise WiredError(f"line {number}: {tokens[0]} needs two nodes and a value")
        return Element(tokens[0], tokens[1:3], "", tokens[3:], comment)
    raise WiredError(f"line {number}: {tokens[0]} is no element that this netlist should hold")


def value_of(token, where):
    """A SPICE number with an optional scale suffix, in base units."""
    match = re.match(r"^([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(meg|[fpnumkgt])?", token.lower())
    if not match:
        raise WiredError(f"{where}: {token!r} is no value")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
             "t": 1e12, None: 1.0}[match.group(4)]
    return float(match.group(1)) * scale


# REPORT

def number(value, where, least=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WiredError(f"{where}: {value!r} is not a number")
    if value < least:
        raise WiredError(f"{where}: {value} is below {least}")
    return float(value)


def node_name(value, where):
    if not isinstance(value, str) or not NAME.match(value):
        raise WiredError(f"{where}: {value!r} is no node name")
    return value


def check_ladder(entry, where, columns):
    if not isinstance(entry, dict):
        raise WiredError(f"{where}: not an object")
    net = node_name(entry.get("net"), f"{where}.net")
    segments, taps = entry.get("segments"), entry.get("taps")
    if not isinstance(segments, list) or not segments:
        raise WiredError(f"{where}: no segments")
    if not isinstance(taps, list):
        raise WiredError(f"{where}: no list of taps")

    checked = []
    children = set()
    for index, segment in enumerate(segments):
        place = f"{where}.segments[{index}]"
        if not isinstance(segment, dict):
            raise WiredError(f"{place}: not an object")
        item = {"from": node_name(segment.get("from"), f"{place}.from"),
                "to": node_name(segment.get("to"), f"{place}.to")}
        for key in ("r_typ_ohm", "r_high_ohm", "l_ph", "length_um"):
            item[key] = number(segment.get(key), f"{place}.{key}")
        if item["r_high_ohm"] < item["r_typ_ohm"]:
            raise WiredError(f"{place}: the high-end resistance is below the typical one")
        if item["to"] == "root" or item["to"] in children or item["from"] == item["to"]:
            raise WiredError(f"{place}: node {item['to']} is fed twice, so the ladder is no tree from root")
        children.add(item["to"])
        checked.append(item)
    try:
        reached = {"root"} | {segment["to"] for segment in in_order(checked)}
    except WiredError as error:
        raise WiredError(f"{where}: {error}")

    tapped = []
    for index, tap in enumerate(taps):
        place = f"{where}.taps[{index}]"
        if not isinstance(tap, dict):
            raise WiredError(f"{place}: not an object")
        node = node_name(tap.get("node"), f"{place}.node")
        if node not in reached:
            raise WiredError(f"{place}: node {node} is not on the ladder")
        terminal = tap.get("terminal")
        if isinstance(terminal, bool) or not isinstance(terminal, int) or terminal < 0:
            raise WiredError(f"{place}: terminal {terminal!r}")
        device = tap.get("device")
        if isinstance(device, str):
            column = tap.get("column")
            if isinstance(column, bool) or not isinstance(column, int) or not 0 <= column < len(columns):
                raise WiredError(f"{place}: column {column!r} of {len(columns)}")
            if (device, columns[column]) not in UNITS:
                raise WiredError(f"{place}: no unit kind {device!r}")
            key = (device, column)
        elif isinstance(device, dict):
            model = device.get("model")
            nodes = device.get("nodes")
            if not isinstance(model, str) or not isinstance(nodes, list) or not nodes:
                raise WiredError(f"{place}: a single device needs a model and its nodes")
            key = (model.lower(), tuple(node_name(n, f"{place}.device.nodes").lower() for n in nodes))
        else:
            raise WiredError(f"{place}: no device")
        tapped.append({"node": node, "key": key, "terminal": terminal})
    return {"net": net, "segments": checked, "taps": tapped}


def check_report(report, source):
    if not isinstance(report, dict):
        raise WiredError(f"{source}: not a JSON object")
    columns = report.get("columns")
    if not isinstance(columns, list) or not columns:
        raise WiredError(f"{source}: no columns")
    halves, places = [], []
    for index, column in enumerate(columns):
        half = column.get("half") if isinstance(column, dict) else None
        if half not in ("p", "n"):
            raise WiredError(f"{source}: columns[{index}] has no half p or n")
        halves.append(half)
        places.append(number(column.get("x_um"), f"{source}: columns[{index}].x_um", -1e6))
    ladders = report.get("ladders")
    if not isinstance(ladders, list) or not ladders:
        raise WiredError(f"{source}: no ladders")
    checked = [check_ladder(entry, f"{source}: ladders[{index}]", halves) for index, entry in enumerate(ladders)]
    nets = [ladder["net"].lower() for ladder in checked]
    if len(set(nets)) != len(nets):
        raise WiredError(f"{source}: a net has two ladders")
    return {"columns": halves, "places": places, "ladders": checked}


def load_report(path):
    text = read_text(path, "wiring report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise WiredError(f"{path}: not JSON ({error})")
    return check_report(report, path)


def resistive(ladder):
    if ladder["net"].lower() not in RESISTIVE:
        return ladder
    return dict(ladder, segments=[dict(segment, l_ph=0.0) for segment in ladder["segments"]])


def in_order(segments):
    """Segments from the root outwards, each after the one that feeds it."""
    reached, ordered, pending = {"root"}, [], list(segments)
    while pending:
        ahead = [segment for segment in pending if segment["from"] in reached]
        if not ahead:
            raise WiredError(f"node {pending[0]['from']} is not reached from root")
        for segment in ahead:
            reached.add(segment["to"])
            ordered.append(segment)
            pending.remove(segment)
    return ordered


def merged(ladder):
    """The ladder with every chain through untapped nodes joined into one segment of the chain's
    R, L and length. The chain's capacitance then sits at its two ends, a pi section, which
    keeps the step cost near that of the bare extraction."""
    segments = [dict(segment) for segment in ladder["segments"]]
    tapped = {tap["node"] for tap in ladder["taps"]}
    while True:
        into, out = {}, {}
        for segment in segments:
            into.setdefault(segment["to"], []).append(segment)
            out.setdefault(segment["from"], []).append(segment)
        middle = next((node for node in into if node not in tapped and len(out.get(node, [])) == 1), None)
        if middle is None:
            return dict(ladder, segments=segments)
        first, second = into[middle][0], out[middle][0]
        joined = dict(first, to=second["to"])
        for key in ("r_typ_ohm", "r_high_ohm", "l_ph", "length_um"):
            joined[key] = first[key] + second[key]
        segments = [segment for segment in segments if segment is not first and segment is not second] + [joined]


def wiring_level(corner):
    if corner not in LEVELS:
        raise WiredError(f"no wiring level for corner {corner}; known: {', '.join(LEVELS)}")
    return LEVELS[corner]


# WIRING

def assign_units(devices, columns):
    """The extracted device of each (kind, column). Magic numbers devices without their place, so
    the units of one kind and half take the columns of that half in netlist order; their mismatch
    draws are independent, so the statistics do not change."""
    found = {}
    for (kind, half), (model, nodes) in UNITS.items():
        members = [device for device in devices if device.model.lower() == model
                   and [node.lower() for node in device.original] == nodes]
        places = [index for index, side in enumerate(columns) if side == half]
        if len(members) != len(places):
            raise WiredError(f"{len(members)} {kind} units on the {half} half of the extraction, "
                             f"the report has {len(places)} columns")
        for column, device in zip(places, members):
            found[(kind, column)] = device
    return found


def select(devices, units, key):
    if isinstance(key[1], int):
        return units[key]
    model, nodes = key
    members = [device for device in devices if device.model.lower() == model
               and tuple(node.lower() for node in device.original) == nodes]
    if len(members) != 1:
        raise WiredError(f"{len(members)} devices {model} on {' '.join(nodes)}, one expected")
    return members[0]


def node_weights(ladder, alias):
    """Share of the net's capacitance at each node: half of every adjacent segment's length."""
    weights = {}
    for segment in ladder["segments"]:
        for end in ("from", "to"):
            node = alias[segment[end]]
            weights[node] = weights.get(node, 0.0) + segment["length_um"] / 2
    total = sum(weights.values())
    if total <= 0:
        return {alias["root"]: 1.0}
    return {node: weight / total for node, weight in weights.items() if weight > 0}


def collector_probe(units):
    """AC current sources into every CB collector, {probe_p_a} on the p half and {probe_n_a} on
    the n half, and per half a node that holds the mean of their voltages (cm_collectors_p,
    cm_collectors_n). The deck that asks for it sets both parameters."""
    lines = []
    for half in ("p", "n"):
        nodes = [device.nodes[0] for (kind, column), device in sorted(units.items())
                 if kind == "cb" and device.original[0].lower() == f"rf{half}"]
        if not nodes:
            raise WiredError(f"no CB collector on the {half} half")
        lines += [f"Icm_probe_{half}{k} 0 {node} dc 0 ac {{probe_{half}_a}}" for k, node in enumerate(nodes)]
        mean = " + ".join(f"v({node})" for node in nodes)
        lines.append(f"Bcm_collectors_{half} cm_collectors_{half} 0 v = ({mean}) / {len(nodes)}")
    return lines


def column_nodes(ladder, alias):
    """For each column with a unit on the ladder, its tap node that lies fewest segments from root."""
    depth = {"root": 0}
    for segment in in_order(ladder["segments"]):
        depth[segment["to"]] = depth[segment["from"]] + 1
    found = {}
    for tap in ladder["taps"]:
        column = tap["key"][1]
        if isinstance(column, int) and (column not in found or depth[tap["node"]] < depth[found[column]]):
            found[column] = tap["node"]
    return {column: alias[node] for column, node in found.items()}


def peak_sensors(units):
    """For each stage and half, a node that holds the largest collector-emitter voltage of its
    units at every instant (vce_t1 to vce_t4), because the pins of the wired core are no longer
    the units' terminals."""
    lines = []
    for label, kind, half in (("t1", "ce", "p"), ("t2", "ce", "n"), ("t3", "cb", "p"), ("t4", "cb", "n")):
        members = [device for (unit_kind, _), device in sorted(units.items())
                   if unit_kind == kind and UNITS[(kind, half)][1] == [node.lower() for node in device.original]]
        if not members:
            raise WiredError(f"no {kind} unit on the {half} half")
        terms = [f"(v({device.nodes[0]}) - v({device.nodes[2]}))" for device in members]
        expression = terms[0]
        for term in terms[1:]:
            expression = f"max({expression}, {term})"
        lines.append(f"Bvce_{label} vce_{label} 0 v = {expression}")
    return lines


def wire(text, report, corner, probe=False):
    """The flat viedra_core with each ladder of the report between its net and its devices, and
    each net's capacitance spread along its ladder by length."""
    key = f"r_{wiring_level(corner)}_ohm"
    lines = logical_lines(text)
    start, end = subckt_span(lines, CELL)
    elements = []
    for index in range(start + 1, end):
        number, line = lines[index]
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("."):
            raise WiredError(f"line {number}: {stripped.split()[0]} inside {CELL}")
        elements.append((index, parse_element(number, stripped)))
    devices = [element for _, element in elements if element.name[0].lower() == "x"]
    capacitors = [element for _, element in elements if element.name[0].lower() == "c"]
    nodes = {node.lower() for element in (e for _, e in elements) for node in element.nodes}
    nodes.update(node.lower() for node in lines[start][1].split()[2:])
    names = {element.name.lower() for _, element in elements}
    units = assign_units(devices, report["columns"])

    added, moved, wired, columns_of = [], set(), {}, {}
    for ladder in map(merged, map(resistive, report["ladders"])):
        net = ladder["net"]
        if net.lower() not in nodes:
            raise WiredError(f"no net {net} in {CELL}")
        prefix = f"{net}_w"
        alias = {"root": net}
        for segment in in_order(ladder["segments"]):
            if not segment[key] and not segment["l_ph"]:
                alias[segment["to"]] = alias[segment["from"]]
            else:
                alias[segment["to"]] = f"{prefix}_{segment['to']}"
        fresh = sorted(name for name in set(alias.values()) if name != net and name.lower() in nodes)
        if fresh:
            raise WiredError(f"node {fresh[0]} is already in {CELL}")
        for count, segment in enumerate(ladder["segments"]):
            first, second = alias[segment["from"]], alias[segment["to"]]
            resistance, inductance = segment[key], segment["l_ph"]
            label = f"{net}_w{count}"
            if resistance and inductance:
                middle = f"{prefix}{count}_mid"
                added += [f"Rw_{label} {first} {middle} {resistance:.6g}", f"Lw_{label} {middle} {second} {inductance:.6g}p"]
            elif resistance:
                added.append(f"Rw_{label} {first} {second} {resistance:.6g}")
            elif inductance:
                added.append(f"Lw_{label} {first} {second} {inductance:.6g}p")
        for tap in ladder["taps"]:
            device = select(devices, units, tap["key"])
            terminal = tap["terminal"]
            if terminal >= len(device.nodes):
                raise WiredError(f"{device.name} has no terminal {terminal}")
            if device.original[terminal].lower() != net.lower():
                raise WiredError(f"terminal {terminal} of {device.name} is on {device.original[terminal]}, not {net}")
            if (device.name, terminal) in moved:
                raise WiredError(f"terminal {terminal} of {device.name} is tapped twice")
            moved.add((device.name, terminal))
            device.nodes[terminal] = alias[tap["node"]]
        nodes.update(name.lower() for name in alias.values())
        wired[net.lower()] = node_weights(ladder, alias)
        columns_of[net.lower()] = column_nodes(ladder, alias)

    # CAPACITANCE
    # A wired net's capacitance to the supplies is spread over its ladder by length, and all of
    # it at one node becomes one capacitor to VSS, since both supplies are AC ground. Between two
    # wired nets it goes to the columns where both have units, because most of it lies inside the
    # units and along lines that run beside each other. With no column in common, each column of
    # one net takes its share to the nearest column of the other, half from each side, so
    # mirrored nets stay mirrored. The rest stays at the nets' roots. Spreading every capacitor
    # by length on both ends cost three times the step time of the bare extraction.
    places = report["places"]

    def nearest(column, others):
        return min(others, key=lambda other: (abs(places[other] - places[column]), other))

    spread = {}

    def add(first, second, value):
        pair = tuple(sorted((first, second)))
        spread[pair] = spread.get(pair, 0.0) + value

    for capacitor in capacitors:
        value = value_of(capacitor.parameters[0], capacitor.name)
        ends = [node.lower() for node in capacitor.nodes]
        if ends[0] == ends[1]:
            continue
        wired_ends = [index for index, node in enumerate(ends) if node in wired and node not in SUPPLIES]
        if len(wired_ends) == 1 and ends[1 - wired_ends[0]] in SUPPLIES:
            for node, weight in wired[ends[wired_ends[0]]].items():
                add(node, "vss", value * weight)
        elif len(wired_ends) == 2 and columns_of[ends[0]] and columns_of[ends[1]]:
            first, second = columns_of[ends[0]], columns_of[ends[1]]
            shared = sorted(set(first) & set(second))
            if shared:
                for column in shared:
                    add(first[column], second[column], value / len(shared))
            else:
                for one, other in ((first, second), (second, first)):
                    for column in one:
                        add(one[column], other[nearest(column, list(other))], value / 2 / len(one))
        else:
            continue
        capacitor.nodes = []
    if any(name.lower().startswith(("rw_", "lw_", "cw_wired")) for name in names):
        raise WiredError(f"{CELL} already holds elements named as this script names its own")
    for count, ((first, second), value) in enumerate(sorted(spread.items())):
        if first != second:
            added.append(f"Cw_wired{count} {first} {second} {value:.6g}")

    added += ["* PEAK COLLECTOR-EMITTER VOLTAGE"] + peak_sensors(units)
    if probe:
        added += ["* COLLECTOR PROBE"] + collector_probe(units)

    kept = {index: element for index, element in elements}
    if report["ladders"]:
        out = [f"* Written by {GENERATOR}: {CELL} with the wiring report's ladders, "
               f"{'high-end' if key == 'r_high_ohm' else 'typical'} via resistance ({corner})"]
    else:
        out = [f"* Written by {GENERATOR}: {CELL} as extracted, without its wiring"]
    for index, (_, line) in enumerate(lines):
        if index == end:
            out.append("* WIRING")
            out.extend(added)
        element = kept.get(index)
        if element is None:
            out.append(line)
        elif element.name[0].lower() == "c" and not element.nodes:
            continue
        else:
            out.append(element.text())
    return "\n".join(out) + "\n"


# DECKS

def expand(path, root, seen=()):
    """The deck's text with every .include written in, and any definition of the cell dropped,
    since the wired netlist supplies it."""
    if path in seen:
        raise WiredError(f"{path} includes itself")
    lines = read_text(path, "deck or included file").splitlines()
    out, skipping = [], False
    for line in lines:
        lower = line.strip().lower()
        if lower.startswith(".subckt") and len(lower.split()) > 1 and lower.split()[1] == CELL:
            skipping = True
            continue
        if skipping:
            if lower.startswith(".ends"):
                skipping = False
            continue
        match = INCLUDE.match(line)
        if match:
            name = match.group(1)
            here = os.path.join(os.path.dirname(path), name)
            target = here if os.path.isfile(here) else os.path.join(root, name)
            out.append(f"* {line.strip()}")
            out.extend(expand(os.path.normpath(target), root, seen + (path,)))
            continue
        out.append(line)
    if skipping:
        raise WiredError(f"{path}: subckt {CELL} has no .ends")
    return out


def compose(deck, root, header, netlist):
    body = expand(deck, root)
    if not body or not body[0].strip() or body[0].lstrip().startswith((".", "*")):
        raise WiredError(f"{deck}: no title line")
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]) + "\n"


ERRORS = re.compile(r"\berror\b|aborted|too small|singular|cannot|not found|unknown", re.IGNORECASE)


def run_ngspice(folder, deck_text, minutes):
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    log = os.path.join(folder, "run.log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=minutes * 60)
    except FileNotFoundError:
        raise WiredError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise WiredError(f"ngspice took over {minutes} minutes")
    messages = read_text(log, "ngspice log")
    failed = [line for line in messages.splitlines() if ERRORS.search(line) and "warning" not in line.lower()]
    if result.returncode != 0 or failed:
        raise WiredError(f"ngspice failed (exit {result.returncode}): " + "; ".join(failed[:3]))
    return messages


def simulate(root, folder, deck, netlist, minutes, post=None):
    """Run the deck on netlist in folder, print its figures, then run the measurement step."""
    log = run_ngspice(folder, compose(os.path.join(root, deck), root, os.environ["SIGNOFF_HEADER"], netlist), minutes)
    for line in figures(log):
        print(line)
    if post:
        result = subprocess.run(shlex.split(post), cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            raise WiredError(f"{post}: exit {result.returncode}")
        sys.stdout.write(result.stdout)


def signoff_environment():
    """Fails unless signoff has set what a command bench needs."""
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise WiredError("not set: " + ", ".join(missing))


def figures(text):
    return [f"{match.group(1)} = {match.group(2)}" for match in map(FIGURE.match, text.splitlines()) if match]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a plain deck on the extracted core with its drawn wiring")
    parser.add_argument("deck", help="the bench's plain ngspice deck")
    parser.add_argument("--post", help="the bench's measurement step, run after ngspice from the project root")
    parser.add_argument("--report", default=REPORT, help="the layout script's wiring report")
    parser.add_argument("--minutes", type=float, default=30)
    parser.add_argument("--bare", action="store_true",
                        help="run the deck on the extraction without its wiring, for the records that compare the two")
    parser.add_argument("--collector-probe", action="store_true",
                        help="add the common-mode current probe at the CB collectors")
    args = parser.parse_args(argv)
    root = os.getcwd()
    try:
        signoff_environment()
        folder = os.environ["SIGNOFF_DIR"]
        wired = os.path.join(folder, f"{CELL}_wired.spice")
        report = load_report(args.report)
        if args.bare:
            report = dict(report, ladders=[])
        text = wire(read_text(os.environ["SIGNOFF_NETLIST"], "extracted netlist"), report, os.environ["SIGNOFF_CORNER"],
                    args.collector_probe)
        with open(wired, "w") as handle:
            handle.write(text)
        simulate(root, folder, args.deck, wired, args.minutes, args.post)
    except (WiredError, OSError) as error:
        print(f"wired: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
