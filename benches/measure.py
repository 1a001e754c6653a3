import argparse
import math
import os
import sys

import numpy as np

PERIOD = 0.5e-9  # both tones repeat every 0.5 ns
LOAD_OHM = 50.0
LO_DBM = 4.0
IF_DBM = -30.0
F_LO = 138e9
F_RF = 140e9
F_HALF = F_LO / 2  # a pumped cascode can oscillate here, locked to the LO
RF_TONES_GHZ = (136, 138, 140, 276)  # lower sideband, LO, upper sideband, 2 LO


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_waveform(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: a header, then time and values."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
    if len(header) < 2 or header[0] != "time":
        raise MeasureError(f"{path}: header does not start with time")
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, k] for k, name in enumerate(header) if k > 0}


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"no column {name}")
    return waves[name]


# SINGLE-BIN DFT

def resample(time, value, grid):
    """Cubic Hermite interpolation with three-point slopes, so the step of a transient costs no tone power."""
    step = np.diff(time)
    secant = np.diff(value) / step
    slope = np.empty_like(value)
    slope[1:-1] = (secant[1:] * step[:-1] + secant[:-1] * step[1:]) / (step[:-1] + step[1:])
    slope[0] = secant[0]
    slope[-1] = secant[-1]
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    h = step[index]
    s = (grid - time[index]) / h
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s ** 2 * (3 - 2 * s)
    h11 = s ** 2 * (s - 1)
    return h00 * value[index] + h10 * h * slope[index] + h01 * value[index + 1] + h11 * h * slope[index + 1]


def tone_amplitude(time, value, frequency, start, stop, points_per_period=2000):
    """Peak amplitude of one tone over [start, stop], which must hold whole 0.5 ns periods."""
    periods = (stop - start) / PERIOD
    if periods < 0.999 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not a whole number of periods")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    cycles = frequency * PERIOD * round(periods)
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{frequency:.4g} Hz does not repeat in the window")
    count = int(round(periods)) * points_per_period
    grid = start + (stop - start) * np.arange(count) / count
    samples = resample(time, value, grid)
    phasor = 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))
    return abs(phasor)


def power_dbm(amplitude, load=LOAD_OHM):
    if amplitude <= 0:
        return -300.0
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * load) / 1e-3)


def tone_dbm(time, value, frequency, start, stop):
    return power_dbm(tone_amplitude(time, value, frequency, start, stop))


# SETTLING AND RING-DOWN

