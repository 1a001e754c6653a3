import copy
import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import wiring_runs as wr  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CORE = os.path.join(CASES, "wiring_core.spice")
REPORT = os.path.join(CASES, "wiring_report.json")
TOP_FOLDER = os.path.join(CASES, "wiring_cir")
ROOT = os.path.join(os.path.dirname(__file__), "..")


def core_text():
    with open(CORE) as handle:
        return handle.read()


def report():
    return wr.load_report(REPORT)


def devices_and_elements(text):
    """Device nodes by name, and the added R and L as (name, node, node, value in ohm or pH)."""
    devices, added = {}, []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0][0] in "Xx":
            devices[fields[0]] = fields[1:]
        elif fields[0].startswith(("Rwire", "Lwire")):
            value = float(fields[3].rstrip("p"))
            added.append((fields[0], fields[1], fields[2], value))
    return devices, added


def path_to(node, net, added):
    """Series R (ohm) and L (pH) from node to net through the added elements."""
    resistance = inductance = 0.0
    steps = 0
    while node != net:
        ahead = [element for element in added if element[1] == node]
        assert len(ahead) == 1, f"{node} leads to {len(ahead)} elements"
        name, _, node, value = ahead[0]
        if name.startswith("R"):
            resistance += value
        else:
            inductance += value
        steps += 1
        assert steps < 10
    return resistance, inductance


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


# INSERTION

def test_known_insertion_typical():
    text, summary = wr.insert_wiring(core_text(), report()["insertions"], "tt")
    devices, added = devices_and_elements(text)

    assert summary[0]["devices"] == ["X0", "X1", "X2"]
    assert summary[1]["devices"] == ["X4", "X5", "X6"]
    assert devices["X0"] == ["loe_wire1_0", "bp", "cap_cmim", "l=3.44u", "w=3.44u"]
    assert devices["X2"][0] == "loe_wire1_2"
    assert devices["X4"][:4] == ["xquad_midp", "bp", "vss_wire2_0", "vss"]
    assert devices["X6"][2] == "vss_wire2_2"

    # LOB's MIM, the T3 unit, the dummy and the replica stay where they were
    assert devices["X3"][:2] == ["xquad_cb", "lob"]
    assert devices["X7"][:4] == ["rfp", "xquad_cb", "xquad_midp", "vss"]
    assert devices["X8"][:4] == ["vss", "vss", "vss", "vss"]
    assert devices["Xbias_xqrep"][:4] == ["xbias_col", "xbias_brep", "vss", "vss"]
    assert "Cw0 loe vss 2.0153e-15" in text
    assert "Cw1 bp loe 1.80522e-15" in text

    # Three units of R and L and a common R and L, then three of R and L and a common L alone
    assert len([name for name, *_ in added if name.startswith("Rwire1") or name.startswith("Lwire1")]) == 8
    assert len([name for name, *_ in added if name.startswith("Rwire2") or name.startswith("Lwire2")]) == 7
    assert "Rwire2_common" not in text
    assert path_to("loe_wire1_1", "loe", added) == pytest.approx((1.2, 48.0))
    assert path_to("vss_wire2_0", "vss", added) == pytest.approx((0.5, 9.0))


def test_slow_corners_take_high_end_resistance():
    insertions = report()["insertions"]
    for corner, expected in (("slow_hot", (2.35, 48.0)), ("slow_cold", (2.35, 48.0)),
                             ("fast_cold", (1.2, 48.0)), ("fast_hot", (1.2, 48.0))):
        text, _ = wr.insert_wiring(core_text(), insertions, corner)
        assert path_to("loe_wire1_0", "loe", devices_and_elements(text)[1]) == pytest.approx(expected)


def test_unknown_corner_fails():
    with pytest.raises(wr.WiringError):
        wr.insert_wiring(core_text(), report()["insertions"], "nocorner")


