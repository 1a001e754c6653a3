import argparse
import copy
import csv
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib

import numpy as np

GENERATOR = "benches/wiring_runs.py"
CONFIG = "signoff/viedra.toml"
CORE_CONFIG = "signoff/viedra_core.toml"
REPORT = "build/gds/viedra_core_wiring.json"
CELL = "viedra_core"
TOP = "viedra"
COPIED = ("cir", "benches", "model", "signoff")

# Typical wiring resistance where the kit's resistors are typical or fast, high-end where slow
LEVELS = {"tt": "typ", "fast_cold": "typ", "fast_hot": "typ", "slow_cold": "high", "slow_hot": "high"}

RC_BENCH = "conv"
BOUNDING_BENCHES = ("conv", "fixed_leak", "lo_phase")
BOUNDING_FIGURES = ("conv.cg_high_db", "conv.cg_low_db", "conv.vce_max_v", "conv.lo_leak_high_dbm",
                    "conv.lo_leak_low_dbm", "fixed_leak.fixed_leak_iso_db", "lo_phase.cb_drive_deg")

# Each bench prints a figure once a range, high range first
RANGES = ("high", "low")


class WiringError(Exception):
    pass


# NETLIST TEXT

def read_text(path, what):
    if not os.path.isfile(path):
        raise WiringError(f"{path}: no {what}")
    with open(path) as handle:
        return handle.read()


def split_comment(line):
    cut = min((line.find(mark) for mark in (";", " $ ") if mark in line), default=len(line))
    return line[:cut].rstrip(), line[cut:].strip()


