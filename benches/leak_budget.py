import argparse
import concurrent.futures
import hashlib
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_waveform, column, resample  # noqa: E402
import wired  # noqa: E402

F_LO = 138e9
F_RF = 140e9
PERIOD = 0.5e-9
LO_DBM = 4.0
LOAD_OHM = 50.0
STOP = 14e-9
WINDOW = (12e-9, 14e-9)
IF_DBM = -30.0
IF_OHM = 100.0  # differential IF source
WANTED_STOP = 38e-9
WANTED_WINDOW = (36e-9, 38e-9)  # settled, as conv reads it
SET_SIZE = 16
QUANTILE = 0.135  # percent, the one-sided tail beyond 3 sigma
RANGES = {"high": 1, "low": 0}
NETLISTS = ("schematic", "wired")
MODELS = "libs.tech/ngspice/models"
RUN_MINUTES = 30
WANTED_MINUTES = 90
CORNER = "tt"


class LeakError(Exception):
    pass


class Kind:
    """One kind of device: the instance that is perturbed and the pattern of every device of its kind.

    extracted names the same device in the extraction: a quad unit kind of benches/wired.py, taken
    in one column, or a model with the node orders that it may carry there.
    """

    def __init__(self, name, path, instance, device, members, about, extracted):
        self.name = name
        self.path = path
        self.instance = instance
        self.device = device
        self.members = members
        self.about = about
        self.extracted = extracted


KINDS = [
    Kind("t1", "cir/mixer_quad.spice", "xt1_0", "npn13G2", r"xt[12]_\d+", "T1/T2 unit", "ce"),
    Kind("t3", "cir/mixer_quad.spice", "xt3_0", "npn13G2", r"xt[34]_\d+", "T3/T4 unit", "cb"),
    Kind("rb", "cir/mixer_quad.spice", "xrbp", "rppd", r"xrb[pn]", "R_B",
         ("rppd", [["vbias", "bp", "vss"], ["bp", "vbias", "vss"]])),
    Kind("lo_mim", "cir/mixer_quad.spice", "xcep_0", "cap_cmim", r"xce[pn]_\d+", "LO coupling MIM half", "lo_mim"),
    Kind("if_mim", "cir/if_buffer.spice", "xccp", "cap_cmim", r"xcc[pn]", "IF coupling MIM",
         ("cap_cmim", [["bp", "xbuffer_emitp"]])),
    Kind("term", "cir/if_buffer.spice", "xrtp", "rppd", r"xrt[pn]", "IF termination",
         ("rppd", [["ifp", "vifcm", "vss"], ["vifcm", "ifp", "vss"]])),
    Kind("follower", "cir/if_buffer.spice", "xqfp", "npn13G2v", r"xqf[pn]", "IF follower",
         ("npn13g2v", [["vcc", "ifp", "xbuffer_emitp", "vss"]])),
    # Drain and source of a MOS device may come out of the extraction either way round
    Kind("tail", "cir/if_buffer.spice", "xntp", "sg13_hv_nmos", r"xnt[pn]", "follower tail",
         ("sg13_hv_nmos", [["xbuffer_emitp", "vtail", "vss", "vss"], ["vss", "vtail", "xbuffer_emitp", "vss"]])),
]

# Kit library that holds each device's mismatch form, and the draw that is perturbed
KIT_DEVICES = {
    "npn13G2": ("sg13g2_hbt_mod_mismatch.lib", ["qarea"]),
    "npn13G2v": ("sg13g2_hbt_mod_mismatch.lib", ["qarea"]),
    "cap_cmim": ("capacitors_mod_mismatch.lib", ["cap_carea_mm"]),
    "rppd": ("resistors_mod_mismatch.lib", ["nsmm_rsh", "nsmm_w", "nsmm_l"]),
    "sg13_hv_nmos": ("sg13g2_moshv_mod_mismatch.lib", ["delvto"]),
}


# PHASORS AND STATISTICS

def tone_phasor(time, value, frequency=F_LO, start=WINDOW[0], stop=WINDOW[1]):
    """Complex peak phasor of one tone over whole 0.5 ns periods, phase against sin at time zero."""
    periods = (stop - start) / PERIOD
    if periods < 0.999 or abs(periods - round(periods)) > 1e-3:
        raise LeakError(f"window {start:.4g} to {stop:.4g} s is not a whole number of periods")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise LeakError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    count = int(round(periods)) * 2000
    grid = start + (stop - start) * np.arange(count) / count
    samples = resample(time, value, grid)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def power_dbm(amplitude):
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0):
        raise LeakError("zero tone amplitude")
    return 10.0 * np.log10(amplitude ** 2 / (2.0 * LOAD_OHM) / 1e-3)


