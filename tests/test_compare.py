import pytest

from swarm_tally import compare

BASE = {"delay": 0.5, "slew": 0.5, "constraint": 0.5, "energy": 0.5, "capacitance": 0.002, "leakage": 100.0}


def table(kind, values, first="0.1, 1", second="0.01, 0.1"):
    rows = ", ".join(f'"{", ".join(str(value) for value in row)}"' for row in values)
    return f"""        {kind} (test) {{
          index_1 ("{first}");
          index_2 ("{second}");
          values ({rows});
        }}
"""


def grid(value, position=(1, 1), other=0.3):
    rows = [[other, other], [other, other]]
    rows[position[0]][position[1]] = value
    return rows


def cell(name="sw_test_1", delay=None, slew=None, constraint=None, energy=None, capacitance=BASE["capacitance"],
         leakage=BASE["leakage"], hidden=100.0, rise_transition=True, second="0.01, 0.1"):
    delay = delay or grid(BASE["delay"])
    slew = slew or grid(BASE["slew"])
    constraint = constraint or grid(BASE["constraint"])
    energy = energy or grid(BASE["energy"])
    transition = table("rise_transition", slew) if rise_transition else ""
    return f"""  cell ({name}) {{
    cell_leakage_power : {leakage};
    leakage_power () {{
      value : {hidden};
      when : "A";
    }}
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
{table("cell_rise", delay, second=second)}{transition}      }}
      internal_power () {{
        related_pin : "A";
{table("rise_power", energy)}      }}
    }}
    pin (A) {{
      direction : input;
      capacitance : {capacitance};
      timing () {{
        related_pin : "CLK";
        timing_type : setup_rising;
{table("rise_constraint", constraint)}      }}
    }}
  }}
"""


def library(*cells, unit="1ns"):
    return f'library (test) {{\n  time_unit : "{unit}";\n{"".join(cells or [cell()])}}}\n'


def files(tmp_path, old, new):
    (tmp_path / "old.lib").write_text(old)
    (tmp_path / "new.lib").write_text(new)
    return [str(tmp_path / "old.lib"), str(tmp_path / "new.lib")]


def run(tmp_path, capsys, old, new):
    status = compare.main(files(tmp_path, old, new))
    return status, capsys.readouterr()


def summaries(tmp_path, old, new):
    paths = files(tmp_path, old, new)
    found, failures = compare.compare(compare.read(paths[0]), compare.read(paths[1]))
    assert failures == []
    return {summary.kind: summary for summary in found}


def changed(kind, old, new):
    if kind in ("capacitance", "leakage"):
        return cell(**{kind: old}), cell(**{kind: new})
    return cell(**{kind: grid(old)}), cell(**{kind: grid(new)})


def test_identical_files_pass(tmp_path, capsys):
    status, output = run(tmp_path, capsys, library(), library())
    lines = output.out.splitlines()
    assert status == 0
    assert lines[-1] == "compare: 19 entries, 0 outside the limits"
    assert [line.split(":")[0] for line in lines[1:-1]] == [f"sw_test_1 {kind}" for kind in compare.KINDS]


@pytest.mark.parametrize("kind", ["delay", "slew", "constraint"])
@pytest.mark.parametrize("old, new, outside", [
    (0.1, 0.105, 0), (0.1, 0.1049, 0), (0.1, 0.1051, 1), (0.1, 0.0951, 0), (0.1, 0.0949, 1),
    (1.0, 1.02, 0), (1.0, 1.0199, 0), (1.0, 1.0201, 1), (1.0, 0.9801, 0), (1.0, 0.9799, 1),
])
def test_time_limits(tmp_path, kind, old, new, outside):
    summary = summaries(tmp_path, library(changed(kind, old, new)[0]), library(changed(kind, old, new)[1]))[kind]
    assert (summary.count, summary.outside) == (4, outside)


@pytest.mark.parametrize("kind, old", [("energy", 1.0), ("energy", 0.01), ("capacitance", 0.002)])
@pytest.mark.parametrize("factor, outside", [(1.0499, 0), (1.0501, 1), (0.9501, 0), (0.9499, 1)])
def test_energy_and_capacitance_limits(tmp_path, kind, old, factor, outside):
    before, after = changed(kind, old, old * factor)
    assert summaries(tmp_path, library(before), library(after))[kind].outside == outside


@pytest.mark.parametrize("new, outside", [(0.0, 0), (1e-6, 1)])
def test_old_energy_of_zero(tmp_path, new, outside):
    before, after = changed("energy", 0.0, new)
    assert summaries(tmp_path, library(before), library(after))["energy"].outside == outside


def test_leakage_has_no_limit(tmp_path, capsys):
    status, output = run(tmp_path, capsys, library(cell(leakage=100.0)), library(cell(leakage=300.0)))
    assert status == 0
    assert "sw_test_1 leakage: +200 (+200.00 %) at cell_leakage_power, 2 entries" in output.out


