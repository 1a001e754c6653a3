import csv
import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

RUN = os.path.join("build", "signoff", "viedra", "spec")
ISO200 = os.path.join("build", "signoff", "iso200", "spec", "iso")
OUT = os.path.join("doc", "plots")
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def row_values(name):
    with open(os.path.join(RUN, "values.csv")) as handle:
        return [(row["where"], float(row["value"])) for row in csv.DictReader(handle) if row["row"] == name]


def printed(path, name):
    """A 'name = value' figure from a bench's own output."""
    with open(path) as handle:
        for line in handle:
            match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line)
            if match:
                return float(match.group(1))
    raise SystemExit(f"{path}: no {name}")


def finish(figure, axes, xlabel, ylabel, title, name, legend=None):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    if legend:
        axes.legend(fontsize=legend)
    axes.grid(alpha=0.3)
    save(figure, name)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=100)
    plt.close(figure)


def spectrum(mode="high"):
    time, waves = measure.read_waveform(os.path.join(RUN, "conv", "tt", f"conv_{mode}.txt"))
    start, stop = 36e-9, 38e-9
    grid = start + (stop - start) * np.arange(40000) / 40000
    samples = measure.resample(time, waves["v(rf)"], grid)
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    frequency = np.fft.rfftfreq(len(samples), grid[1] - grid[0])
    power = 10 * np.log10(np.maximum(amplitude, 1e-12) ** 2 / 100 / 1e-3)
    keep = (frequency > 100e9) & (frequency < 180e9)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.stem(frequency[keep] / 1e9, power[keep], bottom=-120, basefmt=" ")
    axes.set_ylim(-120, 0)
    finish(figure, axes, "frequency (GHz)", "power at RF port (dBm)",
           f"RF output, {mode} range, tt, extracted core (conv bench, 36 to 38 ns)", f"spectrum_{mode}_tt.png")


def gain_per_corner():
    figure, axes = plt.subplots(figsize=(6, 3.2))
    x = np.arange(len(CORNERS))
    for offset, mode, colour in ((-0.1, "high", "C0"), (0.1, "low", "C1")):
        conv = dict(row_values(f"cg_{mode}"))
        model = [printed(os.path.join(RUN, "model", corner, "command.log"), f"cg_model_{mode}_db")
                 for corner in CORNERS]
        axes.plot(x + offset, [conv[corner] for corner in CORNERS], "o", color=colour,
                  label=f"{mode} range, transistors (conv, 37 to 38 ns)")
        axes.plot(x + offset, model, "x", color=colour, label=f"{mode} range, model (2 to 4 ns)")
    axes.axhline(-6, color="C0", lw=0.8, ls="--")
    axes.axhline(-12, color="C1", lw=0.8, ls="--")
    axes.set_xticks(x, CORNERS)
    finish(figure, axes, "corner", "conversion gain (dB)", "Conversion gain per corner, extracted core",
           "gain_per_corner.png", legend=7)


def read_sections(path):
    sections, name = {}, None
    with open(path) as handle:
        for line in handle:
            if line.startswith("#"):
                name = line[1:].strip()
                sections[name] = []
            elif line.strip() and not line.startswith("if_dbm"):
                sections[name].append([float(field) for field in line.split()])
    return {key: np.array(value) for key, value in sections.items()}


def compression():
    curves = read_sections(os.path.join(RUN, "model", "tt", "compression_high.txt"))
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(curves["model"][:, 0], curves["model"][:, 1], label="model")
    axes.plot(curves["transistors"][:, 0], curves["transistors"][:, 1], "o", label="transistors")
    finish(figure, axes, "IF power, available (dBm)", "140 GHz output (dBm)",
           "Output power against IF power, high range, tt, extracted core", "compression_high_tt.png", legend=8)


def gm_waveforms():
    path = os.path.join(RUN, "model", "tt", "gm_high.txt")
    fits = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("#"):
                fields = line[1:].split()
                fits[fields[0]] = {fields[k]: float(fields[k + 1]) for k in range(1, len(fields), 2)}
    data = np.loadtxt(path, comments="#", skiprows=3)
    order = np.argsort(data[:, 0])
    phase = data[order, 0]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    fine = np.linspace(0, 2 * math.pi, 721)
    for stage, column, colour in (("ce", 1, "C0"), ("cb", 3, "C1")):
        fit = fits[stage]
        axes.plot(np.degrees(phase), 1000 * data[order, column], "o", ms=3, color=colour,
                  label=f"{stage.upper()} stage, block run")
        distance = np.angle(np.exp(1j * (fine + fit["phase"])))
        rectangle = np.where(np.abs(distance) < math.pi * fit["alpha"], fit["g_max"], 0.0)
        axes.plot(np.degrees(fine), 1000 * rectangle, color=colour, lw=1,
                  label=f"rectangle, alpha {fit['alpha']:.2f}, {1000 * fit['g_max']:.0f} mS")
    finish(figure, axes, "LO phase (deg)", "gm (mS)",
           "Switched gm of each stage and its fitted rectangle, high range, tt", "gm_waveforms_high_tt.png", legend=7)


def iso_values(folder, mode):
    values = []
    for path in glob.glob(os.path.join(folder, "tt_sample_*", "post.log")):
        try:
            values.append(printed(path, f"isolation_{mode}_db"))
        except SystemExit:
            pass
    return np.array(values)


def iso200_summary():
    """Statistics of the long mismatch run, printed for the record in the datasheet."""
    folders = glob.glob(os.path.join(ISO200, "tt_sample_*"))
    for mode in ("high", "low"):
        values = iso_values(ISO200, mode)
        if not values.size:
            print(f"{mode} range: no samples in {ISO200}")
            continue
        mean, sigma = np.mean(values), np.std(values, ddof=1)
        print(f"{mode} range: {values.size} of {len(folders)} samples, mean {mean:.2f} dB, sigma {sigma:.2f} dB, "
              f"mean - 3 sigma {mean - 3 * sigma:.2f} dB, median {np.median(values):.2f} dB, "
              f"least {np.min(values):.2f} dB, {np.count_nonzero(values < 30)} below 30 dB")


def isolation_histogram():
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), sharey=False)
    for side, mode in zip(axes, ("high", "low")):
        sixteen = iso_values(os.path.join(RUN, "iso"), mode)
        many = iso_values(ISO200, mode)
        bins = np.arange(26, 60, 1.0)
        if many.size:
            side.hist(many, bins=bins, alpha=0.6, label=f"{many.size} samples (make iso200)")
        side.hist(sixteen, bins=bins, alpha=0.8, label=f"{sixteen.size} samples (sign-off)")
        side.axvline(30, color="k", lw=0.8, ls="--")
        side.set_xlabel(f"isolation, {mode} range (dB)")
        side.legend(fontsize=7)
        side.grid(alpha=0.3)
    axes[0].set_ylabel("samples")
    figure.suptitle("LO-to-RF isolation over mismatch, tt, extracted core", fontsize=9)
    save(figure, "isolation_histogram.png")


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    spectrum("high")
    gain_per_corner()
    compression()
    gm_waveforms()
    isolation_histogram()
    iso200_summary()