def isolation_db(amplitude):
    return LO_DBM - power_dbm(amplitude)


def dbc(leak, wanted):
    """Leak power at 138 GHz against the wanted tone at 140 GHz, both peak amplitudes at the RF port."""
    return float(power_dbm(abs(leak)) - power_dbm(abs(wanted)))


def if_open_volts(dbm=IF_DBM, ohm=IF_OHM):
    """Open-circuit peak voltage of a source that makes dbm available into ohm."""
    return math.sqrt(8.0 * ohm * 1e-3 * 10 ** (dbm / 10))


def contribution(perturbed, nominal, sigmas):
    """Phasor change per kit sigma of one device."""
    if sigmas == 0:
        raise LeakError("perturbation of zero sigma")
    return (perturbed - nominal) / sigmas


def random_rms(terms):
    """terms: (contribution per sigma, device count). Each device draws its own sigma."""
    if not terms:
        raise LeakError("no terms")
    return math.sqrt(sum(count * abs(c) ** 2 for c, count in terms))


def draw(fixed, terms, count, rng):
    """Leak phasors of count mismatch samples from the linear model."""
    phasor = np.full(count, complex(fixed))
    for c, devices in terms:
        phasor = phasor + c * math.sqrt(devices) * rng.standard_normal(count)
    return phasor


def three_sigma(values):
    values = np.asarray(values, dtype=float)
    return np.mean(values, axis=-1) - 3.0 * np.std(values, axis=-1, ddof=1)


def predict(fixed, terms, seed=7, population=200000, sets=20000):
    """Mean minus 3 sigma and the 0.135% quantile of the population, and the median and 5th
    percentile of mean minus 3 sigma over sets of 16."""
    rng = np.random.default_rng(seed)
    whole = isolation_db(np.abs(draw(fixed, terms, population, rng)))
    grouped = isolation_db(np.abs(draw(fixed, terms, sets * SET_SIZE, rng))).reshape(sets, SET_SIZE)
    figures = three_sigma(grouped)
    return {
        "population_db": float(np.mean(whole) - 3.0 * np.std(whole)),
        "quantile_db": float(np.percentile(whole, QUANTILE)),
        "median_db": float(np.median(whole)),
        "set_median_db": float(np.median(figures)),
        "set_p5_db": float(np.percentile(figures, 5)),
    }


def largest(table):
    """Name of the kind with the largest rms term."""
    if not table:
        raise LeakError("empty table")
    return max(table, key=lambda name: table[name])


# KIT DEVICES WITH A SET DRAW

def split_arguments(text, start):
    """Arguments of the call whose opening parenthesis is at start, and the index after its close."""
    depth = 0
    parts = []
    begin = start + 1
    for index in range(start, len(text)):
        char = text[index]
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
            if depth == 0:
                parts.append(text[begin:index].strip())
                return parts, index + 1
        elif char == "," and depth == 1:
            parts.append(text[begin:index].strip())
            begin = index + 1
    raise LeakError("unbalanced call in the kit library")


def fixed_draws(body):
    """Replace each agauss or gauss draw by its nominal plus pert_NAME standard deviations.

    NAME is the parameter that the draw sets. The kit's rppd draws gauss(1, 1) standard deviations, so
    its nominal is taken as zero, the resistor without mismatch.
    """
    names = []
    out = []
    position = 0
    pattern = re.compile(r"(\w+)\s*=\s*'?\s*(a?gauss)\(")
    while True:
        match = pattern.search(body, position)
        if not match:
            out.append(body[position:])
            break
        name, function = match.group(1), match.group(2)
        arguments, end = split_arguments(body, match.end() - 1)
        if len(arguments) != 3 or "mm_ok" not in arguments[2]:
            raise LeakError(f"unexpected draw {function}({', '.join(arguments)})")
        if function == "agauss":
            value = f"({arguments[0]})+({arguments[1]})*pert_{name}"
        else:
            value = f"pert_{name}"
        out.append(body[position:match.start(2)] + value)
        position = end
        if name not in names:
            names.append(name)
    return "".join(out), names


def kit_subckt(text, device):
    match = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise LeakError(f"no subcircuit {device} in the kit library")
    return match.group(0)


