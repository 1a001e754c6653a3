import json
import math
import os
import statistics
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
    text = lb.perturb_instance(QUAD, "xrbp", "rppd", {"nsmm_rsh": 0.7, "nsmm_w": -0.7})
    line = [l for l in text.split("\n") if l.startswith("xrbp")][0]
    assert "rppd_pert" in line and "pert_nsmm_rsh=0.7" in line and "pert_nsmm_w=-0.7" in line
    assert "xrbn vbias bn vss rppd w" in text


def test_missing_instance_fails():
    with pytest.raises(lb.LeakError):
        lb.perturb_instance(QUAD, "xt3_0", "npn13G2", {"qarea": 1})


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


# WANTED TONE AND DBC

def test_wanted_phasor_of_known_sine(tmp_path):
    sine_file(tmp_path / "wanted.txt", 0.01, 0, frequency=lb.F_RF, stop=38e-9)
    assert abs(lb.wanted_phasor(str(tmp_path))) == pytest.approx(0.01, rel=1e-4)


def test_wanted_phasor_ignores_the_lo():
    time = np.arange(35e-9, 38e-9 + 1e-16, 0.25e-12)
    value = 0.01 * np.sin(2 * math.pi * lb.F_RF * time) + 0.05 * np.sin(2 * math.pi * lb.F_LO * time)
    phasor = lb.tone_phasor(time, value, lb.F_RF, *lb.WANTED_WINDOW)
    assert abs(phasor) == pytest.approx(0.01, rel=1e-3)


def test_missing_wanted_run_fails(tmp_path):
    sine_file(tmp_path / "leak.txt", 0.01, 0, frequency=lb.F_RF, stop=38e-9)
    with pytest.raises(lb.LeakError):
        lb.wanted_phasor(str(tmp_path))


def test_garbled_wanted_run_fails(tmp_path):
    sine_file(tmp_path / "wanted.txt", 0.01, 0, frequency=lb.F_RF, stop=38e-9)
    lines = open(tmp_path / "wanted.txt").read().split("\n")
    lines[-40] = lines[-40].split()[0]
    open(tmp_path / "wanted.txt", "w").write("\n".join(lines))
    with pytest.raises(lb.LeakError):
        lb.wanted_phasor(str(tmp_path))


def test_wanted_run_that_stopped_early_fails(tmp_path):
    sine_file(tmp_path / "wanted.txt", 0.01, 0, frequency=lb.F_RF, stop=37.5e-9)
    with pytest.raises(lb.LeakError):
        lb.wanted_phasor(str(tmp_path))


def test_dbc_of_known_phasors():
    # 1 mV against 10 mV is -20 dBc whatever the phases, and the sign follows the order
    assert lb.dbc(1e-3j, -10e-3) == pytest.approx(-20.0, abs=1e-9)
    assert lb.dbc(-10e-3, 1e-3j) == pytest.approx(20.0, abs=1e-9)
    assert lb.dbc(2e-3, 1e-3) == pytest.approx(6.0206, abs=1e-3)


def test_dbc_of_silent_tone_fails():
    with pytest.raises(lb.LeakError):
        lb.dbc(1e-3, 0.0)


def test_if_source_of_minus_30_dbm():
    # ports.inc: -30 dBm available from 100 ohm differential is 28.3 mV open circuit
    assert lb.if_open_volts() == pytest.approx(28.284e-3, rel=1e-4)


def test_gain_and_dbc_in_the_summary():
    wanted = math.sqrt(1e-3)  # 31.6 mV peak in 50 ohm is -20 dBm
    nominal = 1e-4
    results = {"t1": {1: nominal + 1e-4}, "t3": {1: nominal + 1e-4j}}
    entry = lb.summary_figures(nominal, wanted, results, {"t1": 4, "t3": 4}, ["t1", "t3"],
                               {"t1": "T1/T2 unit", "t3": "T3/T4 unit"})
    assert entry["wanted tone at 140 GHz (dBm)"] == pytest.approx(-20.0, abs=1e-6)
    assert entry["gain (dB)"] == pytest.approx(10.0, abs=1e-6)
    # each kind: four devices of 0.1 mV, 0.2 mV rms, -43.98 dBc
    assert entry["T1/T2 unit, all (dBc)"] == pytest.approx(-43.98, abs=0.005)
    assert entry["random leak of the kinds above (dBc)"] == pytest.approx(20 * math.log10(2e-4 * math.sqrt(2) / wanted), abs=1e-6)
    assert entry["fixed leak (dBc)"] == pytest.approx(20 * math.log10(1e-4 / wanted), abs=1e-6)


