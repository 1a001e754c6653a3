import argparse
import copy
import datetime
import json
import math
import os
import re
import resource
import shlex
import subprocess
import sys
import time
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wired  # noqa: E402
import wired_rc  # noqa: E402

GENERATOR = "benches/wiring_runs.py"
CONFIG = "signoff/viedra.toml"
CORE_CONFIG = "signoff/viedra_core.toml"
REPORT = "build/gds/viedra_core_wiring.json"
CELL = "viedra_core"
RANGES = ("high", "low")

COMPARED = ("conv", "fixed_leak", "lo_phase")
CONV_FIGURES = ("cg_high_db", "cg_low_db", "quad_high_ma", "quad_low_ma", "vce_max_v")
VCE_TARGET = 1.3  # V, peak V_CE on the wired rc record

# How far the shifts of Magic's resistance and the report's may differ: gain in dB, quad current
# as a share of its bare value, peak V_CE in V
ALIKE = {"cg": 1.0, "quad": 0.05, "vce": 0.020}

LO_OPEN_UP = 1.415  # V open circuit, 3 dB over the LO's 1.002 V
ZMID_SPOTS = (69e9, 138e9)

NETWORKS = {"cir/lo_match.spice": ("lo_match", ("xcsh", "xle", "xlb")),
            "cir/rf_balun.spice": ("rf_balun", ("xtr", "xcp", "xct"))}


class RecordError(Exception):
    pass


def read_text(path, what):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no {what}")
    with open(path) as handle:
        return handle.read()


def write_text(path, text):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# CONFIGURATIONS

HEADER = re.compile(r"^\s*\[\[?\s*([A-Za-z0-9_.]+)\s*\]\]?\s*(#.*)?$")
KEY = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=")


def parse_toml(text, source):
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{source}: {error}")


def tables(lines, kind):
    """(first, stop, name) of every [[kind]] table, stop being the next table's header line."""
    heads = [(index, match.group(1), line.strip().startswith("[["))
             for index, line in enumerate(lines) for match in [HEADER.match(line)] if match]
    found = []
    for position, (index, name, is_array) in enumerate(heads):
        if not is_array or name != kind:
            continue
        stop = heads[position + 1][0] if position + 1 < len(heads) else len(lines)
        names = [re.match(r'^\s*name\s*=\s*"([^"]*)"', line) for line in lines[index:stop]]
        names = [match.group(1) for match in names if match]
        if len(names) != 1:
            raise RecordError(f"a [[{kind}]] table at line {index + 1} has {len(names)} names")
        found.append((index, stop, names[0]))
    return found


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    raise RecordError(f"{value!r}: no TOML value written here")


def copy_config(text, source, parasitics=None, patience=None, commands=None, benches=()):
    """The configuration with the core's parasitics, a patience, some benches' commands or added
    benches changed. The copy is parsed again and must equal the original with exactly those
    changes."""
    commands = dict(commands or {})
    original = parse_toml(text, source)
    lines = text.splitlines()

    if parasitics is not None:
        cells = [entry for entry in tables(lines, "cell") if entry[2] == CELL]
        if len(cells) != 1:
            raise RecordError(f"{source}: {len(cells)} [[cell]] tables for {CELL}, one expected")
        first, stop, _ = cells[0]
        keys = [index for index in range(first, stop) if (KEY.match(lines[index]) or [None, None])[1] == "parasitics"]
        if len(keys) != 1:
            raise RecordError(f"{source}: cell {CELL} has no parasitics")
        lines[keys[0]] = f"parasitics = {toml_value(parasitics)}"

    found = {name: (first, stop) for first, stop, name in tables(lines, "bench")}
    for bench, command in commands.items():
        if bench not in found:
            raise RecordError(f"{source}: no bench {bench}")
        first, stop = found[bench]
        keys = [index for index in range(first, stop) if (KEY.match(lines[index]) or [None, None])[1] == "command"]
        if len(keys) != 1:
            raise RecordError(f"{source}: bench {bench} has no command")
        lines[keys[0]] = f"command = {toml_value(command)}"

    for bench in benches:
        if bench["name"] in found:
            raise RecordError(f"{source}: bench {bench['name']} is there already")
        lines += ["", "[[bench]]"] + [f"{key} = {toml_value(value)}" for key, value in bench.items()]

    if patience is not None:
        if "patience" in original:
            raise RecordError(f"{source} sets patience already")
        lines.insert(0, f"patience = {patience}")

    edited = "\n".join(lines) + "\n"
    expected = copy.deepcopy(original)
    if parasitics is not None:
        for entry in expected.get("cell", []):
            if entry.get("name") == CELL:
                entry["parasitics"] = parasitics
    for entry in expected.get("bench", []):
        if entry.get("name") in commands:
            entry["command"] = commands[entry["name"]]
    if benches:
        expected.setdefault("bench", []).extend(copy.deepcopy(list(benches)))
    if patience is not None:
        expected["patience"] = patience
    if parse_toml(edited, f"copy of {source}") != expected:
        raise RecordError(f"{source}: the copy changed more than it should")
    return edited


def bench_command(text, source, bench):
    for entry in parse_toml(text, source).get("bench", []):
        if entry.get("name") == bench:
            if "command" not in entry:
                raise RecordError(f"{source}: bench {bench} has no command")
            return entry["command"]
    raise RecordError(f"{source}: no bench {bench}")


def bench_entry(text, source, bench):
    for entry in parse_toml(text, source).get("bench", []):
        if entry.get("name") == bench:
            return entry
    raise RecordError(f"{source}: no bench {bench}")


