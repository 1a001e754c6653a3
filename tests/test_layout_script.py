import json
import os
import shutil
import subprocess

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "layout", "viedra_core.py")
PORTS = {"vcc", "vss", "ifp", "ifn", "loe", "lob", "rfp", "rfn", "range"}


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
    for first, second in (("bp", "bn"), ("midp", "midn")):
        assert paths[first]["r_high_ohm"] == paths[second]["r_high_ohm"]
        assert paths[first]["l_ph"] == paths[second]["l_ph"]
    mutual = report["mutual_ph"]
    assert mutual["loe_rfp"] == pytest.approx(mutual["loe_rfn"], rel=1e-6)
    assert mutual["lob_rfp"] == pytest.approx(mutual["lob_rfn"], rel=1e-6)


def test_klayout_is_there():
    assert shutil.which("klayout"), "klayout is missing"


def test_feed_lines_of_the_top_level_match_the_report(layout_files):
    report = json.load(open(layout_files["report"]))
    values = {}
    for line in open(os.path.join(ROOT, "cir", "feeds.spice")):
        fields = line.split(";")[0].split()
        if len(fields) == 4 and fields[0][0].lower() in "lr":
            value = fields[3].lower()
            values[fields[0].lower()] = float(value[:-1]) if value.endswith("p") else float(value)
    for name, feed in report["feeds"].items():
        assert values[name] == pytest.approx(feed["l_ph"], abs=0.01)
        assert values["r" + name[1:]] == pytest.approx(feed["r_typ_ohm"], abs=0.001)
