import re
import types

import pytest

from swarm_tally import FlowError, crossload, spice
from swarm_tally.crossload import Case, Row
from swarm_tally.logic import Logic

from conftest import CASES

NETLIST = CASES / "crossload_stub.spice"
LIBRARY = CASES / "crossload_cnttff.lib"
VDD = spice.corner("slow").vdd


@pytest.fixture(scope="module")
def bench():
    return crossload.prepare("sw_cnttff_1", NETLIST)


@pytest.fixture(scope="module")
def table(bench):
    return crossload.reference(LIBRARY, bench)


def edited(tmp_path, pattern, replacement, count=0, source=LIBRARY):
    text, found = re.subn(pattern, replacement, source.read_text(), count=count, flags=re.S)
    assert found, pattern
    path = tmp_path / source.name
    path.write_text(text)
    return path


def output(bench, runs, delay=lambda number, pin, rising: 0.7, levels=None, skip=(), ends=None):
    """ngspice's echoed figures for every transient, with delays in ns and levels at the rails unless given."""
    text = []
    for number in range(len(runs)):
        figures = {}
        for edge in (1, 2):
            for pin in bench.outputs:
                rising = bool(bench.levels[2 * edge - 1][pin])
                figures[crossload.delay_name(number, edge, pin)] = delay(number, pin, rising) * 1e-9
        for instant in range(len(crossload.checks())):
            for pin in bench.outputs:
                level = (levels or {}).get((number, instant, pin), bench.levels[instant][pin] * VDD)
                figures[crossload.level_name(number, instant, pin)] = level
        end, points = (ends or {}).get(number, (crossload.STOP_NS * 1e-9, 4136))
        figures |= {f"end{number}": end, f"points{number}": points}
        text += [f"{name} = {value:.8g}" for name, value in figures.items() if name not in skip]
    return "\n".join(text) + "\n"


# the cell

def test_toggle_bit_is_driven_from_its_module(bench):
    assert (bench.clock, bench.storing, bench.clear, bench.active) == ("CLK", 1, "RESET_B", 0)
    assert bench.outputs == ("Q", "Q_N")
    assert [levels["Q"] for levels in bench.levels] == [0, 1, 1, 0]
    assert [levels["Q_N"] for levels in bench.levels] == [1, 0, 0, 1]


@pytest.mark.parametrize("netlist, message", [
    (CASES / "pulse_no_q_n.spice", "sw_cnttff_1 has no Q_N pin"),
    (CASES / "missing.spice", "netlist not found"),
])
def test_netlist_without_a_pin_fails(netlist, message):
    with pytest.raises(FlowError, match=message):
        crossload.prepare("sw_cnttff_1", netlist)


def test_netlist_with_an_extra_pin_fails(tmp_path):
    netlist = edited(tmp_path, r"Q_N VDD VSS\n", "Q_N SET VDD VSS\n", source=NETLIST)
    with pytest.raises(FlowError, match="a pin SET, which the other-load bench does not drive"):
        crossload.prepare("sw_cnttff_1", netlist)


def module(logic, ports):
    return types.SimpleNamespace(LOGIC=logic, PORTS=ports)


TOGGLE_PORTS = [("CLK", "input"), ("RESET_B", "input"), ("Q", "output"), ("Q_N", "output"), ("VDD", "inout"),
                ("VSS", "inout")]


