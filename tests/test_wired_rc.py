import copy
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import wired  # noqa: E402
import wired_rc  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CORE = os.path.join(CASES, "wiring_rc_core.spice")
REPORT = os.path.join(CASES, "wired_report.json")

RFP = {"net": "rfp", "segments": [
    {"from": "root", "to": "bus", "r_typ_ohm": 0.2, "r_high_ohm": 0.2, "l_ph": 10.0, "length_um": 20.0},
    {"from": "bus", "to": "c0", "r_typ_ohm": 1.0, "r_high_ohm": 2.0, "l_ph": 2.0, "length_um": 5.0},
    {"from": "bus", "to": "c3", "r_typ_ohm": 1.0, "r_high_ohm": 2.0, "l_ph": 2.0, "length_um": 5.0}],
    "taps": [{"node": "c0", "device": "cb", "column": 0, "terminal": 0},
             {"node": "c3", "device": "cb", "column": 3, "terminal": 0}]}
LOB = {"net": "lob", "segments": [
    {"from": "root", "to": "plate", "r_typ_ohm": 0.4, "r_high_ohm": 0.6, "l_ph": 20.0, "length_um": 30.0}],
    "taps": [{"node": "plate", "device": {"model": "cap_cmim", "nodes": ["lob", "xquad_cb"]}, "terminal": 0}]}


def core_text():
    with open(CORE) as handle:
        return handle.read()


def raw_report(extra=(RFP, LOB)):
    with open(REPORT) as handle:
        data = json.load(handle)
    data["ladders"] += copy.deepcopy(list(extra))
    return data


def report(extra=(RFP, LOB)):
    return wired.check_report(raw_report(extra), "case")


