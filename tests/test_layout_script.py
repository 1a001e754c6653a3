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
    return script


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    gds = tmp_path_factory.mktemp("gds") / "viedra_core.gds"
    result = draw(SCRIPT, gds)
    assert result.returncode == 0, result.stderr
    drawn = db.Layout()
    drawn.read(str(gds))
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
    script = edited(tmp_path, '"lob", "loe", "vss"', '"lob", "vss"')
    result = draw(script, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "net loe has no track" in result.stderr


def test_cb_unit_over_both_halves_fails(tmp_path):
    script = edited(tmp_path, '[HALF[name] for name in CE_ROW[1:-1]]', '["xt3", "xt4"] * 8')
    result = draw(script, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "every CB unit must stand over CE units of its own half" in result.stderr


def test_net_without_a_line_over_the_quad_fails(tmp_path):
    script = edited(tmp_path, 'GAP_LINES = ["midp", "cb", "midn"]', 'GAP_LINES = ["midp", "cb"]')
    result = draw(script, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "net midn has no line over the quad" in result.stderr


def test_klayout_is_there():
    assert shutil.which("klayout"), "klayout is missing"