@pytest.mark.parametrize("first, second, position", [(0.52, 0.51, (0, 0)), (0.51, 0.52, (1, 1))])
def test_largest_change_is_picked(tmp_path, first, second, position):
    old = cell(delay=[[0.5, 0.3], [0.3, 0.5]])
    new = cell(delay=[[first, 0.3], [0.3, second]])
    assert summaries(tmp_path, library(old), library(new))["delay"].largest.position == position


@pytest.mark.parametrize("old, new, position", [
    ([[0.1, 1.0], [0.3, 0.3]], [[0.104, 1.01], [0.3, 0.3]], (0, 0)),
    ([[1.0, 0.1], [0.3, 0.3]], [[1.01, 0.104], [0.3, 0.3]], (0, 1)),
])
def test_largest_share_of_the_limit_is_picked(tmp_path, old, new, position):
    summary = summaries(tmp_path, library(cell(delay=old)), library(cell(delay=new)))["delay"]
    assert summary.largest.position == position
    assert summary.largest.share == pytest.approx(0.8)


@pytest.mark.parametrize("cell_leakage, hidden, table", [(130.0, 110.0, "cell_leakage_power"), (110.0, 130.0, "leakage_power")])
def test_largest_leakage_change_is_picked(tmp_path, cell_leakage, hidden, table):
    found = summaries(tmp_path, library(cell()), library(cell(leakage=cell_leakage, hidden=hidden)))["leakage"]
    assert found.largest.key[3] == table


def test_change_line(tmp_path, capsys):
    status, output = run(tmp_path, capsys, library(), library(cell(delay=[[0.3, 0.304], [0.3, 0.5]])))
    assert status == 0
    assert ("sw_test_1 delay: +0.004 (+1.33 %) at Y cell_rise (A positive_unate combinational), row 1, column 2, "
            "67 % of the limit, 0 of 4 outside") in output.out


def test_entry_outside_fails(tmp_path, capsys):
    status, output = run(tmp_path, capsys, library(), library(cell(constraint=grid(0.6))))
    assert status == 1
    assert "1 of 4 outside" in output.out
    assert output.out.splitlines()[-1] == "compare: 19 entries, 1 outside the limits"


@pytest.mark.parametrize("old, new, message", [
    (cell(), cell(rise_transition=False), "sw_test_1 slew: Y rise_transition (A positive_unate combinational) is missing from"),
    (cell(rise_transition=False), cell(), "sw_test_1 slew: Y rise_transition (A positive_unate combinational) is missing from"),
    (cell() + cell("sw_other_1"), cell(), "sw_other_1: missing from"),
    (cell(), cell() + cell("sw_other_1"), "sw_other_1: missing from"),
    (cell(), cell(second="0.01, 0.2"), "sw_test_1 delay: Y cell_rise (A positive_unate combinational) has unequal index_2"),
])
def test_missing_or_unequal_table_fails(tmp_path, capsys, old, new, message):
    status, output = run(tmp_path, capsys, library(old), library(new))
    assert status == 1
    assert message in output.out


@pytest.mark.parametrize("text, message", [
    (library().replace("  }\n}\n", ""), "expected '}', found 'end of file'"),
    (library().replace("0.5", "0.5x", 1), "Y cell_rise (A positive_unate combinational): cannot read numbers"),
    (library().replace("0.5", "nan", 1), "values that are not numbers"),
    (library().replace('"0.3, 0.3", ', "", 1), "1 by 2 values do not fit the index"),
    (library().replace("100.0;", "many;", 1), "cell_leakage_power: cannot read 'many'"),
    (library(cell(), cell()), "cell sw_test_1 appears twice"),
    (library(unit="1ps"), "time_unit is 1ps"),
    ('library (test) {\n  time_unit : "1ns";\n}\n', "holds no cell"),
])
def test_garbled_file_fails(tmp_path, capsys, text, message):
    status, output = run(tmp_path, capsys, library(), text)
    assert status == 1
    assert message in output.err
    assert output.out == ""


def test_missing_file_fails(tmp_path, capsys):
    (tmp_path / "old.lib").write_text(library())
    assert compare.main([str(tmp_path / "old.lib"), str(tmp_path / "none.lib")]) == 1
    output = capsys.readouterr()
    assert "none.lib: Liberty file not found" in output.err
    assert output.out == ""


def test_odd_number_of_files_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        compare.main([str(tmp_path / "old.lib")])
    assert stop.value.code == 2


def test_every_pair_is_compared(tmp_path, capsys):
    paths = files(tmp_path, library(), library(cell(energy=grid(0.6))))
    assert compare.main([paths[0], paths[0], *paths]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert f"{paths[0]} against {paths[1]}" in lines
    assert lines[-1] == "compare: 38 entries, 1 outside the limits"


def test_committed_library_matches_itself(root, capsys):
    path = str(root / "lib" / "swarm_tally_typ.lib")
    assert compare.main([path, path]) == 0
    assert capsys.readouterr().out.splitlines()[-1].endswith(" entries, 0 outside the limits")