@pytest.mark.parametrize("logic, ports, message", [
    (Logic(("A",), {"Y": "A"}), [("A", "input"), ("Y", "output")], "is no flip-flop"),
    (Logic(("CLK", "RESET_B"), {"Q": "IQ", "Q_N": "IQN"}, "IQ", flipflop={"clocked_on": "CLK", "next_state": "IQN"}),
     TOGGLE_PORTS, "has no clear pin"),
    (Logic(("CLK", "D", "RESET_B"), {"Q": "IQ", "Q_N": "IQN"}, "IQ",
           flipflop={"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}),
     [("D", "input")] + TOGGLE_PORTS, "has inputs D"),
    (Logic(("CLK", "RESET_B"), {"Q": "IQ"}, "IQ",
           flipflop={"clocked_on": "CLK", "next_state": "IQN", "clear": "!RESET_B"}),
     [port for port in TOGGLE_PORTS if port[0] != "Q_N"], "has 1 outputs, not two"),
    (Logic(("CLK", "RESET_B"), {"Q": "IQ", "Q_N": "IQN"}, "IQ",
           flipflop={"clocked_on": "CLK", "next_state": "IQ", "clear": "!RESET_B"}),
     TOGGLE_PORTS, "Q does not switch on each storing edge of CLK"),
])
def test_cell_that_the_bench_cannot_drive_fails(logic, ports, message):
    with pytest.raises(FlowError, match=message):
        crossload.prepare("sw_cnttff_1", NETLIST, module(logic, ports))


# Liberty

def test_table_values_are_those_of_the_clock_arcs(table):
    assert table.delays == {("Q", True): 0.715, ("Q", False): 0.614, ("Q_N", True): 0.72, ("Q_N", False): 0.824}
    assert table.largest == {"Q": 0.3, "Q_N": 0.25}


def test_missing_liberty_fails(bench, tmp_path):
    with pytest.raises(FlowError, match="Liberty file not found"):
        crossload.reference(tmp_path / "none.lib", bench)


def test_garbled_liberty_fails(bench, tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(LIBRARY.read_text()[:2000])
    with pytest.raises(FlowError, match="cut.lib: expected '}', found 'end of file'"):
        crossload.reference(path, bench)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"(pin \(Q_N\).*?timing_type : )rising_edge", r"\1falling_edge",
     "0 rising_edge arcs of sw_cnttff_1 pin Q_N related to CLK"),
    (r"cell \(sw_cnttff_1\)", "cell (sw_cnttff_2)", "0 groups cell \\(sw_cnttff_1\\)"),
    (r"pin \(Q_N\)", "pin (QN)", "0 groups pin \\(Q_N\\)"),
    (r"(pin \(Q_N\).*?)cell_fall \(TIMING_DELAY_3x3\) \{.*?\}\n", r"\1",
     "cell_fall of sw_cnttff_1 pin Q_N related to CLK: 0 tables"),
    (r"(pin \(Q_N\).*?cell_fall \(TIMING_DELAY_3x3\) \{\s*index_1 \(\"0.0186, )0.0966", r"\g<1>0.1",
     "cell_fall of sw_cnttff_1 pin Q_N related to CLK has no point at slew 0.0966"),
    (r"(pin \(Q\).*?cell_rise \(TIMING_DELAY_3x3\) \{\s*index_1 \([^)]*\);\s*index_2 \(\"0.001, )0.0234", r"\g<1>0.024",
     "cell_rise of sw_cnttff_1 pin Q related to CLK has no point at load 0.0234"),
    (r"(pin \(Q_N\).*?cell_rise \(TIMING_DELAY_3x3\) \{.*?values \( \\\s*)\"0.59, 0.68, 0.74\", \\\s*", r"\1",
     "cell_rise of sw_cnttff_1 pin Q_N related to CLK has 2 rows for an index of 3 by 3"),
    (r"\"0.65, 0.72, 0.78\"", "\"0.65, 0.72x, 0.78\"", "cannot read numbers"),
    (r"variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;",
     "has variables total_output_net_capacitance, total_output_net_capacitance"),
    (r"max_capacitance : 0.25;", "", "pin Q_N has no readable max_capacitance"),
    (r"time_unit : \"1ns\";", "time_unit : \"1ps\";", "units other than 1ns and 1pf"),
])
def test_liberty_without_the_point_fails_naming_it(bench, tmp_path, pattern, replacement, message):
    with pytest.raises(FlowError, match=message):
        crossload.reference(edited(tmp_path, pattern, replacement, count=1), bench)


