import re

import pytest

from swarm_tally import FlowError, characterise, crossload, leastload, spice
from swarm_tally.cells import sw_cnttff_1
from swarm_tally.leastload import Entry

from conftest import CASES, ROOT

LIBRARY = CASES / "leastload_cnttff.lib"
STEPS = characterise.plan(sw_cnttff_1.LOGIC, sw_cnttff_1.SEQUENCE)


def edited(tmp_path, pattern, replacement):
    text, found = re.subn(pattern, replacement, LIBRARY.read_text(), count=1, flags=re.S)
    assert found, pattern
    path = tmp_path / LIBRARY.name
    path.write_text(text)
    return path


def figures(delay=0.7, slew=0.04, skip=(), steps=STEPS):
    """The figures of a least-load deck in which every arc step ran alone, in seconds."""
    found = {}
    for index in characterise.arc_steps(steps):
        for output, _ in steps[index].switched():
            found[f"c0_0_d{index}_{output.lower()}"] = (delay(index, output) if callable(delay) else delay) * 1e-9
            found[f"c0_0_s{index}_{output.lower()}"] = (slew(index, output) if callable(slew) else slew) * 1e-9
    return {name: value for name, value in found.items() if name not in skip}


# allowance

@pytest.mark.parametrize("table_ps, measured_ps, within", [
    (100, 105.0, True), (100, 105.1, False), (100, 94.9, False),
    (30, 31.95, True), (30, 32.05, False), (30, 27.95, False),
    (40, 41.95, True), (40, 42.05, False),
])
def test_allowance_is_five_percent_or_two_ps(table_ps, measured_ps, within):
    entry = Entry("CLK", "Q", True, "slew", measured_ps / 1000, table_ps / 1000)
    assert (entry.ratio <= 1) is within


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_entry_is_found_in_either_order(order):
    entries = [Entry("CLK", "Q", True, "slew", 0.0405, 0.0382), Entry("CLK", "Q_N", True, "slew", 0.0382, 0.0382)]
    chosen = [entries[index] for index in order]
    assert crossload.worst(chosen, "entry") is entries[0]


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError, match="no entry to choose from"):
        crossload.worst([], "entry")


# Liberty

def test_first_entries_of_every_delay_and_slew_table():
    table = leastload.first_entries(LIBRARY, "sw_cnttff_1")
    assert len(table) == 12
    assert table[("CLK", "Q_N", True, "slew")] == 0.0405
    assert table[("RESET_B", "Q", False, "delay")] == 3.79
    assert ("RESET_B", "Q", True, "delay") not in table


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(FlowError, match="Liberty file not found"):
        leastload.first_entries(tmp_path / "none.lib", "sw_cnttff_1")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(LIBRARY.read_text()[:1500])
    with pytest.raises(FlowError, match="cut.lib: expected"):
        leastload.first_entries(path, "sw_cnttff_1")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"cell \(sw_cnttff_1\)", "cell (sw_cnttff_2)", "0 groups cell \\(sw_cnttff_1\\)"),
    (r"index_1 \(\"0.0186, 0.0966\"\);\s*index_2 \(\"0.001, 0.0234\"\);\s*values",
     "index_1 (\"0.0966, 0.174\");\n          index_2 (\"0.001, 0.0234\");\n          values",
     "starts at 0.0966 ns and 0.001 pF, not 0.0186 and 0.001"),
    (r"index_2 \(\"0.001, 0.0234\"\);\s*values", "index_2 (\"0.0234, 0.039\");\n          values",
     "starts at 0.0186 ns and 0.0234 pF"),
    (r"\"0.69, 0.73\"", "\"0.69x, 0.73\"", "cannot read numbers"),
    (r"(pin \(Q\).*?)(cell_rise \(TIMING_DELAY_2x2\) \{.*?\}\n)", r"\1\2\2", "2 tables in one timing group"),
])
def test_liberty_without_a_readable_first_entry_fails(tmp_path, pattern, replacement, message):
    with pytest.raises(FlowError, match=message):
        leastload.first_entries(edited(tmp_path, pattern, replacement), "sw_cnttff_1")


# windows and measures

def test_each_window_follows_the_slowest_delay_that_its_step_switches():
    table = leastload.first_entries(LIBRARY, "sw_cnttff_1")
    widths = leastload.windows(STEPS, table)
    ramp = leastload.SLEW_NS / spice.RAMP
    clock = STEPS.index(next(step for step in STEPS if step.pin == "CLK" and step.rising and step.switched()))
    assert widths[clock] == pytest.approx(ramp + leastload.WINDOW_FACTOR * 0.77 + leastload.WINDOW_PAD_NS)
    reset = STEPS.index(next(step for step in STEPS if step.pin == "RESET_B" and step.switched()))
    assert widths[reset] == pytest.approx(ramp + leastload.WINDOW_FACTOR * 3.88 + leastload.WINDOW_PAD_NS)