def logical_lines(text):
    """(first line number, text) of each line, with '+' continuations joined on and their
    inline comments moved to the end."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines or not lines[-1][1].strip() or lines[-1][1].lstrip().startswith("*"):
                raise WiringError(f"line {number}: a continuation with no element before it")
            body, comment = split_comment(lines[-1][1])
            more, extra = split_comment(line[1:])
            notes = " ".join(part for part in (comment, extra) if part)
            joined = f"{body} {more.strip()}"
            lines[-1] = (lines[-1][0], f"{joined} {notes}" if notes else joined)
        else:
            lines.append((number, line))
    return lines


def subckt_span(lines, name):
    """Indices in lines of the .subckt line of name and of its .ends."""
    found = []
    current = None
    for index, (number, line) in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise WiringError(f"line {number}: a subckt inside {current[0]}")
            if len(fields) < 2:
                raise WiringError(f"line {number}: a subckt with no name")
            current = (fields[1].lower(), index)
        elif keyword == ".ends":
            if current is None:
                raise WiringError(f"line {number}: .ends with no subckt open")
            if current[0] == name:
                found.append((current[1], index))
            current = None
    if current is not None:
        raise WiringError(f"subckt {current[0]} has no .ends")
    if len(found) != 1:
        raise WiringError(f"{len(found)} definitions of subckt {name}, one expected")
    return found[0]


class Element:
    def __init__(self, number, name, nodes, model, parameters, comment):
        self.number = number
        self.name = name
        self.nodes = nodes
        self.original = list(nodes)
        self.model = model
        self.parameters = parameters
        self.comment = comment
        self.changed = False

    def text(self):
        fields = [self.name] + self.nodes + ([self.model] if self.model else []) + self.parameters
        return " ".join(fields) + (f" {self.comment}" if self.comment else "")


def parse_element(number, line):
    """A device (X), R, C, L or K line. Anything else in the cell is not understood."""
    body, comment = split_comment(line)
    tokens = body.split()
    letter = tokens[0][0].lower()
    if letter == "x":
        first = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
        if first < 3:
            raise WiringError(f"line {number}: device {tokens[0]} has no model")
        loose = [token for token in tokens[first:] if "=" not in token or token.startswith("=")
                 or token.endswith("=")]
        if loose:
            raise WiringError(f"line {number}: {loose[0]!r} is no key=value parameter of {tokens[0]}")
        return Element(number, tokens[0], tokens[1:first - 1], tokens[first - 1], tokens[first:], comment)
    if letter in "rcl":
        if len(tokens) < 4:
            raise WiringError(f"line {number}: {tokens[0]} needs two nodes and a value")
        return Element(number, tokens[0], tokens[1:3], "", tokens[3:], comment)
    if letter == "k":
        if len(tokens) != 4:
            raise WiringError(f"line {number}: {tokens[0]} needs two inductors and a coupling")
        return Element(number, tokens[0], [], "", tokens[1:], comment)
    raise WiringError(f"line {number}: {tokens[0]} is no element that this netlist should hold")


def cell_elements(lines, start, end):
    elements = []
    for index in range(start + 1, end):
        number, line = lines[index]
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.lower().startswith(".param"):
            continue
        if stripped.startswith("."):
            raise WiringError(f"line {number}: {stripped.split()[0]} inside the subckt")
        elements.append((index, parse_element(number, stripped)))
    return elements


def subckt_ports(line):
    fields = line.split()[2:]
    if "params:" in [field.lower() for field in fields]:
        fields = fields[:[field.lower() for field in fields].index("params:")]
    return [field for field in fields if "=" not in field]


# REPORT

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WiringError(f"{where}: {value!r} is not a number")
    return float(value)


def element_values(block, where):
    if not isinstance(block, dict):
        raise WiringError(f"{where}: not an object")
    values = {}
    for key in ("r_typ_ohm", "r_high_ohm", "l_ph"):
        if key not in block:
            raise WiringError(f"{where}: no {key}")
        values[key] = number(block[key], f"{where}.{key}")
        if values[key] < 0:
            raise WiringError(f"{where}.{key}: negative")
    if values["r_high_ohm"] < values["r_typ_ohm"]:
        raise WiringError(f"{where}: the high-end resistance is below the typical one")
    return values


def whole(value, where, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise WiringError(f"{where}: {value!r} is not a whole number of at least {least}")
    return value


def text_field(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, str) or not value.strip():
        raise WiringError(f"{where}: no {key}")
    return value.strip()


def check_report(report, source):
    if not isinstance(report, dict):
        raise WiringError(f"{source}: not a JSON object")
    insertions = report.get("insertions")
    couplings = report.get("couplings")
    if not isinstance(insertions, list) or not insertions:
        raise WiringError(f"{source}: no insertions")
    if not isinstance(couplings, list):
        raise WiringError(f"{source}: no list of couplings")

    checked = []
    for index, entry in enumerate(insertions):
        where = f"{source}: insertions[{index}]"
        if not isinstance(entry, dict):
            raise WiringError(f"{where}: not an object")
        for key in ("net", "model", "terminal", "also", "units", "unit", "common"):
            if key not in entry:
                raise WiringError(f"{where}: no {key}")
        also = entry["also"]
        if also is not None:
            if not isinstance(also, dict) or not isinstance(also.get("nets"), list) or not also["nets"]:
                raise WiringError(f"{where}.also: needs a terminal and a list of nets")
            also = {"terminal": whole(also.get("terminal"), f"{where}.also.terminal", 0),
                    "nets": [text_field({"net": net}, "net", f"{where}.also.nets") for net in also["nets"]]}
        checked.append({"net": text_field(entry, "net", where), "model": text_field(entry, "model", where),
                        "terminal": whole(entry["terminal"], f"{where}.terminal", 0), "also": also,
                        "units": whole(entry["units"], f"{where}.units", 1),
                        "unit": element_values(entry["unit"], f"{where}.unit"),
                        "common": element_values(entry["common"], f"{where}.common")})

    pairs = []
    for index, entry in enumerate(couplings):
        where = f"{source}: couplings[{index}]"
        if not isinstance(entry, dict):
            raise WiringError(f"{where}: not an object")
        coupling = number(entry.get("k"), f"{where}.k")
        if coupling == 0 or abs(coupling) > 1:
            raise WiringError(f"{where}.k: {coupling} is outside 0 < |k| <= 1")
        pairs.append({"first": text_field(entry, "first", where), "second": text_field(entry, "second", where),
                      "k": coupling})
    return {"insertions": checked, "couplings": pairs}


def load_report(path):
    text = read_text(path, "wiring report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise WiringError(f"{path}: not JSON ({error})")
    return check_report(report, path)


# INSERTION

def wiring_level(corner):
    if corner not in LEVELS:
        raise WiringError(f"no wiring level for corner {corner}; known: {', '.join(LEVELS)}")
    return LEVELS[corner]


def series(name, start, end, middle, resistance, inductance):
    """R then L from start to end. A zero element is left out and its two nodes are one."""
    if resistance and inductance:
        return [f"R{name} {start} {middle} {resistance:.6g}", f"L{name} {middle} {end} {inductance:.6g}p"]
    if resistance:
        return [f"R{name} {start} {end} {resistance:.6g}"]
    if inductance:
        return [f"L{name} {start} {end} {inductance:.6g}p"]
    return []


def insert_wiring(text, insertions, corner):
    """The flat viedra_core with each insertion's series R and L between its units and its net.

    Returns the new netlist and, for each insertion, the devices it moved and the element values.
    """
    level = wiring_level(corner)
    key = f"r_{level}_ohm"
    lines = logical_lines(text)
    start, end = subckt_span(lines, CELL)
    elements = cell_elements(lines, start, end)
    devices = [element for _, element in elements if element.name[0].lower() == "x"]
    nodes = {node.lower() for node in subckt_ports(lines[start][1])}
    for _, element in elements:
        nodes.update(node.lower() for node in element.nodes)
    names = {element.name.lower() for _, element in elements}
    models = {device.model.lower() for device in devices}

    added = []
    summary = []
    for number, insertion in enumerate(insertions, start=1):
        net = insertion["net"].lower()
        model = insertion["model"].lower()
        terminal = insertion["terminal"]
        also = insertion["also"]
        if net not in nodes:
            raise WiringError(f"insertion {number}: no net {insertion['net']} in {CELL}")
        if model not in models:
            raise WiringError(f"insertion {number}: no device of model {insertion['model']} in {CELL}")
        others = set()
        if also is not None:
            others = {other.lower() for other in also["nets"]}
            lost = sorted(others - nodes)
            if lost:
                raise WiringError(f"insertion {number}: no net {', '.join(lost)} in {CELL}")

        # Devices are selected on the extracted nodes, because an earlier insertion may have moved
        # the terminal that also names (the CE collectors before their emitters).
        selected = [device for device in devices
                    if device.model.lower() == model and len(device.original) > terminal
                    and device.original[terminal].lower() == net
                    and (also is None or (len(device.original) > also["terminal"]
                                          and device.original[also["terminal"]].lower() in others))]
        if len(selected) != insertion["units"]:
            raise WiringError(f"insertion {number}: {len(selected)} {insertion['model']} devices with "
                              f"{insertion['net']} at terminal {terminal}, the report has {insertion['units']}")
        twice = [device.name for device in selected if device.nodes[terminal] != device.original[terminal]]
        if twice:
            raise WiringError(f"insertion {number}: terminal {terminal} of {twice[0]} is moved by an earlier insertion")

        base = f"{insertion['net']}_wire{number}"
        unit, common = insertion["unit"], insertion["common"]
        hub = f"{base}_hub" if common[key] or common["l_ph"] else insertion["net"]
        fresh = [hub, f"{base}_mid"]
        for index, device in enumerate(selected):
            node = f"{base}_{index}" if unit[key] or unit["l_ph"] else hub
            fresh += [f"{base}_{index}", f"{base}_{index}_mid"]
            if node.lower() != net:
                device.nodes[terminal] = node
                device.changed = True
            added += series(f"wire{number}_{index}", node, hub, f"{base}_{index}_mid", unit[key], unit["l_ph"])
        added += series(f"wire{number}_common", hub, insertion["net"], f"{base}_mid", common[key], common["l_ph"])
        taken = sorted(name for name in fresh if name.lower() in nodes and name.lower() != net)
        if taken:
            raise WiringError(f"insertion {number}: node {taken[0]} is already in {CELL}")
        nodes.update(name.lower() for name in fresh)
        summary.append({"net": insertion["net"], "model": insertion["model"], "terminal": terminal,
                        "devices": [device.name for device in selected],
                        "unit": (unit[key], unit["l_ph"]), "common": (common[key], common["l_ph"])})

    clash = sorted({line.split()[0] for line in added if line.split()[0].lower() in names})
    if clash:
        raise WiringError(f"element {clash[0]} is already in {CELL}")

    changed = {index: element for index, element in elements if element.changed}
    out = [f"* Written by {GENERATOR}: {CELL} with the wiring report's series R and L, "
           f"{'high-end' if level == 'high' else 'typical'} resistances ({corner})"]
    for index, (_, line) in enumerate(lines):
        if index == end:
            out.append("* WIRING")
            out.extend(added)
        out.append(changed[index].text() if index in changed else line)
    return "\n".join(out) + "\n", summary


# COUPLINGS

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


def subckt_elements(text, name):
    lines = logical_lines(text)
    start, end = subckt_span(lines, name)
    return [element for _, element in cell_elements(lines, start, end)]


def append_couplings(text, couplings, subckt=TOP):
    """The netlist with one K line a coupling, named after its inductors, before the .ends of subckt."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, subckt)
    elements = [element for _, element in cell_elements(lines, start, end)]
    inductors = {element.name.lower() for element in elements if element.name[0].lower() == "l"}
    names = {element.name.lower() for element in elements}
    added = []
    for coupling in couplings:
        for side in ("first", "second"):
            if coupling[side].lower() not in inductors:
                raise WiringError(f"no inductor {coupling[side]} in subckt {subckt}")
        name = f"Kwire_{coupling['first']}_{coupling['second']}"
        if name.lower() in names:
            raise WiringError(f"element {name} is already in subckt {subckt}")
        names.add(name.lower())
        added.append(f"{name} {coupling['first']} {coupling['second']} {coupling['k']:.6g}")
    check_definite(elements, couplings, subckt)
    if not added:
        return text
    raw = text.splitlines()
    ends = lines[end][0] - 1
    block = [f"* Couplings of the wiring report, added by {GENERATOR}"] + added
    return "\n".join(raw[:ends] + block + raw[ends:]) + "\n"


