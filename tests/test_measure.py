import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def uneven_time(stop, step=0.2e-12, seed=7):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(1.2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def amplitude_for(dbm, load=50.0):
    return math.sqrt(2 * load * 1e-3 * 10 ** (dbm / 10))


def write_waveform(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(columns)) + "\n")
        for k, t in enumerate(time):
            handle.write(" ".join([f"{t:.9e}"] + [f"{columns[n][k]:.9e}" for n in columns]) + "\n")


# TONE POWER

def test_tone_of_known_power():
    time = uneven_time(2e-9)
    wave = amplitude_for(-10.0) * np.cos(2 * math.pi * 140e9 * time + 0.3) + 0.7
    assert measure.tone_dbm(time, wave, 140e9, 1e-9, 2e-9) == pytest.approx(-10.0, abs=0.02)


def test_factor_two_reads_six_db():
    time = uneven_time(2e-9)
    small = 0.01 * np.sin(2 * math.pi * 140e9 * time)
    one = measure.tone_dbm(time, small, 140e9, 1e-9, 2e-9)
    two = measure.tone_dbm(time, 2 * small, 140e9, 1e-9, 2e-9)
    assert two - one == pytest.approx(6.02, abs=0.02)


def test_lo_and_rf_bins_not_swapped():
    time = uneven_time(2e-9)
    wave = amplitude_for(-20.0) * np.cos(2 * math.pi * 138e9 * time) + amplitude_for(-5.0) * np.cos(2 * math.pi * 140e9 * time)
    assert measure.tone_dbm(time, wave, 140e9, 1e-9, 2e-9) == pytest.approx(-5.0, abs=0.02)
    assert measure.tone_dbm(time, wave, 138e9, 1e-9, 2e-9) == pytest.approx(-20.0, abs=0.02)