def elements(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and not fields[0].startswith(("*", ".")):
            found[fields[0]] = fields[1:]
    return found


def segment(first, second, inductance):
    return {"from": first, "to": second, "r_typ_ohm": 0.0, "r_high_ohm": 0.0, "l_ph": inductance,
            "length_um": 1.0}


# COMMON-MODE INDUCTANCE

def test_common_mode_of_the_tree():
    # trunk 10 pH, two bars of 6 pH in parallel, four leaves of 4 pH in parallel
    ladders = {ladder["net"]: ladder for ladder in report()["ladders"]}
    assert wired_rc.common_mode_inductance(ladders["loe"]) == pytest.approx(14.0)
    assert wired_rc.common_mode_inductance(ladders["xquad_cb"]) == pytest.approx(1.5)
    assert wired_rc.common_mode_inductance(ladders["bp"]) == 0.0


def test_tied_taps_close_a_loop():
    # 10 pH, then 6 + 2 pH against 4 pH between the tied taps: 10 + 8 * 4 / 12
    ladder = {"net": "case", "segments": [segment("root", "a", 10.0), segment("a", "b", 6.0),
                                          segment("a", "c", 4.0), segment("b", "d", 2.0)],
              "taps": [{"node": "d"}, {"node": "c"}]}
    assert wired_rc.common_mode_inductance(ladder) == pytest.approx(10.0 + 8.0 * 4.0 / 12.0)
    ladder["taps"] = [{"node": "a"}, {"node": "d"}]
    assert wired_rc.common_mode_inductance(ladder) == pytest.approx(10.0)
    ladder["segments"][0]["l_ph"] = 0.0
    assert wired_rc.common_mode_inductance(ladder) == 0.0


# WIRING ON THE RC EXTRACTION

def test_ladders_on_whole_nets_and_inductance_on_split_ones():
    text = wired_rc.wire_rc(core_text(), report(), "tt")
    nodes = elements(text)
    first = text.splitlines()[0]
    assert first.startswith("* Written by benches/wired_rc.py")
    assert "ladders on lob, rfp, which Magic left without resistance" in first
    assert "loe 14 pH at its port" in first and "xquad_cb 1.5 pH at X12" in first

    # rfp's ladder as wired.py puts it, at typical via resistance
    assert nodes["X4"][0] == "rfp_w_c0" and nodes["X7"][0] == "rfp_w_c3"
    assert nodes["Rw_rfp_w1"] == ["rfp_w_bus", "rfp_w1_mid", "1"]
    assert nodes["Lw_rfp_w0"] == ["rfp_w0_mid", "rfp_w_bus", "10p"]

    # loe: one inductor at the port, and Magic's network behind it unchanged
    assert nodes["Lw_loe_cm"] == ["loe", "loe_rc", "14p"]
    assert nodes["Rw0"] == ["loe_rc", "loe__label5xn0", "0.1"]
    assert nodes["Rw1"] == ["loe__label5xn0", "loe__label5xt0", "0.05"]
    assert nodes["X8"][:2] == ["loe__label5xt0", "bp__w_1t0"]

    # xquad_cb is no port: the LOB MIM, which its ladder does not tap, feeds it through the inductor
    assert nodes["X12"][:2] == ["lob_w_plate", "xquad_cb_rc"]
    assert nodes["Lw_xquad_cb_cm"] == ["xquad_cb_rc", "xquad_cb__w_3t1", "1.5p"]
    assert nodes["X13"][:3] == ["xquad_cb__w_3t0", "vb3", "vss__label4xt0"]
    assert nodes["X4"][1] == "xquad_cb"

    # bp and bn have no inductance, so nothing is added to them
    assert not any(name.startswith(("Lw_bp", "Lw_bn", "Rw_bp", "Rw_bn")) for name in nodes)
    assert nodes["Rw6"] == ["bp", "bp__w_1t0", "1.5"]


VSS = {"net": "vss", "segments": [
    {"from": "root", "to": "plane", "r_typ_ohm": 0.1, "r_high_ohm": 0.1, "l_ph": 4.0, "length_um": 10.0}],
    "taps": [{"node": "plane", "device": "ce", "column": column, "terminal": 2} for column in range(4)]}
VCC = {"net": "vcc", "segments": [
    {"from": "root", "to": "far", "r_typ_ohm": 0.3, "r_high_ohm": 0.3, "l_ph": 9.0, "length_um": 30.0}],
    "taps": [{"node": "far", "device": {"model": "cap_cmim", "nodes": ["lob", "xquad_cb"]}, "terminal": 0}]}


def test_port_inductance_reaches_the_peak_sensors():
    # the CE emitters sit on vss, which is split: the sensors must read them behind the inductor
    text = wired_rc.wire_rc(core_text(), report([RFP, VSS]), "tt")
    nodes = elements(text)
    assert nodes["Lw_vss_cm"] == ["vss", "vss_rc", "4p"]
    assert nodes["X0"][2:4] == ["vss_rc", "vss_rc"] and nodes["Rw12"][0] == "vss_rc"
    sensor = next(line for line in text.splitlines() if line.startswith("Bvce_t1"))
    assert "v(vss_rc)" in sensor and "v(vss)" not in sensor


def test_resistive_nets_get_no_inductance():
    text = core_text().replace("Cw5 bn vcc 1f", "Cw5 bn vcc__label0xt0 1f\nRw13 vcc vcc__label0xt0 0.2")
    out = wired_rc.wire_rc(text, report([VCC]), "tt")
    assert "vcc none (resistance alone, as wired.py takes it)" in out.splitlines()[0]
    assert "Lw_vcc_cm" not in elements(out)


def test_capacitance_to_a_supply_piece_is_spread_like_wired():
    text = core_text().replace("Cw3 rfp vss 1f", "Cw3 rfp vss__label4xt0 1f")
    nodes = elements(wired_rc.wire_rc(text, report(), "tt"))
    assert "Cw3" not in nodes
    spread = [fields for name, fields in nodes.items() if name.startswith("Cw_wired") and "vss" in fields[:2]]
    assert sum(wired.value_of(fields[2], "case") for fields in spread) == pytest.approx(1e-15)


def test_high_end_resistance_at_slow_corners():
    nodes = elements(wired_rc.wire_rc(core_text(), report(), "slow_hot"))
    assert nodes["Rw_rfp_w1"][2] == "2"
    assert nodes["Lw_loe_cm"][2] == "14p"


def test_devices_match_on_piece_names():
    # every MIM sits on pieces, yet the units are found and the lone rppd tap is matched
    devices = wired_rc.Cell(core_text()).devices()
    cell = wired_rc.Cell(core_text())
    hidden = wired_rc.hide_pieces(cell)
    assert hidden["X8"] == {0: "loe__label5xt0", 1: "bp__w_1t0"}
    flat = wired_rc.Cell(cell.text())
    units = wired.assign_units(flat.devices(), report()["columns"])
    assert units[("lo_mim", 0)].name == "X8" and units[("lo_mim", 2)].name == "X10"
    ladders = {ladder["net"]: ladder for ladder in report()["ladders"]}
    tapped = wired_rc.tapped_terminals(ladders["xquad_cb"], flat.devices(), units)
    assert ("X13", 0) in tapped and ("X12", 1) not in tapped
    # without the hiding, wired.py's matching finds no MIM
    with pytest.raises(wired.WiredError, match="lo_mim"):
        wired.assign_units(devices, report()["columns"])


def test_missing_net_fails():
    ladder = copy.deepcopy(RFP)
    ladder["net"] = "rfq"
    with pytest.raises(wired.WiredError, match="no net rfq"):
        wired_rc.wire_rc(core_text(), report([ladder]), "tt")


@pytest.mark.parametrize("old,new", [
    ("X5 rfn xquad_cb xquad_midn vss npn13g2 nx=1", "X5 rfn"),
    ("Rw8 bn bn__w_2t0 1.5", "Rw8 bn"),
    ("Cw5 bn vcc 1f", "V5 bn vcc 0"),
    (".ends viedra_core\n", ""),
    ("X12 lob xquad_cb__w_3t1 cap_cmim", "X12 lob xquad_cb__w_3t1 xquad_cb cap_cmim"),
])
def test_garbled_line_fails(old, new):
    text = core_text()
    assert old in text
    with pytest.raises(wired.WiredError):
        wired_rc.wire_rc(text.replace(old, new), report(), "tt")


def test_unknown_corner_fails():
    with pytest.raises(wired.WiredError):
        wired_rc.wire_rc(core_text(), report(), "nocorner")


def test_fresh_node_already_taken_fails():
    text = core_text().replace("Cw5 bn vcc 1f", "Cw5 loe_rc vcc 1f")
    with pytest.raises(wired.WiredError, match="loe_rc"):
        wired_rc.wire_rc(text, report(), "tt")


# SHORTED GROUPS

def test_groups_of_split_nets():
    split = wired_rc.Cell(core_text()).split_nets()
    assert split == {"loe", "bp", "bn", "xquad_cb", "vss"}
    assert wired_rc.group_nets("lo", split) == ["bn", "bp", "loe"]
    assert wired_rc.group_nets("bias", split) == ["xquad_cb"]
    assert wired_rc.group_nets("supplies", split) == ["vss"]
    assert wired_rc.group_nets("rest", split | {"net_4_2_n1_21", "range"}) == ["net_4_2_n1_21", "range"]
    assert wired_rc.group_nets("bias", split | {"xbias_col"}) == ["xbias_col", "xquad_cb"]
    with pytest.raises(wired.WiredError, match="no net group"):
        wired_rc.group_nets("nogroup", split)


def test_short_joins_the_pieces():
    text = wired_rc.short_nets(core_text(), ["loe", "bp", "bn"])
    nodes = elements(text)
    assert text.splitlines()[0].endswith("its 10 resistors on bn, bp, loe shorted")
    assert nodes["X8"][:2] == ["loe", "bp"] and nodes["X10"][:2] == ["loe", "bn"]
    assert not any(f"Rw{k}" in nodes for k in range(10))
    assert nodes["Rw10"] == ["xquad_cb", "xquad_cb__w_3t0", "2"]
    assert nodes["Cw4"] == ["loe", "bp", "3f"]
    assert nodes["Cw0"] == ["loe", "vss", "2f"]
    # a capacitor between two pieces of one shorted net goes
    assert "Cw6" not in nodes


def test_bare_rc_adds_the_peak_sensors_alone():
    text = wired_rc.bare_rc(core_text(), report(), "tt")
    lines = text.splitlines()
    assert lines[0].endswith("without the report's wiring, with wired.py's peak V_CE sensors")
    sensors = [line for line in lines if line.startswith("Bvce_")]
    assert [line.split()[0] for line in sensors] == ["Bvce_t1", "Bvce_t2", "Bvce_t3", "Bvce_t4"]
    rest = [line for line in lines[1:] if not line.startswith(("Bvce_", "* WIRING", "* PEAK"))]
    assert rest == core_text().splitlines()


def test_shorted_rc_keeps_the_sensors():
    text = wired_rc.shorted_rc(core_text(), "lo", report(), "tt")
    first = text.splitlines()[0]
    assert "its 10 resistors on bn, bp, loe shorted, with wired.py's peak V_CE sensors" in first
    assert elements(text)["X8"][:2] == ["loe", "bp"]
    assert sum(line.startswith("Bvce_") for line in text.splitlines()) == 4
    with pytest.raises(wired.WiredError, match="holds no net"):
        wired_rc.shorted_rc(core_text(), "if", report(), "tt")


def test_short_of_a_net_without_resistance_fails():
    with pytest.raises(wired.WiredError, match="rfp"):
        wired_rc.short_nets(core_text(), ["rfp"])


def test_main_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert wired_rc.main(["benches/conv.sp"]) == 1
    assert "not set" in capsys.readouterr().err
