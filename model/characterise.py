import argparse
import cmath
import math
import os
import re
import subprocess
import sys

from dataclasses import dataclass

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402
import wired  # noqa: E402
import viedra_model as model  # noqa: E402

F_LO = model.F_LO
F_IF = model.F_IF
IF_PERIOD = 1.0 / F_IF
BINS = 32  # LO phase bins; 0.5 ns holds 69 LO periods, so one bin sees the whole IF cycle
MAX_STEP = "0.3p"
LO_OPEN = 1.002  # 4 dBm available from 50 ohm
LO_DBM = 4.0
LUMPED = ["cir/inductor.spice", "cir/lo_match.spice", "cir/rf_balun.spice", "cir/feeds.spice"]

# IF levels of the block runs. The small-signal window is 2 ns, so tones on a 0.5 GHz grid
# repeat in it and the probes can sit half a gigahertz either side of the signal's products.
SMALL_DBM = -30.0
SMALL_SETTLE = 2.0e-9
SMALL_WINDOW = 2.0e-9
STEP_LEVELS = [-20.0, -14.0, -10.0, -7.0, -4.0, -1.0]
STEP_SETTLE = 0.5e-9
STEP_WINDOW = 0.5e-9

# CB probes: small currents into the middle nodes during the small-signal window only. The RF
# pair gives the CB stage's carry of a 140 GHz current, the IF pair its own product of a 2 GHz
# one, each as the mean of the two neighbours. Each source crosses zero when it stops.
PROBES_RF = [(139.5e9, 0.1e-3), (140.5e9, 0.1e-3)]
PROBES_IF = [(1e9, 0.25e-3), (3e9, 0.25e-3)]
PROBE_STOP = SMALL_SETTLE + SMALL_WINDOW

PHASE_STOP = 2.0e-9
PHASE_WINDOW = 0.5e-9


class CharacteriseError(Exception):
    pass


# NETLIST

CE_UNIT = re.compile(r"^(X\S+)\s+(xquad_mid([pn])\S*)\s+(b([pn])\S*)\s+(vss\S*)\s+(vss\S*)\s+npn13g2\b(.*)$",
                     re.IGNORECASE)


def sense_netlist(text, probes=()):
    """The core with a 0 V sensor between each CE unit's collector and its node of the middle
    node's wiring (vsense_cep0 to vsense_cep7, vsense_cen0 to vsense_cen7).

    Every other device and every parasitic stays where it was. Each probe (hertz, differential
    peak amps) is a current into the middle nodes that drives the CB stage alone.
    """
    lines = text.splitlines()
    inside = False
    counts = {"p": 0, "n": 0}
    out = []
    for line in lines:
        lower = line.strip().lower()
        if lower.startswith(".subckt viedra_core"):
            inside = True
        elif inside and lower.startswith(".ends"):
            for k, (hertz, amps) in enumerate(probes):
                for half, sign in (("p", 1), ("n", -1)):
                    out.append(f"bprobe{k}{half} 0 xquad_mid{half} i = time < {PROBE_STOP:g} ? "
                               f"{sign * amps / 2:.6g} * sin(2 * pi * {hertz:g} * time) : 0")
            inside = False
        match = CE_UNIT.match(line.strip()) if inside else None
        if match:
            name, collector, half, base, base_half, emitter, body, rest = match.groups()
            half = half.lower()
            if half != base_half.lower():
                raise CharacteriseError(f"{name}: collector half {half} and base half {base_half} differ")
            sensor = f"vsense_ce{half}{counts[half]}"
            out.append(f"{sensor} {collector} {sensor}_c 0")
            counts[half] += 1
            line = f"{name} {sensor}_c {base} {emitter} {body} npn13g2{rest}"
        out.append(line)
    if counts["p"] == 0 or counts["p"] != counts["n"]:
        raise CharacteriseError(f"found {counts['p']} and {counts['n']} CE units in the halves "
                                "of viedra_core (an extracted netlist with xquad_midp/n is needed)")
    return "\n".join(out) + "\n", counts["p"]


def sensors(half, count):
    return [f"v.xcore.vsense_ce{half}{k}#branch" for k in range(count)]


def sensed(waves, half):
    names = [name for name in waves if name.startswith(f"v.xcore.vsense_ce{half}")]
    if not names:
        raise CharacteriseError(f"no CE sensor of the {half} half in the block run")
    return names


