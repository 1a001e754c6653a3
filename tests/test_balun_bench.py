import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
BENCH = os.path.join(ROOT, "benches", "balun.sp")


def stand_in(zcm_p=5.0, zcm_n=8.0, leak=0.01, half_load=60.0, gain=0.5, drop_p=0.06, drop_n=0.12, with_crf=True):
    """Resistive balun and ideal taps in place of rf_balun and the CB stages, with known answers."""
    common = f"""
icp 0 ccp dc 0 ac 1
icn 0 ccn dc 0 ac 1
rcp ccp 0 {zcm_p}
rcn ccn 0 {zcm_n}
"""
    if with_crf:
        common += f"ecrf crf 0 ccp 0 {leak}\nrlc crf 0 50\n"
    return f"""
vcc vcc 0 {{vdd}}
idp 0 dcp dc 0 ac 1
idn 0 dcn dc 0 ac 1 180
vmdp dcp dbp 0
vmdn dcn dbn 0
rdp dbp vcc {half_load}
rdn dbn vcc {half_load}
idcp dbp 0 dc {drop_p / half_load}
idcn dbn 0 dc {drop_n / half_load}
edrf drf 0 dbp dbn {gain}
rld drf 0 50
""" + common


def run_bench(tmp_path, circuit):
    """Run the bench's own control block on a stand-in circuit."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    text = open(BENCH).read()
    title = text.split("\n", 1)[0]
    control = text[text.index(".control"):]
    deck = "\n".join([title, ".param vdd=2.0", circuit, control])
    (tmp_path / "balun_test.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "balun_test.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, HOME=str(tmp_path)), timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", result.stdout, re.M)}
    return result.returncode, figures


def leak_iso(zcm, leak):
    amplitude = 0.012 * zcm * leak
    return 4.0 - 10 * math.log10(0.5 * amplitude ** 2 / 50 / 1e-3)


# COMMON MODE

def test_trap_impedance_takes_the_worse_collector(tmp_path):
    _, figures = run_bench(tmp_path, stand_in(zcm_p=5.0, zcm_n=8.0))
    assert figures["zcm_ohm"] == pytest.approx(8.0, rel=1e-3)


def test_trap_impedance_in_the_other_order(tmp_path):
    _, figures = run_bench(tmp_path, stand_in(zcm_p=8.0, zcm_n=5.0))
    assert figures["zcm_ohm"] == pytest.approx(8.0, rel=1e-3)


def test_leak_isolation_of_known_tap(tmp_path):
    _, figures = run_bench(tmp_path, stand_in(zcm_p=5.0, zcm_n=5.0, leak=0.01))
    assert figures["cm_leak_iso_db"] == pytest.approx(leak_iso(5.0, 0.01), abs=0.01)


def test_double_leak_reads_six_db_worse(tmp_path):
    _, single = run_bench(tmp_path, stand_in(leak=0.01))
    _, double = run_bench(tmp_path, stand_in(leak=0.02))
    assert single["cm_leak_iso_db"] - double["cm_leak_iso_db"] == pytest.approx(6.02, abs=0.01)


# DIFFERENTIAL GAIN

def test_gain_and_loss_of_known_balun(tmp_path):
    _, figures = run_bench(tmp_path, stand_in(half_load=60.0, gain=0.5))
    # 120 V across the pair, 60 V into 50 ohm: 36 W out of 60 W in
    assert figures["rf_gain_ohm"] == pytest.approx(72.0, rel=1e-3)
    assert figures["balun_loss_db"] == pytest.approx(10 * math.log10(60 / 36), abs=0.01)
    assert figures["zbalun_re_ohm"] == pytest.approx(120.0, rel=1e-3)


def test_swapped_secondary_keeps_gain(tmp_path):
    _, figures = run_bench(tmp_path, stand_in(gain=-0.5))
    assert figures["rf_gain_ohm"] == pytest.approx(72.0, rel=1e-3)


# SUPPLY DROP

def test_drop_takes_the_lower_collector(tmp_path):
    _, forward = run_bench(tmp_path, stand_in(drop_p=0.06, drop_n=0.12))
    _, reverse = run_bench(tmp_path, stand_in(drop_p=0.12, drop_n=0.06))
    assert forward["vdrop_mv"] == pytest.approx(120.0, rel=1e-3)
    assert reverse["vdrop_mv"] == pytest.approx(120.0, rel=1e-3)


# BROKEN RUNS

def test_missing_output_fails(tmp_path):
    code, figures = run_bench(tmp_path, stand_in(with_crf=False))
    assert code != 0
    assert "cm_leak_iso_db" not in figures and "zcm_ohm" not in figures
