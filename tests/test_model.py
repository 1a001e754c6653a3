import cmath
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
import viedra_model as model  # noqa: E402

BINS = 64
PHASE = 2 * math.pi * np.arange(BINS) / BINS


# SWITCHED TRANSCONDUCTANCE

def test_raised_cosine_fit_keeps_g0_and_g1():
    peak, centre = 0.2, math.radians(35)
    gm = peak * (1 + np.cos(PHASE - centre)) / 2
    stage = model.Stage.from_waveform(PHASE, gm)
    assert stage.g(0) == pytest.approx(0.1, rel=1e-9)
    assert abs(stage.g(1)) == pytest.approx(0.1, rel=1e-9)
    # peaking 35 deg after the LO's own peak, the fundamental lags by 35 deg
    assert math.degrees(stage.phase) == pytest.approx(-35, abs=1e-6)
    # the half-peak rectangle (alpha 0.5, height 0.2) would give g1 = 0.127
    assert stage.alpha == pytest.approx(0.6034, abs=1e-3)


def test_rectangle_coefficients_match_numerical_fourier_series():
    alpha, g_max = 0.3, 0.15
    phase = 2 * math.pi * np.arange(100000) / 100000
    wrapped = np.angle(np.exp(1j * phase))
    gm = np.where(np.abs(wrapped) < math.pi * alpha, g_max, 0.0)
    g0, harmonics = model.fourier_coefficients(phase, gm, harmonics=3)
    assert g0 == pytest.approx(model.rectangle_coefficient(g_max, alpha, 0), rel=1e-4)
    for n, gn in enumerate(harmonics, start=1):
        assert gn.real == pytest.approx(model.rectangle_coefficient(g_max, alpha, n), abs=1e-5)
        assert abs(gn.imag) < 1e-5


def test_fit_rejects_impossible_waveforms():
    with pytest.raises(model.ModelError):
        model.fit_rectangle(0.0, 0.01)
    with pytest.raises(model.ModelError):
        model.fit_rectangle(-0.1, 0.01)
    with pytest.raises(model.ModelError):
        model.fit_rectangle(0.1, 0.25)


# EQUATION 3.5

def test_cb_term_zero_leaves_the_ce_product():
    ce = model.Stage(0.4, 0.2, 0.3)
    cb = model.Stage(1.0, 0.3, 0.0)  # full duty: a constant gm, so no mixing
    ce_term, cb_term = model.output_current(ce, cb, 0.01)
    assert abs(cb_term) < 1e-15
    assert ce_term == pytest.approx(ce.g(1) * 0.01 / 2)


def test_cb_term_equal_to_ce_term_doubles_the_current():
    stage = model.Stage(0.4, 0.2, 0.3)
    ce_term, cb_term = model.output_current(stage, stage, 0.01)
    assert cb_term == pytest.approx(ce_term)
    single = model.rf_dbm(ce_term, 10.0)
    double = model.rf_dbm(ce_term + cb_term, 10.0)
    assert double - single == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_cb_drive_in_antiphase_cancels_the_ce_product():
    ce = model.Stage(0.4, 0.2, 0.3)
    cb = model.Stage(0.4, 0.2, 0.3 + math.pi)
    ce_term, cb_term = model.output_current(ce, cb, 0.01)
    assert abs(ce_term + cb_term) < 1e-12
    assert model.Operating(-30, ce, cb, 0.01).gm_phase_deg() == pytest.approx(180, abs=1e-6)


def test_cb_phase_sign():
    ce = model.Stage(0.4, 0.2, 0.0)
    lead = model.Operating(-30, ce, model.Stage(0.5, 0.1, math.radians(40)), 0.01)
    lag = model.Operating(-30, ce, model.Stage(0.5, 0.1, math.radians(-40)), 0.01)
    assert lead.gm_phase_deg() == pytest.approx(40)
    assert lag.gm_phase_deg() == pytest.approx(-40)


def test_available_if_power():
    # the IF level of the benches: -30 dBm from 100 ohm is 28.3 mV open circuit
    assert model.open_peak_for(-30) == pytest.approx(28.284e-3, rel=1e-4)


# COMPRESSION

