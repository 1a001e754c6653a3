import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import leak_budget as lb  # noqa: E402


def sine_file(path, amplitude, phase_deg, frequency=lb.F_LO, stop=14e-9):
    time = np.arange(0, stop + 1e-16, 0.25e-12)
    value = amplitude * np.sin(2 * math.pi * frequency * time + math.radians(phase_deg))
    with open(path, "w") as handle:
        handle.write("time v(rf)\n")
        for t, v in zip(time, value):
            handle.write(f"{t:.9e} {v:.9e}\n")


# PHASOR

def test_phasor_of_known_sine(tmp_path):
    sine_file(tmp_path / "leak.txt", 0.02, 30)
    phasor = lb.waveform_phasor(str(tmp_path))
    assert abs(phasor) == pytest.approx(0.02, rel=1e-4)
    # sin(wt + 30 deg) is the phasor at -60 deg against exp(jwt)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-60, abs=0.05)


def test_phasor_sign(tmp_path):
    sine_file(tmp_path / "leak.txt", -0.02, 30)
    assert math.degrees(np.angle(lb.waveform_phasor(str(tmp_path)))) == pytest.approx(120, abs=0.05)


def test_isolation_of_known_amplitude():
    # 0.2 V peak in 50 ohm is 0.4 mW, -3.98 dBm
    assert float(lb.isolation_db(0.2)) == pytest.approx(4 + 3.979, abs=0.01)


# MISSING OR GARBLED RUNS

def test_missing_run_fails(tmp_path):
    with pytest.raises(lb.LeakError):
        lb.waveform_phasor(str(tmp_path))


def test_garbled_run_fails(tmp_path):
    sine_file(tmp_path / "leak.txt", 0.02, 0)
    lines = open(tmp_path / "leak.txt").read().split("\n")
    lines[500] = "1.2e-10 nan?"
    open(tmp_path / "leak.txt", "w").write("\n".join(lines))
    with pytest.raises(lb.LeakError):
        lb.waveform_phasor(str(tmp_path))


def test_short_run_fails(tmp_path):
    sine_file(tmp_path / "leak.txt", 0.02, 0, stop=13e-9)
    with pytest.raises(lb.LeakError):
        lb.waveform_phasor(str(tmp_path))


def test_table_without_one_sigma_run_fails():
    with pytest.raises(lb.LeakError):
        lb.budget_table(1e-3, {"t1": {2: 2e-3}}, {"t1": 16})


# LINEAR MODEL

def test_two_term_root_sum():
    nominal = 1e-3 + 0j
    results = {"t1": {1: nominal + 1e-3}, "t3": {1: nominal + 2e-3j}}
    rows, terms = lb.budget_table(nominal, results, {"t1": 2, "t3": 8})
    assert lb.random_rms(terms) == pytest.approx(math.sqrt(2 * 1e-6 + 8 * 4e-6))
    assert rows[1][2] == pytest.approx(2e-3j)


def test_contribution_sign_both_orders():
    assert lb.contribution(3e-3, 1e-3, 1) == pytest.approx(2e-3)
    assert lb.contribution(1e-3, 3e-3, 1) == pytest.approx(-2e-3)
    assert lb.contribution(3e-3, 1e-3, 2) == pytest.approx(1e-3)


def test_largest_term_both_orders():
    assert lb.largest({"t1": 2.0, "t3": 5.0}) == "t3"
    assert lb.largest({"t3": 5.0, "t1": 2.0}) == "t3"
    assert lb.largest({"t1": 5.0, "t3": 2.0}) == "t1"


def test_fixed_leak_alone():
    figures = lb.predict(0.01, [(0.0, 2)], population=1000, sets=100)
    assert figures["population_db"] == pytest.approx(float(lb.isolation_db(0.01)), abs=1e-9)
    assert figures["set_p5_db"] == pytest.approx(float(lb.isolation_db(0.01)), abs=1e-9)


def test_real_gaussian_spread():
    # The dB figure of a zero-mean real Gaussian leak has a standard deviation of 9.65 dB.
    rng = np.random.default_rng(3)
    values = lb.isolation_db(np.abs(lb.draw(0.0, [(1e-3, 1)], 400000, rng)))
    assert np.std(values) == pytest.approx(9.65, abs=0.1)


def test_circular_leak_spread():
    # Two equal terms in quadrature make a circular leak, whose dB figure spreads by 5.6 dB.
    rng = np.random.default_rng(3)
    values = lb.isolation_db(np.abs(lb.draw(0.0, [(1e-3, 1), (1e-3j, 1)], 400000, rng)))
    assert np.std(values) == pytest.approx(5.57, abs=0.1)


def test_fixed_and_random_in_anti_phase_lower_the_figure():
    alone = lb.predict(0.01, [(1e-4, 2)], population=20000, sets=500)
    wide = lb.predict(0.01, [(3e-3, 2)], population=20000, sets=500)
    assert wide["population_db"] < alone["population_db"] - 5


# NETLIST EDITS

QUAD = """.subckt mixer_quad rfp rfn bp bn loe lob vbias vb3 vss
xt1_0 midp bp vss vss npn13G2 Nx=1
xt1_1 midp bp vss vss npn13G2 Nx=1
xt2_0 midn bn vss vss npn13G2 Nx=1
xt2_1 midn bn vss vss npn13G2 Nx=1
xrbp vbias bp vss rppd w=0.5e-6 l=69.9e-6 ; 35.7k
xrbn vbias bn vss rppd w=0.5e-6 l=69.9e-6
.ends mixer_quad
"""


def test_members_counted():
    assert lb.members(QUAD, lb.KINDS[0]) == ["xt1_0", "xt1_1", "xt2_0", "xt2_1"]


def test_perturbed_instance():
    text = lb.perturb_instance(QUAD, lb.KINDS[2], {"nsmm_rsh": 0.7, "nsmm_w": -0.7})
    line = [l for l in text.split("\n") if l.startswith("xrbp")][0]
    assert "rppd_pert" in line and "pert_nsmm_rsh=0.7" in line and "pert_nsmm_w=-0.7" in line
    assert "xrbn vbias bn vss rppd w" in text


def test_missing_instance_fails():
    with pytest.raises(lb.LeakError):
        lb.perturb_instance(QUAD, lb.KINDS[1], {"qarea": 1})


def test_kit_draws_fixed():
    body = (".subckt cap_cmim PLUS MINUS\n.param l=7u\n"
            ".param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'\n"
            "C1 1 MINUS cmim_core scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'\n.ends cap_cmim\n")
    text, names = lb.fixed_draws(body)
    assert names == ["cap_carea_mm"]
    assert "cap_carea_mm='(1)+(0.01)*pert_cap_carea_mm'" in text
    assert "gauss" not in text


def test_unknown_draw_fails():
    with pytest.raises(lb.LeakError):
        lb.fixed_draws(".param q='agauss(1, 0.1)'\n")