SCRIPTS = ("benches/wired.py", "benches/wired_rc.py", "model/characterise.py")


def edit_command(command, script=None, deck=None, options=(), minutes_factor=None, bare=None):
    """A command bench's command with another script or deck, more options after the deck, its
    --minutes scaled, or --bare set (True) or taken out (False). Only wired.py, wired_rc.py and
    characterise.py commands are edited."""
    tokens = shlex.split(command)
    if len(tokens) < 3 or tokens[0] != "python3" or tokens[1] not in SCRIPTS:
        raise RecordError(f"{command!r}: no command of {', '.join(SCRIPTS)}")
    if bare is not None:
        tokens = [token for token in tokens if token != "--bare"]
        if bare:
            tokens.insert(3, "--bare")
    if script is not None:
        tokens[1] = script
    if deck is not None:
        tokens[2] = deck
    if minutes_factor is not None:
        if "--minutes" not in tokens or tokens.index("--minutes") + 1 >= len(tokens):
            raise RecordError(f"{command!r}: no --minutes")
        place = tokens.index("--minutes") + 1
        try:
            tokens[place] = f"{float(tokens[place]) * minutes_factor:g}"
        except ValueError:
            raise RecordError(f"{command!r}: --minutes {tokens[place]!r}")
    tokens[3:3] = list(options)
    return shlex.join(tokens)


def written_config(path, text, source, what):
    return write_text(path, f"# Written by {GENERATOR} from {source}: {what}\n{text}")


# GENERATED DECK AND REPORT

def deck_with_parameter(text, source, name, value):
    """The deck with one .param value changed and a line naming its generator under the title."""
    lines = text.splitlines()
    pattern = re.compile(rf"(?<![A-Za-z0-9_]){re.escape(name)}\s*=\s*([^\s]+)")
    places = [index for index, line in enumerate(lines)
              if line.strip().lower().startswith(".param") and pattern.search(line)]
    if len(places) != 1:
        raise RecordError(f"{source}: {len(places)} .param lines set {name}, one expected")
    index = places[0]
    old = pattern.search(lines[index]).group(1)
    lines[index] = pattern.sub(f"{name}={value:g}", lines[index], count=1)
    if not lines or not lines[0].strip() or lines[0].startswith(("*", ".")):
        raise RecordError(f"{source}: no title line")
    note = f"* Written by {GENERATOR} from {source}: {name} = {value:g} in place of {old}"
    return "\n".join([lines[0], note] + lines[1:]) + "\n"


def resistance_report(raw, nets, source):
    """The wiring report with the ladders of the given nets alone and every inductance set to 0."""
    if not isinstance(raw, dict) or not isinstance(raw.get("ladders"), list):
        raise RecordError(f"{source}: no ladders")
    wanted = {net.lower() for net in nets}
    kept = [copy.deepcopy(ladder) for ladder in raw["ladders"]
            if isinstance(ladder, dict) and str(ladder.get("net", "")).lower() in wanted]
    if not kept:
        raise RecordError(f"{source}: no ladder on {', '.join(sorted(wanted))}")
    for ladder in kept:
        for segment in ladder.get("segments", []):
            if isinstance(segment, dict):
                segment["l_ph"] = 0.0
    report = {"written_by": f"{GENERATOR} from {source}: the ladders of {', '.join(sorted(wanted))} with "
                            "their inductance set to 0",
              "columns": copy.deepcopy(raw.get("columns")), "ladders": kept}
    try:
        wired.check_report(report, f"copy of {source}")
    except wired.WiredError as error:
        raise RecordError(str(error))
    return report


def network_values(root="."):
    """Values of the LO match and the balun elements that a run used, for the record."""
    parts = []
    for path, (subckt, names) in NETWORKS.items():
        path = os.path.join(root, path)
        lines = wired.logical_lines(read_text(path, "network netlist"))
        start, end = wired.subckt_span(lines, subckt)
        found = {}
        for number, line in lines[start + 1:end]:
            stripped = line.strip()
            if stripped and not stripped.startswith("*") and stripped.split()[0].lower() in names:
                element = wired.parse_element(number, stripped)
                found[element.name.lower()] = " ".join(element.parameters)
        lost = [name for name in names if name not in found]
        if lost:
            raise RecordError(f"{path}: no {', '.join(lost)} in {subckt}")
        parts += [f"{name} {found[name]}" for name in names]
    return "; ".join(parts)


def provenance(root="."):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git cannot name the work tree's commit: {error}")
    return f"commit {commit}" + (" with uncommitted changes" if status else "")


# SIGNOFF CALLS

class Call:
    def __init__(self, command, log, benches=(), corners=()):
        self.command = command
        self.log = log
        self.benches = tuple(benches)
        self.corners = tuple(corners)
        self.status = None
        self.wall = 0.0
        self.cpu = 0.0
        self.failures = []

    def failed(self):
        """signoff sim also exits 1 for a missed row, so exit 1 of a sim call is judged on its runs."""
        allowed = (0, 1) if self.benches else (0,)
        return self.status not in allowed or bool(self.failures)

    def describe(self):
        state = "not run" if self.status is None else f"exit {self.status}"
        return f"{' '.join(self.command)}: {state}, {self.wall:.0f} s wall, {self.cpu:.0f} s CPU, log {self.log}"


RUN_LINE = re.compile(r"^(\S+) (\S+): (.*)$")
SUMMARY = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=\S+(, [A-Za-z_][A-Za-z0-9_]*=\S+)*$")