def levels_with_gain(gains_db):
    """Levels 10 dB apart whose CE gm height follows the given gain steps."""
    out = []
    for k, gain in enumerate(gains_db):
        if_dbm = -30 + 10 * k
        stage = model.Stage(0.5, 0.2 * 10 ** (gain / 20), 0.0)
        cb = model.Stage(1.0, 0.3, 0.0)
        out.append(model.Operating(if_dbm, stage, cb, model.open_peak_for(if_dbm) / 2))
    return out


def test_output_p1db_found_where_gain_falls_one_db():
    levels = levels_with_gain([0.0, 0.0, -2.0])
    small = levels[0].rf_dbm(20.0) - levels[0].if_dbm
    # gm height is linear in dB of IF between -20 and -10 dBm, so the gain is 1 dB down at -15
    assert model.output_p1db(levels, 20.0) == pytest.approx(-15 + small - 1, abs=0.05)


def test_p1db_from_points_of_a_clipping_curve():
    inputs = [-30, -20, -10, -5, 0]
    outputs = [-29, -19, -9.5, -6, -4]  # gain -1 then 1.5, 2 and 5 dB down
    assert model.p1db_from_points(inputs, outputs) == pytest.approx(-9.5 + (1 - 0.5) / 1.5 * 3.5, abs=1e-9)
    with pytest.raises(model.ModelError):
        model.p1db_from_points(inputs, [p + 1 for p in inputs])


def test_output_p1db_fails_without_compression():
    with pytest.raises(model.ModelError):
        model.output_p1db(levels_with_gain([0.0, 0.0, -0.5]), 20.0)


def test_interpolation_outside_the_runs_fails():
    with pytest.raises(model.ModelError):
        model.interpolate_operating(levels_with_gain([0.0, 0.0]), -35)


# BLOCK-RUN MEASUREMENTS

def if_grid(periods=4):
    count = int(periods * characterise.F_LO / characterise.F_IF) * characterise.BINS
    return 2e-9 + np.arange(count) / (characterise.F_LO * characterise.BINS)


def test_gm_waveform_recovers_a_known_transconductance():
    grid = if_grid()
    lo_phase = 2 * math.pi * characterise.F_LO * grid
    gm = 0.1 * (1 + np.cos(lo_phase - 1.0))
    voltage = 0.01 * np.cos(2 * math.pi * characterise.F_IF * grid)
    phase, measured = characterise.gm_waveform(grid, gm * voltage, voltage, characterise.F_IF)
    expected = 0.1 * (1 + np.cos(phase - 1.0))
    assert np.max(np.abs(measured - expected)) < 1e-9


def test_drive_phase_both_signs():
    time = np.linspace(0, 1e-9, 40001)
    omega = 2 * math.pi * characterise.F_LO

    def waves(lead_deg):
        base = 0.3 * np.cos(omega * time)
        emitter = 0.05 * np.cos(omega * time)
        cb = emitter + 0.2 * np.cos(omega * time + math.radians(lead_deg))
        return {"v(xcore.bp)": base, "v(xcore.bn)": base, "v(xcore.xquad_midp)": emitter,
                "v(xcore.xquad_midn)": emitter, "v(xcore.xquad_cb)": cb}

    assert characterise.drive_phase_deg(time, waves(40), 0.5e-9, 1e-9) == pytest.approx(40, abs=0.1)
    assert characterise.drive_phase_deg(time, waves(-80), 0.5e-9, 1e-9) == pytest.approx(-80, abs=0.1)


def test_window_must_hold_whole_if_periods():
    time = np.linspace(0, 2e-9, 1001)
    with pytest.raises(characterise.CharacteriseError):
        characterise.uniform(time, np.zeros_like(time), 0.2e-9, 0.9e-9)


NETLIST = """* viedra_core
.subckt viedra_core vcc vss ifp ifn loe lob rfp rfn range
X1 xquad_midp bp vss vss npn13g2 nx=1
X2 xquad_midp bp vss vss npn13g2 nx=1
X3 xquad_midn bn vss vss npn13g2 nx=1
X4 xquad_midn bn vss vss npn13g2 nx=1
X5 rfp xquad_cb xquad_midp vss npn13g2 nx=1
C1 xquad_midp vss 1f
.ends viedra_core
"""


