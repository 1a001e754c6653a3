import argparse
import concurrent.futures
import hashlib
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_waveform, column, resample  # noqa: E402

F_LO = 138e9
PERIOD = 0.5e-9
LO_DBM = 4.0
LOAD_OHM = 50.0
STOP = 14e-9
WINDOW = (12e-9, 14e-9)
SET_SIZE = 16
RANGES = {"high": 1, "low": 0}
MODELS = "libs.tech/ngspice/models"
RUN_MINUTES = 30


class LeakError(Exception):
    pass


class Kind:
    """One kind of device: the instance that is perturbed and the pattern of every device of its kind."""

    def __init__(self, name, path, instance, device, members, about):
        self.name = name
        self.path = path
        self.instance = instance
        self.device = device
        self.members = members
        self.about = about


KINDS = [
    Kind("t1", "cir/mixer_quad.spice", "xt1_0", "npn13G2", r"xt[12]_\d+", "T1/T2 unit"),
    Kind("t3", "cir/mixer_quad.spice", "xt3_0", "npn13G2", r"xt[34]_\d+", "T3/T4 unit"),
    Kind("rb", "cir/mixer_quad.spice", "xrbp", "rppd", r"xrb[pn]", "R_B"),
    Kind("lo_mim", "cir/mixer_quad.spice", "xcep_0", "cap_cmim", r"xce[pn]_\d+", "LO coupling MIM half"),
    Kind("if_mim", "cir/if_buffer.spice", "xccp", "cap_cmim", r"xcc[pn]", "IF coupling MIM"),
    Kind("term", "cir/if_buffer.spice", "xrtp", "rppd", r"xrt[pn]", "IF termination"),
    Kind("follower", "cir/if_buffer.spice", "xqfp", "npn13G2v", r"xqf[pn]", "IF follower"),
    Kind("tail", "cir/if_buffer.spice", "xntp", "sg13_hv_nmos", r"xnt[pn]", "follower tail"),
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


def isolation_db(amplitude):
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0):
        raise LeakError("zero leak amplitude")
    return LO_DBM - 10.0 * np.log10(amplitude ** 2 / (2.0 * LOAD_OHM) / 1e-3)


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
    """Mean minus 3 sigma of the population, and the median and 5th percentile over sets of 16."""
    rng = np.random.default_rng(seed)
    whole = isolation_db(np.abs(draw(fixed, terms, population, rng)))
    grouped = isolation_db(np.abs(draw(fixed, terms, sets * SET_SIZE, rng))).reshape(sets, SET_SIZE)
    figures = three_sigma(grouped)
    return {
        "population_db": float(np.mean(whole) - 3.0 * np.std(whole)),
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


def perturb_instance(text, kind, values):
    """The netlist text with kind.instance moved to the set-draw device."""
    lines = text.split("\n")
    hits = [k for k, line in enumerate(lines) if line.split()[:1] == [kind.instance]]
    if len(hits) != 1:
        raise LeakError(f"{kind.instance}: found {len(hits)} times")
    line = lines[hits[0]]
    body, _, comment = line.partition(";")
    tokens = body.split()
    devices = [k for k, token in enumerate(tokens) if token.lower() == kind.device.lower()]
    if len(devices) != 1:
        raise LeakError(f"{kind.instance} is no {kind.device}")
    tokens[devices[0]] = f"{kind.device}_pert"
    tokens += [f"pert_{name}={value:.9g}" for name, value in values.items()]
    lines[hits[0]] = " ".join(tokens)
    return "\n".join(lines)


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

    def deck(self, folder, range_value, netlist):
        """Copy the circuits into folder, with edits, and return the LO-only deck."""
        circuits = dict(self.circuits, **netlist)
        os.makedirs(os.path.join(folder, "cir"), exist_ok=True)
        for path, text in circuits.items():
            with open(os.path.join(folder, path), "w") as handle:
                handle.write(text)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(self.init)
        with open(os.path.join(folder, "pert.lib"), "w") as handle:
            handle.write(pert_library(self.models))
        return "\n".join([
            "Viedra LO leak with one device perturbed",
            self.header,
            ".include pert.lib",
            ".include cir/viedra.spice",
            f".param range_start={range_value}",
            ".param lo_open=1.002 if_open=0",
            self.sources,
            "vrange range_open 0 {range_start*vlogic}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            "save v(rf)",
            f"tran 1p {STOP * 1e9:g}n {WINDOW[0] * 1e9 - 0.5:g}n 0.3p",
            "wrdata leak.txt v(rf)",
            "quit",
            ".endc",
            ".end",
            "",
        ]) + "\n* " + hashlib.sha256("".join(circuits[path] for path in sorted(circuits)).encode()).hexdigest() + "\n"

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


def waveform_phasor(folder):
    path = os.path.join(folder, "leak.txt")
    try:
        time, waves = read_waveform(path)
        return tone_phasor(time, column(waves, "v(rf)"))
    except MeasureError as error:
        raise LeakError(str(error))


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


def format_report(mode, nominal, rows, terms, sigmas, abouts):
    lines = [f"{mode} range: fixed leak {float(isolation_db(abs(nominal))):.1f} dB, "
             f"phase {math.degrees(np.angle(nominal)):.0f} deg"]
    lines.append(f"{'kind':<10} {'device':<18} {'sigma':<20} {'count':>5} {'one (dB)':>9} "
                 f"{'phase':>6} {'all (dB)':>9} {'2 sigma / 1 sigma':>18}")
    table = {}
    for name, count, c, check in rows:
        amplitude = abs(c) * math.sqrt(count)
        table[name] = amplitude
        ratio = "" if check is None else (
            f"{abs(check) / abs(c):.2f}, {math.degrees(np.angle(check / c)):+.0f} deg")
        lines.append(f"{name:<10} {abouts[name]:<18} {sigmas[name]:<20} {count:>5} "
                     f"{float(isolation_db(abs(c))):>9.1f} {math.degrees(np.angle(c)):>6.0f} "
                     f"{float(isolation_db(amplitude)):>9.1f} {ratio:>18}")
    total = random_rms(terms)
    lines.append(f"random leak, root sum of squares: {float(isolation_db(total)):.1f} dB rms "
                 f"(largest term {largest(table)})")
    figures = predict(nominal, terms)
    lines.append(f"prediction: population mean - 3 sigma {figures['population_db']:.1f} dB, "
                 f"median {figures['median_db']:.1f} dB; over sets of {SET_SIZE}: median "
                 f"{figures['set_median_db']:.1f} dB, 5th percentile {figures['set_p5_db']:.1f} dB")
    return "\n".join(lines), total, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="LO leak budget of the Viedra quad by perturbation")
    parser.add_argument("--out", default="build/leak")
    parser.add_argument("--kinds", default=",".join(kind.name for kind in KINDS))
    parser.add_argument("--check", default="", help="kinds also run at twice the kit sigma")
    parser.add_argument("--ranges", default="high,low")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    root = os.getcwd()
    out = os.path.abspath(args.out)
    try:
        chosen = [kind for kind in KINDS if kind.name in args.kinds.split(",")]
        unknown = set(args.kinds.split(",")) - {kind.name for kind in chosen}
        unknown |= set(filter(None, args.check.split(","))) - {kind.name for kind in chosen}
        modes = args.ranges.split(",")
        if unknown or not chosen or not set(modes) <= set(RANGES):
            raise LeakError(f"unknown kind or range: {', '.join(sorted(unknown)) or args.ranges}")
        setup = Setup(root, out)
        setup.signoff_header()

        # PERTURBATIONS
        counts, values, sigmas, abouts = {}, {}, {}, {}
        for kind in chosen:
            text = setup.circuits[kind.path]
            counts[kind.name] = len(members(text, kind))
            if counts[kind.name] < 2 or counts[kind.name] % 2:
                raise LeakError(f"{kind.name}: {counts[kind.name]} devices, not pairs")
            values[kind.name], sigmas[kind.name] = kind_values(setup, kind)
            abouts[kind.name] = kind.about
        jobs = []
        for mode in modes:
            jobs.append((mode, None, 0))
            for kind in chosen:
                steps = (1, 2) if kind.name in args.check.split(",") else (1,)
                jobs.extend((mode, kind, step) for step in steps)

        def one(job):
            mode, kind, step = job
            label = "nominal" if kind is None else f"{kind.name}_{step}sigma"
            folder = os.path.join(out, mode, label)
            netlist = {}
            if kind is not None:
                text = setup.circuits[kind.path]
                scaled = {name: step * value for name, value in values[kind.name].items()}
                netlist[kind.path] = perturb_instance(text, kind, scaled)
            run_deck(folder, setup.deck(folder, RANGES[mode], netlist))
            return job, waveform_phasor(folder)

        phasors = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for (mode, kind, step), phasor in pool.map(one, jobs):
                phasors[(mode, None if kind is None else kind.name, step)] = phasor

        # TABLES
        for mode in modes:
            nominal = phasors[(mode, None, 0)]
            results = {}
            for kind in chosen:
                results[kind.name] = {step: phasors[(mode, kind.name, step)]
                                      for step in (1, 2) if (mode, kind.name, step) in phasors}
            rows, terms = budget_table(nominal, results, counts)
            text, _, _ = format_report(mode, nominal, rows, terms, sigmas, abouts)
            print(text)
            print()
    except (LeakError, OSError) as error:
        print(f"leak budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
