import pytest

from swarm_tally import FlowError, kit, liberty, spice
from swarm_tally.cells import sw_celem2_1, sw_dly_1
from swarm_tally.characterise import Arc, Timing

KIT_SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
KIT_LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
KIT_CONSTRAINTS = [0.0186, 0.51636, 1.263, 2.5074]
INDEX = ([0.02, 0.5], [0.03, 0.6], [0.04, 0.7])
SLEWS = [0.1, 1.0]
LOADS = [0.001, 0.1, 0.3]
FAST = [[0.1, 0.2, 0.4], [0.2, 0.4, 0.8]]
CROSSING = [[0.2, 0.5, 0.8], [0.3, 0.98, 1.06]]

TWO_CELLS = """library (two) {
  cell (first) {
    area : 1;
    pin (A) {
      direction : input;
    }
  }
  cell (second) {
    area : 2;
  }
}
"""
FIRST = """  cell (first) {
    area : 1;
    pin (A) {
      direction : input;
    }
  }
"""


@pytest.fixture(scope="module")
def kit_library(pdk_root):
    path = kit.kit_root(pdk_root) / kit.STDCELL_LIB
    return liberty.parse(path.read_text(), str(path)).one("library")


def arc(output_rising, pin_rising, slew, pin="A", output="Y"):
    grid = [[0.05] * len(LOADS) for _ in SLEWS]
    return Arc(pin, output, output_rising, pin_rising, grid, slew, grid)


def timing(cell, arcs, corner="typ"):
    return Timing(cell, spice.corner(corner), list(SLEWS), list(LOADS), {(item.pin, item.output, item.rising): item for item in arcs})


def buffer_timing(cell, rise_pin_rising=True, fall_pin_rising=False, corner="typ"):
    found = timing(cell, [arc(True, rise_pin_rising, FAST), arc(False, fall_pin_rising, FAST)], corner)
    found.capacitance = {("A", True): [0.001, 0.003], ("A", False): [0.002, 0.006]}
    found.leakage = {"!A&!Y": 10.0, "A&Y": 30.0}
    return found


def buffer_group(cell, corner="typ", **senses):
    return liberty.cell_group(buffer_timing(cell, corner=corner, **senses), sw_dly_1.LOGIC, ["A", "Y", "VDD", "VSS"], 2.5)


def written(tmp_path, name, groups, corner="typ"):
    path = tmp_path / f"{name}.lib"
    liberty.write(path, spice.corner(corner), SLEWS, LOADS, INDEX, groups)
    return path


def test_kit_library_has_84_cells(kit_library):
    assert len(kit_library.all("cell")) == 84


def test_kit_delay_template(kit_library):
    assert liberty.template_index(kit_library, "TIMING_DELAY_7x7ds1") == (KIT_SLEWS, KIT_LOADS)


def test_missing_template_fails(kit_library):
    with pytest.raises(FlowError, match="no template TIMING_DELAY_9x9"):
        liberty.template_index(kit_library, "TIMING_DELAY_9x9")


def test_kit_cell_rise_is_7_by_7(kit_library):
    group = kit_library.one("cell", "sg13g2_inv_1").one("pin", "Y").one("timing").one("cell_rise")
    slews, loads, rows = liberty.table(group)
    assert (slews, loads) == (KIT_SLEWS, KIT_LOADS)
    assert [len(row) for row in rows] == [7] * 7
    assert all(row == sorted(row) for row in rows)


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  cell (a) {\n    area : 1;\n  }\n", "expected '}', found 'end of file'"),
    ("library (x) {\n  cell (a) {\n    area : 1\n  }\n}\n", "expected ';'"),
    ('library (x) {\n  time_unit : "1ns;\n}\n', "unreadable text"),
    ("library (x) {\n  cell (a) {\n    area : 1;\n  }\n  pin (A\n}\n", r"expected '\)'"),
])
def test_garbled_text_fails(text, message):
    with pytest.raises(FlowError, match=message):
        liberty.parse(text)