# DECKS

def amplitude_schedule():
    """Breakpoints of the IF source amplitude (open-circuit peak, differential) and the windows."""
    points = [(0.0, model.open_peak_for(SMALL_DBM))]
    windows = [(SMALL_DBM, SMALL_SETTLE, SMALL_SETTLE + SMALL_WINDOW)]
    time = SMALL_SETTLE + SMALL_WINDOW
    for level in STEP_LEVELS:
        points.append((time, points[-1][1]))
        points.append((time + 10e-12, model.open_peak_for(level)))
        windows.append((level, time + STEP_SETTLE, time + STEP_SETTLE + STEP_WINDOW))
        time += STEP_SETTLE + STEP_WINDOW
    return points, windows


def deck(root, header, netlist, mode, stop, start, if_points, saves, output):
    if_points = list(if_points) + [(stop, if_points[-1][1])]
    pwl = " ".join(f"{t:.6g} {a:.6g}" for t, a in if_points)
    range_level = "vlogic" if mode == "high" else "0"
    lumped = "\n".join(f".include {os.path.join(root, path)}" for path in LUMPED)
    return f"""Viedra model block run, {mode} range

.include {header}
.include {netlist}
{lumped}

* PORTS
vcc vcc 0 {{vdd}}
vlo lo_open 0 sin(0 {LO_OPEN} {F_LO:g})
rlo lo_open lo 50
vamp amp 0 pwl({pwl})
bifp ifp_open 0 v = v(amp) / 2 * sin(2 * pi * {F_IF:g} * time)
bifn ifn_open 0 v = -v(amp) / 2 * sin(2 * pi * {F_IF:g} * time)
rifp ifp_open ifp_ac 50
rifn ifn_open ifn_ac 50
cifp ifp_ac ifp 20p
cifn ifn_ac ifn 20p
vrange range_open 0 {{{range_level}}}
rrange range_open range 1k
rload rf 0 50

* IP, WITH SENSORS AT THE CORE'S COLLECTOR PORTS
xlo lo loe_match lob_match 0 lo_match
xfeeds loe_match lob_match loe lob rfp rfn rfp_balun rfn_balun viedra_feeds
xcore vcc 0 ifp ifn loe lob rfp_core rfn_core range viedra_core
vsense_rfp rfp rfp_core 0
vsense_rfn rfn rfn_core 0
xbalun rfp_balun rfn_balun rf vcc 0 rf_balun

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save {" ".join(saves)}
op
tran 1p {stop:.6g} {start:.6g} {MAX_STEP}
wrdata {output} {" ".join(saves)}
.endc

.end
"""


BLOCK_SAVES = ["v(rf)", "v(xcore.bp)", "v(xcore.bn)", "v(xcore.xquad_midp)", "v(xcore.xquad_midn)",
               "v(xcore.xquad_cb)", "vsense_rfp#branch", "vsense_rfn#branch"]
PHASE_SAVES = ["v(xcore.bp)", "v(xcore.bn)", "v(xcore.xquad_midp)", "v(xcore.xquad_midn)",
               "v(xcore.xquad_cb)"]


def balun_deck(root, header, output):
    lumped = "\n".join(f".include {os.path.join(root, path)}" for path in LUMPED)
    return f"""Viedra model output network

.include {header}
{lumped}

vcc vcc 0 {{vdd}}
* Differential collector current of 1 A peak: half drawn from rfp, half pushed into rfn
irfp rfp 0 dc 0 ac 0.5
irfn rfn 0 dc 0 ac 0.5 180
xfeeds 0 0 0 0 rfp rfn rfp_balun rfn_balun viedra_feeds
xbalun rfp_balun rfn_balun rf vcc 0 rf_balun
rload rf 0 50

.control
ac lin 1 {model.F_RF:g} {model.F_RF:g}
let zr = real(v(rf))
let zi = imag(v(rf))
print zr zi > {output}
.endc

.end
"""


