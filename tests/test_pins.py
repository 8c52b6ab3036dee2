import pytest

from swarm_tally import FlowError, pins
from swarm_tally.cells import NAMES

from conftest import CASES

PROBE = (CASES / "probe_pin.lef").read_text()
RECT = "RECT 0.4 0.84 0.56 1.26 ;"


def probe(x1, y1, x2, y2):
    return pins.parse_lef(PROBE.replace(RECT, f"RECT {x1} {y1} {x2} {y2} ;"))


@pytest.mark.parametrize("name", NAMES)
def test_every_signal_pin_covers_two_access_points(drawn, name):
    macros = pins.parse_lef((drawn / "lef" / f"{name}.lef").read_text())
    assert pins.check(macros) == []
    for pin, rects in macros[name]["pins"].items():
        if pin not in ("VDD", "VSS"):
            assert len(pins.covered_points(rects, macros[name]["size"][0])) >= 2, pin


def test_two_points_pass_and_one_short_fails():
    assert pins.check(probe(0.4, 0.84, 0.56, 1.26)) == []
    problems = pins.check(probe(0.4, 0.845, 0.56, 1.26))
    assert problems == ["probe/A: covers 1 access point(s), needs 2"]


def test_points_on_the_cell_sides_do_not_count():
    problems = pins.check(probe(-0.08, 0.84, 0.08, 1.26))
    assert problems == ["probe/A: covers 0 access point(s), needs 2"]


def test_half_track_off_fails():
    assert pins.check(probe(0.64, 0.84, 0.8, 1.26)) == ["probe/A: covers 0 access point(s), needs 2"]


def test_garbled_lef_fails():
    with pytest.raises(FlowError, match="unreadable line"):
        pins.parse_lef(PROBE.replace(RECT, "RECT 0.4 wide 0.56 1.26 ;"))


def test_empty_lef_fails():
    with pytest.raises(FlowError, match="no MACRO"):
        pins.parse_lef("VERSION 5.7 ;\n")


def test_missing_size_is_reported():
    macros = pins.parse_lef(PROBE.replace("  SIZE 1.44 BY 3.78 ;\n", ""))
    assert pins.check(macros) == ["probe: no SIZE"]


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert pins.main([str(tmp_path / "none.lef")]) == 1
    assert "none.lef" in capsys.readouterr().err