def pert_library(models):
    """Each kit device used by a kind, renamed DEVICE_pert, with its draws held at set values."""
    blocks = [f".include {os.path.join(models, 'sg13g2_moshv_mismatch.lib')}"]
    for device, (library, wanted) in KIT_DEVICES.items():
        with open(os.path.join(models, library), encoding="latin-1") as handle:
            body = kit_subckt(handle.read(), device)
        body, names = fixed_draws(body)
        missing = [name for name in wanted if name not in names]
        if missing:
            raise LeakError(f"{device}: the kit draws no {', '.join(missing)}")
        body = re.sub(r"^(\.include\s+)(\S+)", lambda m: m.group(1) + os.path.join(models, m.group(2)),
                      body, flags=re.M | re.I)
        lines = body.split("\n")
        header = lines[0].split()
        if header[1].lower() != device.lower():
            raise LeakError(f"{device}: unexpected subcircuit line")
        header[1] = f"{device}_pert"
        defaults = " ".join(f"pert_{name}=0" for name in names)
        lines[0] = " ".join(header)
        after = 1
        while lines[after].lstrip().startswith("+"):
            after += 1
        lines.insert(after, f".param {defaults}")
        end = lines[-1].split()
        lines[-1] = f".ends {device}_pert" if len(end) > 1 else lines[-1]
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks) + "\n"


# NETLIST EDITS

def members(text, kind):
    pattern = re.compile(rf"^({kind.members})\s", re.M | re.I)
    return pattern.findall(text)


def perturb_instance(text, instance, device, values):
    """The netlist text with instance moved to the set-draw form of device."""
    lines = text.split("\n")
    hits = [k for k, line in enumerate(lines) if [token.lower() for token in line.split()[:1]] == [instance.lower()]]
    if len(hits) != 1:
        raise LeakError(f"{instance}: found {len(hits)} times")
    line = lines[hits[0]]
    body, _, comment = line.partition(";")
    tokens = body.split()
    devices = [k for k, token in enumerate(tokens) if token.lower() == device.lower()]
    if len(devices) != 1:
        raise LeakError(f"{instance} is no {device}")
    tokens[devices[0]] = f"{device}_pert"
    tokens += [f"pert_{name}={value:.9g}" for name, value in values.items()]
    lines[hits[0]] = " ".join(tokens)
    return "\n".join(lines)


# EXTRACTED CORE

def extracted_devices(text):
    """The devices (X lines) of the extracted cell."""
    try:
        lines = wired.logical_lines(text)
        start, end = wired.subckt_span(lines, wired.CELL)
        found = []
        for number, line in lines[start + 1:end]:
            stripped = line.strip()
            if stripped[:1] in ("x", "X"):
                found.append(wired.parse_element(number, stripped))
    except wired.WiredError as error:
        raise LeakError(f"extraction: {error}")
    if not found:
        raise LeakError(f"extraction: no devices in {wired.CELL}")
    return found


def on_signature(devices, model, orders):
    orders = [[node.lower() for node in order] for order in orders]
    return [device for device in devices if device.model.lower() == model.lower()
            and [node.lower() for node in device.original] in orders]


def extracted_device(devices, columns, kind, column):
    """The one extracted device that stands for the kind's perturbed instance: its quad unit in
    column, which must lie on the P half, or else the single device on the kind's signature."""
    if isinstance(kind.extracted, str):
        if not 0 <= column < len(columns):
            raise LeakError(f"{kind.name}: no column {column} of {len(columns)}")
        if columns[column] != "p":
            raise LeakError(f"{kind.name}: column {column} lies on the {columns[column]} half, not p")
        try:
            units = wired.assign_units(devices, columns)
        except wired.WiredError as error:
            raise LeakError(f"{kind.name}: {error}")
        return units[(kind.extracted, column)]
    model, orders = kind.extracted
    found = on_signature(devices, model, orders)
    if len(found) != 1:
        raise LeakError(f"{kind.name}: {len(found)} extracted devices {model} on {' '.join(orders[0])}, one expected")
    return found[0]


def unit_count(devices, columns, kind):
    """Devices of a quad unit kind in the extraction, both halves."""
    try:
        units = wired.assign_units(devices, columns)
    except wired.WiredError as error:
        raise LeakError(f"{kind.name}: {error}")
    return sum(1 for unit, _ in units if unit == kind.extracted)