def test_window_without_a_table_delay_fails():
    table = {key: value for key, value in leastload.first_entries(LIBRARY, "sw_cnttff_1").items()
             if key[:2] != ("RESET_B", "Q_N")}
    with pytest.raises(FlowError, match="no delay of RESET_B"):
        leastload.windows(STEPS, table)


@pytest.mark.parametrize("levels", [(0.060, 0.070), (0.070, 0.060)])
def test_reset_arcs_keep_the_greater_of_both_clock_levels(levels):
    resets = [index for index in characterise.arc_steps(STEPS) if STEPS[index].pin == "RESET_B"]
    assert len(resets) == 2

    def slew(index, output):
        return levels[resets.index(index)] if index in resets else 0.04

    values = leastload.measured(figures(slew=slew), STEPS, 1.0)
    assert values[("RESET_B", "Q", False, "slew")] == pytest.approx(0.070)
    assert values[("CLK", "Q_N", True, "slew")] == pytest.approx(0.04)


def test_missing_measure_fails_naming_it():
    index = characterise.arc_steps(STEPS)[0]
    with pytest.raises(FlowError, match=f"no slew of CLK to Q \\(measure c0_0_s{index}_q\\)"):
        leastload.measured(figures(skip={f"c0_0_s{index}_q"}), STEPS, 0.5)


@pytest.mark.parametrize("fine_ps, converged", [(40.09, True), (40.1, False), (39.9, False)])
def test_halving_moves_are_the_largest_slew_change(fine_ps, converged):
    coarse = leastload.measured(figures(), STEPS, 1.0)
    fine = dict(coarse)
    fine[("CLK", "Q_N", True, "slew")] = fine_ps / 1000
    fine[("CLK", "Q", True, "delay")] = 0.9
    move, key = leastload.halving(coarse, fine)
    assert key == ("CLK", "Q_N", True, "slew")
    assert (move < leastload.CONVERGED_PS) is converged


def test_halving_with_different_arcs_fails():
    coarse = leastload.measured(figures(), STEPS, 1.0)
    fine = dict(coarse)
    del fine[("CLK", "Q", True, "delay")]
    with pytest.raises(FlowError, match="different arcs"):
        leastload.halving(coarse, fine)


def test_judge_pairs_every_measure_with_its_entry():
    table = leastload.first_entries(LIBRARY, "sw_cnttff_1")
    entries = leastload.judge(dict(table), table)
    assert len(entries) == 12 and max(entry.ratio for entry in entries) == 0


def test_entry_that_the_liberty_lacks_fails():
    table = leastload.first_entries(LIBRARY, "sw_cnttff_1")
    values = dict(table)
    values[("RESET_B", "Q", True, "delay")] = 3.8
    with pytest.raises(FlowError, match="the Liberty has no delay of RESET_B to Q rising"):
        leastload.judge(values, table)


def test_entry_that_no_step_measures_fails():
    table = leastload.first_entries(LIBRARY, "sw_cnttff_1")
    values = {key: value for key, value in table.items() if key != ("CLK", "Q", False, "slew")}
    with pytest.raises(FlowError, match="no step of the sequence measures the Liberty's slew of CLK to Q"):
        leastload.judge(values, table)


def test_lines_name_the_worst_entry_and_print_the_figures():
    entries = [Entry("CLK", "Q_N", True, "slew", 0.0405, 0.0382), Entry("CLK", "Q", True, "delay", 0.69, 0.69)]
    text = leastload.lines(entries, 0.02)
    assert text[0] == "CLK to Q_N rise slew: ngspice 40.50 ps, table 38.20 ps, difference +2.30 ps, ratio 1.150"
    assert text[-3:] == ["worst: CLK to Q_N rise slew", "halving_ps = 0.020", "worst_ratio = 1.150"]


def test_command_line_fails_on_a_missing_netlist(tmp_path, capsys):
    assert leastload.main(["sw_cnttff_1", "--netlist", str(tmp_path / "none.spice"), "--liberty", str(LIBRARY),
                           "--folder", str(tmp_path)]) == 1
    assert "none.spice: netlist not found" in capsys.readouterr().err


def test_deck_takes_the_header_it_is_given(tmp_path, monkeypatch):
    header = tmp_path / "signoff.header"
    header.write_text("* header of the run\n" + spice.header("slow"))
    decks = []

    def checked(text, folder, *rest, **options):
        decks.append(text)
        raise FlowError("stopped before ngspice")

    monkeypatch.setattr(spice, "checked", checked)
    with pytest.raises(FlowError, match="stopped before ngspice"):
        leastload.measure("sw_cnttff_1", ROOT / "cells" / "sw_cnttff_1.spice", "slow", LIBRARY, header=header, folder=tmp_path)
    assert decks[0].splitlines()[1] == "* header of the run"
    assert "tran 10p" in decks[0] and decks[0].count("* header of the run") == 1