def settle_time(time, value, toggle, stop, tolerance=0.02, final_span=50e-9):
    """Time after toggle until value stays within tolerance of its final value (mean of the last span)."""
    inside = (time >= toggle) & (time <= stop)
    if np.count_nonzero(inside) < 16 or time[inside][-1] - toggle < 2 * final_span:
        raise MeasureError(f"too few samples between {toggle:.4g} and {stop:.4g} s")
    t = time[inside]
    v = value[inside]
    final = np.mean(v[t >= stop - final_span])
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.nonzero(np.abs(v - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        return t[-1] - toggle
    return t[last + 1] - toggle


def ringdown_db(time, value, kick, early, late, span=PERIOD):
    """AC power in a late window over an early one, both after the kick.

    Each window's own straight-line fit is removed, so the slow recovery of a bias node is not read
    as ringing.
    """
    if np.count_nonzero(time < kick) < 2:
        raise MeasureError("no samples before the kick")
    if early < kick or late <= early:
        raise MeasureError("windows must follow the kick in order")
    powers = []
    for start in (early, late):
        grid = np.linspace(start, start + span, 1001)
        if grid[-1] > time[-1] * (1 + 1e-9):
            raise MeasureError(f"window at {start:.4g} s lies outside the waveform")
        samples = resample(time, value, grid)
        trend = np.polyval(np.polyfit(grid - start, samples, 1), grid - start)
        powers.append(np.mean((samples - trend) ** 2))
    if powers[0] <= 0:
        raise MeasureError("the kick left no response in the early window")
    if powers[1] <= 0:
        return -300.0
    return 10.0 * math.log10(powers[1] / powers[0])


# PEAK VOLTAGES

def read_peaks(path):
    """Read 'name = value' lines that ngspice printed, one a device."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    peaks = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            parts = line.split("=")
            try:
                peaks[parts[0].strip()] = float(parts[1])
            except (IndexError, ValueError):
                raise MeasureError(f"{path}:{number}: not a 'name = value' line")
    return peaks


def worst_peak(peaks, prefix):
    group = {name: value for name, value in peaks.items() if name.startswith(prefix)}
    if not group:
        raise MeasureError(f"no peak named {prefix}*")
    name = max(group, key=group.get)
    return name, group[name]


# BENCH REPORTS

def report(name, value):
    print(f"{name} = {value:.6g}")


def rf_tones(time, wave, start, stop):
    return [(ghz, tone_dbm(time, wave, ghz * 1e9, start, stop)) for ghz in RF_TONES_GHZ]


def settled_tone(time, wave, frequency, first, last):
    """Tone power in the two periods before last, and its change from the two before first."""
    late = tone_dbm(time, wave, frequency, last - 2 * PERIOD, last)
    early = tone_dbm(time, wave, frequency, first - 2 * PERIOD, first)
    return late, abs(late - early)


def conv(folder, first, last):
    for mode in ("high", "low"):
        time, waves = read_waveform(os.path.join(folder, f"conv_{mode}.txt"))
        rf = column(waves, "v(rf)")
        late, drift = settled_tone(time, rf, F_RF, first, last)
        report(f"cg_{mode}_db", late - IF_DBM)
        report("cg_drift_db", drift)
        report(f"lo_leak_{mode}_dbm", tone_dbm(time, rf, F_LO, last - 2 * PERIOD, last))
        common = column(waves, "cm")
        report(f"cm_{mode}_mv", 1000 * tone_amplitude(time, common, F_LO, last - 2 * PERIOD, last))
        report("half_lo_cm_mv", 1000 * tone_amplitude(time, common, F_HALF, last - 2 * PERIOD, last))
        peaks = read_peaks(os.path.join(folder, f"peaks_{mode}.txt"))
        name, value = worst_peak(peaks, "vce_")
        report("vce_max_v", value)
        print(f"{mode} range: highest npn13G2 V_CE at {name}", file=sys.stderr)
        report(f"vce_hv_{mode}_v", worst_peak(peaks, "vcev_")[1])
        for ghz, dbm in rf_tones(time, rf, last - 2 * PERIOD, last):
            report(f"tone_{ghz}_{mode}_dbm", dbm)


def iso(folder, first, last):
    for mode in ("high", "low"):
        time, waves = read_waveform(os.path.join(folder, f"iso_{mode}.txt"))
        late, drift = settled_tone(time, column(waves, "v(rf)"), F_LO, first, last)
        report(f"isolation_{mode}_db", LO_DBM - late)
        report(f"iso_drift_{mode}_db", drift)


def settle(folder, toggles, stops):
    time, waves = read_waveform(os.path.join(folder, "settle.txt"))
    current = -column(waves, "i(vcc)")
    for toggle, stop in zip(toggles, stops):
        report("settle_ns", 1e9 * settle_time(time, current, toggle, stop))


def stab(folder, kick, early, late):
    for mode in ("high", "low"):
        for port in ("lo", "rf"):
            time, waves = read_waveform(os.path.join(folder, f"stab_{mode}_{port}.txt"))
            for name in ("rf", "loe", "lob", "cm", "mid"):
                value = ringdown_db(time, column(waves, name), kick, early, late)
                report("ringdown_db", value)
                print(f"{mode} range, {port} kick, {name}: {value:.1f} dB", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the Viedra benches from their waveforms")
    parser.add_argument("bench", choices=["conv", "iso", "settle", "stab"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--first", type=float, default=28e-9, help="end of the early window")
    parser.add_argument("--last", type=float, default=38e-9, help="end of the measured window")
    parser.add_argument("--toggles", type=float, nargs="*", default=[0.1e-6, 1.2e-6])
    parser.add_argument("--stops", type=float, nargs="*", default=[1.1e-6, 2.2e-6])
    parser.add_argument("--kick", type=float, default=1e-9)
    parser.add_argument("--early", type=float, default=1.005e-9)
    parser.add_argument("--late", type=float, default=4e-9)
    args = parser.parse_args(argv)
    try:
        if args.bench == "conv":
            conv(args.folder, args.first, args.last)
        elif args.bench == "iso":
            iso(args.folder, args.first, args.last)
        elif args.bench == "settle":
            if len(args.toggles) != len(args.stops):
                raise MeasureError("each toggle needs a stop")
            settle(args.folder, args.toggles, args.stops)
        else:
            stab(args.folder, args.kick, args.early, args.late)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