def network_values(circuits):
    """Sizes of the LO match and the balun that a run used, for its record."""
    wanted = [("cir/lo_match.spice", "xcsh", None), ("cir/lo_match.spice", "xle", None),
              ("cir/lo_match.spice", "xlb", None), ("cir/rf_balun.spice", "xtr", ("lp", "ls")),
              ("cir/rf_balun.spice", "xcp", None), ("cir/rf_balun.spice", "xct", None)]
    parts = []
    for path, instance, keys in wanted:
        joined = []
        for line in circuits.get(path, "").split("\n"):
            body = line.partition(";")[0].strip()
            if body.startswith("+") and joined:
                joined[-1] += " " + body[1:]
            elif body and not body.startswith("*"):
                joined.append(body)
        lines = [line for line in joined if line.split()[0].lower() == instance]
        if len(lines) != 1:
            parts.append(f"{instance} not found in {path}")
            continue
        sizes = [token for token in lines[0].split() if "=" in token
                 and (keys is None or token.split("=")[0].lower() in keys)]
        parts.append(f"{instance} {' '.join(sizes)}")
    return ", ".join(parts)


# RUNS

def run_deck(folder, deck_text, minutes=RUN_MINUTES):
    """Run one ngspice deck in folder unless the same deck already finished there."""
    os.makedirs(folder, exist_ok=True)
    digest = hashlib.sha256(deck_text.encode()).hexdigest()
    done = os.path.join(folder, "done")
    if os.path.isfile(done) and open(done).read().strip() == digest:
        return folder
    if os.path.exists(done):
        os.remove(done)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck_text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise LeakError(f"{folder}: ngspice took over {minutes} minutes")
    if result.returncode != 0:
        raise LeakError(f"{folder}: ngspice exited with {result.returncode}")
    with open(done, "w") as handle:
        handle.write(digest + "\n")
    return folder