def test_window_of_partial_period_refused():
    time = uneven_time(2e-9)
    wave = np.cos(2 * math.pi * 140e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.tone_dbm(time, wave, 140e9, 1e-9, 1.8e-9)


def test_window_outside_waveform_refused():
    time = uneven_time(1e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_dbm(time, np.cos(time), 140e9, 1e-9, 2e-9)


def tone_sum(time, levels):
    return sum(amplitude_for(dbm) * np.cos(2 * math.pi * ghz * 1e9 * time + 0.4 * k) for k, (ghz, dbm) in enumerate(levels.items()))


@pytest.mark.parametrize("levels", [
    {136: -9.0, 138: -31.0, 140: -8.0, 276: -14.0},
    {136: -8.0, 138: -14.0, 140: -9.0, 276: -31.0},
])
def test_rf_tones_apart(levels):
    time = uneven_time(2e-9)
    tones = dict(measure.rf_tones(time, tone_sum(time, levels), 1e-9, 2e-9))
    assert sorted(tones) == sorted(levels)
    for ghz, dbm in levels.items():
        assert tones[ghz] == pytest.approx(dbm, abs=0.1)


def test_rf_tones_window_past_end_refused():
    time = uneven_time(1.8e-9)
    wave = tone_sum(time, {136: -9.0, 138: -31.0, 140: -8.0, 276: -14.0})
    with pytest.raises(measure.MeasureError):
        measure.rf_tones(time, wave, 1e-9, 2e-9)


# SETTLING AND RING-DOWN

def exponential_step(time, toggle, start, final, tau):
    return np.where(time < toggle, start, final + (start - final) * np.exp(-(time - toggle) / tau))


@pytest.mark.parametrize("start,final", [(10e-3, 20e-3), (20e-3, 10e-3)])
def test_settle_time_of_known_exponential(start, final):
    time = np.linspace(0, 1e-6, 20001)
    tau = 10e-9
    wave = exponential_step(time, 0.1e-6, start, final, tau)
    expected = tau * math.log(abs(start - final) / (0.02 * final))
    assert measure.settle_time(time, wave, 0.1e-6, 1e-6) == pytest.approx(expected, rel=0.01)


def test_settle_time_scales_with_tau():
    time = np.linspace(0, 1e-6, 20001)
    fast = measure.settle_time(time, exponential_step(time, 0.1e-6, 10e-3, 20e-3, 5e-9), 0.1e-6, 1e-6)
    slow = measure.settle_time(time, exponential_step(time, 0.1e-6, 10e-3, 20e-3, 10e-9), 0.1e-6, 1e-6)
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_ringdown_of_known_decay():
    time = np.linspace(0, 5e-9, 50001)
    tau = 0.5e-9
    wave = 1.0 + np.where(time < 1e-9, 0, np.exp(-(time - 1e-9) / tau) * np.sin(2 * math.pi * 140e9 * (time - 1e-9)))
    expected = 10 * math.log10(math.exp(-2 * (4e-9 - 1.1e-9) / tau))
    assert measure.ringdown_db(time, wave, 1e-9, 1.1e-9, 4e-9) == pytest.approx(expected, abs=0.3)


def test_slow_bias_tail_is_not_ringing():
    time = np.linspace(0, 5e-9, 50001)
    ring = np.exp(-(time - 1e-9) / 30e-12) * np.sin(2 * math.pi * 140e9 * (time - 1e-9))
    tail = 0.2 * np.exp(-(time - 1e-9) / 6e-9)
    wave = np.where(time < 1e-9, 0, ring + tail)
    assert measure.ringdown_db(time, wave, 1e-9, 1.1e-9, 4e-9) < -40


def test_steady_oscillation_reads_zero():
    time = np.linspace(0, 5e-9, 50001)
    wave = np.where(time < 1e-9, 0, 0.1 * np.sin(2 * math.pi * 140e9 * time))
    assert measure.ringdown_db(time, wave, 1e-9, 1.1e-9, 4e-9) == pytest.approx(0.0, abs=0.1)


# BENCH FILES

def test_conv_report_reads_both_ranges(tmp_path, capsys):
    time = uneven_time(40e-9, step=0.25e-12)
    for mode, dbm in (("high", -28.0), ("low", -36.0)):
        wave = amplitude_for(dbm) * np.cos(2 * math.pi * 140e9 * time) + amplitude_for(-40.0) * np.cos(2 * math.pi * 138e9 * time)
        common = 0.05 * np.cos(2 * math.pi * 138e9 * time)
        write_waveform(tmp_path / f"conv_{mode}.txt", time, {"v(rf)": wave, "cm": common})
        (tmp_path / f"peaks_{mode}.txt").write_text("vce_t1 = 1.1\nvce_t3 = 1.3\nvcev_follower_p = 1.9\n")
    assert measure.main(["conv", "--folder", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["cg_high_db"]) == pytest.approx(2.0, abs=0.05)
    assert float(figures["cg_low_db"]) == pytest.approx(-6.0, abs=0.05)
    assert float(figures["lo_leak_high_dbm"]) == pytest.approx(-40.0, abs=0.05)
    assert float(figures["cm_low_mv"]) == pytest.approx(50.0, rel=0.005)


def test_conv_report_tones_per_range(tmp_path, capsys):
    time = uneven_time(40e-9, step=0.25e-12)
    levels = {
        "high": {136: -10.0, 138: -35.0, 140: -11.0, 276: -16.0},
        "low": {136: -16.0, 138: -11.0, 140: -35.0, 276: -10.0},
    }
    for mode in ("high", "low"):
        write_waveform(tmp_path / f"conv_{mode}.txt", time, {"v(rf)": tone_sum(time, levels[mode]), "cm": 0.05 * np.cos(2 * math.pi * 138e9 * time)})
        (tmp_path / f"peaks_{mode}.txt").write_text("vce_t1 = 1.1\nvcev_follower_p = 1.9\n")
    assert measure.main(["conv", "--folder", str(tmp_path)]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    block = ["cg_{0}_db", "cg_drift_db", "lo_leak_{0}_dbm", "cm_{0}_mv", "half_lo_cm_mv", "vce_max_v", "vce_hv_{0}_v"]
    block += ["tone_136_{0}_dbm", "tone_138_{0}_dbm", "tone_140_{0}_dbm", "tone_276_{0}_dbm"]
    assert [name for name, _ in lines] == [name.format(mode) for mode in ("high", "low") for name in block]
    figures = {name: float(value) for name, value in lines}
    for mode in ("high", "low"):
        for ghz, dbm in levels[mode].items():
            assert figures[f"tone_{ghz}_{mode}_dbm"] == pytest.approx(dbm, abs=0.1)


@pytest.mark.parametrize("high_mv, low_mv", [(3.0, 0.0), (0.0, 3.0)])
def test_conv_report_reads_half_lo_common_mode(tmp_path, capsys, high_mv, low_mv):
    """A 69 GHz common mode of known amplitude beside a larger 138 GHz one, in either range."""
    time = uneven_time(40e-9, step=0.25e-12)
    for mode, half_mv in (("high", high_mv), ("low", low_mv)):
        wave = amplitude_for(-30.0) * np.cos(2 * math.pi * 140e9 * time)
        common = 0.05 * np.cos(2 * math.pi * 138e9 * time) + 1e-3 * half_mv * np.sin(2 * math.pi * 69e9 * time + 0.4)
        write_waveform(tmp_path / f"conv_{mode}.txt", time, {"v(rf)": wave, "cm": common})
        (tmp_path / f"peaks_{mode}.txt").write_text("vce_t1 = 1.1\nvcev_follower_p = 1.9\n")
    assert measure.main(["conv", "--folder", str(tmp_path)]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    half = [float(value) for name, value in lines if name == "half_lo_cm_mv"]
    assert half == [pytest.approx(high_mv, abs=0.03), pytest.approx(low_mv, abs=0.03)]


def test_conv_report_short_waveform_fails(tmp_path):
    time = uneven_time(37.8e-9, step=0.25e-12)
    for mode in ("high", "low"):
        write_waveform(tmp_path / f"conv_{mode}.txt", time, {"v(rf)": np.cos(2 * math.pi * 140e9 * time), "cm": 0 * time})
        (tmp_path / f"peaks_{mode}.txt").write_text("vce_t1 = 1.1\nvcev_follower_p = 1.9\n")
    assert measure.main(["conv", "--folder", str(tmp_path)]) == 1


def test_missing_waveform_fails(tmp_path):
    assert measure.main(["conv", "--folder", str(tmp_path)]) == 1


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "iso_high.txt").write_text("time v(rf)\n0 1\n1e-12 nan?\n")
    assert measure.main(["iso", "--folder", str(tmp_path)]) == 1


def test_wrong_header_fails(tmp_path):
    time = np.linspace(0, 1e-9, 100)
    write_waveform(tmp_path / "settle.txt", time, {"v(rf)": time})
    assert measure.main(["settle", "--folder", str(tmp_path), "--toggles", "0", "--stops", "1e-9"]) == 1


def test_stab_report_reads_every_node(tmp_path, capsys):
    time = np.linspace(0, 5e-9, 20001)
    ring = np.where(time < 1e-9, 0, np.exp(-(time - 1e-9) / 50e-12) * np.sin(2 * math.pi * 140e9 * time))
    steady = np.where(time < 1e-9, 0, 0.01 * np.sin(2 * math.pi * 140e9 * time))
    for mode in ("high", "low"):
        for port in ("lo", "rf"):
            common = steady if (mode, port) == ("low", "rf") else ring
            middle = steady if (mode, port) == ("high", "lo") else ring
            write_waveform(tmp_path / f"stab_{mode}_{port}.txt", time,
                           {"rf": ring, "loe": ring, "lob": ring, "cm": common, "mid": middle})
    assert measure.main(["stab", "--folder", str(tmp_path)]) == 0
    values = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()]
    assert len(values) == 20
    assert sorted(values)[-2:] == pytest.approx([0.0, 0.0], abs=0.2)
    assert sorted(values)[-3] < -40


def test_stab_without_the_middle_node_fails(tmp_path):
    time = np.linspace(0, 5e-9, 20001)
    ring = np.where(time < 1e-9, 0, np.exp(-(time - 1e-9) / 50e-12) * np.sin(2 * math.pi * 140e9 * time))
    for mode in ("high", "low"):
        for port in ("lo", "rf"):
            write_waveform(tmp_path / f"stab_{mode}_{port}.txt", time, {"rf": ring, "loe": ring, "lob": ring, "cm": ring})
    assert measure.main(["stab", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("first,second", [(1.31, 1.12), (1.12, 1.31)])
def test_worst_peak_in_either_order(tmp_path, first, second):
    (tmp_path / "peaks.txt").write_text(f"vce_t1 = {first}\nvce_t3 = {second}\nvcev_follower_p = 1.9\n")
    peaks = measure.read_peaks(str(tmp_path / "peaks.txt"))
    assert measure.worst_peak(peaks, "vce_")[1] == pytest.approx(1.31)
    assert measure.worst_peak(peaks, "vcev_")[1] == pytest.approx(1.9)


def test_garbled_peaks_fail(tmp_path):
    (tmp_path / "peaks.txt").write_text("vce_t1 = 1.1\nvce_t3 1.3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_peaks(str(tmp_path / "peaks.txt"))


def test_missing_peak_group_fails(tmp_path):
    (tmp_path / "peaks.txt").write_text("vcev_follower_p = 1.9\n")
    with pytest.raises(measure.MeasureError):
        measure.worst_peak(measure.read_peaks(str(tmp_path / "peaks.txt")), "vce_")
