import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

RUN = os.path.join("build", "signoff", "viedra", "spec")
OUT = os.path.join("doc", "plots")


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
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power at RF port (dBm)")
    axes.set_ylim(-120, 0)
    axes.set_title(f"RF output, {mode} range, tt, extracted core (conv bench, 36 to 38 ns)", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, f"spectrum_{mode}_tt.png"), dpi=100)


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    spectrum("high")