def test_missing_semicolon_before_next_attribute_fails():
    with pytest.raises(FlowError):
        liberty.parse("library (x) {\n  cell (a) {\n    area : 1\n    dont_use : true;\n  }\n}\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FlowError, match="none.lib: Liberty file not found"):
        liberty.read(tmp_path / "none.lib")


def test_cell_text_returns_one_cell():
    text = liberty.cell_text(TWO_CELLS, "first")
    assert text == FIRST
    assert [group.args for group in liberty.parse(text).all("cell")] == [["first"]]
    assert liberty.cell_text(TWO_CELLS, "second") == "  cell (second) {\n    area : 2;\n  }\n"


@pytest.mark.parametrize("name", ["third", "sec", "firs"])
def test_cell_text_of_absent_cell_fails(name):
    with pytest.raises(FlowError, match=f"no cell {name} "):
        liberty.cell_text(TWO_CELLS, name)


def test_unclosed_cell_fails():
    with pytest.raises(FlowError, match="cell first is not closed"):
        liberty.cell_text(FIRST.rsplit("}", 1)[0], "first")


def test_max_capacitance_interpolates_past_the_middle_load():
    value = liberty.max_capacitance(timing("sw_test_1", [arc(True, False, CROSSING)]), "Y")
    assert value == pytest.approx(0.1 + (1.0 - 0.98) / (1.06 - 0.98) * (0.3 - 0.1))
    assert 0.1 < value < 0.3


def test_max_capacitance_before_the_middle_load():
    slew = [[0.2, 0.5, 0.8], [0.5, 1.02, 1.5]]
    value = liberty.max_capacitance(timing("sw_test_1", [arc(True, False, slew)]), "Y")
    assert value == pytest.approx(0.001 + (1.0 - 0.5) / (1.02 - 0.5) * (0.1 - 0.001))
    assert 0.001 < value < 0.1


def test_max_capacitance_is_last_load_when_every_slew_is_below():
    assert liberty.max_capacitance(timing("sw_test_1", [arc(True, False, FAST)]), "Y") == 0.3


def test_max_capacitance_fails_when_slow_at_least_load():
    slew = [[0.2, 0.5, 0.8], [1.01, 1.2, 1.5]]
    with pytest.raises(FlowError, match="sw_test_1 typ: Y is slower than 1.0 ns at the least load"):
        liberty.max_capacitance(timing("sw_test_1", [arc(True, False, slew)]), "Y")


@pytest.mark.parametrize("rise, fall", [(FAST, CROSSING), (CROSSING, FAST)])
def test_worse_arc_sets_max_capacitance(rise, fall):
    found = timing("sw_test_1", [arc(True, False, rise), arc(False, True, fall)])
    assert liberty.max_capacitance(found, "Y") == pytest.approx(0.15)


def test_other_output_does_not_set_max_capacitance():
    slow = [[0.5, 1.5, 2.0], [0.6, 1.6, 2.1]]
    found = timing("sw_test_1", [arc(True, False, FAST), arc(True, False, slow, output="Z")])
    assert liberty.max_capacitance(found, "Y") == 0.3


@pytest.mark.parametrize("rise_pin_rising, fall_pin_rising, sense", [
    (False, True, "negative_unate"),
    (True, False, "positive_unate"),
    (True, True, "non_unate"),
    (False, False, "non_unate"),
])
def test_timing_sense(tmp_path, rise_pin_rising, fall_pin_rising, sense):
    group = buffer_group("sw_test_1", rise_pin_rising=rise_pin_rising, fall_pin_rising=fall_pin_rising)
    cell = liberty.read(written(tmp_path, "sense", [group])).one("cell", "sw_test_1")
    timing_group = cell.one("pin", "Y").one("timing")
    assert timing_group.attributes["related_pin"] == "A"
    assert timing_group.attributes["timing_sense"] == sense


def test_input_capacitance_and_leakage_are_means(tmp_path):
    cell = liberty.read(written(tmp_path, "means", [buffer_group("sw_test_1")])).one("cell", "sw_test_1")
    pin = cell.one("pin", "A")
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(0.002)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(0.004)
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.003)
    assert pin.complex["rise_capacitance_range"] == [["0.001", "0.003"]]
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(20.0)
    assert sorted(group.attributes["when"] for group in cell.all("leakage_power")) == ["!A&!Y", "A&Y"]