def check_definite(elements, couplings, subckt):
    """Fails unless the coupling factors of subckt, with those already there, form a positive
    definite matrix. Otherwise the inductances would store negative energy and a transient can
    grow without bound."""
    pairs = [(coupling["first"].lower(), coupling["second"].lower(), coupling["k"]) for coupling in couplings]
    for element in elements:
        if element.name[0].lower() == "k":
            first, second, value = element.parameters
            try:
                pairs.append((first.lower(), second.lower(), float(value)))
            except ValueError:
                raise WiringError(f"{element.name} in subckt {subckt} has no numeric coupling")
    if not pairs:
        return
    names = sorted({name for first, second, _ in pairs for name in (first, second)})
    matrix = np.identity(len(names))
    for first, second, value in pairs:
        if first == second:
            raise WiringError(f"{first} is coupled to itself in subckt {subckt}")
        row, column = names.index(first), names.index(second)
        matrix[row, column] = matrix[column, row] = value
    least = float(np.linalg.eigvalsh(matrix).min())
    if least <= 0:
        raise WiringError(f"the couplings of {', '.join(names)} in subckt {subckt} are not positive definite "
                          f"(least eigenvalue {least:.3g} of the k matrix)")


def place_couplings(folder, couplings):
    """Each coupling as a K line in the one subckt that holds both its inductors.

    That subckt is viedra in folder/viedra.spice or one that viedra instantiates and a file
    included there defines, since ngspice couples inductors of one subckt only. The files are
    rewritten, and (file name, subckt) is returned for each coupling.
    """
    if not couplings:
        return []
    top = os.path.join(folder, f"{TOP}.spice")
    texts = {top: read_text(top, "top-level netlist")}
    for line in texts[top].splitlines():
        match = INCLUDE.match(line)
        if match:
            path = os.path.normpath(os.path.join(folder, match.group(1)))
            texts[path] = read_text(path, "included netlist")

    defined = {}
    for path, text in texts.items():
        for _, line in logical_lines(text):
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                defined.setdefault(fields[1].lower(), []).append(path)
    holders = [(top, TOP)]
    for element in subckt_elements(texts[top], TOP):
        name = element.model.lower()
        if element.name[0].lower() == "x" and name in defined and (defined[name][0], name) not in holders:
            if len(defined[name]) != 1:
                raise WiringError(f"subckt {name} is defined in {len(defined[name])} files")
            holders.append((defined[name][0], name))
    inductors = {holder: {element.name.lower() for element in subckt_elements(texts[holder[0]], holder[1])
                          if element.name[0].lower() == "l"} for holder in holders}

    places = []
    for number, coupling in enumerate(couplings, start=1):
        pair = {coupling["first"].lower(), coupling["second"].lower()}
        found = [holder for holder in holders if pair <= inductors[holder]]
        if len(found) != 1:
            raise WiringError(f"coupling {number}: {len(found)} subckts of {TOP} and under it hold both "
                              f"{coupling['first']} and {coupling['second']}, one expected")
        places.append(found[0])
    for place in dict.fromkeys(places):
        members = [coupling for coupling, where in zip(couplings, places) if where == place]
        texts[place[0]] = append_couplings(texts[place[0]], members, place[1])
    for path in set(path for path, _ in places):
        with open(path, "w") as handle:
            handle.write(texts[path])
    return [(os.path.basename(path), subckt) for path, subckt in places]