class Setup:
    def __init__(self, root, out):
        self.root = root
        self.out = out
        self.header = None
        self.init = None
        self.models = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", MODELS)
        self.circuits = {}
        for name in sorted(os.listdir(os.path.join(root, "cir"))):
            with open(os.path.join(root, "cir", name)) as handle:
                self.circuits[f"cir/{name}"] = handle.read()
        with open(os.path.join(root, "benches", "ports.inc")) as handle:
            self.sources = handle.read()

    def signoff_header(self):
        """The tt header that signoff writes, taken from a short loop run."""
        folder = os.path.join(self.out, "signoff")
        command = ["signoff", "sim", "signoff/viedra.toml", "loop", "--corner", "tt", "--out", folder]
        result = subprocess.run(command, cwd=self.root, capture_output=True, text=True)
        if result.returncode != 0:
            raise LeakError("signoff sim loop failed:\n" + result.stdout + result.stderr)
        deck = os.path.join(folder, "spec", "loop", "tt", "run.sp")
        init = os.path.join(folder, "spice", ".spiceinit")
        if not (os.path.isfile(deck) and os.path.isfile(init)):
            raise LeakError(f"signoff left no deck or .spiceinit under {folder}")
        lines = open(deck).read().split("\n")
        if ".include cells.spice" not in lines:
            raise LeakError(f"{deck}: no cells line")
        self.header = "\n".join(lines[1:lines.index(".include cells.spice")])
        if "tt" not in lines[0] or ".lib" not in self.header:
            raise LeakError(f"{deck}: unexpected header")
        self.init = open(init).read()

    def deck(self, folder, range_value, netlist, wanted=False):
        """Copy the circuits into folder, with edits, and return the deck: LO only, or LO and IF
        for the wanted tone."""
        circuits = dict(self.circuits, **netlist)
        os.makedirs(os.path.join(folder, "cir"), exist_ok=True)
        for path, text in circuits.items():
            with open(os.path.join(folder, path), "w") as handle:
                handle.write(text)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(self.init)
        with open(os.path.join(folder, "pert.lib"), "w") as handle:
            handle.write(pert_library(self.models))
        if wanted:
            title, if_open, stop, start, name = ("Viedra wanted tone at 140 GHz", if_open_volts(), WANTED_STOP,
                                                 WANTED_WINDOW[0], "wanted.txt")
        else:
            title, if_open, stop, start, name = ("Viedra LO leak with one device perturbed", 0.0, STOP,
                                                 WINDOW[0], "leak.txt")
        return "\n".join([
            title,
            self.header,
            ".include pert.lib",
            ".include cir/viedra.spice",
            f".param range_start={range_value}",
            f".param lo_open=1.002 if_open={if_open:.6g}",
            self.sources,
            "vrange range_open 0 {range_start*vlogic}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            "save v(rf)",
            f"tran 1p {stop * 1e9:g}n {start * 1e9 - 0.5:g}n 0.3p",
            f"wrdata {name} v(rf)",
            "quit",
            ".endc",
            ".end",
            "",
        ]) + "\n* " + hashlib.sha256("".join(circuits[path] for path in sorted(circuits)).encode()).hexdigest() + "\n"

    def extract(self):
        """The core extracted by signoff, capacitance only, from the GDS that its configuration names."""
        folder = os.path.join(self.out, "extract")
        command = ["signoff", "extract", "signoff/viedra_core.toml", wired.CELL, "--out", folder,
                   "--to", os.path.join(folder, "net")]
        result = subprocess.run(command, cwd=self.root, capture_output=True, text=True)
        if result.returncode != 0:
            raise LeakError("signoff extract failed:\n" + result.stdout + result.stderr)
        return os.path.join(folder, "net", f"{wired.CELL}.spice")

    def resistor_direction(self, kind):
        """Draws of an rppd, in its own standard deviations, that move its resistance by one sigma.

        Resistance is linear in each draw near nominal, so the one-sigma step of R lies along the
        gradient, whose length is the kit's sigma of R.
        """
        text = self.circuits[kind.path]
        line = next(l for l in text.split("\n") if l.split()[:1] == [kind.instance])
        size = " ".join(t for t in line.partition(";")[0].split() if t.startswith(("w=", "l=")))
        folder = os.path.join(self.out, f"rppd_{kind.name}")
        names = KIT_DEVICES["rppd"][1]
        rows = [f"v0 n0 0 1\nx0 n0 0 0 rppd_pert {size}"]
        for k, name in enumerate(names, start=1):
            rows.append(f"v{k} n{k} 0 1\nx{k} n{k} 0 0 rppd_pert {size} pert_{name}=1")
        deck = "\n".join([f"Resistance steps of {kind.instance}", self.header, ".include pert.lib",
                          *rows, ".control", "op",
                          *[f"print -1/i(v{k})" for k in range(len(names) + 1)],
                          "quit", ".endc", ".end", ""])
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(self.init)
        with open(os.path.join(folder, "pert.lib"), "w") as handle:
            handle.write(pert_library(self.models))
        run_deck(folder, deck, minutes=2)
        values = re.findall(r"^-1/i\(v\d+\)\s*=\s*(\S+)", open(os.path.join(folder, "run.log")).read(), re.M)
        if len(values) != len(names) + 1:
            raise LeakError(f"{folder}: expected {len(names) + 1} resistances")
        nominal, *steps = (float(v) for v in values)
        gradient = np.array(steps) - nominal
        sigma = float(np.linalg.norm(gradient))
        if sigma <= 0:
            raise LeakError(f"{kind.instance}: the draws do not move the resistance")
        return dict(zip(names, gradient / sigma)), sigma / nominal


def kind_values(setup, kind):
    if kind.device == "rppd":
        direction, relative = setup.resistor_direction(kind)
        return direction, f"{100 * relative:.3g}% of R"
    device_sigma = {"npn13G2": "10% of area", "npn13G2v": "10% of area",
                    "cap_cmim": "1%/sqrt(A um2) of C", "sg13_hv_nmos": "delvto"}
    return {KIT_DEVICES[kind.device][1][0]: 1.0}, device_sigma[kind.device]


def waveform_phasor(folder, name="leak.txt", frequency=F_LO, window=WINDOW):
    path = os.path.join(folder, name)
    try:
        time, waves = read_waveform(path)
        return tone_phasor(time, column(waves, "v(rf)"), frequency, *window)
    except MeasureError as error:
        raise LeakError(str(error))


def wanted_phasor(folder):
    return waveform_phasor(folder, "wanted.txt", F_RF, WANTED_WINDOW)


# REPORT

def budget_table(nominal, results, counts):
    """results: {kind: {sigmas: phasor}}. Returns rows and the terms of the linear model."""
    rows = []
    terms = []
    for name, runs in results.items():
        if 1 not in runs:
            raise LeakError(f"{name}: no one-sigma run")
        c = contribution(runs[1], nominal, 1)
        check = contribution(runs[2], nominal, 2) if 2 in runs else None
        terms.append((c, counts[name]))
        rows.append((name, counts[name], c, check))
    return rows, terms