# QUANTILE

def test_quantile_of_a_one_line_leak():
    # A zero-mean leak on one line, rms a: isolation falls below the 0.135% quantile when |z| exceeds
    # the two-sided point of 0.135%, 3.205
    rms = 1e-3
    z = statistics.NormalDist().inv_cdf(1 - lb.QUANTILE / 100 / 2)
    figures = lb.predict(0.0, [(rms, 1)])
    assert figures["quantile_db"] == pytest.approx(float(lb.isolation_db(rms * z)), abs=0.15)
    assert figures["quantile_db"] == pytest.approx(float(lb.isolation_db(rms)) - 10.12, abs=0.15)


def test_quantile_follows_the_rms():
    # twice the rms is 6 dB lower
    one = lb.predict(0.0, [(1e-3, 1)])["quantile_db"]
    two = lb.predict(0.0, [(2e-3, 1)])["quantile_db"]
    assert one - two == pytest.approx(6.02, abs=0.05)


def test_population_figure_of_a_one_line_leak():
    # mean minus 3 sigma of a one-line leak: the rms isolation minus 23.4 dB
    figures = lb.predict(0.0, [(5e-4, 2)])
    assert figures["population_db"] == pytest.approx(float(lb.isolation_db(5e-4 * math.sqrt(2))) - 23.4, abs=0.2)


def test_quantile_of_fixed_leak_alone():
    figures = lb.predict(0.01, [(0.0, 2)], population=1000, sets=100)
    assert figures["quantile_db"] == pytest.approx(float(lb.isolation_db(0.01)), abs=1e-9)


# WIRED CORE

CORE = """* two columns, named as Magic names the drawn core
.subckt viedra_core vcc vss ifp ifn loe lob rfp rfn range
X0 xquad_midn bn vss vss npn13g2 nx=1
X1 xquad_midp bp vss vss npn13g2 nx=1
X2 rfp xquad_cb xquad_midp vss npn13g2 nx=1
X3 rfn xquad_cb xquad_midn vss npn13g2 nx=1
X4 loe bp cap_cmim l=3.44u w=3.44u
X5 loe bn cap_cmim l=3.44u w=3.44u
Xbuffer_xqfp vcc ifp xbuffer_emitp vss npn13g2v nx=2 le=2.5e-06
Xbuffer_xqfn vcc ifn xbuffer_emitn vss npn13g2v nx=2 le=2.5e-06
X6 xbuffer_emitp vtail vss vss sg13_hv_nmos w=77.5u l=1u
X7 vss vtail xbuffer_emitp vss sg13_hv_nmos w=77.5u l=1u
X8 bp net_1 vss rppd l=34.95u w=0.5u b=0
X9 vbias net_1 vss rppd l=34.95u w=0.5u b=0
C0 bp vss 3f
.ends viedra_core
"""

REPORT = {
    "columns": [{"x_um": -5.0, "half": "p"}, {"x_um": 5.0, "half": "n"}],
    "ladders": [
        {"net": "bp", "segments": [{"from": "root", "to": "base0", "r_typ_ohm": 1.0, "r_high_ohm": 2.0,
                                    "l_ph": 5.0, "length_um": 10.0}],
         "taps": [{"node": "base0", "device": "ce", "column": 0, "terminal": 1}]},
    ],
}

KIND = {kind.name: kind for kind in lb.KINDS}


def devices():
    return lb.extracted_devices(CORE)


def test_units_of_column_zero():
    assert lb.extracted_device(devices(), ["p", "n"], KIND["t1"], 0).name == "X1"
    assert lb.extracted_device(devices(), ["p", "n"], KIND["t3"], 0).name == "X2"
    assert lb.extracted_device(devices(), ["p", "n"], KIND["lo_mim"], 0).name == "X4"
    assert lb.unit_count(devices(), ["p", "n"], KIND["t1"]) == 2


def test_column_on_the_n_half_fails():
    with pytest.raises(lb.LeakError):
        lb.extracted_device(devices(), ["p", "n"], KIND["t1"], 1)
    with pytest.raises(lb.LeakError):
        lb.extracted_device(devices(), ["p", "n"], KIND["t1"], 2)


def test_unit_count_against_columns_fails():
    with pytest.raises(lb.LeakError):
        lb.extracted_device(devices(), ["p", "n", "p"], KIND["t1"], 0)


def test_signature_with_one_device():
    assert lb.extracted_device(devices(), ["p", "n"], KIND["follower"], 0).name == "Xbuffer_xqfp"


