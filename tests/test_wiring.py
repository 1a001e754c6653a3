import json
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import wiring  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "wiring.py")


# INDUCTANCE

def test_microstrip_of_width_equal_to_height():
    # Hammerstad in air at w/h = 1: 60 ln(8 + 1/4) = 126.6 ohm, where the wide form gives 126.1
    assert wiring.microstrip_ph_per_um(4.0, 4.0) == pytest.approx(126.6 / 2.998e8 * 1e6, rel=1e-3)
    assert wiring.microstrip_ph_per_um(2.0, 2.0) == pytest.approx(wiring.microstrip_ph_per_um(4.0, 4.0))


def test_microstrip_narrow_and_wide():
    # w/h = 0.25: 60 ln(32 + 0.0625) = 207.9 ohm; wider strips have less inductance
    assert wiring.microstrip_ph_per_um(1.0, 4.0) == pytest.approx(207.9 / 2.998e8 * 1e6, rel=1e-3)
    assert wiring.microstrip_ph_per_um(8.0, 4.0) < wiring.microstrip_ph_per_um(4.0, 4.0) < wiring.microstrip_ph_per_um(1.0, 4.0)


def test_microstrip_needs_a_height():
    with pytest.raises(wiring.WiringError):
        wiring.microstrip_ph_per_um(2.0, 0.0)


def test_bar_inductance_by_rosa():
    # 100 um bar, w + t = 2 um: 0.2 pH/um x 100 x (ln 100 + 0.5 + 0.2235 x 0.02) = 102.2 pH
    assert wiring.bar_ph(100.0, 1.0, 1.0) == pytest.approx(102.2, rel=2e-3)
    assert wiring.bar_ph(0.0, 1.0, 1.0) == 0.0


def test_mutual_of_parallel_filaments_matches_grover():
    length, distance = 28.0, 40.0
    grover = 0.2 * length * (math.asinh(length / distance) - math.sqrt(1 + (distance / length) ** 2)
                             + distance / length)
    value = wiring.mutual_ph([(0, 0), (length, 0)], [(0, distance), (length, distance)])
    assert value == pytest.approx(grover, rel=1e-3)


def test_mutual_sign_and_right_angles():
    forward = wiring.mutual_ph([(0, 0), (20, 0)], [(0, 10), (20, 10)])
    backward = wiring.mutual_ph([(0, 0), (20, 0)], [(20, 10), (0, 10)])
    assert forward > 0
    assert backward == pytest.approx(-forward)
    assert wiring.mutual_ph([(0, 0), (20, 0)], [(30, 5), (30, 40)]) == pytest.approx(0.0, abs=1e-9)


def test_mutual_of_touching_filaments_fails():
    with pytest.raises(wiring.WiringError):
        wiring.mutual_ph([(0, 0), (10, 0)], [(5, 0), (15, 0)])


# RESISTANCE

def test_line_and_via_resistance():
    line = wiring.line("tm1", 100.0, 2.0, 4.0)
    assert line["r_typ_ohm"] == pytest.approx(0.9)
    via = wiring.vias("via1", 4)
    assert (via["r_typ_ohm"], via["r_high_ohm"]) == pytest.approx((2.25, 5.0))
    assert wiring.vias("topvia2", 2)["r_high_ohm"] == pytest.approx(1.1)


def test_unknown_layer_or_no_via_fails():
    with pytest.raises(wiring.WiringError):
        wiring.line("nokit_metal", 1.0, 1.0, 1.0)
    with pytest.raises(wiring.WiringError):
        wiring.vias("via1", 0)


def test_split_weights_shared_pieces():
    pieces = [wiring.vias("via1", 9, shares=1), wiring.line("m3", 88.0, 1.0, 1.0, shares=4),
              wiring.line("tm2", 11.0, 1.0, 5.0, shares=8)]
    unit, common = wiring.split(pieces, 8)
    assert unit["r_typ_ohm"] == pytest.approx(1.0 + 4 * 7.744)
    assert common["r_typ_ohm"] == pytest.approx(0.121)
    series = wiring.totals(pieces)
    assert series["r_high_ohm"] == pytest.approx(20.0 / 9 + 7.744 + 0.121)
    with pytest.raises(wiring.WiringError):
        wiring.split(pieces, 2)


# LADDERS

def tree():
    segment = {"r_typ_ohm": 1.0, "r_high_ohm": 2.0, "l_ph": 3.0, "length_um": 4.0}
    ends = [("root", "a"), ("a", "b"), ("a", "c")]
    return {"net": "loe", "segments": [dict(segment, **{"from": start, "to": end}) for start, end in ends],
            "taps": [{"node": "b"}, {"node": "c"}]}