def kind_alone(c, count):
    """The rows' figures if this kind were the only leak."""
    return predict(0.0, [(c, count)])


def format_report(title, nominal, wanted, rows, terms, sigmas, abouts, places):
    """One range of one netlist: every kind in rms and dBc, alone on the rows' statistic, and the
    prediction of the whole linear model."""
    lines = [title,
             f"wanted tone at 140 GHz: {float(power_dbm(abs(wanted))):.2f} dBm over "
             f"{WANTED_WINDOW[0] * 1e9:g} to {WANTED_WINDOW[1] * 1e9:g} ns, conversion gain "
             f"{float(power_dbm(abs(wanted))) - IF_DBM:.2f} dB",
             f"fixed leak: {float(isolation_db(abs(nominal))):.1f} dB, {dbc(nominal, wanted):.1f} dBc, "
             f"phase {math.degrees(np.angle(nominal)):.0f} deg"]
    alone = "kind alone, no fixed leak (dB)"
    lines.append(f"{'':<109}{alone}")
    lines.append(f"{'kind':<9} {'device':<21} {'perturbed':<14} {'sigma':<19} {'count':>5} {'one (dB)':>8} "
                 f"{'phase':>6} {'all (dB)':>8} {'all (dBc)':>9}  {'16: median':>10} {'16: 5%':>7} "
                 f"{'m - 3s':>7} {'0.135%':>7} {'2 sigma / 1 sigma':>18}")
    table = {}
    for name, count, c, check in rows:
        amplitude = abs(c) * math.sqrt(count)
        table[name] = amplitude
        figures = kind_alone(c, count)
        ratio = "" if check is None else (
            f"{abs(check) / abs(c):.2f}, {math.degrees(np.angle(check / c)):+.0f} deg")
        lines.append(f"{name:<9} {abouts[name]:<21} {places[name]:<14} {sigmas[name]:<19} {count:>5} "
                     f"{float(isolation_db(abs(c))):>8.1f} {math.degrees(np.angle(c)):>6.0f} "
                     f"{float(isolation_db(amplitude)):>8.1f} {dbc(amplitude, wanted):>9.1f}  "
                     f"{figures['set_median_db']:>10.1f} {figures['set_p5_db']:>7.1f} "
                     f"{figures['population_db']:>7.1f} {figures['quantile_db']:>7.1f} {ratio:>18}")
    total = random_rms(terms)
    lines.append(f"random leak, root sum of squares: {float(isolation_db(total)):.1f} dB rms, "
                 f"{dbc(total, wanted):.1f} dBc (largest term {largest(table)})")
    figures = predict(nominal, terms)
    lines.append(f"prediction with the fixed leak: over sets of {SET_SIZE} median {figures['set_median_db']:.1f} dB, "
                 f"5th percentile {figures['set_p5_db']:.1f} dB; population mean - 3 sigma "
                 f"{figures['population_db']:.1f} dB, {QUANTILE:g}% quantile {figures['quantile_db']:.1f} dB, "
                 f"median {figures['median_db']:.1f} dB")
    return "\n".join(lines), total, figures


def summary_figures(nominal, wanted, results, counts, common, abouts):
    """Gain, fixed leak, the common kinds and their prediction, for the side-by-side summary."""
    rows, terms = budget_table(nominal, {name: results[name] for name in common}, counts)
    total = random_rms(terms)
    figures = predict(nominal, terms)
    entry = {
        "gain (dB)": float(power_dbm(abs(wanted))) - IF_DBM,
        "wanted tone at 140 GHz (dBm)": float(power_dbm(abs(wanted))),
        "fixed leak (dB)": float(isolation_db(abs(nominal))),
        "fixed leak (dBc)": dbc(nominal, wanted),
    }
    for name, count, c, _ in rows:
        entry[f"{abouts[name]}, all (dB rms)"] = float(isolation_db(abs(c) * math.sqrt(count)))
        entry[f"{abouts[name]}, all (dBc)"] = dbc(abs(c) * math.sqrt(count), wanted)
    entry["random leak of the kinds above (dB rms)"] = float(isolation_db(total))
    entry["random leak of the kinds above (dBc)"] = dbc(total, wanted)
    entry[f"sets of {SET_SIZE}, median (dB)"] = figures["set_median_db"]
    entry[f"sets of {SET_SIZE}, 5th percentile (dB)"] = figures["set_p5_db"]
    entry["population mean - 3 sigma (dB)"] = figures["population_db"]
    entry[f"population {QUANTILE:g}% quantile (dB)"] = figures["quantile_db"]
    return entry