def run_ngspice(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    result = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    with open(log) if os.path.isfile(log) else open(os.devnull) as handle:
        messages = handle.read()
    failed = [line for line in messages.splitlines()
              if re.search(r"\berror\b|aborted|too small|singular", line, re.IGNORECASE)
              and "warning" not in line.lower()]
    if result.returncode != 0 or failed:
        raise CharacteriseError(f"{name}: ngspice failed (exit {result.returncode}): "
                                + "; ".join(failed[:3]))


# WAVEFORMS

def read_waveform(path):
    """A wrdata file of a block run, with its columns keyed by lower-case name."""
    try:
        time, waves = measure.read_waveform(path)
    except measure.MeasureError as error:
        raise CharacteriseError(str(error))
    return time, {name.lower(): value for name, value in waves.items()}


def column(waves, name):
    if name.lower() not in waves:
        raise CharacteriseError(f"no column {name}")
    return waves[name.lower()]


def uniform(time, value, start, stop, bins=BINS):
    """Samples at bins points a LO period over [start, stop), which must hold whole IF periods."""
    periods = (stop - start) / IF_PERIOD
    if periods < 0.999 or abs(periods - round(periods)) > 1e-3:
        raise CharacteriseError(f"window {start:.4g} to {stop:.4g} s is not a whole number of IF periods")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise CharacteriseError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    count = int(round(periods * F_LO / F_IF)) * bins
    grid = start + np.arange(count) / (F_LO * bins)
    return grid, measure.resample(time, value, grid)


def tone(grid, samples, frequency):
    """Complex peak phasor of one tone, cosine reference at zero time."""
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def envelope(grid, samples, frequency, bins=BINS):
    """Phasor at frequency of the samples taken at each LO phase bin."""
    rows = samples.reshape(-1, bins)
    times = grid.reshape(-1, bins)
    return 2.0 * np.mean(rows * np.exp(-2j * math.pi * frequency * times), axis=0)


def gm_waveform(grid, current, voltage, frequency, bins=BINS):
    """gm at each LO phase: that bin's current at frequency over the drive's tone at frequency.

    The drive is the stage's own input tone over the whole window, so a stage whose input also
    carries sidebands is still described by one transfer from that tone.
    """
    drive = tone(grid, voltage, frequency)
    if abs(drive) <= 0:
        raise CharacteriseError(f"no drive at {frequency:.3g} Hz")
    phase = np.mod(2.0 * math.pi * F_LO * grid[:bins], 2.0 * math.pi)
    return phase, envelope(grid, current, frequency, bins) / drive


# BLOCK RUNS

def probe_phasor(amps):
    """Phasor of amps * sin(w t), cosine reference."""
    return -1j * amps


def measure_level(time, waves, if_dbm, start, stop, probed):
    """Both stages and the transistors' own RF output over one window.

    Without probes (the higher IF levels) the CB stage's carry and its gm waveform's shape are
    those of the small-signal window, passed in probed.
    """
    def sampled(name):
        return uniform(time, column(waves, name), start, stop)[1]

    grid = uniform(time, column(waves, "v(rf)"), start, stop)[0]
    v_ce = sampled("v(xcore.bp)") - sampled("v(xcore.bn)")
    v_mid = sampled("v(xcore.xquad_midp)") - sampled("v(xcore.xquad_midn)")
    i_ce = sum(sampled(name) for name in sensed(waves, "p")) - sum(sampled(name) for name in sensed(waves, "n"))
    i_cb = sampled("vsense_rfp#branch") - sampled("vsense_rfn#branch")

    if probed is None:
        carry = np.mean([-tone(grid, i_cb, hertz) / probe_phasor(amps) for hertz, amps in PROBES_RF])
        output = np.mean([tone(grid, i_ce, hertz) / tone(grid, v_mid, hertz) for hertz, _ in PROBES_RF])
        gain = np.mean([-envelope(grid, i_cb, hertz) / probe_phasor(amps) for hertz, amps in PROBES_IF], axis=0)
        conductance = np.mean([abs(probe_phasor(amps) / tone(grid, v_mid, hertz)) for hertz, amps in PROBES_IF])
        probed = carry, conductance * gain, output
    carry, gm_cb, output = probed

    # The CE stage's own product is its short-circuit current. The sensed current also holds what
    # the middle node's sidebands drive into the CE units' output admittance, which the probes
    # measure and which the carry already counts as part of the node, so it is taken out here.
    drive = tone(grid, v_ce, F_IF)
    phase, gm_ce = gm_waveform(grid, i_ce, v_ce, F_IF)
    upper = output * tone(grid, v_mid, model.F_RF)
    lower = output * tone(grid, v_mid, F_LO - F_IF)
    gm_ce = gm_ce - (upper * np.exp(1j * phase) + np.conj(lower) * np.exp(-1j * phase)) / drive
    operating = model.Operating(if_dbm, model.Stage.from_waveform(phase, gm_ce),
                                model.Stage.from_waveform(phase, gm_cb), drive, carry)
    rf = sampled("v(rf)")
    return Level(operating, load_dbm(tone(grid, rf, model.F_RF)), load_dbm(tone(grid, rf, F_LO)),
                 {"phase": phase, "gm_ce": gm_ce, "gm_cb": gm_cb}, probed)


def load_dbm(phasor):
    return model.dbm(abs(phasor) ** 2 / (2.0 * model.LOAD_OHM))


@dataclass
class Level:
    operating: model.Operating
    transistor_dbm: float  # 140 GHz at the RF load
    leak_dbm: float  # 138 GHz at the RF load
    waveforms: dict
    probed: tuple


def drive_phase_deg(time, waves, start, stop):
    """Angle by which the CB base-emitter LO drive leads the CE one, mean of the two halves."""
    def fundamental(name):
        grid, samples = uniform(time, column(waves, name), start, stop)
        return tone(grid, samples, F_LO)

    angles = []
    for half in "pn":
        ce = fundamental(f"v(xcore.b{half})")
        cb = fundamental("v(xcore.xquad_cb)") - fundamental(f"v(xcore.xquad_mid{half})")
        angles.append(cmath.phase(cb / ce))
    return math.degrees(cmath.phase(sum(cmath.exp(1j * a) for a in angles)))


def wired_netlist(netlist_path, corner, bare=False):
    """The extracted core with the layout report's wiring, as the RF benches simulate it, or
    as it is for the records that compare the two."""
    try:
        text = wired.read_text(netlist_path, "extracted netlist")
        return text if bare else wired.wire(text, wired.load_report(wired.REPORT), corner)
    except wired.WiredError as error:
        raise CharacteriseError(str(error))


def write_netlist(folder, netlist_path, name, corner, probes=(), bare=False):
    text, count = sense_netlist(wired_netlist(netlist_path, corner, bare), probes)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path, count


def characterise(root, folder, header, netlist_path, corner, bare=False):
    netlist, count = write_netlist(folder, netlist_path, "cells_probed.spice", corner, PROBES_RF + PROBES_IF, bare)
    saves = BLOCK_SAVES + sensors("p", count) + sensors("n", count)

    run_ngspice(folder, "output_network", balun_deck(root, header, "output_network.txt"))
    transimpedance = read_transimpedance(os.path.join(folder, "output_network.txt"))

    points, windows = amplitude_schedule()
    results = {}
    for mode in ("high", "low"):
        chosen = windows if mode == "high" else windows[:1]
        stop = chosen[-1][2]
        output = f"block_{mode}.txt"
        run_ngspice(folder, f"block_{mode}",
                    deck(root, header, netlist, mode, stop, chosen[0][1] - 0.1e-9,
                         points[:2 * len(chosen) - 1], saves, output))
        time, waves = read_waveform(os.path.join(folder, output))
        levels = [measure_level(time, waves, *chosen[0], None)]
        levels += [measure_level(time, waves, *window, levels[0].probed) for window in chosen[1:]]
        results[mode] = levels
        save_waveforms(folder, mode, levels[0])
    save_compression(folder, results["high"], transimpedance)
    return transimpedance, results


def read_transimpedance(path):
    if not os.path.isfile(path):
        raise CharacteriseError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            if name.strip() in ("zr", "zi"):
                try:
                    values[name.strip()] = float(value)
                except ValueError:
                    raise CharacteriseError(f"{path}: {line.strip()!r} is not a number")
    if "zr" not in values or "zi" not in values:
        raise CharacteriseError(f"{path}: no transimpedance")
    return complex(values["zr"], values["zi"])


def save_waveforms(folder, mode, level):
    """gm waveforms of both stages with their fitted rectangles, for the datasheet's plots."""
    waveforms, operating = level.waveforms, level.operating
    with open(os.path.join(folder, f"gm_{mode}.txt"), "w") as handle:
        for stage in ("ce", "cb"):
            fitted = getattr(operating, stage)
            handle.write(f"# {stage} alpha {fitted.alpha:.6g} g_max {fitted.g_max:.6g} phase {fitted.phase:.6g}\n")
        handle.write("phase_rad gm_ce_re gm_ce_im gm_cb_re gm_cb_im\n")
        for k, phase in enumerate(waveforms["phase"]):
            ce, cb = waveforms["gm_ce"][k], waveforms["gm_cb"][k]
            handle.write(f"{phase:.6g} {ce.real:.6g} {ce.imag:.6g} {cb.real:.6g} {cb.imag:.6g}\n")


def save_compression(folder, levels, transimpedance):
    inputs, outputs = model.compression_curve([level.operating for level in levels], transimpedance)
    with open(os.path.join(folder, "compression_high.txt"), "w") as handle:
        handle.write("# model\nif_dbm rf_dbm\n")
        for p_in, p_out in zip(inputs, outputs):
            handle.write(f"{p_in:.4f} {p_out:.4f}\n")
        handle.write("# transistors\nif_dbm rf_dbm\n")
        for level in levels:
            handle.write(f"{level.operating.if_dbm:.4f} {level.transistor_dbm:.4f}\n")


def summarise(transimpedance, results):
    for mode, levels in results.items():
        small = levels[0]
        operating = small.operating
        transistor_db = small.transistor_dbm - operating.if_dbm
        model_db = operating.gain_db(transimpedance)
        measure.report(f"cg_model_{mode}_db", model_db)
        measure.report(f"cg_transistor_{mode}_db", transistor_db)
        measure.report("cg_error_db", abs(model_db - transistor_db))
        measure.report(f"cb_share_{mode}", operating.cb_share())
        measure.report(f"gm_phase_{mode}_deg", operating.gm_phase_deg())
        measure.report(f"carry_{mode}", abs(operating.carry))
        for stage in ("ce", "cb"):
            fitted = getattr(operating, stage)
            measure.report(f"alpha_{stage}_{mode}", fitted.alpha)
            measure.report(f"gmax_{stage}_{mode}_ms", 1000 * fitted.g_max)
        fixed_db = LO_DBM - small.leak_dbm
        measure.report(f"fixed_leak_{mode}_db", fixed_db)
        measure.report(f"isolation_{mode}_db", model.isolation_3sigma(fixed_db, model.RANDOM_LEAK_DB[mode]))
        for level in levels:
            print(f"{mode} range at {level.operating.if_dbm:.0f} dBm IF: model "
                  f"{level.operating.rf_dbm(transimpedance):.2f} dBm, transistors {level.transistor_dbm:.2f} dBm, "
                  f"CB share {level.operating.cb_share():.3f}", file=sys.stderr)
    high = results["high"]
    measure.report("op1db_dbm", model.output_p1db([level.operating for level in high], transimpedance))
    measure.report("op1db_transistor_dbm", model.p1db_from_points([level.operating.if_dbm for level in high],
                                                          [level.transistor_dbm for level in high]))


def phase_only(root, folder, header, netlist_path, corner, bare=False):
    """The drive phase reads node voltages only, so the netlist goes in without sensors."""
    netlist = os.path.join(folder, "cells_wired.spice")
    with open(netlist, "w") as handle:
        handle.write(wired_netlist(netlist_path, corner, bare))
    for mode in ("high", "low"):
        output = f"phase_{mode}.txt"
        run_ngspice(folder, f"phase_{mode}",
                    deck(root, header, netlist, mode, PHASE_STOP, PHASE_STOP - PHASE_WINDOW - 0.05e-9,
                         [(0.0, 0.0)], PHASE_SAVES, output))
        time, waves = read_waveform(os.path.join(folder, output))
        measure.report("cb_drive_deg", drive_phase_deg(time, waves, PHASE_STOP - PHASE_WINDOW, PHASE_STOP))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs of the Viedra stages and the model built on them")
    parser.add_argument("what", choices=["model", "phase"])
    parser.add_argument("--bare", action="store_true", help="the extraction without its wiring, for records")
    args = parser.parse_args(argv)
    try:
        env = {name: os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")}
    except KeyError as missing:
        print(f"characterise: {missing} is not set", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        if args.what == "phase":
            phase_only(root, env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_CORNER"],
                       args.bare)
        else:
            summarise(*characterise(root, env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                    env["SIGNOFF_CORNER"], args.bare))
    except (CharacteriseError, model.ModelError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