def test_written_c_element_library_parses_back(tmp_path):
    arcs = [arc(True, False, FAST, pin) for pin in "AB"] + [arc(False, True, CROSSING, pin) for pin in "AB"]
    found = timing("sw_celem2_1", arcs)
    found.capacitance = {(pin, rising): [0.002, 0.003] for pin in "AB" for rising in (True, False)}
    found.leakage = {"!A&!B&Y": 12.0, "A&B&!Y": 18.0}
    found.hidden = {("A", True, "!B&Y"): [0.01, 0.02]}
    group = liberty.cell_group(found, sw_celem2_1.LOGIC, [port for port, _ in sw_celem2_1.PORTS], 5.0)
    path = written(tmp_path, "celem", [group])

    library = liberty.parse(path.read_text()).one("library")
    assert library.args == ["swarm_tally_typ"]
    assert liberty.template_index(library, "TIMING_DELAY_7x7ds1") == (SLEWS, LOADS)
    cell = library.one("cell", "sw_celem2_1")
    assert cell.one("statetable").args == ["A B", "IQ"]
    output = cell.one("pin", "Y")
    assert output.attributes["state_function"] == "IQ"
    assert output.attributes["internal_node"] == "IQ"
    assert float(output.attributes["max_capacitance"]) == pytest.approx(0.15)
    assert sorted(group.attributes["related_pin"] for group in output.all("timing")) == ["A", "B"]
    assert liberty.table(output.all("timing")[0].one("cell_fall")) == (SLEWS, LOADS, [[0.05] * 3] * 2)
    hidden = cell.one("pin", "A").one("internal_power")
    assert hidden.attributes["when"] == "!B&Y"
    assert liberty.table(hidden.one("rise_power")) == (SLEWS, [], [[0.01, 0.02]])


def test_two_cells_views_merge_into_one_library(tmp_path):
    first = written(tmp_path, "first", [buffer_group("sw_first_1")])
    second = written(tmp_path, "second", [buffer_group("sw_second_1")])
    out = tmp_path / "merged" / "swarm_tally_typ.lib"
    assert liberty.merge([first, second], out) == ["sw_first_1", "sw_second_1"]
    library = liberty.read(out)
    assert [group.args for group in library.all("cell")] == [["sw_first_1"], ["sw_second_1"]]
    assert out.read_text().startswith(liberty.GENERATED)


def test_merge_of_different_headers_fails(tmp_path):
    first = written(tmp_path, "first", [buffer_group("sw_first_1")])
    second = written(tmp_path, "second", [buffer_group("sw_second_1", corner="slow")], corner="slow")
    out = tmp_path / "merged.lib"
    with pytest.raises(FlowError, match="different library headers"):
        liberty.merge([first, second], out)
    assert not out.exists()


def test_merge_of_cell_in_both_files_fails(tmp_path):
    first = written(tmp_path, "first", [buffer_group("sw_first_1")])
    again = written(tmp_path, "again", [buffer_group("sw_first_1")])
    with pytest.raises(FlowError, match="cell sw_first_1 is in more than one file"):
        liberty.merge([first, again], tmp_path / "merged.lib")


def test_merge_of_nothing_fails(tmp_path):
    with pytest.raises(FlowError, match="no Liberty files to merge"):
        liberty.merge([], tmp_path / "merged.lib")


def test_merge_of_file_without_cell_fails(tmp_path):
    empty = written(tmp_path, "empty", [])
    with pytest.raises(FlowError, match="holds no cell"):
        liberty.merge([empty], tmp_path / "merged.lib")