def format_summary(entries, modes, names):
    """entries: {(netlist, mode): figures}, side by side."""
    columns = [(mode, name) for mode in modes for name in names]
    keys = list(entries[(names[0], modes[0])])
    lines = [f"{'':<42}" + "".join(f"{mode + ', ' + name:>18}" for mode, name in columns)]
    for key in keys:
        lines.append(f"{key:<42}" + "".join(f"{entries[(name, mode)][key]:>18.2f}" for mode, name in columns))
    return "\n".join(lines)


class Schematic:
    name = "schematic"

    def __init__(self, setup, kinds):
        self.setup = setup
        self.kinds = kinds
        self.counts = {kind.name: len(members(setup.circuits[kind.path], kind)) for kind in kinds}
        self.places = {kind.name: kind.instance for kind in kinds}
        self.notes = []

    def base(self):
        return {}

    def perturbed(self, kind, values):
        return {kind.path: perturb_instance(self.setup.circuits[kind.path], kind.instance, kind.device, values)}


class WiredCore:
    """The extraction with the wiring report's ladders at tt. Each kind of the quad is perturbed
    in one column of the P half; any other kind only when one device carries its signature."""
    name = "wired"

    def __init__(self, setup, extracted, report, kinds, others, column):
        text = open(extracted).read()
        try:
            checked = wired.load_report(report)
            self.text = wired.wire(text, checked, CORNER)
        except wired.WiredError as error:
            raise LeakError(f"wired core: {error}")
        columns = checked["columns"]
        if column is None:
            column = columns.index("p") if "p" in columns else -1
        self.column = column
        self.positions = self.column_positions(report)
        self.devices = extracted_devices(text)
        self.kinds = kinds
        self.found = {}
        self.counts = {}
        self.places = {}
        for kind in kinds:
            device = extracted_device(self.devices, columns, kind, column)
            self.found[kind.name] = device
            if isinstance(kind.extracted, str):
                self.counts[kind.name] = unit_count(self.devices, columns, kind)
                self.places[kind.name] = f"{device.name}, col {column}"
            else:
                self.counts[kind.name] = len(members(setup.circuits[kind.path], kind))
                self.places[kind.name] = device.name
        self.notes = []
        for kind in others:
            try:
                device = extracted_device(self.devices, columns, kind, column)
            except LeakError as error:
                self.notes.append(f"{kind.name} stays on the schematic: {error}")
                continue
            self.notes.append(f"{kind.name} was not run on the wired core (its device would be {device.name})")

    @staticmethod
    def column_positions(report):
        with open(report) as handle:
            columns = json.load(handle)["columns"]
        return [column.get("x_um") for column in columns]

    def base(self):
        return {"cir/viedra_core.spice": self.text}

    def perturbed(self, kind, values):
        device = self.found[kind.name]
        return {"cir/viedra_core.spice": perturb_instance(self.text, device.name, kind.device, values)}