def test_signature_with_two_devices_fails():
    # the tail drawn as two fingers, drain and source either way round
    with pytest.raises(lb.LeakError, match="2 extracted"):
        lb.extracted_device(devices(), ["p", "n"], KIND["tail"], 0)


def test_signature_with_no_device_fails():
    # R_B drawn as two halves in series
    with pytest.raises(lb.LeakError, match="0 extracted"):
        lb.extracted_device(devices(), ["p", "n"], KIND["rb"], 0)


def test_extraction_without_the_cell_fails():
    with pytest.raises(lb.LeakError):
        lb.extracted_devices(CORE.replace("viedra_core", "other_cell"))


def test_name_twice_in_the_netlist_fails():
    with pytest.raises(lb.LeakError):
        lb.perturb_instance(CORE + "X1 a b c d npn13g2 nx=1\n", "X1", "npn13G2", {"qarea": 1})


class FakeSetup:
    circuits = {"cir/if_buffer.spice": "xqfp vcc ifp emitp vss npn13G2v Nx=2\nxqfn vcc ifn emitn vss npn13G2v Nx=2\n"}


def wired_core(tmp_path, kinds=("t1", "t3"), column=None):
    (tmp_path / "core.spice").write_text(CORE)
    (tmp_path / "report.json").write_text(json.dumps(REPORT))
    others = [kind for kind in lb.KINDS if kind.name not in kinds]
    return lb.WiredCore(FakeSetup(), str(tmp_path / "core.spice"), str(tmp_path / "report.json"),
                        [KIND[name] for name in kinds], others, column)


def changed_lines(before, after):
    return [(old, new) for old, new in zip(before.split("\n"), after.split("\n")) if old != new]


def test_wired_perturbation_moves_exactly_one_device(tmp_path):
    core = wired_core(tmp_path)
    assert core.column == 0 and core.counts == {"t1": 2, "t3": 2}
    base = core.base()["cir/viedra_core.spice"]
    assert "Rw_bp_w0" in base and "X1 xquad_midp bp_w_base0 vss vss npn13g2 nx=1" in base
    changed = changed_lines(base, core.perturbed(KIND["t1"], {"qarea": 1.0})["cir/viedra_core.spice"])
    assert changed == [("X1 xquad_midp bp_w_base0 vss vss npn13g2 nx=1",
                        "X1 xquad_midp bp_w_base0 vss vss npn13G2_pert nx=1 pert_qarea=1")]
    changed = changed_lines(base, core.perturbed(KIND["t3"], {"qarea": 2.0})["cir/viedra_core.spice"])
    assert [old.split()[0] for old, _ in changed] == ["X2"] and changed[0][1].endswith("pert_qarea=2")


def test_wired_core_names_the_kinds_left_on_the_schematic(tmp_path):
    notes = wired_core(tmp_path).notes
    assert any(note.startswith("rb stays on the schematic: rb: 0 extracted") for note in notes)
    assert any(note.startswith("tail stays on the schematic: tail: 2 extracted") for note in notes)
    assert any(note.startswith("follower was not run") for note in notes)


def test_wired_kind_without_a_device_fails(tmp_path):
    with pytest.raises(lb.LeakError):
        wired_core(tmp_path, kinds=("t1", "rb"))


def test_wired_core_without_ladders_fails(tmp_path):
    core = wired_core(tmp_path)
    report = dict(REPORT)
    del report["ladders"]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(lb.LeakError):
        lb.WiredCore(FakeSetup(), str(tmp_path / "core.spice"), str(tmp_path / "report.json"),
                     core.kinds, [], None)


# RECORD OF THE NETWORKS

def test_network_values():
    circuits = {
        "cir/lo_match.spice": "xcsh lo vss cap_cmim w=6.5e-6 l=6.5e-6 ; 64 fF\nxle lo loe ind_q15 l=15p\n"
                              "xlb lo lobr ind_q15 l=100p ; weak\n",
        "cir/rf_balun.spice": "xtr rfp ct rfn rf vss xfmr_q15\n+ lp=27p    ; one turn\n+ ls=38p\n+ k=0.7\n"
                              "xcp rfp rfn cap_cmim w=1.2e-6 l=1.2e-6\n",
    }
    text = lb.network_values(circuits)
    assert text == ("xcsh w=6.5e-6 l=6.5e-6, xle l=15p, xlb l=100p, xtr lp=27p ls=38p, "
                    "xcp w=1.2e-6 l=1.2e-6, xct not found in cir/rf_balun.spice")