def test_ladder_faults_pass_a_tree_and_name_each_break():
    assert wiring.ladder_faults(tree()) == []
    twice = tree()
    twice["segments"].append(dict(twice["segments"][1], **{"from": "c"}))
    assert wiring.ladder_faults(twice) == ["segment 3 feeds b again"]
    orphan = tree()
    orphan["segments"][1]["from"] = "nowhere"
    assert wiring.ladder_faults(orphan) == ["node b is not reached from root", "tap on b is off the ladder"]
    off = tree()
    off["taps"].append({"node": "d"})
    assert wiring.ladder_faults(off) == ["tap on d is off the ladder"]
    garbled = tree()
    garbled["segments"][2]["l_ph"] = -1.0
    garbled["segments"][0]["r_high_ohm"] = 0.5
    assert wiring.ladder_faults(garbled) == ["segment 0 is below its typical resistance at the high end",
                                            "segment 2 has l_ph -1.0"]


def test_value_between_groups_of_nodes():
    segments = [{"from": "root", "to": "a", "l_ph": 1.0}, {"from": "a", "to": "b", "l_ph": 2.0},
                {"from": "a", "to": "c", "l_ph": 6.0}]
    # 1 pH, then 2 and 6 pH in parallel
    assert wiring.between(segments, ["root"], ["b", "c"]) == pytest.approx(2.5)
    assert wiring.between(segments, ["b", "c"], ["root"]) == pytest.approx(2.5)
    assert wiring.between(segments, ["b"], ["c"]) == pytest.approx(8.0)
    assert wiring.between(segments, ["c"], ["b"]) == pytest.approx(8.0)
    assert wiring.between(segments, ["root", "b"], ["c"]) == pytest.approx(6.0 + 1.0 * 2.0 / 3.0)


def test_value_between_fails_on_bad_groups_or_values():
    segments = [{"from": "root", "to": "a", "l_ph": 1.0}, {"from": "x", "to": "y", "l_ph": 1.0}]
    for first, second in ((["root"], ["root"]), ([], ["a"]), (["root"], ["nowhere"]), (["root"], ["y"])):
        with pytest.raises(wiring.WiringError):
            wiring.between(segments, first, second)
    with pytest.raises(wiring.WiringError):
        wiring.between([{"from": "root", "to": "a", "l_ph": 0.0}], ["root"], ["a"])


# CURRENT DENSITY

def test_density_faults_name_the_short_one():
    drawn = [("wide enough", "m2", 1.0, 1.5), ("too narrow", "m2", 0.5, 1.0), ("narrow rule", "m3", 0.25, 0.5),
             ("too few vias", "via2", 2, 0.7), ("enough vias", "topvia1", 2, 2.2)]
    faults = wiring.density_faults(drawn)
    assert len(faults) == 3
    assert faults[0].startswith("too narrow")
    assert faults[1].startswith("narrow rule")
    assert faults[2].startswith("too few vias")
    assert wiring.density_faults(list(reversed(drawn)))[0].startswith("too few vias")


def test_density_of_an_unknown_layer_fails():
    with pytest.raises(wiring.WiringError):
        wiring.density_faults([("line", "nokit_metal", 1.0, 0.1)])


# REPORT FIGURES

def report(values):
    return {"paths": [{"name": name, "r_high_ohm": value} for name, value in values.items()]}


BASE = {"loe": 1.0, "lob": 2.0, "bp": 3.0, "bn": 3.0, "cb": 4.0, "midp": 1.0, "midn": 1.0, "rfp": 6.0,
        "rfn": 5.0, "vss": 0.5}


def test_largest_path_in_both_orders():
    assert wiring.largest(report(BASE), "lo") == ("cb", 4.0)
    assert wiring.largest(report(BASE), "rf") == ("rfp", 6.0)
    swapped = dict(BASE, rfp=5.0, rfn=6.0)
    assert wiring.largest(report(swapped), "rf") == ("rfn", 6.0)


def test_missing_or_bad_path_fails():
    with pytest.raises(wiring.WiringError):
        wiring.largest(report({key: value for key, value in BASE.items() if key != "bp"}), "lo")
    with pytest.raises(wiring.WiringError):
        wiring.largest(report(dict(BASE, cb=float("nan"))), "lo")
    with pytest.raises(wiring.WiringError):
        wiring.largest({"paths": [{"name": "loe"}]}, "lo")


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True, timeout=60)


def test_command_prints_both_figures(tmp_path):
    path = tmp_path / "wiring.json"
    path.write_text(json.dumps(report(BASE)))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["lo_path_ohm = 4", "rf_path_ohm = 6"]


def test_command_fails_on_missing_or_garbled_report(tmp_path):
    assert run(tmp_path / "absent.json").returncode != 0
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"paths": [')
    assert run(garbled).returncode != 0
