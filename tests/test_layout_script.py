import collections
import json
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "layout", "viedra_core.py")
PORTS = {"vcc", "vss", "ifp", "ifn", "loe", "lob", "rfp", "rfn", "range"}
sys.path.insert(0, os.path.join(ROOT, "layout"))

import wiring  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
from wired import UNITS  # noqa: E402


def draw(script, gds):
    # the kit's PCells write fixed-name files in the temporary folder, so each drawing gets its own
    environment = dict(os.environ, GDS=str(gds), TMPDIR=str(os.path.dirname(str(gds))),
                       KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    return subprocess.run(["klayout", "-zz", "-n", "sg13g2", "-r", str(script)],
                          env=environment, capture_output=True, text=True, timeout=300)


def edited(tmp_path, old, new):
    text = open(SCRIPT).read()
    assert old in text
    script = tmp_path / "viedra_core.py"
    script.write_text(text.replace(old, new))
    shutil.copy(os.path.join(ROOT, "layout", "wiring.py"), tmp_path / "wiring.py")
    return script


@pytest.fixture(scope="module")
def layout_files(tmp_path_factory):
    gds = tmp_path_factory.mktemp("gds") / "viedra_core.gds"
    result = draw(SCRIPT, gds)
    assert result.returncode == 0, result.stderr
    return {"gds": str(gds), "report": str(gds).replace(".gds", "_wiring.json")}


@pytest.fixture(scope="module")
def report(layout_files):
    with open(layout_files["report"]) as handle:
        return json.load(handle)


@pytest.fixture(scope="module")
def layout(layout_files):
    drawn = db.Layout()
    drawn.read(layout_files["gds"])
    return drawn


def test_one_top_cell_with_every_port_labelled(layout):
    assert [cell.name for cell in layout.top_cells()] == ["viedra_core"]
    top = layout.top_cells()[0]
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == PORTS


def test_unit_count_differing_from_the_floor_plan_fails(tmp_path):
    script = edited(tmp_path, '"xt1": ("npn13G2", {"Nx": 1}, 8)', '"xt1": ("npn13G2", {"Nx": 1}, 7)')
    result = draw(script, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "xt1 has 7 units" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_net_without_a_track_fails(tmp_path):
    script = edited(tmp_path, '"vtail", "vb3", "vbias"', '"vtail", "vbias"')
    result = draw(script, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "net vb3 has no track" in result.stderr


def test_halves_not_mirrored_fail(tmp_path):
    script = edited(tmp_path, "CE_ORDER = HALF_ORDER + [MIRROR[name] for name in reversed(HALF_ORDER)]",
                    "CE_ORDER = HALF_ORDER + HALF_ORDER")
    result = draw(script, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "T2 must stand where T1 stands mirrored about the axis" in result.stderr


def test_lo_tree_with_a_level_missing_fails(tmp_path):
    script = edited(tmp_path, "TREE_Y = [-12.5, -17.5, -22.5, -27.5]", "TREE_Y = [-12.5, -17.5, -22.5]")
    result = draw(script, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "the LO tree needs 4 levels for 16 units" in result.stderr


def test_unbalanced_crossing_fails(tmp_path):
    script = edited(tmp_path, 'rise = (0.0, BUS_Y["low"] + RF_PIN_X)', 'rise = (1.0, BUS_Y["low"] + RF_PIN_X)')
    result = draw(script, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "the crossing gives rfp and rfn different lengths" in result.stderr


# CURRENT DENSITY
# Planted shorts: a via array and a track drawn too small for their current.

def test_short_via_array_fails(tmp_path):
    script = edited(tmp_path, '("xqfp", 0): (1.77, 6, 1.2)', '("xqfp", 0): (1.77, 4, 1.2)')
    result = draw(script, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "xqfp vcc: 4 vias of Via1 carry 1.60 mA, 1.77 mA x 1.25 needed" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_narrow_supply_track_fails(tmp_path):
    script = edited(tmp_path, 'WIDE = {"vcc": 4.0,', 'WIDE = {"vcc": 2.0,')
    result = draw(script, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "vcc track: 2 um of Metal4 carry 4.00 mA, 5.80 mA x 1.25 needed" in result.stderr


# WIRING REPORT

def test_wiring_report_has_every_path(layout_files):
    report = json.load(open(layout_files["report"]))
    names = [path["name"] for path in report["paths"]]
    assert names == ["loe", "lob", "bp", "bn", "cb", "midp", "midn", "rfp", "rfn", "vss"]
    for path in report["paths"]:
        assert 0 < path["r_typ_ohm"] <= path["r_high_ohm"]
        assert path["l_ph"] > 0
    assert [item["units"] for item in report["insertions"]] == [16, 1, 8, 8, 16, 8, 8, 8, 8, 16]


def test_wiring_is_mirrored(layout_files):
    report = json.load(open(layout_files["report"]))
    paths = {path["name"]: path for path in report["paths"]}
    for first, second in (("bp", "bn"), ("midp", "midn"), ("rfp", "rfn")):
        assert paths[first]["r_high_ohm"] == paths[second]["r_high_ohm"]
        assert paths[first]["l_ph"] == paths[second]["l_ph"]
    mutual = report["mutual_ph"]
    assert mutual["loe_rfp"] == pytest.approx(mutual["loe_rfn"], rel=1e-6)
    assert mutual["lob_rfp"] == pytest.approx(mutual["lob_rfn"], rel=1e-6)


def test_klayout_is_there():
    assert shutil.which("klayout"), "klayout is missing"


def test_feed_lines_of_the_top_level_match_the_report(report):
    values = {}
    for line in open(os.path.join(ROOT, "cir", "feeds.spice")):
        fields = line.split(";")[0].split()
        if len(fields) == 4 and fields[0][0].lower() in "lr":
            value = fields[3].lower()
            values[fields[0].lower()] = float(value[:-1]) if value.endswith("p") else float(value)
    assert {"lloe", "llob", "lrfp", "lrfn"} <= set(values)
    for name, feed in report["feeds"].items():
        if name in values:
            assert values[name] == pytest.approx(feed["l_ph"], abs=0.01)
            assert values["r" + name[1:]] == pytest.approx(feed["r_typ_ohm"], abs=0.001)


# By hand: 10 um of TopMetal1, 6 um wide, to the balun (0.435 pH/um, 0.03 ohm), the 5.35 um via
# wall as a 6 um bar (0.95 pH; 30 TopVia1 and 120 vias of each lower level, 0.37 ohm) and 31.3 um of
# the 13.6 um Metal1 and Metal2 strip down to the plane (0.080 pH/um, 0.11 ohm).
TRAP_PH = 4.35 + 0.95 + 2.50
TRAP_OHM = 0.03 + 0.37 + 0.11


def test_trap_return_as_worked_by_hand(report):
    trap = report["feeds"]["ltrap"]
    assert trap["l_ph"] == pytest.approx(TRAP_PH, rel=0.05)
    assert trap["r_typ_ohm"] == pytest.approx(TRAP_OHM, rel=0.05)


# LADDERS

def ladders_of(report):
    return {entry["net"]: entry for entry in report["ladders"]}


def test_every_ladder_is_a_tree_from_root_with_its_taps_on_it(report):
    for entry in report["ladders"]:
        parent = {}
        for segment in entry["segments"]:
            assert segment["to"] != "root" and segment["to"] not in parent, (entry["net"], segment)
            parent[segment["to"]] = segment["from"]
        for node in parent:
            seen = set()
            while node != "root":
                assert node in parent and node not in seen, (entry["net"], node)
                seen.add(node)
                node = parent[node]
        assert all(tap["node"] == "root" or tap["node"] in parent for tap in entry["taps"]), entry["net"]


FLOOR_PLAN_TAPS = {
    "loe": {("lo_mim", 0, "p"): 8, ("lo_mim", 0, "n"): 8},
    "lob": {("cap_cmim", 0): 1},
    "bp": {("lo_mim", 1, "p"): 8, ("ce", 1, "p"): 8, ("cap_cmim", 0): 1},
    "bn": {("lo_mim", 1, "n"): 8, ("ce", 1, "n"): 8, ("cap_cmim", 0): 1},
    "xquad_cb": {("cb", 1, "p"): 8, ("cb", 1, "n"): 8, ("rppd", 0): 1},
    "xquad_midp": {("ce", 0, "p"): 8, ("cb", 2, "p"): 8},
    "xquad_midn": {("ce", 0, "n"): 8, ("cb", 2, "n"): 8},
    "rfp": {("cb", 0, "p"): 8},
    "rfn": {("cb", 0, "n"): 8},
    "vss": {("ce", 2, "p"): 8, ("ce", 2, "n"): 8},
    "vb3": {("npn13g2v", 0): 1, ("cap_cmim", 0): 1, ("rppd", 1): 1},
    "vbias": {("sg13_hv_pmos", 0): 1, ("sg13_hv_pmos", 2): 1, ("cap_cmim", 0): 1},
}


def test_ladders_tap_the_floor_plan(report):
    halves = [column["half"] for column in report["columns"]]
    assert halves.count("p") == halves.count("n") == 8
    assert halves == [{"p": "n", "n": "p"}[half] for half in reversed(halves)]
    ladders = ladders_of(report)
    assert set(FLOOR_PLAN_TAPS) | {"vcc"} == set(ladders)
    for net, expected in FLOOR_PLAN_TAPS.items():
        found = collections.Counter(
            (tap["device"], tap["terminal"], halves[tap["column"]]) if isinstance(tap["device"], str)
            else (tap["device"]["model"], tap["terminal"]) for tap in ladders[net]["taps"])
        assert found == expected, net
    assert len(ladders["vcc"]["taps"]) >= 10


def test_rfp_and_rfn_ladders_are_mirror_equal(report):
    ladders = ladders_of(report)
    for key in ("r_typ_ohm", "r_high_ohm", "l_ph", "length_um"):
        assert sorted(s[key] for s in ladders["rfp"]["segments"]) == sorted(s[key] for s in ladders["rfn"]["segments"])
    crossing = [s for s in ladders["rfp"]["segments"] if s["what"].startswith("crossing")]
    assert sorted(s["what"].split(",")[1].strip() for s in crossing) == ["TopMetal1", "TopMetal2", "TopVia2"]


def series(entry, node):
    parent = {segment["to"]: segment for segment in entry["segments"]}
    total = collections.Counter()
    while node != "root":
        segment = parent[node]
        total.update({key: segment[key] for key in ("r_typ_ohm", "r_high_ohm", "l_ph")})
        node = segment["from"]
    return total


def test_collector_paths_follow_their_ladders(report):
    ladders = ladders_of(report)
    paths = {path["name"]: path for path in report["paths"]}
    for net in ("rfp", "rfn"):
        farthest = max((series(ladders[net], tap["node"]) for tap in ladders[net]["taps"]),
                       key=lambda total: total["r_high_ohm"])
        for key in ("r_typ_ohm", "r_high_ohm", "l_ph"):
            assert farthest[key] == pytest.approx(paths[net][key], abs=2e-3), (net, key)


# By hand from the floor plan: TopMetal1 3 um wide, 3.94 um over the plane, is 0.475 pH/um and
# the 2 um leaf risers 0.553 pH/um. With all sixteen leaves tied, the 5.5 um trunk is followed by
# bar halves of 34.9, 14.2, 7.1 and 3.55 um, two, four, eight and sixteen in parallel, 5 um risers
# two, four and eight in parallel and sixteen 5.08 um leaves: 15.4 pH. Half against half, each
# group of four units (two p, two n) closes at its level-1 branch, so a side of a group is two
# leaves and two bar halves in parallel, a riser and a 7.1 um bar half, 8.0 pH; the four groups in
# parallel give 2.0 pH a side.
COMMON_MODE_PH = 15.4
SIDE_PH = 2.0


def test_lo_tree_inductance_as_worked_by_hand(report):
    loe = ladders_of(report)["loe"]
    halves = [column["half"] for column in report["columns"]]
    leaves = {half: [tap["node"] for tap in loe["taps"] if halves[tap["column"]] == half] for half in "pn"}
    assert wiring.between(loe["segments"], ["root"], leaves["p"] + leaves["n"]) == pytest.approx(COMMON_MODE_PH,
                                                                                                 rel=0.05)
    assert wiring.between(loe["segments"], leaves["p"], leaves["n"]) / 2 == pytest.approx(SIDE_PH, rel=0.05)




def test_every_tap_names_a_device_of_the_extraction(layout_files, report, tmp_path):
    config = tmp_path / "core.toml"
    config.write_text("\n".join([
        'kind = "analog"', 'kit = "ihp-sg13g2"', "", "[[cell]]", 'name = "viedra_core"',
        'layout = "%s"' % os.path.abspath(layout_files["gds"]),
        'schematic = "%s"' % os.path.abspath(os.path.join(ROOT, "cir", "viedra_core.spice")),
        'ports = "%s"' % " ".join(sorted(PORTS)), 'parasitics = "c"', ""]))
    result = subprocess.run(["signoff", "extract", str(config), "viedra_core", "--out", str(tmp_path / "out"),
                             "--to", str(tmp_path / "net")], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    devices = []
    for line in open(tmp_path / "net" / "viedra_core.spice"):
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            first = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
            devices.append((fields[first - 1].lower(), [node.lower() for node in fields[1:first - 1]]))
    halves = [column["half"] for column in report["columns"]]
    for (kind, half), (model, nodes) in UNITS.items():
        assert devices.count((model, nodes)) == halves.count(half), (kind, half)
    for entry in report["ladders"]:
        for tap in entry["taps"]:
            if isinstance(tap["device"], str):
                model, nodes = UNITS[(tap["device"], halves[tap["column"]])]
            else:
                model, nodes = tap["device"]["model"], tap["device"]["nodes"]
                assert devices.count((model, nodes)) == 1, tap
            assert nodes[tap["terminal"]] == entry["net"], (entry["net"], tap)