def test_index_missing_from_the_table_comes_from_its_template(bench, tmp_path):
    pattern = r"(pin \(Q_N\).*?cell_rise \(TIMING_DELAY_3x3\) \{)\s*index_1 \([^)]*\);\s*index_2 \([^)]*\);"
    path = edited(tmp_path, pattern, r"\1", count=1)
    assert crossload.reference(path, bench).delays[("Q_N", True)] == 0.72


# cases and deck

def test_each_output_is_judged_against_the_other_outputs_loads(bench, table):
    cases = crossload.cases_for(bench, table.largest)
    assert cases == [Case("Q", "Q_N", 0.001), Case("Q", "Q_N", 0.0234), Case("Q", "Q_N", 0.25),
                     Case("Q_N", "Q", 0.001), Case("Q_N", "Q", 0.0234), Case("Q_N", "Q", 0.3)]
    assert [case.equal for case in cases] == [False, True, False] * 2
    runs = crossload.transients(cases)
    assert len(runs) == 5 and runs.count({"Q": 0.0234, "Q_N": 0.0234}) == 1


def test_deck_runs_each_load_pair_once_bounded_by_count(bench, table):
    runs = crossload.transients(crossload.cases_for(bench, table.largest))
    circuit = crossload.circuit(bench, VDD)
    control = crossload.control(bench, runs, VDD)
    assert spice.SOLVER in circuit
    assert "vclock clk 0 pwl(0n 0 11n 0 11.161n 1.08 21n 1.08 21.161n 0 31n 0 31.161n 1.08)" in circuit
    assert "vclear reset_b 0 pwl(0n 0 1n 0 1.161n 1.08)" in circuit
    assert circuit[-1] == "xdut clk reset_b q q_n vdd vss sw_cnttff_1"
    assert control.count("tran 10p 41n 0 10p") == 5
    assert control.count(f"stop after {spice.bound(41, 10)}") == 5
    assert "meas tran d4_2_q_n trig v(clk) val=0.54 rise=1 td=31n targ v(q_n) val=0.54 rise=1 td=31n" in control
    assert "meas tran d0_1_q trig v(clk) val=0.54 rise=1 td=11n targ v(q) val=0.54 rise=1 td=11n" in control
    assert "meas tran l2_3_q find v(q) at=41n" in control
    assert [line for line in control if line.startswith("alterparam")][-2:] == \
        ["alterparam load_q=0.3p", "alterparam load_q_n=0.0234p"]


# results

def test_every_delay_is_read_in_ns(bench):
    runs = [{"Q": 0.0234, "Q_N": 0.3}]
    delays = crossload.collect(output(bench, runs, lambda number, pin, rising: 0.5 + 0.1 * rising), bench, runs, VDD)
    assert delays == pytest.approx({(0, "Q", True): 0.6, (0, "Q_N", False): 0.5, (0, "Q", False): 0.5,
                                    (0, "Q_N", True): 0.6})


@pytest.mark.parametrize("name, message", [
    ("d0_1_q_n", "no delay of Q_N falling in the transient with Q at 23.4 fF, Q_N at 300 fF \\(measure d0_1_q_n\\)"),
    ("d0_2_q", "no delay of Q falling"),
    ("l0_2_q", "no level of Q at 31 ns"),
    ("end0", "no end time"),
    ("points0", "no time points"),
])
def test_missing_measure_fails_naming_it(bench, name, message):
    runs = [{"Q": 0.0234, "Q_N": 0.3}]
    with pytest.raises(FlowError, match=message):
        crossload.collect(output(bench, runs, skip={name}), bench, runs, VDD)


