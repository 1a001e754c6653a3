import copy
import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import wired  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CORE = os.path.join(CASES, "wired_core.spice")
REPORT = os.path.join(CASES, "wired_report.json")
F_LO = 138e9


def core_text():
    with open(CORE) as handle:
        return handle.read()


def raw_report():
    with open(REPORT) as handle:
        return json.load(handle)


def wired_text(corner="tt", report=None):
    report = wired.check_report(report or raw_report(), "case")
    return wired.wire(core_text(), report, corner)


def elements(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XRLCxrlc" and not fields[0].startswith("*"):
            found[fields[0]] = fields[1:]
    return found


def impedance(text, drives, grounds, net="loe", frequency=F_LO):
    """Impedance seen between the tied drive nodes and the tied ground nodes through the R and L
    of one net's ladder alone, by nodal analysis."""
    branches = []
    for name, fields in elements(text).items():
        if not name.startswith((f"Rw_{net}_", f"Lw_{net}_")):
            continue
        if name.startswith("Rw_"):
            branches.append((fields[0], fields[1], float(fields[2])))
        elif name.startswith("Lw_"):
            branches.append((fields[0], fields[1], 2j * math.pi * frequency * float(fields[2].rstrip("p")) * 1e-12))
    merge = {node: "drive" for node in drives}
    merge.update({node: "ground" for node in grounds})
    nodes = sorted({merge.get(n, n) for a, b, _ in branches for n in (a, b)} - {"ground"})
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
    for a, b, z in branches:
        a, b = merge.get(a, a), merge.get(b, b)
        for x, y in ((a, b), (b, a)):
            if x != "ground":
                matrix[index[x], index[x]] += 1 / z
                if y != "ground":
                    matrix[index[x], index[y]] -= 1 / z
    current = np.zeros(len(nodes), dtype=complex)
    current[index["drive"]] = 1.0
    return np.linalg.solve(matrix, current)[index["drive"]]


# LADDER IMPEDANCES AGAINST HAND VALUES

def test_common_mode_of_the_tree():
    # trunk 10 pH, two bars of 6 pH in parallel, four leaves of 4 pH in parallel: 14 pH
    text = wired_text()
    nodes = elements(text)
    leaves = [nodes[f"X{k}"][0] for k in (8, 9, 10, 11)]
    value = impedance(text, ["loe"], leaves)
    assert value.imag / (2 * math.pi * F_LO) * 1e12 == pytest.approx(14.0, rel=0.01)
    assert value.real == pytest.approx(0.1 + 0.025 + 0.005, rel=0.01)


def test_half_to_half_mode_of_the_tree():
    # p leaves against n leaves: at each branch point one p and one n leaf in series, the two
    # branch points in parallel, so one leaf's 4 pH; a star of one element a unit would give 20 pH
    text = wired_text()
    nodes = elements(text)
    p_leaves = [nodes["X8"][0], nodes["X11"][0]]
    n_leaves = [nodes["X9"][0], nodes["X10"][0]]
    value = impedance(text, p_leaves, n_leaves)
    assert value.imag / (2 * math.pi * F_LO) * 1e12 == pytest.approx(4.0, rel=0.01)


def test_units_follow_their_columns():
    text = wired_text()
    nodes = elements(text)
    # column 0 is p: its CE base sits behind the vias at base0, its MIM bottom plate at j0
    assert nodes["X0"][1] == "bp_w_base0"
    assert nodes["X3"][1] == "bp_w_base3"
    assert nodes["X8"][1] == "bp_w_j0"
    assert nodes["X11"][1] == "bp_w_j3"
    assert nodes["X1"][1] == "bn_w_base1" and nodes["X9"][1] == "bn_w_j1"
    # the lone resistor sits at the line's end, which a zero segment joins to its left node
    assert nodes["X13"][0] == "xquad_cb_w_left"
    # untapped terminals and the dummy stay where they were
    assert nodes["X0"][0] == "xquad_midp" and nodes["X14"] == ["vss", "vss", "vss", "vss", "npn13g2", "nx=1"]


# CORNERS

def base_resistance(text):
    return float(elements(text)["Rw_bp_w2"][2])


def test_level_per_corner():
    assert base_resistance(wired_text("tt")) == pytest.approx(2.0)
    assert base_resistance(wired_text("fast_cold")) == pytest.approx(2.0)
    assert base_resistance(wired_text("fast_hot")) == pytest.approx(2.0)
    assert base_resistance(wired_text("slow_cold")) == pytest.approx(4.0)
    assert base_resistance(wired_text("slow_hot")) == pytest.approx(4.0)


def test_unknown_corner_fails():
    with pytest.raises(wired.WiredError):
        wired_text("nokit_corner")


# CAPACITANCE

def capacitors(text):
    return {name: (fields[0], fields[1], wired.value_of(fields[2], name)) for name, fields in elements(text).items()
            if name.startswith("C")}


def test_capacitance_spread_by_length():
    caps = capacitors(wired_text())
    on_loe = {tuple(sorted((a, b))): value for a, b, value in caps.values() if "vss" in (a, b)
              and any(node.startswith("loe") for node in (a, b))}
    assert sum(on_loe.values()) == pytest.approx(4e-15)
    # the trunk holds 10 of the tree's 40 um: its far node gets half the trunk and half of both bars
    assert on_loe[("loe_w_a", "vss")] == pytest.approx(4e-15 * (5 + 5) / 40)
    assert on_loe[("loe", "vss")] == pytest.approx(4e-15 * 5 / 40)
    assert on_loe[("loe_w_leaf0", "vss")] == pytest.approx(4e-15 * 2.5 / 40)
    # an unwired net's capacitor stays as it was
    assert caps["Cw2"] == ("rfp", "vss", 1e-15)


def test_capacitor_between_nets_without_shared_columns_goes_to_nearest_columns():
    # bp sits in columns 0 and 3, bn in 1 and 2: each takes half, split over its columns, to the
    # other net's nearest column, so both pairs get 1 fF
    caps = capacitors(wired_text())
    assert "Cw1" not in caps
    pairs = {tuple(sorted((a, b))): value for a, b, value in caps.values()
             if a.startswith("bp") and b.startswith("bn") or a.startswith("bn") and b.startswith("bp")}
    assert pairs == pytest.approx({("bn_w_j1", "bp_w_j0"): 1e-15, ("bn_w_j2", "bp_w_j3"): 1e-15})


# FAULTS IN THE INPUT

def test_generator_named_first():
    assert wired_text().splitlines()[0].startswith("* Written by benches/wired.py")


def test_missing_net_fails():
    report = raw_report()
    report["ladders"][0]["net"] = "nonet"
    with pytest.raises(wired.WiredError, match="no net"):
        wired_text(report=report)


def test_wrong_unit_count_fails():
    report = raw_report()
    report["columns"].append({"x_um": 25.0, "half": "p"})
    with pytest.raises(wired.WiredError, match="units"):
        wired_text(report=report)


@pytest.mark.parametrize("change", [
    lambda r: r["ladders"][0]["segments"].append(dict(r["ladders"][0]["segments"][1], **{"to": "leaf0"})),
    lambda r: r["ladders"][0]["segments"].__setitem__(0, dict(r["ladders"][0]["segments"][0], **{"from": "nowhere"})),
    lambda r: r["ladders"][0]["taps"][0].__setitem__("node", "nowhere"),
    lambda r: r["ladders"][0]["taps"][0].__setitem__("column", 9),
    lambda r: r["ladders"][0]["taps"][0].__setitem__("device", "nokind"),
    lambda r: r["ladders"][0]["segments"][0].__setitem__("l_ph", "ten"),
    lambda r: r["ladders"][0]["segments"][0].__setitem__("r_high_ohm", 0.01),
    lambda r: r["ladders"].append(copy.deepcopy(r["ladders"][0])),
    lambda r: r.pop("columns"),
])
def test_garbled_report_fails(change):
    report = raw_report()
    change(report)
    with pytest.raises(wired.WiredError):
        wired_text(report=report)


def test_terminal_on_another_net_fails():
    report = raw_report()
    report["ladders"][0]["taps"][0]["terminal"] = 1
    with pytest.raises(wired.WiredError, match="not loe"):
        wired_text(report=report)


def test_terminal_tapped_twice_fails():
    report = raw_report()
    report["ladders"][0]["taps"].append(dict(report["ladders"][0]["taps"][0], node="a"))
    with pytest.raises(wired.WiredError, match="twice"):
        wired_text(report=report)


def test_missing_or_garbled_report_file_fails(tmp_path):
    with pytest.raises(wired.WiredError):
        wired.load_report(str(tmp_path / "none.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"columns\": [")
    with pytest.raises(wired.WiredError):
        wired.load_report(str(garbled))


def test_netlist_without_the_cell_fails():
    with pytest.raises(wired.WiredError):
        wired.wire(core_text().replace("viedra_core", "other_cell"), wired.check_report(raw_report(), "case"), "tt")


# DECKS

def test_deck_drops_the_cells_own_definition(tmp_path):
    (tmp_path / "cir").mkdir()
    (tmp_path / "cir" / "top.spice").write_text(
        ".include core.spice\n.subckt top a b\nxcore a b viedra_core\n.ends top\n")
    (tmp_path / "cir" / "core.spice").write_text(".subckt viedra_core a b\nr1 a b 1\n.ends viedra_core\n")
    (tmp_path / "deck.sp").write_text("Title of the deck\n.include cir/top.spice\n.end\n")
    text = wired.compose(str(tmp_path / "deck.sp"), str(tmp_path), "/h/header.spice", "/w/wired.spice")
    lines = text.splitlines()
    assert lines[:3] == ["Title of the deck", ".include /h/header.spice", ".include /w/wired.spice"]
    assert "r1 a b 1" not in lines and "xcore a b viedra_core" in lines


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("Title\n.include cir/none.spice\n.end\n")
    with pytest.raises(wired.WiredError):
        wired.compose(str(tmp_path / "deck.sp"), str(tmp_path), "h", "w")


def test_figures_are_name_equals_number():
    log = "power_high_mw = 35.9\nnote: nothing = here\nsupply_v            =  1.99e+00\nquad = 3 at 4\n"
    assert wired.figures(log) == ["power_high_mw = 35.9", "supply_v = 1.99e+00"]


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert wired.main(["benches/conv.sp"]) == 1
    assert "not set" in capsys.readouterr().err


def test_collector_probe_drives_every_cb_collector():
    text = wired.wire(core_text(), wired.check_report(raw_report(), "case"), "tt", probe=True)
    lines = text.splitlines()
    sources = [line for line in lines if line.startswith("Icm_probe_")]
    assert len(sources) == 4
    assert sum("ac {probe_p_a}" in line for line in sources) == 2 and sum("ac {probe_n_a}" in line for line in sources) == 2
    assert "Bcm_collectors_p cm_collectors_p 0 v = (v(rfp) + v(rfp)) / 2" in lines
    assert "Bcm_collectors_n cm_collectors_n 0 v = (v(rfn) + v(rfn)) / 2" in lines
    assert "Bcm_collectors_p" not in wired_text()


def test_capacitor_between_nets_with_shared_columns_goes_to_those_columns():
    caps = capacitors(wired_text())
    assert "Cw3" not in caps
    found = {tuple(sorted((a, b))): value for a, b, value in caps.values()
             if {a, b} in ({"loe_w_leaf0", "bp_w_j0"}, {"loe_w_leaf3", "bp_w_j3"})}
    assert sorted(found.values()) == pytest.approx([1.5e-15, 1.5e-15])


def test_capacitor_to_a_supply_spreads_over_the_wired_end_to_vss():
    # bn's 1 fF to vcc: root holds 10 of the 30 um, j1 15 and j2 5
    caps = capacitors(wired_text())
    assert "Cw4" not in caps and not any("vcc" in (a, b) for a, b, _ in caps.values())
    towards_vss = {b if a == "vss" else a: value for a, b, value in caps.values() if "vss" in (a, b)}
    assert towards_vss["bn"] == pytest.approx(1e-15 / 3)
    assert towards_vss["bn_w_j1"] == pytest.approx(1e-15 / 2)
    assert towards_vss["bn_w_j2"] == pytest.approx(1e-15 / 6)


def test_via_chains_are_joined():
    report = raw_report()
    chain = report["ladders"][1]["segments"]
    chain[2] = dict(chain[2], to="via_a", r_typ_ohm=1.0, r_high_ohm=2.0)
    chain.append(dict(chain[2], **{"from": "via_a", "to": "base0", "l_ph": 1.5}))
    text = wired_text(report=report)
    assert "bp_w_via_a" not in text
    value = impedance(text, ["bp_w_base0"], ["bp_w_j0"], net="bp")
    assert value.real == pytest.approx(2.0)
    assert value.imag / (2 * math.pi * F_LO) * 1e12 == pytest.approx(1.5)


def test_supply_and_bias_lines_keep_their_resistance_only():
    report = raw_report()
    report["ladders"].append({"net": "vb3", "segments": [
        {"from": "root", "to": "far", "r_typ_ohm": 0.7, "r_high_ohm": 0.7, "l_ph": 30.0, "length_um": 40.0,
         "what": "bias track"}],
        "taps": [{"node": "far", "device": {"model": "rppd", "nodes": ["xquad_cb", "vb3", "vss"]}, "terminal": 1}]})
    nodes = elements(wired_text(report=report))
    assert nodes["Rw_vb3_w0"] == ["vb3", "vb3_w_far", "0.7"]
    assert not any(name.startswith("Lw_vb3") for name in nodes)
    assert nodes["X13"][1] == "vb3_w_far"


def test_segments_listed_before_their_feed_are_read():
    report = raw_report()
    report["ladders"][0]["segments"].reverse()
    text = wired_text(report=report)
    nodes = elements(text)
    leaves = [nodes[f"X{k}"][0] for k in (8, 9, 10, 11)]
    value = impedance(text, ["loe"], leaves)
    assert value.imag / (2 * math.pi * F_LO) * 1e12 == pytest.approx(14.0, rel=0.01)


def test_peak_sensors_read_every_unit_at_its_own_terminals():
    lines = wired_text().splitlines()
    sensors = {line.split()[0]: line for line in lines if line.startswith("Bvce_")}
    assert sorted(sensors) == ["Bvce_t1", "Bvce_t2", "Bvce_t3", "Bvce_t4"]
    # T1 units sit in columns 0 and 3; their collectors stay on the middle node, emitters on vss
    assert sensors["Bvce_t1"] == "Bvce_t1 vce_t1 0 v = max((v(xquad_midp) - v(vss)), (v(xquad_midp) - v(vss)))"
    # T3 collectors sit on the unwired rfp, emitters on the middle node
    assert "(v(rfp) - v(xquad_midp))" in sensors["Bvce_t3"]


def test_bare_run_keeps_the_extraction_and_adds_the_sensors():
    report = dict(wired.check_report(raw_report(), "case"), ladders=[])
    text = wired.wire(core_text(), report, "tt")
    assert text.splitlines()[0].endswith("as extracted, without its wiring")
    assert "Cw0 loe vss 4f" in text and not any(line.startswith(("Rw_", "Lw_")) for line in text.splitlines())
    assert sum(line.startswith("Bvce_") for line in text.splitlines()) == 4


def test_peak_sensors_follow_the_units_onto_their_ladder():
    report = raw_report()
    report["ladders"].append({"net": "rfp", "segments": [
        {"from": "root", "to": f"c{k}", "r_typ_ohm": 1.0, "r_high_ohm": 2.0, "l_ph": 5.0, "length_um": 5.0,
         "what": "bus"} for k in (0, 3)],
        "taps": [{"node": f"c{k}", "device": "cb", "column": k, "terminal": 0} for k in (0, 3)]})
    sensor = next(line for line in wired_text(report=report).splitlines() if line.startswith("Bvce_t3"))
    assert sensor == "Bvce_t3 vce_t3 0 v = max((v(rfp_w_c0) - v(xquad_midp)), (v(rfp_w_c3) - v(xquad_midp)))"