def test_zero_elements_join_their_nodes():
    insertions = copy.deepcopy(report()["insertions"])[:1]
    insertions[0]["unit"] = {"r_typ_ohm": 0.0, "r_high_ohm": 0.0, "l_ph": 0.0}
    text, _ = wr.insert_wiring(core_text(), insertions, "tt")
    devices, added = devices_and_elements(text)
    assert devices["X0"][0] == "loe_wire1_hub"
    assert [name for name, *_ in added] == ["Rwire1_common", "Lwire1_common"]

    insertions[0]["common"] = {"r_typ_ohm": 0.0, "r_high_ohm": 0.0, "l_ph": 0.0}
    text, _ = wr.insert_wiring(core_text(), insertions, "tt")
    devices, added = devices_and_elements(text)
    assert devices["X0"][0] == "loe"
    assert added == []


def test_generator_named_first():
    text, _ = wr.insert_wiring(core_text(), report()["insertions"], "slow_hot")
    assert text.splitlines()[0].startswith("* Written by benches/wiring_runs.py")
    assert "high-end" in text.splitlines()[0]


def test_unit_count_differing_fails():
    insertions = copy.deepcopy(report()["insertions"])
    insertions[1]["units"] = 4
    with pytest.raises(wr.WiringError, match="3 npn13G2 devices"):
        wr.insert_wiring(core_text(), insertions, "tt")


@pytest.mark.parametrize("key,value", [("net", "loe_far"), ("model", "cap_rfcmim")])
def test_net_or_model_not_found_fails(key, value):
    insertions = copy.deepcopy(report()["insertions"])
    insertions[0][key] = value
    with pytest.raises(wr.WiringError, match="no (net|device)"):
        wr.insert_wiring(core_text(), insertions, "tt")


def test_also_net_not_found_fails():
    insertions = copy.deepcopy(report()["insertions"])
    insertions[1]["also"]["nets"] = ["xquad_midp", "xquad_mid"]
    with pytest.raises(wr.WiringError, match="xquad_mid"):
        wr.insert_wiring(core_text(), insertions, "tt")


def test_earlier_insertion_does_not_hide_units():
    insertions = copy.deepcopy(report()["insertions"])
    collectors = {"net": "xquad_midp", "model": "npn13g2", "terminal": 0, "also": None, "units": 2,
                  "unit": {"r_typ_ohm": 1.0, "r_high_ohm": 1.9, "l_ph": 2.0},
                  "common": {"r_typ_ohm": 0.0, "r_high_ohm": 0.0, "l_ph": 0.0}}
    text, summary = wr.insert_wiring(core_text(), [collectors] + insertions, "tt")
    devices, _ = devices_and_elements(text)
    assert summary[0]["devices"] == ["X4", "X5"]
    assert summary[2]["devices"] == ["X4", "X5", "X6"]
    assert devices["X4"][:4] == ["xquad_midp_wire1_0", "bp", "vss_wire3_0", "vss"]


def test_terminal_moved_twice_fails():
    insertions = copy.deepcopy(report()["insertions"])
    with pytest.raises(wr.WiringError, match="moved by an earlier insertion"):
        wr.insert_wiring(core_text(), insertions + insertions[1:], "tt")


def test_continuation_comments_go_to_the_end():
    text = "xtr rfp ct rfn rf vss xfmr_q15\n+ lp=70p    ; one\n+ ls=70p ; two\nxcp rfp rfn cap_cmim\n"
    lines = wr.logical_lines(text)
    assert lines == [(1, "xtr rfp ct rfn rf vss xfmr_q15 lp=70p ls=70p ; one ; two"), (4, "xcp rfp rfn cap_cmim")]
    element = wr.parse_element(1, lines[0][1])
    assert element.model == "xfmr_q15" and element.parameters == ["lp=70p", "ls=70p"]


def test_fresh_node_already_taken_fails():
    text = core_text().replace("Cw2 xquad_midp vss", "Cw2 loe_wire1_hub vss")
    with pytest.raises(wr.WiringError, match="already"):
        wr.insert_wiring(text, report()["insertions"], "tt")