def test_failed_measure_fails(bench):
    runs = [{"Q": 0.0234, "Q_N": 0.3}]
    failed = "Error: measure  d0_2_q_n  trig(TARG) : out of interval\nd0_2_q_n = \n"
    text = output(bench, runs, skip={"d0_2_q_n"}) + failed
    with pytest.raises(FlowError, match="measure d0_2_q_n"):
        crossload.collect(text, bench, runs, VDD)


def test_unreadable_measure_fails(bench):
    runs = [{"Q": 0.0234, "Q_N": 0.3}]
    text = re.sub(r"(?m)^d0_1_q = .*$", "d0_1_q = nan", output(bench, runs))
    with pytest.raises(FlowError, match="measure d0_1_q\\)"):
        crossload.collect(text, bench, runs, VDD)


@pytest.mark.parametrize("level, fails", [(0.101 * VDD, True), (0.099 * VDD, False)])
def test_output_short_of_its_rail_before_the_next_edge_fails(bench, level, fails):
    runs = [{"Q": 0.0234, "Q_N": 0.3}]
    text = output(bench, runs, levels={(0, 1, "Q_N"): level})
    if fails:
        with pytest.raises(FlowError, match="Q_N is at 0.109 V at 21 ns, not within 10% of VDD of 0 V"):
            crossload.collect(text, bench, runs, VDD)
    else:
        crossload.collect(text, bench, runs, VDD)


@pytest.mark.parametrize("end, points, message", [
    (30e-9, 3000, "ended at 30 ns, before its window's end at 41 ns"),
    (30e-9, spice.bound(41, 10), "hit its bound"),
])
def test_transient_cut_short_fails(bench, end, points, message):
    runs = [{"Q": 0.0234, "Q_N": 0.3}]
    with pytest.raises(FlowError, match=message):
        crossload.collect(output(bench, runs, ends={0: (end, points)}), bench, runs, VDD)


# judging

CASE = Case("Q_N", "Q", 0.3)


@pytest.mark.parametrize("table_ns, measured_ns, within", [
    # 5 % of 600 ps is 30 ps
    (0.6, 0.6301, False), (0.6, 0.6299, True), (0.6, 0.5699, False), (0.6, 0.5701, True),
    # 5 % of 20 ps is 1 ps, so 2 ps holds
    (0.02, 0.02201, False), (0.02, 0.02199, True), (0.02, 0.01799, False), (0.02, 0.01801, True),
])
def test_allowance_is_the_larger_of_5_percent_and_2_ps(table_ns, measured_ns, within):
    row = Row(CASE, True, measured_ns, table_ns)
    assert (row.ratio <= 1) == within
    assert row.allowance_ps == pytest.approx(30 if table_ns == 0.6 else 2)


@pytest.mark.parametrize("first, second", [(0.73, 0.74), (0.74, 0.73)])
def test_worse_row_is_picked_in_both_orders(first, second):
    rows = [Row(CASE, False, first, 0.7), Row(CASE, True, second, 0.7)]
    assert crossload.worst(rows).measured_ns == 0.74


def test_equal_ratios_pick_the_first():
    rows = [Row(CASE, False, 0.73, 0.7), Row(CASE, True, 0.67, 0.7)]
    assert crossload.worst(rows) is rows[0]


def test_no_row_to_choose_from_fails():
    with pytest.raises(FlowError, match="no case"):
        crossload.worst([])


@pytest.mark.parametrize("unequal, equal", [(0.8, 0.71), (0.71, 0.8)])
def test_worst_ratio_is_taken_over_unequal_loads_only(unequal, equal):
    rows = [Row(Case("Q_N", "Q", 0.3), True, unequal, 0.7), Row(Case("Q_N", "Q", 0.0234), True, equal, 0.7),
            Row(Case("Q_N", "Q", 0.001), False, 0.7, 0.7)]
    figures = spice.figures("\n".join(crossload.lines(rows, 5)))
    assert figures == pytest.approx({"worst_ratio": abs(unequal - 0.7) / 0.035, "equal_ratio": abs(equal - 0.7) / 0.035,
                                     "runs": 5}, abs=1e-3)