def test_sense_netlist_moves_only_the_ce_collectors():
    text, units = characterise.sense_netlist(NETLIST)
    assert units == 2
    assert "X1 vsense_cep0_c bp vss vss npn13g2" in text and "X2 vsense_cep1_c bp vss vss npn13g2" in text
    assert "X5 rfp xquad_cb xquad_midp vss npn13g2" in text
    assert "C1 xquad_midp vss 1f" in text
    assert "vsense_cep0 xquad_midp vsense_cep0_c 0" in text


def test_sense_netlist_keeps_each_unit_on_its_own_wiring_node():
    wired_text = NETLIST.replace("X1 xquad_midp bp vss vss", "X1 xquad_midp_w_c2 bp_w_base2 vss_w_e2 vss")
    text, units = characterise.sense_netlist(wired_text)
    assert units == 2
    assert "vsense_cep0 xquad_midp_w_c2 vsense_cep0_c 0" in text
    assert "X1 vsense_cep0_c bp_w_base2 vss_w_e2 vss npn13g2" in text


def test_sensed_currents_found_by_half():
    waves = {"v.xcore.vsense_cep0#branch": 1, "v.xcore.vsense_cep1#branch": 2, "v.xcore.vsense_cen0#branch": 3}
    assert characterise.sensed(waves, "p") == ["v.xcore.vsense_cep0#branch", "v.xcore.vsense_cep1#branch"]
    with pytest.raises(characterise.CharacteriseError):
        characterise.sensed({"v(rf)": 0}, "n")


def test_sense_netlist_fails_without_ce_units():
    with pytest.raises(characterise.CharacteriseError):
        characterise.sense_netlist(NETLIST.replace("bp vss vss", "bq vss vss").replace("bn vss vss", "bq vss vss"))
    with pytest.raises(characterise.CharacteriseError):
        characterise.sense_netlist(NETLIST.replace("X4 xquad_midn bn", "X4 xquad_midn bp"))


def test_missing_and_garbled_block_runs_fail(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_waveform(str(tmp_path / "block_high.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(rf)\n" + "".join(f"{k}e-12 0.1\n" for k in range(20)) + "21e-12 nan?\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_waveform(str(garbled))
    headless = tmp_path / "headless.txt"
    headless.write_text("".join(f"{k}e-12 0.1\n" for k in range(20)))
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_waveform(str(headless))
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_transimpedance(str(tmp_path / "output_network.txt"))
    partial = tmp_path / "partial.txt"
    partial.write_text("zr = -12.5\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_transimpedance(str(partial))


def test_command_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert characterise.main(["model"]) != 0


# LO LEAKAGE

def test_isolation_of_a_random_leak_alone():
    # |leak|^2 is exponential: its dB has mean rms - 2.51 dB and sigma 5.57 dB
    samples = model.isolation_samples(400.0, 40.0)
    assert np.mean(samples) == pytest.approx(40 + 2.507, abs=0.05)
    assert np.std(samples) == pytest.approx(5.570, abs=0.05)
    assert model.isolation_3sigma(400.0, 40.0) == pytest.approx(40 + 2.507 - 16.71, abs=0.15)


def test_isolation_of_a_fixed_leak_alone():
    assert model.isolation_3sigma(43.0, 300.0) == pytest.approx(43.0, abs=1e-6)
    assert model.isolation_3sigma(43.0, 50.0) < model.isolation_3sigma(43.0, 60.0)


def test_tone_amplitude_and_phase():
    grid = if_grid(periods=1)
    wave = 0.3 * np.cos(2 * math.pi * 140e9 * grid + 0.7) + 0.1 * np.cos(2 * math.pi * 138e9 * grid)
    phasor = characterise.tone(grid, wave, 140e9)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-9)
    assert cmath.phase(phasor) == pytest.approx(0.7, abs=1e-9)
    assert characterise.probe_phasor(2.0) == -2j  # 2 sin(wt) lags cos(wt) by 90 deg


def test_transimpedance_read(tmp_path):
    path = tmp_path / "output_network.txt"
    path.write_text("zr = -1.25e+01\nzi = -8.43e+00\n")
    assert characterise.read_transimpedance(str(path)) == complex(-12.5, -8.43)