# CONFIGURATIONS

HEADER = re.compile(r"^\s*\[\[?\s*([A-Za-z0-9_.]+)\s*\]\]?\s*(#.*)?$")


def cell_table(lines, cell):
    """First and last line index of the [[cell]] table of cell."""
    tables = []
    for index, line in enumerate(lines):
        match = HEADER.match(line)
        if match:
            tables.append((index, match.group(1), line.strip().startswith("[[")))
    found = []
    for position, (index, name, is_array) in enumerate(tables):
        stop = tables[position + 1][0] if position + 1 < len(tables) else len(lines)
        if is_array and name == "cell":
            if any(re.match(rf'^\s*name\s*=\s*"{re.escape(cell)}"\s*(#.*)?$', line) for line in lines[index:stop]):
                found.append((index, stop))
    if len(found) != 1:
        raise WiringError(f"{len(found)} [[cell]] tables for {cell}, one expected")
    return found[0]


def parse_toml(text, source):
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise WiringError(f"{source}: {error}")


def edit_cell(text, source, cell, drop=(), parasitics=None):
    """The configuration with keys dropped from the cell's table, or its parasitics set.

    The result is parsed again and must equal the original apart from that change.
    """
    original = parse_toml(text, source)
    lines = text.splitlines()
    first, stop = cell_table(lines, cell)
    wanted = list(drop) + (["parasitics"] if parasitics is not None else [])
    kept = lines[:first]
    seen = set()
    for line in lines[first:stop]:
        match = re.match(r"^\s*([A-Za-z0-9_]+)\s*=", line)
        key = match.group(1) if match else None
        if key in wanted:
            seen.add(key)
            if key == "parasitics" and parasitics is not None:
                kept.append(f'parasitics = "{parasitics}"')
            continue
        kept.append(line)
    kept += lines[stop:]
    missing = [key for key in wanted if key not in seen]
    if missing:
        raise WiringError(f"{source}: cell {cell} has no {', '.join(missing)}")

    edited = "\n".join(kept) + "\n"
    expected = copy.deepcopy(original)
    for table in expected.get("cell", []):
        if table.get("name") == cell:
            for key in drop:
                table.pop(key, None)
            if parasitics is not None:
                table["parasitics"] = parasitics
    if parse_toml(edited, f"edited {source}") != expected:
        raise WiringError(f"{source}: the edit changed more than cell {cell}")
    return edited


