import json
import math
import os
import shlex
import sys
import tomllib

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import wired  # noqa: E402
import wiring_runs as wr  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
CONFIG = os.path.join(ROOT, "signoff", "viedra.toml")
CORE_CONFIG = os.path.join(ROOT, "signoff", "viedra_core.toml")
DECK = os.path.join(ROOT, "benches", "conv.sp")


def read(path):
    with open(path) as handle:
        return handle.read()


def write(path, text):
    os.makedirs(os.path.dirname(str(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def benches_of(data):
    return {entry["name"]: entry for entry in data.get("bench", [])}


def without_benches(data):
    return {key: value for key, value in data.items() if key != "bench"}


# CONFIGURATION COPIES

def test_wired_and_bare_copies_change_only_the_commands():
    text = read(CONFIG)
    original = tomllib.loads(text)
    before = benches_of(original)
    for bare in (True, False):
        commands = {bench: wr.edit_command(wr.bench_command(text, CONFIG, bench), bare=bare) for bench in wr.COMPARED}
        edited = tomllib.loads(wr.copy_config(text, CONFIG, commands=commands))
        assert without_benches(edited) == without_benches(original)
        after = benches_of(edited)
        assert list(before) == list(after)
        for name in before:
            if name in wr.COMPARED:
                old = [token for token in shlex.split(before[name]["command"]) if token != "--bare"]
                new = shlex.split(after[name]["command"])
                assert new == (old[:3] + ["--bare"] + old[3:] if bare else old)
                assert {key: value for key, value in after[name].items() if key != "command"} == \
                    {key: value for key, value in before[name].items() if key != "command"}
            else:
                assert after[name] == before[name]
        phase = ["python3", "model/characterise.py", "phase"] + (["--bare"] if bare else [])
        assert shlex.split(after["lo_phase"]["command"]) == phase


def test_rc_copy_with_added_benches():
    text = read(CONFIG)
    command = wr.bench_command(text, CONFIG, "conv")
    added = {"name": "conv_short_lo", "command": wr.edit_command(command, script="benches/wired_rc.py",
                                                                 options=["--short", "lo"], minutes_factor=3,
                                                                 bare=False),
             "cell": "viedra_core", "minutes": 45}
    edited = wr.copy_config(text, CONFIG, parasitics="rc", patience=3,
                            commands={"conv": wr.edit_command(command, script="benches/wired_rc.py", bare=True,
                                                              minutes_factor=3)},
                            benches=[added])
    original, copied = tomllib.loads(text), tomllib.loads(edited)
    assert copied["patience"] == 3 and "patience" not in original
    assert copied["cell"][0]["parasitics"] == "rc" and original["cell"][0]["parasitics"] == "c"
    assert {key: value for key, value in copied["cell"][0].items() if key != "parasitics"} == \
        {key: value for key, value in original["cell"][0].items() if key != "parasitics"}
    assert benches_of(copied)["conv_short_lo"] == added
    assert shlex.split(benches_of(copied)["conv"]["command"])[1:6] == ["benches/wired_rc.py", "benches/conv.sp",
                                                                       "--bare", "--minutes", "132"]
    assert shlex.split(added["command"])[:6] == ["python3", "benches/wired_rc.py", "benches/conv.sp", "--short", "lo",
                                                 "--minutes"]
    assert "--bare" not in shlex.split(added["command"])
    rest = {key: value for key, value in copied.items() if key not in ("patience", "cell", "bench")}
    assert rest == {key: value for key, value in original.items() if key not in ("cell", "bench")}
    assert [name for name in benches_of(copied)] == [name for name in benches_of(original)] + ["conv_short_lo"]


def test_core_copy_changes_the_parasitics_alone():
    text = read(CORE_CONFIG)
    edited = wr.copy_config(text, CORE_CONFIG, parasitics="rc")
    assert [line for line in edited.splitlines() if line != 'parasitics = "rc"'] == \
        [line for line in text.splitlines() if line != 'parasitics = "c"']


@pytest.mark.parametrize("change,match", [
    (dict(commands={"nobench": "python3 benches/wired.py x"}), "no bench nobench"),
    (dict(commands={"settle": "python3 benches/wired.py x"}), "settle has no command"),
    (dict(benches=[{"name": "conv", "command": "x"}]), "there already"),
])
def test_copy_of_what_is_not_there_fails(change, match):
    with pytest.raises(wr.RecordError, match=match):
        wr.copy_config(read(CONFIG), CONFIG, **change)


def test_copy_without_the_key_fails():
    text = '[[cell]]\nname = "viedra_core"\nschematic = "cir/viedra_core.spice"\n'
    with pytest.raises(wr.RecordError, match="no parasitics"):
        wr.copy_config(text, "case", parasitics="rc")
    with pytest.raises(wr.RecordError, match="patience already"):
        wr.copy_config("patience = 2\n" + text, "case", patience=3)


def test_edit_command():
    command = "python3 benches/wired.py benches/conv.sp --minutes 44 --post 'python3 benches/measure.py conv'"
    assert shlex.split(wr.edit_command(command, deck="build/records/lo-up/conv_lo_up.sp")) == \
        ["python3", "benches/wired.py", "build/records/lo-up/conv_lo_up.sp", "--minutes", "44", "--post",
         "python3 benches/measure.py conv"]
    assert shlex.split(wr.edit_command(command, minutes_factor=3))[4] == "132"
    assert shlex.split(wr.edit_command(command, bare=True))[3] == "--bare"
    twice = wr.edit_command(wr.edit_command(command, bare=True), bare=True)
    assert shlex.split(twice).count("--bare") == 1
    assert "--bare" not in shlex.split(wr.edit_command(twice, bare=False))
    with pytest.raises(wr.RecordError, match="no --minutes"):
        wr.edit_command("python3 model/characterise.py phase", minutes_factor=3)
    with pytest.raises(wr.RecordError, match="no command of"):
        wr.edit_command("python3 layout/wiring.py build/gds/viedra_core_wiring.json", options=["--bare"])


def test_deck_copy_changes_one_parameter():
    text = read(DECK)
    copied = wr.deck_with_parameter(text, "benches/conv.sp", "lo_open", 1.415)
    old, new = text.splitlines(), copied.splitlines()
    assert new[0] == old[0]
    assert new[1] == "* Written by benches/wiring_runs.py from benches/conv.sp: lo_open = 1.415 in place of 1.002"
    changed = [(a, b) for a, b in zip(old[1:], new[2:]) if a != b]
    assert len(new) == len(old) + 1
    assert changed == [(".param lo_open=1.002 if_open=28.284m", ".param lo_open=1.415 if_open=28.284m")]


@pytest.mark.parametrize("text", [
    "title\n.param if_open=1\n",
    "title\n.param lo_open=1\n.param lo_open=2\n",
    "* no title\n.param lo_open=1\n",
])
def test_deck_without_exactly_one_parameter_fails(text):
    with pytest.raises(wr.RecordError):
        wr.deck_with_parameter(text, "case", "lo_open", 1.415)


def test_report_with_resistance_alone():
    raw = json.loads(read(os.path.join(CASES, "wired_report.json")))
    copied = wr.resistance_report(raw, ["LOE", "xquad_cb", "vcc"], "case")
    assert [ladder["net"] for ladder in copied["ladders"]] == ["loe", "xquad_cb"]
    assert copied["columns"] == raw["columns"]
    original = {ladder["net"]: ladder for ladder in raw["ladders"]}
    for ladder in copied["ladders"]:
        assert all(segment["l_ph"] == 0.0 for segment in ladder["segments"])
        stripped = [{key: value for key, value in segment.items() if key != "l_ph"} for segment in ladder["segments"]]
        assert stripped == [{key: value for key, value in segment.items() if key != "l_ph"}
                            for segment in original[ladder["net"]]["segments"]]
        assert ladder["taps"] == original[ladder["net"]]["taps"]
    assert any(segment["l_ph"] for segment in original["loe"]["segments"])
    assert wired.check_report(copied, "copy")["ladders"][0]["net"] == "loe"
    with pytest.raises(wr.RecordError, match="no ladder"):
        wr.resistance_report(raw, ["rfp"], "case")


def test_network_values_of_the_project():
    values = wr.network_values(ROOT)
    for name in ("xcsh ", "xle l=", "xlb l=", "xtr lp=", "xcp ", "xct "):
        assert name in values
    assert " ls=" in values


def test_network_without_an_element_fails(tmp_path):
    write(tmp_path / "cir" / "lo_match.spice", ".subckt lo_match lo loe lob vss\nxle lo loe ind_q15 l=15p\n"
          ".ends lo_match\n")
    write(tmp_path / "cir" / "rf_balun.spice", read(os.path.join(ROOT, "cir", "rf_balun.spice")))
    with pytest.raises(wr.RecordError, match="xcsh, xlb"):
        wr.network_values(str(tmp_path))


# RUNS

SIM_LOG = """conv tt: cg_high_db=1.66, cg_low_db=0.83, vce_max_v=1.174..1.207
conv slow_hot: the command of bench conv exited with 1: wired: ngspice failed; see build/x/command.log
fixed_leak tt: fixed_leak_iso_db=48.9..51.5
row vce_max, met: 1.30431 V (at most 1.4) at tt; 2 values from 1.2774 to 1.3043
Not a sign-off. Configured netlists; runs in build/x/spec
"""


def test_failed_and_unreported_runs():
    failures = wr.run_failures(SIM_LOG, ["conv", "fixed_leak"], ["tt", "slow_hot"])
    assert failures[0].startswith("conv slow_hot: the command of bench conv exited with 1")
    assert failures[1:] == ["fixed_leak slow_hot: not reported"]
    assert wr.run_failures(SIM_LOG, ["conv", "fixed_leak"], ["tt"]) == []


def test_call_status():
    for status, failures, failed in ((0, [], False), (1, [], False), (1, ["conv tt: x"], True), (2, [], True),
                                     (None, [], True)):
        call = wr.Call(["signoff", "sim"], "sim.log", ["conv"], ["tt"])
        call.status, call.failures = status, failures
        assert call.failed() == failed
    call = wr.Call(["signoff", "validate"], "validate.log")
    call.status = 1
    assert call.failed()


# FIGURES

def run_folder(out, bench, corner, text):
    return write(os.path.join(str(out), "spec", bench, corner, "command.log"), text)


CONV_LOG = """quad_high_ma = 13.3
power_high_mw = 35.9
quad_low_ma = 9.0
cg_high_db = 1.66
vce_max_v = 1.207
high range: highest npn13G2 V_CE at vce_t3
cg_low_db = 0.83
vce_max_v = 1.174
"""


def test_printed_figures_take_their_ranges(tmp_path):
    run_folder(tmp_path, "conv", "tt", CONV_LOG)
    figures = wr.run_figures(str(tmp_path), ["conv"], ["tt"])
    assert figures[("conv.vce_max_v", "tt", "high")] == 1.207
    assert figures[("conv.vce_max_v", "tt", "low")] == 1.174
    assert figures[("conv.cg_low_db", "tt", "low")] == 0.83
    assert figures[("conv.power_high_mw", "tt", "high")] == 35.9


def test_figure_that_is_no_number_is_missing(tmp_path):
    run_folder(tmp_path, "conv", "tt", CONV_LOG.replace("cg_high_db = 1.66", "cg_high_db = nan"))
    assert ("conv.cg_high_db", "tt", "high") not in wr.run_figures(str(tmp_path), ["conv"], ["tt"])


def test_shift_signs_in_both_orders(tmp_path):
    run_folder(tmp_path / "bare", "conv", "tt", CONV_LOG)
    run_folder(tmp_path / "wired", "conv", "tt", CONV_LOG.replace("1.66", "7.53").replace("1.174", "1.2"))
    bare = wr.run_figures(str(tmp_path / "bare"), ["conv"], ["tt"])
    wired_side = wr.run_figures(str(tmp_path / "wired"), ["conv"], ["tt"])
    rows, missing = wr.compare(bare, wired_side)
    assert missing == []
    shifts = {(figure, label): shift for figure, _, label, _, _, shift in rows}
    assert shifts[("conv.cg_high_db", "high")] == pytest.approx(5.87)
    assert shifts[("conv.vce_max_v", "low")] == pytest.approx(0.026)
    assert shifts[("conv.cg_low_db", "low")] == 0
    text = wr.shift_table(rows, "bare", "wired")
    assert any(line.split() == ["conv.cg_high_db", "tt", "high", "1.66", "7.53", "+5.87"] for line in text.splitlines())

    rows, _ = wr.compare(wired_side, bare)
    text = wr.shift_table(rows, "wired", "bare")
    assert any(line.split() == ["conv.cg_high_db", "tt", "high", "7.53", "1.66", "-5.87"] for line in text.splitlines())


def test_missing_figure_or_failed_run_fails(tmp_path):
    run_folder(tmp_path / "bare", "conv", "tt", CONV_LOG)
    run_folder(tmp_path / "wired", "conv", "tt", CONV_LOG.replace("cg_low_db = 0.83\n", ""))
    bare = wr.run_figures(str(tmp_path / "bare"), ["conv"], ["tt"])
    wired_side = wr.run_figures(str(tmp_path / "wired"), ["conv"], ["tt"])
    for first, second in ((bare, wired_side), (wired_side, bare)):
        rows, missing = wr.compare(first, second)
        assert missing == [("conv.cg_low_db", "tt", "low")]
        assert "missing" in wr.shift_table(rows, "one", "two")
        assert wr.finish("case", [], [], missing, None, root=ROOT) == 1

    rows, missing = wr.compare(bare, bare)
    record = tmp_path / "runs" / "case.txt"
    call = wr.Call(["signoff", "sim"], "sim.log", ["conv"], ["tt"])
    for status, failures, result in ((0, [], 0), (1, [], 0), (1, ["conv tt: not reported"], 1), (2, [], 1)):
        call.status, call.failures = status, failures
        assert wr.finish("case", [call], [wr.shift_table(rows, "a", "b")], missing, str(record), root=ROOT) == result
    lines = read(record).splitlines()
    assert lines[0] == "case"
    assert lines[1].startswith("Written by benches/wiring_runs.py on ") and "work tree at commit " in lines[1]
    assert lines[2].startswith("LO match and balun: xcsh ")


def test_networks_changed_during_the_runs_fail(tmp_path):
    before = wr.network_values(ROOT)
    assert wr.finish("case", [], [], [], None, root=ROOT, networks=before) == 0
    assert wr.finish("case", [], [], [], None, root=ROOT, networks=before.replace("xle l=", "xle l=1")) == 1


def test_run_folder_without_a_log_leaves_its_figures_missing(tmp_path):
    run_folder(tmp_path, "conv", "tt", CONV_LOG)
    figures = wr.run_figures(str(tmp_path), ["conv", "fixed_leak"], ["tt", "slow_hot"])
    assert {key[0].split(".")[0] for key in figures} == {"conv"}


# ALIKE TEST

@pytest.mark.parametrize("figure,bare,close,far", [
    ("cg_high_db", 1.66, (4.81, 4.0), (4.81, 3.5)),
    ("quad_low_ma", 9.0, (8.2, 8.6), (8.2, 8.7)),
    ("vce_max_v", 1.207, (1.339, 1.320), (1.339, 1.310)),
])
def test_alike_in_both_orders(figure, bare, close, far):
    for magic, report in (close, close[::-1]):
        difference, _, same = wr.alike(figure, bare, magic, report)
        assert same and difference == pytest.approx(report - magic)
    for magic, report in (far, far[::-1]):
        assert not wr.alike(figure, bare, magic, report)[2]


def test_quad_tolerance_is_five_percent_of_the_bare_current():
    assert wr.alike("quad_high_ma", 10.0, 9.0, 9.49)[1] == pytest.approx(0.5)
    assert wr.alike("quad_high_ma", 10.0, 9.0, 9.49)[2]
    assert not wr.alike("quad_high_ma", 10.0, 9.0, 9.51)[2]
    with pytest.raises(wr.RecordError):
        wr.alike("power_high_mw", 35.9, 32.9, 33.0)


def test_alike_table_reports_a_missing_figure():
    figures = {}
    for side, shift in (("conv", 0.0), ("rc", 0.1), ("conv_resistance", 0.11)):
        for name, label in wr.conv_labels():
            figures[(side, name, label)] = 1.0 + shift
    table, missing, verdicts = wr.alike_table(figures, "tt")
    assert missing == [] and len(verdicts) == 6 and all(verdicts)
    del figures[("rc", "vce_max_v", "low")]
    table, missing, verdicts = wr.alike_table(figures, "tt")
    assert missing == [("rc.vce_max_v", "tt", "low")] and len(verdicts) == 5
    assert "missing" in table.splitlines()[-1]


# MIDDLE NODE IMPEDANCE

def sweep(real):
    frequency = [1e9 + 0.25e9 * k for k in range(1197)]
    return frequency, [real(f) for f in frequency]


def dip(f, centre, depth):
    return depth * math.exp(-((f - centre) / 10e9) ** 2)


def test_least_real_part_in_both_orders():
    frequency, real = sweep(lambda f: 20 - dip(f, 69e9, 30) - dip(f, 250e9, 10))
    least, where = wr.least_real(frequency, real)
    assert least == pytest.approx(-10.0) and where == pytest.approx(69e9)
    frequency, real = sweep(lambda f: 20 - dip(f, 69e9, 10) - dip(f, 250e9, 30))
    least, where = wr.least_real(frequency, real)
    assert least == pytest.approx(-10.0) and where == pytest.approx(250e9)
    assert wr.least_real([1.0, 2.0, 3.0], [5.0, 4.0, 4.0]) == (4.0, 2.0)


def zmid_file(folder, mode, label, rows, header="frequency z_re z_im"):
    return write(os.path.join(str(folder), f"zmid_{mode}_{label}.txt"),
                 header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_zmid_figures_of_a_known_sweep(tmp_path):
    frequency, real = sweep(lambda f: 5 - dip(f, 138e9, 8))
    rows = [(f, r, f / 1e10) for f, r in zip(frequency, real)]
    zmid_file(tmp_path, "dm", "high", rows)
    least, where, spots = wr.zmid_figures(str(tmp_path), "dm", "high")
    assert least == pytest.approx(-3.0) and where == pytest.approx(138e9)
    assert spots[0][1] == pytest.approx(6.9) and spots[1][0] == pytest.approx(-3.0)


@pytest.mark.parametrize("rows,header", [
    ([(1e9, 1.0, 0.0), (150e9, 2.0, 0.0)], "frequency z_re z_im"),
    ([(1e9, 1.0, 0.0), (300e9, 2.0)], "frequency z_re z_im"),
    ([(1e9, 1.0, 0.0), (300e9, 2.0, 0.0)], "frequency z_im z_x"),
    ([], "frequency z_re z_im"),
])
def test_garbled_or_short_sweep_fails(tmp_path, rows, header):
    zmid_file(tmp_path, "cm", "low", rows, header)
    with pytest.raises(wr.RecordError):
        wr.zmid_figures(str(tmp_path), "cm", "low")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(wr.RecordError, match="no wrdata file"):
        wr.zmid_figures(str(tmp_path), "cm", "low")


def test_zmid_deck_drives_both_middle_nodes():
    text = read(os.path.join(ROOT, "benches", "zmid.sp"))
    assert "imid_p 0 xdut.xcore.xquad_midp dc 0 ac 0.5" in text
    assert "imid_n 0 xdut.xcore.xquad_midn dc 0 ac {0.5*sign_n}" in text
    assert ".param lo_open=0 if_open=0" in text
    assert "ac lin 1197 1e9 300e9" in text


def middle_report(via_typ=9.0):
    """Two columns of xquad_midp: a joining line from the root, and at each unit a via riser that
    splits into the CE collector's branch and the CB emitter's."""
    segments, taps = [], []
    for column, start in ((0, "root"), (1, "c0")):
        segments += [
            {"from": start, "to": f"c{column}", "r_typ_ohm": 2.0, "r_high_ohm": 2.0, "l_ph": 6.0, "length_um": 7.0},
            {"from": f"c{column}", "to": f"riser{column}", "r_typ_ohm": via_typ, "r_high_ohm": 20.0,
             "l_ph": 0.0, "length_um": 0.0},
            {"from": f"riser{column}", "to": f"ce{column}", "r_typ_ohm": 0.8, "r_high_ohm": 1.7, "l_ph": 0.2,
             "length_um": 0.4},
            {"from": f"riser{column}", "to": f"cb{column}", "r_typ_ohm": 0.25, "r_high_ohm": 0.25, "l_ph": 2.0,
             "length_um": 4.2}]
        taps += [{"node": f"ce{column}", "device": "ce", "column": column, "terminal": 0},
                 {"node": f"cb{column}", "device": "cb", "column": column, "terminal": 2}]
    raw = {"columns": [{"half": "p", "x_um": -5.0}, {"half": "p", "x_um": 5.0}],
           "ladders": [{"net": "xquad_midp", "segments": segments, "taps": taps}]}
    return wired.check_report(raw, "case")


def test_unit_nodes_where_collector_meets_emitter():
    assert wr.unit_junctions(middle_report(), "xquad_midp") == ["xquad_midp_w_riser0", "xquad_midp_w_riser1"]
    with pytest.raises(wr.RecordError, match="differ between typical and high-end"):
        wr.unit_junctions(middle_report(via_typ=0.0), "xquad_midp")
    with pytest.raises(wr.RecordError, match="0 ladders of xquad_midn"):
        wr.unit_junctions(middle_report(), "xquad_midn")


def test_units_deck_spreads_the_drive():
    text = read(os.path.join(ROOT, "benches", "zmid.sp"))
    nodes = {"p": ["xquad_midp_w_riser0", "xquad_midp_w_riser1"], "n": ["xquad_midn_w_riser2", "xquad_midn_w_riser3"]}
    copied = wr.units_deck(text, "benches/zmid.sp", nodes).splitlines()
    assert copied[0] == text.splitlines()[0] and copied[1].startswith("* Written by benches/wiring_runs.py")
    assert "imid_p1 0 xdut.xcore.xquad_midp_w_riser1 dc 0 ac {0.5/2}" in copied
    assert "imid_n0 0 xdut.xcore.xquad_midn_w_riser2 dc 0 ac {0.5*sign_n/2}" in copied
    assert not any(line.startswith(("imid_p ", "imid_n ")) for line in copied)
    mean_p = "(v(xdut.xcore.xquad_midp_w_riser0) + v(xdut.xcore.xquad_midp_w_riser1)) / 2"
    mean_n = "(v(xdut.xcore.xquad_midn_w_riser2) + v(xdut.xcore.xquad_midn_w_riser3)) / 2"
    assert f"      let z = 2 * ({mean_p} - {mean_n})" in copied
    assert f"      let z = ({mean_p} + {mean_n}) / 2" in copied
    kept = [line for line in copied[2:] if not line.startswith("imid_") and "let z =" not in line]
    assert kept == [line for line in text.splitlines()[1:] if not line.startswith("imid_") and "let z =" not in line]
    with pytest.raises(wr.RecordError, match="middle node drives"):
        wr.units_deck(text.replace("ac 0.5\n", "ac 1\n"), "case", nodes)


# STEP COST

STEP_LOG = """timepoints = 7142
Transient analysis time = 15.6

Transient timepoints = 7142

Transient iterations = 15000
"""


def test_step_cost_of_a_log(tmp_path):
    seconds, points, cost = wr.step_cost(write(tmp_path / "run.log", STEP_LOG))
    assert (seconds, points) == (15.6, 7142)
    assert cost == pytest.approx(15.6 / 7142 * 1000)


@pytest.mark.parametrize("text", [
    STEP_LOG.replace("Transient analysis time = 15.6\n", ""),
    STEP_LOG + "Transient timepoints = 7000\n",
    STEP_LOG.replace("= 15.6", "= fast"),
    STEP_LOG.replace("= 7142\n\n", "= 0\n\n"),
])
def test_garbled_step_log_fails(tmp_path, text):
    with pytest.raises(wr.RecordError):
        wr.step_cost(write(tmp_path / "run.log", text))


def test_missing_step_log_fails(tmp_path):
    with pytest.raises(wr.RecordError, match="no ngspice log"):
        wr.step_cost(str(tmp_path / "run.log"))


def test_unknown_configuration_fails(tmp_path, capsys):
    assert wr.main(["zmid", "--config", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out")]) == 1
    assert "no configuration" in capsys.readouterr().err


def test_conv_values_per_corner_and_range_with_missing_figures():
    figures = {("conv.cg_high_db", "tt", "high"): -1.5, ("conv.vce_max_v", "tt", "high"): 1.2,
               ("conv.vce_max_v", "tt", "low"): 1.1}
    missing = []
    found = list(wr.conv_values(figures, ["tt"], ("cg_{}_db", "vce_max_v"), missing))
    assert found == [("tt", "high", [-1.5, 1.2]), ("tt", "low", [None, 1.1])]
    assert missing == [("conv.cg_low_db", "tt", "low")]