# GARBLED OR MISSING INPUTS

def test_missing_report_fails(tmp_path):
    with pytest.raises(wr.WiringError, match="no wiring report"):
        wr.load_report(str(tmp_path / "viedra_core_wiring.json"))


def test_garbled_report_fails(tmp_path):
    with open(REPORT) as handle:
        text = handle.read()
    with pytest.raises(wr.WiringError, match="not JSON"):
        wr.load_report(write(tmp_path / "cut.json", text[: len(text) // 2]))


@pytest.mark.parametrize("change", [
    lambda data: data["insertions"][0].pop("units"),
    lambda data: data["insertions"][0].update(units=2.5),
    lambda data: data["insertions"][0].update(terminal=-1),
    lambda data: data["insertions"][0]["unit"].update(r_typ_ohm="1.1"),
    lambda data: data["insertions"][0]["unit"].update(l_ph=-40.0),
    lambda data: data["insertions"][0]["common"].update(r_typ_ohm=0.2, r_high_ohm=0.1),
    lambda data: data["insertions"][1]["also"].update(nets=[]),
    lambda data: data.update(insertions=[]),
    lambda data: data.pop("couplings"),
    lambda data: data["couplings"][0].update(k=1.5),
    lambda data: data["couplings"][0].pop("second"),
])
def test_report_with_a_bad_entry_fails(tmp_path, change):
    with open(REPORT) as handle:
        data = json.load(handle)
    change(data)
    with pytest.raises(wr.WiringError):
        wr.load_report(write(tmp_path / "bad.json", json.dumps(data)))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(wr.WiringError, match="no extracted netlist"):
        wr.read_text(str(tmp_path / "viedra_core.spice"), "extracted netlist")


@pytest.mark.parametrize("old,new", [
    (".ends viedra_core\n", ""),
    ("X5 xquad_midp bp vss vss npn13g2 nx=1", "X5 xquad_midp"),
    ("X5 xquad_midp bp vss vss npn13g2 nx=1", "X5 xquad_midp bp vss vss npn13g2 nx=1 1u"),
    ("Cw2 xquad_midp vss 1.8331e-16", "V1 xquad_midp vss 0"),
    ("Cw2 xquad_midp vss 1.8331e-16", "Cw2 xquad_midp"),
    (".subckt viedra_core", ".subckt viedra_corex"),
])
def test_garbled_netlist_fails(old, new):
    text = core_text()
    assert old in text
    with pytest.raises(wr.WiringError):
        wr.insert_wiring(text.replace(old, new), report()["insertions"], "tt")


def test_twice_defined_cell_fails():
    with pytest.raises(wr.WiringError, match="2 definitions"):
        wr.insert_wiring(core_text() * 2, report()["insertions"], "tt")


def test_continued_device_line_is_read():
    text = core_text().replace("X6 xquad_midn bn vss vss npn13g2 nx=1", "X6 xquad_midn bn\n+ vss vss npn13g2 nx=1")
    out, summary = wr.insert_wiring(text, report()["insertions"], "tt")
    assert summary[1]["devices"] == ["X4", "X5", "X6"]
    assert "X6 xquad_midn bn vss_wire2_2 vss npn13g2 nx=1" in out


# COUPLINGS

def top_folder(tmp_path):
    folder = tmp_path / "cir"
    shutil.copytree(TOP_FOLDER, folder)
    return str(folder)


def read(path):
    with open(path) as handle:
        return handle.read()


def test_couplings_go_into_the_subckt_of_their_inductors(tmp_path):
    folder = top_folder(tmp_path)
    places = wr.place_couplings(folder, report()["couplings"])
    assert places == [("viedra.spice", "viedra"), ("feeds.spice", "viedra_feeds")]

    lines = read(os.path.join(folder, "viedra.spice")).splitlines()
    k_line = lines.index("Kwire_llo_lrfp llo lrfp 0.001")
    assert lines.index(".subckt viedra vcc vss lo ifp ifn rf range") < k_line == lines.index(".ends viedra") - 1
    assert "lloe" not in "\n".join(lines)

    lines = read(os.path.join(folder, "feeds.spice")).splitlines()
    k_line = lines.index("Kwire_lloe_lrfp lloe lrfp 0.409")
    assert k_line == lines.index(".ends viedra_feeds") - 1
    assert "llo " not in "\n".join(lines)

    # Nothing else changes
    for name in ("viedra.spice", "feeds.spice"):
        kept = [line for line in read(os.path.join(folder, name)).splitlines()
                if not line.startswith("Kwire") and not line.startswith("* Couplings")]
        assert kept == read(os.path.join(TOP_FOLDER, name)).splitlines()


@pytest.mark.parametrize("first,second", [("llo", "lspare"), ("lloe", "lunused"), ("llo", "lnone"),
                                          ("llo", "lloe")])
def test_coupling_without_a_subckt_holding_both_fails(tmp_path, first, second):
    with pytest.raises(wr.WiringError, match="0 subckts"):
        wr.place_couplings(top_folder(tmp_path), [{"first": first, "second": second, "k": 0.01}])


def test_coupling_held_twice_fails(tmp_path):
    folder = top_folder(tmp_path)
    path = os.path.join(folder, "viedra.spice")
    with open(path, "w") as handle:
        handle.write(read(os.path.join(TOP_FOLDER, "viedra.spice")).replace("llo lo", "lloe lo"))
    with pytest.raises(wr.WiringError, match="2 subckts"):
        wr.place_couplings(folder, [{"first": "lloe", "second": "lrfp", "k": 0.01}])


def test_couplings_that_are_not_positive_definite_fail(tmp_path):
    folder = tmp_path / "cir"
    folder.mkdir()
    inductors = [f"l{name} {name} 0 7p" for name in ("loe", "lob", "rfp", "rfn")]
    lines = [".subckt viedra a b c d"] + inductors + [".ends viedra"]
    write(folder / "viedra.spice", "\n".join(lines) + "\n")
    # The layout's four feed couplings with none between the two RF lines: least eigenvalue -0.026
    couplings = [{"first": first, "second": second, "k": k} for first, second, k in
                 (("lloe", "lrfp", 0.409), ("lloe", "lrfn", 0.409), ("llob", "lrfp", 0.599), ("llob", "lrfn", 0.599))]
    with pytest.raises(wr.WiringError, match="not positive definite"):
        wr.place_couplings(str(folder), couplings)
    couplings[2]["k"] = couplings[3]["k"] = 0.5
    assert wr.place_couplings(str(folder), couplings) == [("viedra.spice", "viedra")] * 4


def test_duplicate_or_self_coupling_fails(tmp_path):
    folder = top_folder(tmp_path)
    with pytest.raises(wr.WiringError, match="already"):
        wr.place_couplings(folder, [{"first": "llo", "second": "lrfp", "k": 0.01}] * 2)
    with pytest.raises(wr.WiringError, match="itself"):
        wr.place_couplings(folder, [{"first": "llo", "second": "llo", "k": 0.01}])


def test_missing_included_file_fails(tmp_path):
    folder = top_folder(tmp_path)
    os.remove(os.path.join(folder, "feeds.spice"))
    with pytest.raises(wr.WiringError, match="no included netlist"):
        wr.place_couplings(folder, report()["couplings"])


def test_append_couplings_checks_its_subckt():
    text = read(os.path.join(TOP_FOLDER, "viedra.spice"))
    with pytest.raises(wr.WiringError, match="no inductor lloe in subckt viedra"):
        wr.append_couplings(text, [{"first": "lloe", "second": "lrfp", "k": 0.4}])
    assert wr.append_couplings(text, []) == text


# CONFIGURATIONS

def test_rc_copy_of_the_configuration():
    path = os.path.join(ROOT, "signoff", "viedra.toml")
    with open(path) as handle:
        text = handle.read()
    edited = wr.edit_cell(text, path, "viedra_core", parasitics="rc")
    assert 'parasitics = "rc"' in edited
    assert edited.count("parasitics") == 1
    assert 'include = "signoff/viedra.limits.toml"' in edited
    assert len(edited.splitlines()) == len(text.splitlines())


def test_bounded_copy_of_the_configuration():
    path = os.path.join(ROOT, "signoff", "viedra.toml")
    with open(path) as handle:
        text = handle.read()
    edited = wr.edit_cell(text, path, "viedra_core", drop=("layout", "parasitics"))
    assert "parasitics" not in edited and "build/gds/viedra_core.gds" not in edited
    assert 'schematic = "cir/viedra_core.spice"' in edited


def test_patience_is_the_only_change():
    path = os.path.join(ROOT, "signoff", "viedra.toml")
    text = read(path)
    edited = wr.with_patience(text, path, 3)
    assert edited.splitlines()[0] == "patience = 3"
    assert edited.splitlines()[1:] == text.splitlines()
    with pytest.raises(wr.WiringError, match="already"):
        wr.with_patience(edited, path, 2)


def test_configuration_without_the_key_fails():
    text = '[[cell]]\nname = "viedra_core"\nschematic = "cir/viedra_core.spice"\n'
    with pytest.raises(wr.WiringError, match="no parasitics"):
        wr.edit_cell(text, "case", "viedra_core", parasitics="rc")
    with pytest.raises(wr.WiringError, match="0 \\[\\[cell\\]\\] tables"):
        wr.edit_cell(text, "case", "viedra_top", parasitics="rc")


def test_project_copy(tmp_path):
    root = tmp_path / "root"
    for name in wr.COPIED:
        (root / name).mkdir(parents=True)
    shutil.rmtree(root / "cir")
    shutil.copytree(TOP_FOLDER, root / "cir")
    write(root / "cir" / "viedra_core.spice", ".subckt viedra_core vcc vss\n.ends viedra_core\n")
    write(root / "signoff" / "viedra.toml", '[[cell]]\nname = "viedra_core"\nschematic = "cir/viedra_core.spice"\n'
          'layout = "build/gds/viedra_core.gds"\nparasitics = "c"\nbench = "conv"\n')
    folder = tmp_path / "copy"
    summary, places = wr.project_copy(str(folder), core_text(), report(), "slow_hot", root=str(root), patience=3)

    assert [item["unit"] for item in summary] == [(2.2, 40.0), (0.9, 6.0)]
    assert places == [("viedra.spice", "viedra"), ("feeds.spice", "viedra_feeds")]
    assert "Rwire1_0 loe_wire1_0 loe_wire1_0_mid 2.2" in read(folder / "cir" / "viedra_core.spice")
    assert "Kwire_llo_lrfp llo lrfp 0.001" in read(folder / "cir" / "viedra.spice")
    assert "Kwire_lloe_lrfp lloe lrfp 0.409" in read(folder / "cir" / "feeds.spice")
    config = read(folder / "signoff" / "viedra.toml")
    assert "layout" not in config and "parasitics" not in config and 'bench = "conv"' in config
    assert "\npatience = 3\n" in config
    assert read(root / "cir" / "viedra_core.spice") == ".subckt viedra_core vcc vss\n.ends viedra_core\n"


# COMPARISON OF VALUES

CONFIG = """include = "limits.toml"
[[spec]]
name = "fixed_leak"
figure = "fixed_leak.fixed_leak_iso_db"
min = 40
"""
LIMITS = """[[spec]]
name = "cg_high_tt"
figure = "conv.cg_high_db"
min = -6
[[spec]]
name = "cg_high"
figure = "conv.cg_high_db"
min = -6
[[spec]]
name = "vce_max"
figure = "conv.vce_max_v"
max = 1.4
"""
FIGURES = ("conv.cg_high_db", "conv.vce_max_v", "conv.lo_leak_high_dbm", "fixed_leak.fixed_leak_iso_db")


def run_folder(path, rows, leak=None):
    os.makedirs(path / "spec", exist_ok=True)
    write(path / "spec" / "values.csv",
          "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},dB,configured\n"
                                                     for row, where, value in rows))
    if leak is not None:
        os.makedirs(path / "spec" / "conv" / "tt", exist_ok=True)
        write(path / "spec" / "conv" / "tt" / "post.log", f"cg_high_db = 1\nlo_leak_high_dbm = {leak}\n")
    return str(path)


def rows_of(tmp_path):
    write(tmp_path / "viedra.toml", CONFIG)
    write(tmp_path / "limits.toml", LIMITS)
    return wr.row_figures("viedra.toml", str(tmp_path))


def plain_rows(cg=1.5):
    return [("cg_high_tt", "tt", cg), ("cg_high", "tt", cg), ("vce_max", "tt", 1.20), ("vce_max", "tt", 1.17),
            ("fixed_leak", "tt", 46.2), ("fixed_leak", "tt", 48.0)]


def test_rows_map_to_figures(tmp_path):
    rows = rows_of(tmp_path)
    assert rows["cg_high_tt"] == rows["cg_high"] == "conv.cg_high_db"
    assert rows["fixed_leak"] == "fixed_leak.fixed_leak_iso_db"


def test_known_shift_and_ranges(tmp_path):
    rows = rows_of(tmp_path)
    plain = wr.run_figures(run_folder(tmp_path / "plain", plain_rows(1.5), leak=-40.0), rows, FIGURES, ["tt"])
    bounded = wr.run_figures(run_folder(tmp_path / "bounded", plain_rows(1.25), leak=-37.5), rows, FIGURES, ["tt"])
    assert plain[("conv.vce_max_v", "tt", "high")] == 1.20
    assert plain[("conv.vce_max_v", "tt", "low")] == 1.17
    assert plain[("conv.cg_high_db", "tt", "high")] == 1.5
    assert plain[("fixed_leak.fixed_leak_iso_db", "tt", "low")] == 48.0
    assert plain[("conv.lo_leak_high_dbm", "tt", "high")] == -40.0

    table, missing = wr.compare(plain, bounded, FIGURES, ["tt"])
    assert missing == []
    shifts = {(figure, label): shift for figure, _, label, _, _, shift in table}
    assert shifts[("conv.cg_high_db", "high")] == pytest.approx(-0.25)
    assert shifts[("conv.lo_leak_high_dbm", "high")] == pytest.approx(2.5)
    text = wr.render(table, "plain", "bounded")
    assert any(line.split()[:6] == ["conv.cg_high_db", "tt", "high", "1.5", "1.25", "-0.25"]
               for line in text.splitlines())

    table, _ = wr.compare(bounded, plain, FIGURES, ["tt"])
    text = wr.render(table, "plain", "bounded")
    assert any(line.split()[:6] == ["conv.cg_high_db", "tt", "high", "1.25", "1.5", "+0.25"]
               for line in text.splitlines())
    assert any(line.split()[:6] == ["conv.lo_leak_high_dbm", "tt", "high", "-37.5", "-40", "-2.5"]
               for line in text.splitlines())


def test_missing_figure_fails(tmp_path):
    rows = rows_of(tmp_path)
    plain = wr.run_figures(run_folder(tmp_path / "plain", plain_rows(), leak=-40.0), rows, FIGURES, ["tt"])
    short = [row for row in plain_rows() if row[0] != "fixed_leak"]
    bounded = wr.run_figures(run_folder(tmp_path / "bounded", short, leak=-39.0), rows, FIGURES, ["tt"])
    table, missing = wr.compare(plain, bounded, FIGURES, ["tt"])
    assert missing == [("fixed_leak.fixed_leak_iso_db", "tt", "high"), ("fixed_leak.fixed_leak_iso_db", "tt", "low")]
    assert "missing" in wr.render(table, "plain", "bounded")
    assert wr.finish("case", [], table, missing, "plain", "bounded", str(tmp_path / "record.txt")) == 1

    table, missing = wr.compare(bounded, plain, FIGURES, ["tt"])
    assert len(missing) == 2
    assert wr.finish("case", [], table, missing, "plain", "bounded", None) == 1


def test_figure_missing_from_both_sides_fails(tmp_path):
    rows = rows_of(tmp_path)
    plain = wr.run_figures(run_folder(tmp_path / "plain", plain_rows()), rows, FIGURES, ["tt"])
    bounded = wr.run_figures(run_folder(tmp_path / "bounded", plain_rows()), rows, FIGURES, ["tt"])
    _, missing = wr.compare(plain, bounded, FIGURES, ["tt"])
    assert missing == [("conv.lo_leak_high_dbm", "tt", "-")]


def test_failed_call_fails(tmp_path):
    rows = rows_of(tmp_path)
    plain = wr.run_figures(run_folder(tmp_path / "plain", plain_rows(), leak=-40.0), rows, FIGURES, ["tt"])
    table, missing = wr.compare(plain, plain, FIGURES, ["tt"])
    record = tmp_path / "runs" / "record.txt"
    for sim, status, result in ((True, 0, 0), (True, 1, 0), (True, 2, 1), (True, None, 1), (False, 1, 1)):
        call = wr.Call(["signoff", "sim"], ".", "sim.log", sim=sim)
        call.status = status
        assert wr.finish("case", [call], table, missing, "plain", "bounded", str(record)) == result
    with open(record) as handle:
        assert handle.readline().strip() == "case"
        assert handle.readline().strip() == "Written by benches/wiring_runs.py."


def test_exit_one_with_a_figure_missing_fails(tmp_path):
    rows = rows_of(tmp_path)
    plain = wr.run_figures(run_folder(tmp_path / "plain", plain_rows(), leak=-40.0), rows, FIGURES, ["tt"])
    short = [row for row in plain_rows() if row[0] != "vce_max"]
    bounded = wr.run_figures(run_folder(tmp_path / "bounded", short, leak=-40.0), rows, FIGURES, ["tt"])
    table, missing = wr.compare(plain, bounded, FIGURES, ["tt"])
    call = wr.Call(["signoff", "sim"], ".", "sim.log", sim=True)
    call.status = 1
    assert wr.finish("case", [call], table, missing, "plain", "bounded", None) == 1


@pytest.mark.parametrize("text", [
    "",
    "row,value\nfixed_leak,46\n",
    "row,where,value,unit,netlist\nfixed_leak,tt,46.2x,dB,configured\n",
    "row,where,value,unit,netlist\nfixed_leak,tt,nan,dB,configured\n",
    "row,where,value,unit,netlist\nfixed_leak,tt,46.2\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(wr.WiringError):
        wr.read_values(write(tmp_path / "values.csv", text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(wr.WiringError, match="no values"):
        wr.run_figures(str(tmp_path), rows_of(tmp_path), FIGURES, ["tt"])


def test_unknown_row_fails(tmp_path):
    rows = rows_of(tmp_path)
    folder = run_folder(tmp_path / "plain", plain_rows() + [("iso_high", "tt", 40.0)])
    with pytest.raises(wr.WiringError, match="iso_high"):
        wr.run_figures(folder, rows, FIGURES, ["tt"])


def test_three_values_at_a_corner_fail(tmp_path):
    rows = rows_of(tmp_path)
    folder = run_folder(tmp_path / "plain", plain_rows() + [("vce_max", "tt", 1.3)])
    with pytest.raises(wr.WiringError, match="3 values"):
        wr.run_figures(folder, rows, FIGURES, ["tt"])


# TODAY'S REPORT

def test_report_for_the_committed_layout_reads():
    loaded = wr.load_report(os.path.join(CASES, "wiring_report_today.json"))
    assert [item["units"] for item in loaded["insertions"]] == [16, 1, 16]
    assert [(item["first"], item["second"]) for item in loaded["couplings"]] == [("lloe", "lrfp"), ("llob", "lrfn")]