def with_patience(text, source, patience):
    """The configuration with a top-level patience, which multiplies every time-out of signoff."""
    original = parse_toml(text, source)
    if "patience" in original:
        raise WiringError(f"{source} sets patience already")
    edited = f"patience = {patience}\n" + text
    expected = dict(original, patience=patience)
    if parse_toml(edited, f"edited {source}") != expected:
        raise WiringError(f"{source}: setting patience changed more")
    return edited


def row_figures(config, root):
    """Figure of each [[spec]] row of a configuration and of the files it includes."""
    data = parse_toml(read_text(os.path.join(root, config), "configuration"), config)
    specs = list(data.get("spec", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        specs += parse_toml(read_text(os.path.join(root, include), "included file"), include).get("spec", [])
    return {spec["name"]: spec["figure"] for spec in specs if "name" in spec and "figure" in spec}


# FIGURES OF A RUN

def read_values(path):
    """(row, where, value) of each line of a spec/values.csv."""
    if not os.path.isfile(path):
        raise WiringError(f"{path}: no values")
    with open(path, newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0][:3] != ["row", "where", "value"]:
        raise WiringError(f"{path}: no row,where,value header")
    rows = []
    for number, fields in enumerate(table[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(table[0]):
            raise WiringError(f"{path}:{number}: {len(fields)} fields, the header has {len(table[0])}")
        try:
            value = float(fields[2])
        except ValueError:
            raise WiringError(f"{path}:{number}: {fields[2]!r} is not a number")
        if not math.isfinite(value):
            raise WiringError(f"{path}:{number}: {fields[2]}")
        rows.append((fields[0], fields[1], value))
    return rows


def printed_values(folder, name):
    """Values that a run printed under name, from its post step, command or deck, in that order."""
    for log in ("post.log", "command.log", "run.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", handle.read(), re.MULTILINE)
        if found:
            try:
                values = [float(value) for value in found]
            except ValueError:
                raise WiringError(f"{path}: {name} is not a number")
            if not all(math.isfinite(value) for value in values):
                raise WiringError(f"{path}: {name} is not finite")
            return values
    return []


def range_labels(figure, count):
    name = figure.split(".", 1)[-1]
    if count == len(RANGES):
        return list(RANGES)
    if count == 1:
        return [next((label for label in RANGES if f"_{label}_" in f"_{name}_"), "-")]
    raise WiringError(f"{figure}: {count} values at one corner, one or one a range expected")


def run_figures(out, rows, figures, corners):
    """{(figure, corner, range): value} of a signoff out folder for figures named BENCH.NAME.

    Figures that a row judges come from spec/values.csv. The others are read from what the
    bench printed in its run folder (spec/BENCH/CORNER), because values.csv holds rows only.
    """
    grouped = {}
    owner = {}
    for row, where, value in read_values(os.path.join(out, "spec", "values.csv")):
        if row not in rows:
            raise WiringError(f"{out}: row {row} is in no configuration read")
        figure = rows[row]
        if figure not in figures or where not in corners:
            continue
        if owner.setdefault((figure, where), row) == row:
            grouped.setdefault((figure, where), []).append(value)

    judged = set(rows.values())
    for figure in figures:
        if figure in judged:
            continue
        bench, name = figure.split(".", 1)
        for corner in corners:
            values = printed_values(os.path.join(out, "spec", bench, corner), name)
            if values:
                grouped[(figure, corner)] = values

    result = {}
    for (figure, corner), values in grouped.items():
        for label, value in zip(range_labels(figure, len(values)), values):
            result[(figure, corner, label)] = value
    return result


def compare(first, second, figures, corners):
    """Table rows (figure, corner, range, first, second, shift) and the keys that either side lacks.

    The shift is second minus first. A figure that neither side has at a corner is missing from both.
    """
    rows, missing = [], []
    order = {label: index for index, label in enumerate(RANGES + ("-",))}
    for figure in figures:
        for corner in corners:
            labels = {key[2] for key in list(first) + list(second) if key[:2] == (figure, corner)}
            for label in sorted(labels, key=order.get) or ["-"]:
                key = (figure, corner, label)
                one, two = first.get(key), second.get(key)
                if one is None or two is None:
                    missing.append(key)
                shift = two - one if one is not None and two is not None else None
                rows.append((figure, corner, label, one, two, shift))
    return rows, missing


def render(rows, first_title, second_title):
    def cell(value, signed=False):
        if value is None:
            return "missing"
        return f"{value:+.6g}" if signed else f"{value:.6g}"

    table = [("figure", "corner", "range", first_title, second_title, "shift")]
    table += [(figure, corner, label, cell(one), cell(two), cell(shift, True))
              for figure, corner, label, one, two, shift in rows]
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    text = []
    for number, line in enumerate(table):
        text.append("  ".join(field.ljust(width) for field, width in zip(line, widths)).rstrip())
        if number == 0:
            text.append("  ".join("-" * width for width in widths))
    return "\n".join(text)


# SIGNOFF CALLS

class Call:
    def __init__(self, command, cwd, log, sim=False):
        self.command = command
        self.cwd = cwd
        self.log = log
        self.sim = sim
        self.status = None
        self.wall = 0.0
        self.cpu = 0.0

    def failed(self):
        """signoff sim also exits 1 for a missed row, so exit 1 of a sim call is left to the figures:
        a voided run leaves its figures out of values.csv."""
        return self.status not in ((0, 1) if self.sim else (0,))

    def describe(self):
        where = "" if self.cwd == "." else f" (in {self.cwd})"
        state = "not run" if self.status is None else f"exit {self.status}"
        return (f"{' '.join(self.command)}{where}: {state}, {self.wall:.0f} s wall, "
                f"{self.cpu:.0f} s CPU, log {self.log}")


def run_call(call):
    """One signoff call with its output in call.log. Its CPU time holds every simulator it waited for."""
    print(f"running {' '.join(call.command)}" + ("" if call.cwd == "." else f" in {call.cwd}"), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    try:
        with open(call.log, "w") as log:
            call.status = subprocess.run(call.command, cwd=call.cwd, stdout=log, stderr=subprocess.STDOUT,
                                         stdin=subprocess.DEVNULL).returncode
    except FileNotFoundError:
        raise WiringError(f"{call.command[0]} is not installed")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    call.wall = time.monotonic() - started
    call.cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"  {call.describe()}", flush=True)
    if call.status != 0:
        with open(call.log, errors="replace") as handle:
            print("".join(handle.readlines()[-15:]), end="", flush=True)
    return call.status == 0


def sim_command(config, benches, corners, jobs, out):
    return ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", str(jobs), "--out", out]


def validate(config, cwd, log):
    call = Call(["signoff", "validate", config], cwd, log)
    if not run_call(call):
        raise WiringError(f"signoff refuses {os.path.join(cwd, config)}; see {log}")


def finish(title, calls, rows, missing, first_title, second_title, record, notes=()):
    failed = [call for call in calls if call.failed()]
    exit_one = [call for call in calls if call.status == 1 and not call.failed()]
    lines = [title, f"Written by {GENERATOR}.", "", "Runs:"]
    lines += [f"- {call.describe()}" for call in calls]
    lines += [f"- {note}" for note in notes]
    lines += ["", render(rows, first_title, second_title), ""]
    if failed:
        lines.append(f"Failed calls: {len(failed)}.")
    if exit_one:
        lines.append(f"signoff sim exited 1 in {len(exit_one)} of the calls. It does so for a missed row as well "
                     "as for a failed run, and a failed run leaves its figures missing below.")
    if missing:
        lines.append(f"Figures missing from either side: "
                     + ", ".join(f"{figure} {corner} {label}" for figure, corner, label in missing))
    if not failed and not missing:
        lines.append("Every figure is on both sides.")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if record:
        os.makedirs(os.path.dirname(record) or ".", exist_ok=True)
        with open(record, "w") as handle:
            handle.write(text)
    return 1 if failed or missing else 0


# RC AGAINST C

def rc_compare(args):
    corners = args.corners.split(",")
    os.makedirs(args.out, exist_ok=True)
    rc_config = os.path.join(args.out, os.path.basename(args.config))
    text = read_text(args.config, "configuration")
    edited = with_patience(edit_cell(text, args.config, CELL, parasitics="rc"), args.config, args.patience)
    with open(rc_config, "w") as handle:
        handle.write(f"# Written by {GENERATOR} from {args.config}: {CELL} with parasitics = \"rc\". The rc\n"
                     f"# run of conv outlasts the bench's 30 minutes, so every time-out is {args.patience} times longer.\n")
        handle.write(edited)
    validate(rc_config, ".", os.path.join(args.out, "validate.log"))

    calls = []
    for name, config in (("c", args.config), ("rc", rc_config)):
        out = os.path.join(args.out, name)
        calls.append(Call(sim_command(config, [RC_BENCH], corners, args.jobs, out), ".",
                          os.path.join(args.out, f"{name}.log"), sim=True))
    for call in calls:
        run_call(call)

    rows = row_figures(args.config, ".")
    figures = list(dict.fromkeys(figure for figure in rows.values() if figure.startswith(f"{RC_BENCH}.")))
    sides = []
    for name in ("c", "rc"):
        try:
            sides.append(run_figures(os.path.join(args.out, name), rows, figures, corners))
        except WiringError as error:
            print(f"wiring_runs: {error}", file=sys.stderr)
            sides.append({})
    table, missing = compare(sides[0], sides[1], figures, corners)
    title = f"{RC_BENCH} with {CELL} extracted as capacitance only (c) and with resistance (rc), corners {args.corners}"
    notes = [f"{rc_config} has patience = {args.patience}, and the c run keeps the bench's own time-out"]
    return finish(title, calls, table, missing, "c only", "rc", args.record, notes)


# BOUNDING

def project_copy(folder, netlist, report, corner, root=".", patience=1):
    """A copy of the files the benches need, in which signoff simulates the bounded core as the schematic."""
    if os.path.exists(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    for name in COPIED:
        shutil.copytree(os.path.join(root, name), os.path.join(folder, name),
                        ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))

    bounded, summary = insert_wiring(netlist, report["insertions"], corner)
    with open(os.path.join(folder, "cir", f"{CELL}.spice"), "w") as handle:
        handle.write(bounded)

    places = place_couplings(os.path.join(folder, "cir"), report["couplings"])

    config = os.path.join(folder, CONFIG)
    edited = edit_cell(read_text(config, "configuration"), CONFIG, CELL, drop=("layout", "parasitics"))
    if patience != 1:
        edited = with_patience(edited, CONFIG, patience)
    longer = f", and every time-out is {patience} times longer" if patience != 1 else ""
    with open(config, "w") as handle:
        handle.write(f"# Written by {GENERATOR}: {CELL} is simulated from cir/{CELL}.spice, "
                     f"the extracted core with its wiring inserted{longer}\n")
        handle.write(edited)
    return summary, places


def bounding(args):
    corners = args.corners.split(",")
    for corner in corners:
        wiring_level(corner)
    report = load_report(args.report)
    os.makedirs(args.out, exist_ok=True)

    extracted = os.path.join(args.out, "extracted")
    extract = Call(["signoff", "extract", args.core_config, CELL, "--out", os.path.join(args.out, "extract"),
                    "--to", extracted], ".", os.path.join(args.out, "extract.log"))
    if not run_call(extract):
        raise WiringError(f"signoff extract failed; see {extract.log}")
    netlist = read_text(os.path.join(extracted, f"{CELL}.spice"), "extracted netlist")

    notes = [f"wiring report {args.report}: insertions {len(report['insertions'])}, "
             f"couplings {len(report['couplings'])}",
             f"the bounded copies have patience = {args.patience}, and the plain run keeps the benches' own time-outs"]
    copies = {}
    for corner in corners:
        folder = os.path.join(args.out, corner)
        summary, places = project_copy(folder, netlist, report, corner, patience=args.patience)
        for item in summary:
            notes.append(f"{corner}, {'high-end' if wiring_level(corner) == 'high' else 'typical'} "
                         f"resistance: {item['net']} at terminal {item['terminal']} of {len(item['devices'])} "
                         f"{item['model']} devices, {item['unit'][0]:.6g} ohm and {item['unit'][1]:.6g} pH each, "
                         f"{item['common'][0]:.6g} ohm and {item['common'][1]:.6g} pH common")
        for coupling, (path, subckt) in zip(report["couplings"], places):
            notes.append(f"{corner}: {coupling['first']} and {coupling['second']} coupled by "
                         f"{coupling['k']:.6g} in subckt {subckt} of cir/{path}")
        if any(subckt == TOP for _, subckt in places):
            notes.append(f"a coupling in subckt {TOP} reaches conv only, because fixed_leak and lo_phase "
                         f"build their own top level and never instantiate {TOP}")
        validate(CONFIG, folder, os.path.join(args.out, f"validate_{corner}.log"))
        copies[corner] = folder

    calls = [extract]
    bounded = {}
    for corner, folder in copies.items():
        call = Call(sim_command(CONFIG, BOUNDING_BENCHES, [corner], args.jobs, "build/bounded"), folder,
                    os.path.join(args.out, f"bounded_{corner}.log"), sim=True)
        calls.append(call)
        run_call(call)
    plain = Call(sim_command(args.config, BOUNDING_BENCHES, corners, args.jobs, os.path.join(args.out, "plain")),
                 ".", os.path.join(args.out, "plain.log"), sim=True)
    calls.append(plain)
    run_call(plain)

    rows = row_figures(args.config, ".")
    try:
        first = run_figures(os.path.join(args.out, "plain"), rows, BOUNDING_FIGURES, corners)
    except WiringError as error:
        print(f"wiring_runs: {error}", file=sys.stderr)
        first = {}
    for corner, folder in copies.items():
        try:
            bounded.update(run_figures(os.path.join(folder, "build", "bounded"), rows, BOUNDING_FIGURES, [corner]))
        except WiringError as error:
            print(f"wiring_runs: {error}", file=sys.stderr)
    table, missing = compare(first, bounded, BOUNDING_FIGURES, corners)
    title = (f"{', '.join(BOUNDING_BENCHES)} on the extracted {CELL} with the wiring's series R and L "
             f"(bounded) against capacitance only (plain), corners {args.corners}")
    return finish(title, calls, table, missing, "plain", "bounded", args.record, notes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring records: rc against c, and the bounded core")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, out, record in (("rc-compare", "build/rc", "runs/rc_compare.txt"),
                              ("bounding", "build/bounding", "runs/bounding.txt")):
        command = commands.add_parser(name)
        command.add_argument("--config", default=CONFIG)
        command.add_argument("--corners", default="tt,slow_hot")
        command.add_argument("-j", "--jobs", type=int, default=2)
        command.add_argument("--out", default=out)
        command.add_argument("--record", default=record)
        command.add_argument("--patience", type=int, default=3,
                             help="time-out multiplier of the copied configurations (the plain runs keep 1)")
        if name == "bounding":
            command.add_argument("--core-config", default=CORE_CONFIG)
            command.add_argument("--report", default=REPORT)
    args = parser.parse_args(argv)
    try:
        return rc_compare(args) if args.command == "rc-compare" else bounding(args)
    except WiringError as error:
        print(f"wiring_runs: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
