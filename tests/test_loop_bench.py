import cmath
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
BENCH = os.path.join(ROOT, "benches", "loop.sp")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")


def ideal_loop(gain, pole1, pole2, sign=1):
    transconductance = -sign * gain * 1.1
    return f"""
.subckt testbias vcc vss range vbias vsense vb3 vifcm vtail
iref vcc vtail 50u
xnref vtail vtail vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
bgm 0 n1 i = {transconductance}*1e-3*v(vsense)*(1+v(range))
r1 n1 0 1k
c1 n1 0 {1 / (2 * math.pi * pole1 * 1e3)}
e2 n2 0 n1 0 1
r2 n2 n3 1k
c2 n3 0 {1 / (2 * math.pi * pole2 * 1e3)}
e3 n4 0 n3 0 1
ro n4 vbias 1k
rl vsense 0 10k
.ends testbias
xbias vcc 0 range vbias vsense vb3 vifcm vtail testbias
"""


def expected_margin(gain, pole1, pole2):
    low, high = 1e3, 1e10
    loop = lambda f: gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


def run_bench(tmp_path, circuit, vlogic):
    """Run the bench's own control block on an ideal loop in place of the core."""
    if shutil.which("ngspice") is None or not os.path.isfile(SPICEINIT):
        pytest.fail("ngspice or the kit's .spiceinit is missing")
    text = open(BENCH).read()
    head, rest = text.split("* CORE BIAS AND ITS LOAD", 1)
    control = rest[rest.index(".control"):]
    title, body = head.split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".include"))
    deck = "\n".join([title, ".lib cornerMOShv.lib mos_tt", ".param vdd=2.0", f".param vlogic={vlogic}",
                      ".option num_threads=1", body, circuit, control])
    (tmp_path / "loop_test.sp").write_text(deck)
    shutil.copy(SPICEINIT, tmp_path / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, HOME=str(tmp_path))
    output = subprocess.run(["ngspice", "-b", "loop_test.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env=env, timeout=300).stdout
    margins = [float(value) for value in re.findall(r"^pm_deg = (\S+)", output, re.M)]
    currents = [float(value) for value in re.findall(r"^iref_ua = (\S+)", output, re.M)]
    return margins, currents


def test_margin_of_known_loop_in_both_ranges(tmp_path):
    margins, currents = run_bench(tmp_path, ideal_loop(100.0, 1e5, 20e6), 1.0)
    expected = [expected_margin(200.0, 1e5, 20e6), expected_margin(100.0, 1e5, 20e6)]
    assert margins == pytest.approx(expected, abs=1.0)
    assert currents == pytest.approx([50.0, 50.0], abs=0.5)


def test_margin_order_follows_the_range(tmp_path):
    margins, _ = run_bench(tmp_path, ideal_loop(100.0, 1e5, 20e6), -0.5)
    expected = [expected_margin(50.0, 1e5, 20e6), expected_margin(100.0, 1e5, 20e6)]
    assert margins == pytest.approx(expected, abs=1.0)


def test_loop_below_unity_fails(tmp_path):
    margins, _ = run_bench(tmp_path, ideal_loop(0.3, 1e5, 20e6), 0.0)
    assert len(margins) == 2 and max(margins) < 45


def test_positive_feedback_fails(tmp_path):
    margins, _ = run_bench(tmp_path, ideal_loop(100.0, 1e5, 20e6, sign=-1), 0.0)
    assert len(margins) == 2 and max(margins) < 45