def run_failures(text, benches, corners):
    """Runs of a signoff sim log that failed or were never reported. signoff reports every run as
    'BENCH CORNER: name=value, ...' or with the reason it failed."""
    seen = {}
    for line in text.splitlines():
        match = RUN_LINE.match(line.strip())
        if match and match.group(1) in benches and match.group(2) in corners:
            key = (match.group(1), match.group(2))
            if not SUMMARY.match(match.group(3).strip()):
                seen[key] = match.group(3).strip()
            else:
                seen.setdefault(key, None)
    failures = []
    for bench in benches:
        for corner in corners:
            key = (bench, corner)
            if key not in seen:
                failures.append(f"{bench} {corner}: not reported")
            elif seen[key] is not None:
                failures.append(f"{bench} {corner}: {seen[key]}")
    return failures


def run_call(call):
    print(f"running {' '.join(call.command)}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    try:
        os.makedirs(os.path.dirname(call.log) or ".", exist_ok=True)
        with open(call.log, "w") as log:
            call.status = subprocess.run(call.command, stdout=log, stderr=subprocess.STDOUT,
                                         stdin=subprocess.DEVNULL).returncode
    except FileNotFoundError:
        raise RecordError(f"{call.command[0]} is not installed")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    call.wall = time.monotonic() - started
    call.cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if call.benches:
        call.failures = run_failures(read_text(call.log, "signoff log"), call.benches, call.corners)
    print(f"  {call.describe()}", flush=True)
    if call.failed():
        with open(call.log, errors="replace") as handle:
            print("".join(handle.readlines()[-15:]), end="", flush=True)
    return not call.failed()


def sim(config, benches, corners, args, name):
    """A signoff sim call with its runs in OUT/NAME and its output in OUT/NAME.log."""
    out = os.path.join(args.out, name)
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", str(args.jobs), "--out", out]
    return Call(command, f"{out}.log", benches, corners)


def validate(config, log):
    call = Call(["signoff", "validate", config], log)
    if not run_call(call):
        raise RecordError(f"signoff refuses {config}; see {log}")


def extract(config, out, to, log):
    call = Call(["signoff", "extract", config, CELL, "--out", out, "--to", to], log)
    if not run_call(call):
        raise RecordError(f"signoff extract failed; see {log}")
    return call, os.path.join(to, f"{CELL}.spice")


# FIGURES OF A RUN

def printed(folder):
    """{name: [values]} of what a command bench printed in its run folder, in order."""
    path = os.path.join(folder, "command.log")
    values = {}
    for line in read_text(path, "command log").splitlines():
        match = wired.FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise RecordError(f"{path}: {match.group(1)} = {match.group(2)}")
            values.setdefault(match.group(1), []).append(value)
    return values


def range_labels(name, count):
    if count == len(RANGES):
        return list(RANGES)
    if count == 1:
        return [next((label for label in RANGES if f"_{label}_" in f"_{name}_"), "-")]
    return [f"#{number}" for number in range(1, count + 1)]


def run_figures(out, benches, corners):
    """{(bench.name, corner, range): value} of a signoff sim out folder. A run folder without a
    command log adds nothing, so its figures count as missing."""
    figures = {}
    for bench in benches:
        for corner in corners:
            folder = os.path.join(out, "spec", bench, corner)
            if not os.path.isfile(os.path.join(folder, "command.log")):
                continue
            for name, values in printed(folder).items():
                for label, value in zip(range_labels(name, len(values)), values):
                    figures[(f"{bench}.{name}", corner, label)] = value
    return figures


def figure_order(key):
    figure, corner, label = key
    order = {label: index for index, label in enumerate(RANGES + ("-",))}
    return figure, corner, order.get(label, len(order)), label


def compare(first, second):
    """Rows (figure, corner, range, first, second, shift) over the keys of either side, and the keys
    that one side lacks. The shift is second minus first."""
    keys = sorted(set(first) | set(second), key=figure_order)
    rows, missing = [], []
    for key in keys:
        one, two = first.get(key), second.get(key)
        if one is None or two is None:
            missing.append(key)
        rows.append(key + (one, two, two - one if one is not None and two is not None else None))
    return rows, missing


def cell(value, signed=False, digits=6):
    if value is None:
        return "missing"
    if isinstance(value, str):
        return value
    return f"{value:+.{digits}g}" if signed else f"{value:.{digits}g}"


def render(header, rows):
    table = [tuple(header)] + [tuple(row) for row in rows]
    widths = [max(len(line[column]) for line in table) for column in range(len(header))]
    text = []
    for number, line in enumerate(table):
        text.append("  ".join(field.ljust(width) for field, width in zip(line, widths)).rstrip())
        if number == 0:
            text.append("  ".join("-" * width for width in widths))
    return "\n".join(text)


def shift_table(rows, first_title, second_title):
    return render(("figure", "corner", "range", first_title, second_title, "shift"),
                  [(figure, corner, label, cell(one), cell(two), cell(shift, True))
                   for figure, corner, label, one, two, shift in rows])


# RECORD

def finish(title, calls, blocks, missing, record, notes=(), findings=(), root=".", networks=None):
    """Writes the record and returns its exit status. networks holds the LO match and balun
    values read before the runs; a record whose networks changed during its runs fails."""
    failed = [call for call in calls if call.failed()]
    now = network_values(root)
    moved = networks is not None and networks != now
    lines = [title, f"Written by {GENERATOR} on {datetime.date.today().isoformat()}, work tree at "
             f"{provenance(root)}.", f"LO match and balun: {networks or now}.", "", "Runs:"]
    lines += [f"- {call.describe()}" for call in calls]
    lines += [f"- {note}" for note in notes]
    for block in blocks:
        lines += ["", block]
    lines.append("")
    lines += list(findings)
    for call in failed:
        lines.append(f"Failed: {' '.join(call.command[:3])}" + (f" ({'; '.join(call.failures)})" if call.failures
                                                                 else f" (exit {call.status})"))
    if missing:
        lines.append("Figures missing: " + ", ".join(" ".join(part for part in key if part) for key in missing))
    if moved:
        lines.append(f"The LO match or the balun changed during the runs, to {now}.")
    if not failed and not missing and not moved:
        lines.append("Every run finished and every figure is there.")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if record:
        write_text(record, text)
    return 1 if failed or missing or moved else 0


# WIRED AGAINST BARE

def wired_compare(args):
    corners = args.corners.split(",")
    text = read_text(args.config, "configuration")
    configs = {}
    for side, bare in (("wired", False), ("bare", True)):
        commands = {bench: edit_command(bench_command(text, args.config, bench), bare=bare) for bench in COMPARED}
        what = "without its wiring (--bare)" if bare else "with the report's wiring (no --bare)"
        configs[side] = written_config(os.path.join(args.out, f"{side}.toml"),
                                       copy_config(text, args.config, commands=commands), args.config,
                                       f"{', '.join(COMPARED)} run on the extraction {what}")
        validate(configs[side], os.path.join(args.out, f"validate_{side}.log"))

    calls = [sim(configs[side], COMPARED, corners, args, side) for side in ("wired", "bare")]
    for call in calls:
        run_call(call)
    wired_side = run_figures(os.path.join(args.out, "wired"), COMPARED, corners)
    bare_side = run_figures(os.path.join(args.out, "bare"), COMPARED, corners)
    rows, missing = compare(bare_side, wired_side)
    if not rows:
        missing = [(bench, corner, "") for bench in COMPARED for corner in corners]
    title = f"{', '.join(COMPARED)} on the wired core against the bare extraction, corners {args.corners}"
    return finish(title, calls, [shift_table(rows, "bare", "wired")], missing, args.record,
                  [f"wired: {configs['wired']}; bare: {configs['bare']}"], networks=args.networks)


# RC AGAINST C

def rc_compare(args):
    corners = args.corners.split(",")
    text = read_text(args.config, "configuration")
    command = bench_command(text, args.config, "conv")
    bare = edit_command(command, bare=True)
    c_config = written_config(os.path.join(args.out, "c.toml"), copy_config(text, args.config, commands={"conv": bare}),
                              args.config, "conv on the extraction without its wiring (--bare)")
    rc_command = edit_command(command, script="benches/wired_rc.py", bare=True, minutes_factor=args.patience)
    rc_config = written_config(os.path.join(args.out, "rc.toml"),
                               copy_config(text, args.config, parasitics="rc", patience=args.patience,
                                           commands={"conv": rc_command}), args.config,
                               f"conv on {CELL} extracted with Magic's resistance (parasitics = \"rc\"), without "
                               f"the report's wiring (wired_rc.py --bare), every time-out {args.patience} times longer")
    for name, config in (("c", c_config), ("rc", rc_config)):
        validate(config, os.path.join(args.out, f"validate_{name}.log"))
    calls = [sim(c_config, ["conv"], corners, args, "c"), sim(rc_config, ["conv"], corners, args, "rc")]
    for call in calls:
        run_call(call)
    rows, missing = compare(run_figures(os.path.join(args.out, "c"), ["conv"], corners),
                            run_figures(os.path.join(args.out, "rc"), ["conv"], corners))
    if not rows:
        missing = [("conv", corner, "") for corner in corners]
    title = f"conv on the bare extraction, capacitance only (c) against Magic's resistance (rc), corners {args.corners}"
    return finish(title, calls, [shift_table(rows, "c", "rc")], missing, args.record, networks=args.networks)


# RESISTANCE OF THE REPORT AGAINST MAGIC'S

def alike(figure, bare, magic, report):
    """(difference of the two shifts, limit, alike) for a conv figure."""
    kind = figure.split(".")[-1].split("_")[0]
    if kind not in ALIKE:
        raise RecordError(f"{figure}: no tolerance for the alike test")
    limit = ALIKE[kind] * abs(bare) if kind == "quad" else ALIKE[kind]
    difference = (report - bare) - (magic - bare)
    return difference, limit, abs(difference) <= limit


def conv_labels():
    """(name, range) of the conv figures that the rc records print."""
    return [(name, label) for name in CONV_FIGURES
            for label in (RANGES if name == "vce_max_v" else range_labels(name, 1))]


def alike_table(figures, corner, bare="conv", magic="rc", report="conv_resistance"):
    """Rows of the alike test and the keys missing from it. figures maps (side, name, range) to
    values, the sides being the bare c run, Magic's rc run and the c run with the report's
    resistance."""
    rows, missing, verdicts = [], [], []
    for name, label in conv_labels():
        values = [figures.get((side, name, label)) for side in (bare, magic, report)]
        if any(value is None for value in values):
            missing += [(f"{side}.{name}", corner, label) for side, value in zip((bare, magic, report), values)
                        if value is None]
            rows.append((name, label) + tuple(cell(value) for value in values) + ("missing",) * 5)
            continue
        difference, limit, same = alike(name, *values)
        verdicts.append(same)
        rows.append((name, label, *(cell(value) for value in values), cell(values[1] - values[0], True),
                     cell(values[2] - values[0], True), cell(difference, True, 3), cell(limit, digits=3),
                     "yes" if same else "no"))
    header = ("figure", "range", "c bare", "rc bare", "c with report R", "rc shift", "report shift",
              "difference", "limit", "alike")
    return render(header, rows), missing, verdicts


def rc_check(args):
    corners = [args.corner]
    text = read_text(args.config, "configuration")
    core_text = read_text(args.core_config, "core configuration")
    os.makedirs(args.out, exist_ok=True)

    # RC EXTRACTION AND THE REPORT'S RESISTANCE ON ITS NETS
    core_copy = written_config(os.path.join(args.out, "viedra_core_rc.toml"),
                               copy_config(core_text, args.core_config, parasitics="rc"), args.core_config,
                               "parasitics = \"rc\"")
    extraction, netlist = extract(core_copy, os.path.join(args.out, "extract"), os.path.join(args.out, "rc_net"),
                                  os.path.join(args.out, "extract.log"))
    split = wired_rc.Cell(read_text(netlist, "rc netlist")).split_nets()
    try:
        raw = json.loads(read_text(args.report, "wiring report"))
    except json.JSONDecodeError as error:
        raise RecordError(f"{args.report}: not JSON ({error})")
    ladder_nets = sorted({str(ladder.get("net", "")).lower() for ladder in raw.get("ladders", [])
                          if isinstance(ladder, dict)} & split) if isinstance(raw, dict) else []
    report_copy = write_text(os.path.join(args.out, "report_resistance.json"),
                             json.dumps(resistance_report(raw, ladder_nets, args.report), indent=1) + "\n")

    # CONFIGURATIONS
    command = bench_command(text, args.config, "conv")
    minutes = bench_entry(text, args.config, "conv")["minutes"]
    resistance_bench = {"name": "conv_resistance",
                        "command": edit_command(command, options=["--report", report_copy], bare=False),
                        "cell": CELL, "minutes": minutes}
    bare = edit_command(command, bare=True)
    c_config = written_config(os.path.join(args.out, "c.toml"),
                              copy_config(text, args.config, commands={"conv": bare}, benches=[resistance_bench]),
                              args.config,
                              f"conv on the bare extraction, and conv_resistance with the ladders of "
                              f"{', '.join(ladder_nets)} from {report_copy}, resistance alone")
    groups = {}
    for group in list(wired_rc.GROUPS) + [wired_rc.REST]:
        nets = wired_rc.group_nets(group, split)
        if nets:
            groups[group] = nets
    short_benches = [{"name": f"conv_short_{group}",
                      "command": edit_command(command, script="benches/wired_rc.py", options=["--short", group],
                                              minutes_factor=args.patience, bare=False),
                      "cell": CELL, "minutes": minutes} for group in groups]
    rc_config = written_config(os.path.join(args.out, "rc.toml"),
                               copy_config(text, args.config, parasitics="rc", patience=args.patience,
                                           commands={"conv": edit_command(command, script="benches/wired_rc.py",
                                                                          bare=True, minutes_factor=args.patience)},
                                           benches=short_benches), args.config,
                               f"conv on {CELL} extracted with Magic's resistance, bare (wired_rc.py --bare), and "
                               f"conv_short_GROUP with "
                               f"Magic's resistors of one group of nets shorted, every time-out {args.patience} "
                               "times longer")
    for name, config in (("c", c_config), ("rc", rc_config)):
        validate(config, os.path.join(args.out, f"validate_{name}.log"))

    # RUNS
    c_benches = ["conv", "conv_resistance"]
    rc_benches = ["conv"] + [bench["name"] for bench in short_benches]
    calls = [extraction, sim(c_config, c_benches, corners, args, "c"), sim(rc_config, rc_benches, corners, args, "rc")]
    for call in calls[1:]:
        run_call(call)
    c_side = run_figures(os.path.join(args.out, "c"), c_benches, corners)
    rc_side = run_figures(os.path.join(args.out, "rc"), rc_benches, corners)

    # The rc run's own conv is named rc here, beside the c runs' conv and conv_resistance
    figures = {}
    for (figure, _, label), value in c_side.items():
        bench, name = figure.split(".", 1)
        figures[(bench, name, label)] = value
    for (figure, _, label), value in rc_side.items():
        bench, name = figure.split(".", 1)
        figures[("rc" if bench == "conv" else bench, name, label)] = value
    table, missing, verdicts = alike_table(figures, args.corner)

    trace_rows = []
    for group, nets in groups.items():
        bench = f"conv_short_{group}"
        row = [group, str(len(nets))]
        for name, label in conv_labels():
            value, full = figures.get((bench, name, label)), figures.get(("rc", name, label))
            if value is None:
                missing.append((f"{bench}.{name}", args.corner, label))
            carried = full - value if value is not None and full is not None else None
            row.append(f"{cell(value, digits=5)} ({cell(carried, True, 3)})")
        trace_rows.append(row)
    trace_header = ["group", "nets"] + [f"{name} {label}" for name, label in conv_labels()]
    findings = []
    if len(verdicts) == len(conv_labels()):
        findings.append("Magic's resistance and the report's move gain, quad current and peak V_CE alike."
                        if all(verdicts) else
                        "Magic's resistance and the report's do not move gain, quad current and peak V_CE alike.")
    notes = [f"nets with Magic's resistance that the report has ladders for: {', '.join(ladder_nets)}",
             f"report copy {report_copy}"]
    notes += [f"group {group}: {', '.join(nets)}" for group, nets in groups.items()]
    notes.append("trace table: each group's figure with its resistors shorted, and in brackets the rc run's figure "
                 "less that one, the part of the rc shift that the group carries")
    title = (f"conv at {args.corner}: the report's resistance against Magic's on the nets where Magic gives "
             f"resistance, and the rc shift traced to its nets")
    return finish(title, calls, [table, render(trace_header, trace_rows)], missing, args.record, notes, findings,
                  networks=args.networks)


# WIRED CORE ON THE RC EXTRACTION

def conv_values(figures, corners, patterns, missing):
    """(corner, range, values) of conv's figures named by patterns ({} takes the range), with
    every figure not found added to missing."""
    for corner in corners:
        for label in RANGES:
            names = [pattern.format(label) for pattern in patterns]
            values = [figures.get((f"conv.{name}", corner, label)) for name in names]
            missing += [(f"conv.{name}", corner, label) for name, value in zip(names, values) if value is None]
            yield corner, label, values


def rc_wired(args):
    corners = args.corners.split(",")
    text = read_text(args.config, "configuration")
    command = edit_command(bench_command(text, args.config, "conv"), script="benches/wired_rc.py",
                           minutes_factor=args.patience, bare=False)
    config = written_config(os.path.join(args.out, "rc_wired.toml"),
                            copy_config(text, args.config, parasitics="rc", patience=args.patience,
                                        commands={"conv": command}), args.config,
                            f"conv on {CELL} extracted with Magic's resistance through benches/wired_rc.py, "
                            f"every time-out {args.patience} times longer")
    validate(config, os.path.join(args.out, "validate.log"))
    call = sim(config, ["conv"], corners, args, "rc_wired")
    run_call(call)
    figures = run_figures(os.path.join(args.out, "rc_wired"), ["conv"], corners)
    rows, missing = [], []
    for corner, label, values in conv_values(figures, corners, ("cg_{}_db", "quad_{}_ma", "vce_max_v"), missing):
        vce = values[2]
        rows.append((corner, label, *(cell(value, digits=5) for value in values),
                     "missing" if vce is None else ("met" if vce <= VCE_TARGET else "over")))
    table = render(("corner", "range", "gain (dB)", "quad current (mA)", "peak V_CE (V)", f"target {VCE_TARGET} V"),
                   rows)
    title = f"conv on the wired core extracted with Magic's resistance, corners {args.corners}"
    return finish(title, [call], [table], missing, args.record, [f"configuration {config}"],
                  networks=args.networks)


# MIDDLE NODE IMPEDANCE

def read_columns(path):
    """Columns of an ngspice wrdata file with its header of vector names."""
    lines = [line.split() for line in read_text(path, "wrdata file").splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def least_real(frequency, real):
    """(least real part, its frequency). A tie goes to the lower frequency."""
    if not frequency or len(frequency) != len(real):
        raise RecordError("no impedance to search")
    index = min(range(len(real)), key=lambda k: (real[k], frequency[k]))
    return real[index], frequency[index]


def value_at(frequency, values, target):
    """Linear interpolation inside the sweep."""
    for k in range(len(frequency) - 1):
        if frequency[k] <= target <= frequency[k + 1]:
            share = (target - frequency[k]) / (frequency[k + 1] - frequency[k])
            return values[k] + share * (values[k + 1] - values[k])
    raise RecordError(f"{target:g} Hz lies outside the sweep")


def zmid_figures(folder, mode, label, low=1e9, high=300e9):
    columns = read_columns(os.path.join(folder, f"zmid_{mode}_{label}.txt"))
    for name in ("frequency", "z_re", "z_im"):
        if name not in columns:
            raise RecordError(f"{folder}: zmid_{mode}_{label}.txt has no {name}")
    frequency = columns["frequency"]
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise RecordError(f"{folder}: the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz")
    least, where = least_real(frequency, columns["z_re"])
    spots = [(value_at(frequency, columns["z_re"], spot), value_at(frequency, columns["z_im"], spot))
             for spot in ZMID_SPOTS]
    return least, where, spots


def unit_junctions(report, net):
    """Node of each unit on a middle node's ladder in the wired netlist, where the CE collector's
    branch meets the CB emitter's. Fails unless typical and high-end via resistance give the
    same node names, since one deck copy serves every corner."""
    ladders = [ladder for ladder in report["ladders"] if ladder["net"].lower() == net]
    if len(ladders) != 1:
        raise RecordError(f"{len(ladders)} ladders of {net} in the wiring report, one expected")
    ladder = wired.merged(wired.resistive(ladders[0]))
    parent = {segment["to"]: segment["from"] for segment in ladder["segments"]}

    def chain(node):
        nodes = [node]
        while node != "root":
            node = parent[node]
            nodes.append(node)
        return nodes

    ce = {tap["key"][1]: tap["node"] for tap in ladder["taps"] if tap["key"][0] == "ce" and tap["terminal"] == 0}
    cb = {tap["key"][1]: tap["node"] for tap in ladder["taps"] if tap["key"][0] == "cb" and tap["terminal"] == 2}
    if not ce or set(ce) != set(cb):
        raise RecordError(f"ladder of {net}: CE collectors in columns {sorted(ce)}, CB emitters in {sorted(cb)}")
    meets = []
    for column in sorted(ce):
        above = chain(ce[column])
        meets.append(next(node for node in chain(cb[column]) if node in above))

    names = []
    for level in ("typ", "high"):
        alias = {"root": ladder["net"]}
        for segment in wired.in_order(ladder["segments"]):
            empty = not segment[f"r_{level}_ohm"] and not segment["l_ph"]
            alias[segment["to"]] = alias[segment["from"]] if empty else f"{ladder['net']}_w_{segment['to']}"
        names.append([alias[node] for node in meets])
    if names[0] != names[1]:
        raise RecordError(f"ladder of {net}: the units' nodes differ between typical and high-end via resistance")
    return names[0]


ZMID_SOURCES = {"p": "imid_p 0 xdut.xcore.xquad_midp dc 0 ac 0.5",
                "n": "imid_n 0 xdut.xcore.xquad_midn dc 0 ac {0.5*sign_n}"}


def units_deck(text, source, nodes):
    """benches/zmid.sp with each middle node's drive spread over its units' nodes in equal parts,
    and each node's voltage read as the mean over them."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith(("*", ".")):
        raise RecordError(f"{source}: no title line")
    out = [lines[0], f"* Written by {GENERATOR} from {source}: the drive and the voltage of each middle node "
                     "spread over its units"]
    seen = {"p": 0, "n": 0}
    for line in lines[1:]:
        half = next((half for half, source_line in ZMID_SOURCES.items() if line.strip() == source_line), None)
        if half is not None:
            seen[half] += 1
            share = "0.5" if half == "p" else "0.5*sign_n"
            out += [f"imid_{half}{k} 0 xdut.xcore.{node} dc 0 ac {{{share}/{len(nodes[half])}}}"
                    for k, node in enumerate(nodes[half])]
            continue
        for half in ("p", "n"):
            mean = " + ".join(f"v(xdut.xcore.{node})" for node in nodes[half])
            line = line.replace(f"v(xdut.xcore.xquad_mid{half})", f"({mean}) / {len(nodes[half])}")
        out.append(line)
    if seen != {"p": 1, "n": 1}:
        raise RecordError(f"{source}: the middle node drives are not {ZMID_SOURCES['p']!r} and {ZMID_SOURCES['n']!r}")
    return "\n".join(out) + "\n"


def zmid(args):
    corners = args.corners.split(",")
    text = read_text(args.config, "configuration")
    deck = "benches/zmid.sp"
    report = wired.load_report(args.report)
    nodes = {half: unit_junctions(report, f"xquad_mid{half}") for half in ("p", "n")}
    units = write_text(os.path.join(args.out, "zmid_units.sp"), units_deck(read_text(deck, "deck"), deck, nodes))
    benches = [{"name": "zmid", "command": f"python3 benches/wired.py {deck} --minutes 14", "cell": CELL,
                "minutes": 15},
               {"name": "zmid_units", "command": f"python3 benches/wired.py {units} --minutes 14", "cell": CELL,
                "minutes": 15}]
    config = written_config(os.path.join(args.out, "zmid.toml"), copy_config(text, args.config, benches=benches),
                            args.config, f"the benches zmid ({deck}) and zmid_units ({units}) added")
    validate(config, os.path.join(args.out, "validate.log"))
    names = [bench["name"] for bench in benches]
    call = sim(config, names, corners, args, "zmid")
    run_call(call)
    rows, missing = [], []
    for corner in corners:
        for label in RANGES:
            for name, drive in zip(names, ("root", "units")):
                folder = os.path.join(args.out, "zmid", "spec", name, corner)
                for mode in ("dm", "cm"):
                    try:
                        least, where, spots = zmid_figures(folder, mode, label)
                    except RecordError as error:
                        print(f"wiring_runs: {error}", file=sys.stderr)
                        missing.append((f"{name}.{mode}", corner, label))
                        rows.append((corner, label, drive, mode) + ("missing",) * (2 + len(ZMID_SPOTS)))
                        continue
                    rows.append((corner, label, drive, mode, cell(least, digits=4), cell(where / 1e9, digits=4),
                                 *(f"{cell(real, digits=4)} {cell(imaginary, True, 4)}j" for real, imaginary in spots)))
    table = render(("corner", "range", "drive", "mode", "least Re (ohm)", "at (GHz)",
                    *(f"Z at {spot / 1e9:g} GHz (ohm)" for spot in ZMID_SPOTS)), rows)
    notes = [f"configuration {config}",
             "dm is (v(midp) - v(midn)) / 0.5 A under +-0.5 A, cm is the mean of the two nodes under 0.5 A into each, "
             "1 to 300 GHz in 0.25 GHz steps, LO and IF off",
             "root drives xquad_midp and xquad_midn, the roots of their ladders; units drives the node of each unit "
             "where the CE collector meets the CB emitter, 1/8 of the current each, and reads the mean of them: "
             + ", ".join(nodes["p"] + nodes["n"])]
    title = f"Middle node impedance of the wired core, corners {args.corners}"
    return finish(title, [call], [table], missing, args.record, notes, networks=args.networks)


# LO DRIVE 3 DB UP

def lo_up(args):
    corners = args.corners.split(",")
    text = read_text(args.config, "configuration")
    deck = "benches/conv.sp"
    deck_copy = write_text(os.path.join(args.out, "conv_lo_up.sp"),
                           deck_with_parameter(read_text(deck, "deck"), deck, "lo_open", LO_OPEN_UP))
    command = edit_command(bench_command(text, args.config, "conv"), deck=deck_copy, bare=False,
                           minutes_factor=args.patience)
    if shlex.split(bench_command(text, args.config, "conv"))[2] != deck:
        raise RecordError(f"{args.config}: conv does not run {deck}")
    config = written_config(os.path.join(args.out, "lo_up.toml"),
                            copy_config(text, args.config, patience=args.patience, commands={"conv": command}),
                            args.config, f"conv runs {deck_copy}, the LO {LO_OPEN_UP:g} V open circuit, every "
                            f"time-out {args.patience} times longer, since the wired core outlasts conv's own")
    validate(config, os.path.join(args.out, "validate.log"))
    call = sim(config, ["conv"], corners, args, "lo_up")
    run_call(call)
    figures = run_figures(os.path.join(args.out, "lo_up"), ["conv"], corners)
    rows, missing = [], []
    for corner, label, values in conv_values(figures, corners, ("cg_{}_db", "vce_max_v", "half_lo_cm_mv"), missing):
        rows.append((corner, label, *(cell(value, digits=5) for value in values)))
    table = render(("corner", "range", "gain (dB)", "peak V_CE (V)", "69 GHz common mode (mV)"), rows)
    title = f"conv on the wired core with the LO 3 dB up, corners {args.corners}"
    return finish(title, [call], [table], missing, args.record, [f"configuration {config}"],
                  networks=args.networks)


# STEP COST

STEP = {"time": re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$", re.MULTILINE),
        "points": re.compile(r"^\s*Transient timepoints\s*=\s*(\S+)\s*$", re.MULTILINE)}


def step_cost(log):
    """(CPU seconds, timepoints, ms a timepoint) from ngspice's rusage lines."""
    text = read_text(log, "ngspice log")
    values = {}
    for name, pattern in STEP.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise RecordError(f"{log}: {len(found)} lines of transient {name}, one expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise RecordError(f"{log}: transient {name} {found[0]!r}")
    if values["points"] <= 0 or values["time"] <= 0:
        raise RecordError(f"{log}: no transient ran")
    return values["time"], int(values["points"]), 1000 * values["time"] / values["points"]


def step(args):
    corners = [args.corner]
    text = read_text(args.config, "configuration")
    wired_command = "python3 benches/wired.py benches/step_probe.sp --minutes 14"
    benches = [{"name": "step_probe", "command": wired_command, "cell": CELL, "minutes": 15},
               {"name": "step_probe_bare", "command": edit_command(wired_command, bare=True), "cell": CELL,
                "minutes": 15}]
    config = written_config(os.path.join(args.out, "step_cost.toml"), copy_config(text, args.config, benches=benches),
                            args.config, "the benches step_probe (wired) and step_probe_bare added")
    validate(config, os.path.join(args.out, "validate.log"))
    names = [bench["name"] for bench in benches]
    call = sim(config, names, corners, args, "step")
    run_call(call)
    costs, missing, rows = {}, [], []
    for name in names:
        log = os.path.join(args.out, "step", "spec", name, args.corner, "run.log")
        try:
            costs[name] = step_cost(log)
            rows.append((name, *(cell(value, digits=5) for value in costs[name])))
        except RecordError as error:
            print(f"wiring_runs: {error}", file=sys.stderr)
            missing.append((name, args.corner, ""))
            rows.append((name, "missing", "missing", "missing"))
    table = render(("netlist", "transient CPU (s)", "timepoints", "ms a timepoint"), rows)
    findings = []
    if len(costs) == 2:
        findings.append(f"Wired over bare, a timepoint: {costs['step_probe'][2] / costs['step_probe_bare'][2]:.3f}.")
    title = f"Step cost of the whole IP with the LO on, benches/step_probe.sp at {args.corner}, wired against bare"
    return finish(title, [call], [table], missing, args.record, [f"configuration {config}"], findings,
                  networks=args.networks)


# COMMAND LINE

RECORDS = {
    "wired-compare": (wired_compare, "runs/wired_compare.txt", {"corners": "tt,slow_hot"}),
    "rc-compare": (rc_compare, "runs/rc_compare.txt", {"corners": "tt,slow_hot"}),
    "rc-check": (rc_check, "runs/rc_check.txt", {"corner": "tt"}),
    "rc-wired": (rc_wired, "runs/rc_wired.txt", {"corners": "tt,fast_cold,fast_hot"}),
    "zmid": (zmid, "runs/zmid.txt", {"corners": "fast_cold,slow_hot"}),
    "lo-up": (lo_up, "runs/lo_up.txt", {"corners": "fast_cold"}),
    "step-cost": (step, "runs/step_cost.txt", {"corner": "tt"}),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of the drawn core's wiring, outside CI")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, record, defaults) in RECORDS.items():
        command = commands.add_parser(name)
        command.add_argument("--config", default=CONFIG)
        for key, value in defaults.items():
            command.add_argument(f"--{key}", default=value)
        command.add_argument("-j", "--jobs", type=int, default=2)
        command.add_argument("--out", default=os.path.join("build", "records", name))
        command.add_argument("--record", default=record)
        if name in ("rc-compare", "rc-check", "rc-wired", "lo-up"):
            command.add_argument("--patience", type=int, default=3,
                                 help="time-out multiplier of the copied configurations")
        if name == "rc-check":
            command.add_argument("--core-config", default=CORE_CONFIG)
        if name in ("rc-check", "zmid"):
            command.add_argument("--report", default=REPORT)
    args = parser.parse_args(argv)
    try:
        args.networks = network_values()
        return RECORDS[args.command][0](args)
    except (RecordError, wired.WiredError) as error:
        print(f"wiring_runs: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