def names_of(option, known):
    names = [name for name in option.split(",") if name]
    unknown = [name for name in names if name not in known]
    if unknown:
        raise LeakError(f"unknown: {', '.join(unknown)}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description="LO leak budget of the Viedra quad by perturbation")
    parser.add_argument("--out", default="build/leak")
    parser.add_argument("--kinds", default=",".join(kind.name for kind in KINDS), help="kinds run on the schematic")
    parser.add_argument("--wired-kinds", default="t1,t3", help="kinds run on the wired core")
    parser.add_argument("--check", default="", help="kinds also run at twice the kit sigma")
    parser.add_argument("--ranges", default="high,low")
    parser.add_argument("--netlists", default=",".join(NETLISTS))
    parser.add_argument("--report", default=wired.REPORT, help="the layout script's wiring report")
    parser.add_argument("--extracted", help="the extracted core; by default signoff extracts it afresh")
    parser.add_argument("--column", type=int, help="column of the wired core's perturbed units (default: the first on the P half)")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    root = os.getcwd()
    out = os.path.abspath(args.out)
    try:
        by_name = {kind.name: kind for kind in KINDS}
        modes = names_of(args.ranges, RANGES)
        chosen = names_of(args.netlists, NETLISTS)
        kinds = {"schematic": [by_name[name] for name in names_of(args.kinds, by_name)],
                 "wired": [by_name[name] for name in names_of(args.wired_kinds, by_name)]}
        checks = names_of(args.check, by_name)
        if not modes or not chosen or any(not kinds[name] for name in chosen):
            raise LeakError("no range, netlist or kind to run")
        if args.jobs < 1:
            raise LeakError("--jobs must be at least 1")
        setup = Setup(root, out)
        setup.signoff_header()
        print(f"networks: {network_values(setup.circuits)}")

        # NETLISTS
        netlists = []
        if "schematic" in chosen:
            netlists.append(Schematic(setup, kinds["schematic"]))
        if "wired" in chosen:
            extracted = args.extracted or setup.extract()
            others = [kind for kind in KINDS if kind not in kinds["wired"]]
            core = WiredCore(setup, extracted, args.report, kinds["wired"], others, args.column)
            netlists.append(core)
            where = core.positions[core.column] if core.column < len(core.positions) else None
            print(f"wired core: {os.path.relpath(extracted, root)} with {os.path.relpath(args.report, root)} "
                  f"at {CORNER}; units perturbed in column {core.column} (P half"
                  + (f", x = {where:g} um)" if isinstance(where, (int, float)) else ")"))
            for note in core.notes:
                print(f"wired core: {note}")

        # PERTURBATIONS
        values, sigmas, abouts = {}, {}, {}
        for netlist in netlists:
            for kind in netlist.kinds:
                count = netlist.counts[kind.name]
                if count < 2 or count % 2:
                    raise LeakError(f"{netlist.name}, {kind.name}: {count} devices, not pairs")
                if kind.name not in values:
                    values[kind.name], sigmas[kind.name] = kind_values(setup, kind)
                    abouts[kind.name] = kind.about
        jobs = []
        for netlist in netlists:
            for mode in modes:
                jobs.append((netlist, mode, "wanted", None, 0))
        for netlist in netlists:
            for mode in modes:
                jobs.append((netlist, mode, "nominal", None, 0))
                for kind in netlist.kinds:
                    steps = (1, 2) if kind.name in checks else (1,)
                    jobs.extend((netlist, mode, f"{kind.name}_{step}sigma", kind, step) for step in steps)

        def one(job):
            netlist, mode, label, kind, step = job
            folder = os.path.join(out, netlist.name, mode, label)
            edits = netlist.base()
            if kind is not None:
                scaled = {name: step * value for name, value in values[kind.name].items()}
                edits = netlist.perturbed(kind, scaled)
            if label == "wanted":
                run_deck(folder, setup.deck(folder, RANGES[mode], edits, wanted=True), WANTED_MINUTES)
                return wanted_phasor(folder)
            run_deck(folder, setup.deck(folder, RANGES[mode], edits))
            return waveform_phasor(folder)

        phasors = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for job, phasor in zip(jobs, pool.map(one, jobs)):
                netlist, mode, label, kind, step = job
                phasors[(netlist.name, mode, label if kind is None else kind.name, step)] = phasor

        # TABLES
        common = [kind.name for kind in KINDS if all(kind in netlist.kinds for netlist in netlists)]
        entries = {}
        for netlist in netlists:
            for mode in modes:
                nominal = phasors[(netlist.name, mode, "nominal", 0)]
                wanted = phasors[(netlist.name, mode, "wanted", 0)]
                results = {}
                for kind in netlist.kinds:
                    results[kind.name] = {step: phasors[(netlist.name, mode, kind.name, step)]
                                          for step in (1, 2) if (netlist.name, mode, kind.name, step) in phasors}
                rows, terms = budget_table(nominal, results, netlist.counts)
                title = f"{netlist.name}, {mode} range, {CORNER}"
                text, _, _ = format_report(title, nominal, wanted, rows, terms, sigmas, abouts, netlist.places)
                print()
                print(text)
                if common:
                    entries[(netlist.name, mode)] = summary_figures(nominal, wanted, results, netlist.counts, common, abouts)

        # SUMMARY
        if common:
            print()
            print(f"summary at {CORNER}, on the kinds that every netlist ran ({', '.join(common)}), "
                  f"predictions with the fixed leak")
            print(format_summary(entries, modes, [netlist.name for netlist in netlists]))
    except (LeakError, wired.WiredError, OSError) as error:
        print(f"leak budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