# command

def command(tmp_path, capsys, monkeypatch, output_for=None, errors=(), liberty=LIBRARY, corner="slow", extra=()):
    """The bench's command with ngspice stood in for by output_for(bench, runs), as signoff runs it."""
    def session(deck, folder, pdk_root=None):
        bench = crossload.prepare("sw_cnttff_1", NETLIST)
        runs = crossload.transients(crossload.cases_for(bench, crossload.reference(LIBRARY, bench).largest))
        text = (output_for or output)(bench, runs) + "".join(f"{line}\n" for line in errors)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck)
        (folder / "run.log").write_text(text)
        return spice.Session(text, list(errors), 2.5)

    monkeypatch.setattr(spice, "session", session)
    code = crossload.main(["sw_cnttff_1", "--netlist", str(NETLIST), "--corner", corner, "--liberty", str(liberty),
                           "--folder", str(tmp_path / "run"), *extra])
    out, err = capsys.readouterr()
    return code, out, err


def faulty(bench, runs):
    """Q_N as late as Q's load makes it, on top of the table."""
    table = crossload.reference(LIBRARY, bench).delays
    return output(bench, runs, lambda number, pin, rising:
                  table[(pin, rising)] + (2 * (runs[number]["Q"] - 0.0234) if pin == "Q_N" else 0.0))


def test_command_prints_a_row_for_each_case_and_the_figures(tmp_path, capsys, monkeypatch):
    code, out, err = command(tmp_path, capsys, monkeypatch, faulty)
    assert code == 0 and err == ""
    printed = out.splitlines()
    assert "Q_N fall with Q at 300 fF: ngspice 1377.2 ps, table 824.0 ps, difference +553.2 ps, ratio 13.427" in printed
    assert "Q rise with Q_N at 250 fF: ngspice 715.0 ps, table 715.0 ps, difference +0.0 ps, ratio 0.000" in printed
    figures = spice.figures(out)
    assert figures["worst_ratio"] == pytest.approx(553.2 / 36, abs=1e-3)
    assert figures["equal_ratio"] == 0 and figures["runs"] == 5
    assert re.fullmatch(r"crossload: sw_cnttff_1 at slow in [0-9.]+ s, 2\.5 s of ngspice", printed[-1])
    assert "cload_q q 0 {load_q}" in (tmp_path / "run" / "run.sp").read_text()


def test_command_fails_on_an_ngspice_error(tmp_path, capsys, monkeypatch):
    code, out, err = command(tmp_path, capsys, monkeypatch,
                             errors=["Error: measure  d3_1_q_n  trig(TARG) : out of interval"])
    assert code == 1 and out == ""
    assert err.startswith("crossload: ") and "ngspice failed: Error: measure  d3_1_q_n" in err


def test_command_fails_on_a_missing_measure(tmp_path, capsys, monkeypatch):
    code, out, err = command(tmp_path, capsys, monkeypatch,
                             lambda bench, runs: output(bench, runs, skip={"d2_2_q"}))
    assert code == 1 and out == ""
    assert err.startswith("crossload: ") and "(measure d2_2_q)" in err


@pytest.mark.parametrize("liberty, corner, extra, message", [
    (CASES / "none.lib", "slow", (), "Liberty file not found"),
    (LIBRARY, "nocorner", (), "unknown corner nocorner"),
    (LIBRARY, "slow", ("--header", str(CASES / "none.header")), "none.header: header not found"),
])
def test_command_fails_before_ngspice_on_bad_arguments(tmp_path, capsys, monkeypatch, liberty, corner, extra, message):
    code, out, err = command(tmp_path, capsys, monkeypatch, liberty=liberty, corner=corner, extra=extra)
    assert code == 1 and out == "" and err.startswith("crossload: ") and message in err
    assert not (tmp_path / "run").exists()
