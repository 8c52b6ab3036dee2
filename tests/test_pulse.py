import re
import tomllib
from pathlib import Path

import pytest

from swarm_tally import FlowError, pulse, spice
from swarm_tally.pulse import Check, Least, Plan, Run

from conftest import CASES, ROOT

SCHEMATIC = ROOT / "cells" / "sw_cnttff_1.spice"
VDD = spice.corner("slow").vdd


def row_limit():
    rows = tomllib.loads(spice.LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "sw_cnttff_1_clock_pulse")


def command(capsys, netlist, folder, *extra):
    code = pulse.main(["sw_cnttff_1", "--netlist", str(netlist), "--corner", "slow", "--folder", str(folder), *extra])
    out, err = capsys.readouterr()
    return code, out, err


def figure(out, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", out)
    assert len(found) == 1, out
    return float(found[0])


# the cell as drawn

@pytest.mark.slow
def test_schematic_at_slow_gives_a_figure_and_the_second_simulation_agrees(tmp_path, capsys):
    code, out, err = command(capsys, SCHEMATIC, tmp_path)
    assert code == 0, err
    least = figure(out, "clk_min_ps")
    assert pulse.BOTTOM_PS < least < pulse.TOP_PS and "at least" not in out and "at most" not in out
    assert least <= row_limit()
    assert figure(out, "toggles_above") == pulse.CHECK_EDGES
    assert figure(out, "toggles_below") < pulse.CHECK_EDGES
    assert re.search(r"(?m)^least half period \d+ ps, set by [01] stored$", out)
    assert re.search(r"(?m)^pulse: sw_cnttff_1 at slow in \S+ s, \S+ s of ngspice$", out)


def test_bit_that_never_toggles_is_at_least_the_top_and_fails_the_row(tmp_path, capsys):
    code, out, err = command(capsys, CASES / "pulse_tied_master.spice", tmp_path)
    assert code == 0, err
    assert figure(out, "clk_min_ps") == pulse.TOP_PS > row_limit()
    assert f"least half period at least {pulse.TOP_PS} ps" in out
    assert "toggles_above" not in out and "toggles_below" not in out


# bad input

@pytest.mark.parametrize("name, message", [
    ("pulse_no_clk.spice", "sw_cnttff_1 has no CLK pin"),
    ("pulse_no_reset.spice", "sw_cnttff_1 has no RESET_B pin"),
    ("pulse_no_q_n.spice", "sw_cnttff_1 has no Q_N pin"),
    ("pulse_garbled.spice", "cannot read the line 'XMN1 Q_N Q VSS'"),
    ("pulse_missing.spice", "netlist not found"),
])
def test_bad_netlist_fails_without_a_figure(tmp_path, capsys, name, message):
    code, out, err = command(capsys, CASES / name, tmp_path)
    assert code == 1 and err.startswith("pulse: ") and message in err
    assert out == ""


def test_netlist_without_a_storage_net_fails(tmp_path, capsys):
    netlist = tmp_path / "sw_cnttff_1.spice"
    netlist.write_text(re.sub(r"\bS_X5\b", "S_XE", SCHEMATIC.read_text()))
    code, out, err = command(capsys, netlist, tmp_path / "run")
    assert code == 1 and "storage net S_X5 of sw_cnttff_1 is not in the netlist" in err
    assert out == ""


def test_ngspice_error_fails_without_a_figure(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(spice.header("slow") + f".include {tmp_path / 'absent.spice'}\n")
    code, out, err = command(capsys, SCHEMATIC, tmp_path / "run", "--header", str(header))
    assert code == 1 and "ngspice" in err
    assert out == ""


def test_zero_workers_fail(tmp_path, capsys):
    code, out, err = command(capsys, SCHEMATIC, tmp_path, "--workers", "0")
    assert code == 1 and "--workers must be at least 1" in err and out == ""


# the ngspice process

DECK = "* divider\nr1 a 0 1k\nv1 a 0 1\n.end\n"


@pytest.mark.parametrize("lines, message", [
    (["alter @vnone[pulse] = [ 0 1 ]"], "ngspice failed: Error: no such device or model name vnone"),
    (["frobnicate"], "ngspice failed: frobnicate: no such command"),
    (["op", "let x = nosuch + 1"], "ngspice failed: Error"),
    (["quit"], "ngspice ended before it had run every command"),
])
def test_process_fails_on_any_ngspice_error(tmp_path, pdk_root, lines, message):
    process = pulse.Process(DECK, tmp_path)
    try:
        process.start()
        with pytest.raises(FlowError, match=message):
            process.send(lines)
    finally:
        process.abort()


def test_process_returns_the_output_of_its_commands_and_its_cpu_time(tmp_path, pdk_root):
    process = pulse.Process(DECK, tmp_path)
    try:
        process.start()
        assert "v(a) = 1.000000e+00" in process.send(["op", "print v(a)"])
    finally:
        seconds = process.close()
    assert seconds > 0 and process.process.returncode == 0


# the search

def threshold(least_ps, calls=None):
    def simulate(half):
        if calls is not None:
            calls.append(half)
        return half >= least_ps
    return simulate


@pytest.mark.parametrize("least_ps, found", [
    (1505, (1510, "")),
    (1510, (1510, "")),
    (1511, (1520, "")),
    (pulse.BOTTOM_PS + 1, (pulse.BOTTOM_PS + pulse.RESOLUTION_PS, "")),
    (pulse.BOTTOM_PS, (pulse.BOTTOM_PS, "at most")),
    (pulse.TOP_PS, (pulse.TOP_PS, "")),
    (pulse.TOP_PS + 1, (pulse.TOP_PS, "at least")),
])
def test_search_finds_the_least_passing_half_period(least_ps, found):
    assert pulse.least(threshold(least_ps), pulse.BOTTOM_PS, pulse.TOP_PS) == found


def test_search_runs_both_fixed_ends_first_and_stays_within_the_bisection_count():
    calls = []
    pulse.least(threshold(1505, calls), pulse.BOTTOM_PS, pulse.TOP_PS)
    assert calls[:2] == [pulse.BOTTOM_PS, pulse.TOP_PS]
    assert len(calls) == 2 + 10


def test_seeded_search_that_holds_takes_two_runs():
    calls = []
    assert pulse.least(threshold(1510, calls), 1500, 1510) == (1510, "")
    assert calls == [1500, 1510]


@pytest.mark.parametrize("least_ps", [1500, 1491, 1700, pulse.BOTTOM_PS, pulse.TOP_PS, pulse.TOP_PS + 1])
def test_seeded_search_widens_to_the_same_result(least_ps):
    found = pulse.least(threshold(least_ps), 1500, 1510)
    assert found == pulse.least(threshold(least_ps), pulse.BOTTOM_PS, pulse.TOP_PS)


def test_bit_that_passes_at_the_bottom_and_misses_at_the_top_is_at_least_the_top():
    assert pulse.least(lambda half: half < pulse.TOP_PS, pulse.BOTTOM_PS, pulse.TOP_PS) == (pulse.TOP_PS, "at least")


def test_bit_that_passes_below_and_misses_above_inside_the_range_fails():
    with pytest.raises(FlowError, match="every edge toggled at 1500 ps and not at 1510 ps"):
        pulse.least(lambda half: half < 1505, 1500, 1510)


# the greater stored value

@pytest.mark.parametrize("first, second, half, stored, bound", [
    (Least(0, 1500), Least(1, 1510), 1510, 1, ""),
    (Least(1, 1510), Least(0, 1500), 1510, 1, ""),
    (Least(0, 1520), Least(1, 1510), 1520, 0, ""),
    (Least(1, 1510), Least(0, 1520), 1520, 0, ""),
    (Least(0, pulse.TOP_PS, "at least"), Least(1, pulse.TOP_PS), pulse.TOP_PS, 0, "at least"),
    (Least(1, pulse.TOP_PS), Least(0, pulse.TOP_PS, "at least"), pulse.TOP_PS, 0, "at least"),
    (Least(0, pulse.BOTTOM_PS, "at most"), Least(1, 510), 510, 1, ""),
    (Least(1, 510), Least(0, pulse.BOTTOM_PS, "at most"), 510, 1, ""),
])
def test_greatest_is_picked_in_both_orders(first, second, half, stored, bound):
    worst = pulse.greatest([first, second])
    assert (worst.half_ps, worst.stored, worst.bound) == (half, stored, bound)


def test_equal_half_periods_pick_the_first():
    assert pulse.greatest([Least(1, 1510), Least(0, 1510)]).stored == 1
    assert pulse.greatest([Least(0, 1510), Least(1, 1510)]).stored == 0


@pytest.mark.parametrize("failing", [[(1490, 11), (1500, 13)], [(1500, 13), (1490, 11)]])
def test_closest_miss_is_picked_in_both_orders(failing):
    assert pulse.closest_miss(failing) == (1500, 13)


def test_no_miss_is_none():
    assert pulse.closest_miss([]) is None


def test_nothing_to_choose_from_fails():
    with pytest.raises(FlowError, match="no half period"):
        pulse.greatest([])


# judging waves

def synthetic(plan, levels, vdd=VDD, q_n=None, end=None):
    """Times in ps and waves of Q, Q_N and CLK with CLK as the deck drives it and Q at levels[edge] from 100 ps after
    each rising edge, cut at end."""
    corners = [(0.0, vdd), (pulse.LEAD_PS, vdd), (pulse.LEAD_PS + pulse.RAMP_PS, 0.0)]
    for edge in range(plan.edges):
        start = plan.judged(edge)
        corners += [(start, 0.0), (start + pulse.RAMP_PS, vdd), (start + plan.half_ps, vdd),
                    (start + plan.half_ps + pulse.RAMP_PS, 0.0)]
    times = sorted({at for at, _ in corners} | {plan.stop_ps}
                   | {plan.judged(edge) + pulse.RAMP_PS + shift for edge in range(plan.edges) for shift in (50, 100)})
    times = [at for at in times if at <= plan.stop_ps]

    def clock(at):
        return pulse.value_at([at for at, _ in corners], [level for _, level in corners], at)

    def level(at):
        for edge in range(plan.edges, 0, -1):
            settled = plan.judged(edge - 1) + pulse.RAMP_PS + 100
            if at >= settled:
                return levels[edge]
            if at > settled - 50:
                return (levels[edge - 1] + levels[edge]) / 2
        return levels[0]

    if end is not None:
        times = [at for at in times if at < end] + [end]
    q = [level(at) * vdd for at in times]
    complement = q_n or (lambda at, value: vdd - value)
    return times, [q, [complement(at, value) for at, value in zip(times, q)], [clock(at) for at in times]]


def expected(plan):
    return [plan.expected(edge) for edge in range(plan.edges + 1)]


def judged(plan, times, waves, stopped=False, points=None):
    return pulse.judge("run", plan, times, waves, VDD, times[-1], points or len(times), stopped)


def test_toggling_bit_passes_with_every_toggle_counted():
    for stored in (0, 1):
        plan = Plan(stored, 1500)
        run = judged(plan, *synthetic(plan, expected(plan)))
        assert run.passed and run.missed is None and run.toggles == pulse.EDGES


@pytest.mark.parametrize("edge", [1, 5, pulse.EDGES])
def test_missed_edge_fails_the_run(edge):
    plan = Plan(0, 1500)
    levels = expected(plan)
    levels[edge:] = [1 - level for level in levels[edge:]]
    run = judged(plan, *synthetic(plan, levels))
    assert not run.passed and run.missed == edge and run.toggles == pulse.EDGES - 1


def test_q_n_that_is_no_complement_fails_the_run():
    plan = Plan(1, 1500)
    late = plan.judged(3) - 10
    times, waves = synthetic(plan, expected(plan), q_n=lambda at, value: VDD / 2 if at > late else VDD - value)
    run = judged(plan, times, waves)
    assert run.missed == 3 and run.levels[3:] == (None,) * (pulse.EDGES - 2)


def test_wrong_stored_value_at_the_start_fails():
    plan = Plan(1, 1500)
    with pytest.raises(FlowError, match="Q did not start at 1"):
        judged(plan, *synthetic(plan, [0, *expected(plan)[1:]]))


def test_run_cut_short_without_a_watch_fails():
    plan = Plan(0, 1500)
    with pytest.raises(FlowError, match="before its end"):
        judged(plan, *synthetic(plan, expected(plan), end=plan.stop_ps - 1))


def test_run_just_inside_its_end_passes():
    plan = Plan(0, 1500)
    assert judged(plan, *synthetic(plan, expected(plan), end=plan.stop_ps - pulse.SLACK_PS / 2)).passed


def test_watched_stop_judges_its_last_point():
    plan = Plan(0, 1500)
    levels = expected(plan)
    levels[4:] = [1 - level for level in levels[4:]]
    run = judged(plan, *synthetic(plan, levels, end=plan.judged(4) - 0.7), stopped=True)
    assert run.missed == 4 and len(run.levels) == 5 and not run.passed


def test_watched_stop_where_q_is_right_fails():
    plan = Plan(0, 1500)
    with pytest.raises(FlowError, match="where Q took the expected value"):
        judged(plan, *synthetic(plan, expected(plan), end=plan.judged(4) - 0.7), stopped=True)


def test_watched_stop_outside_the_watch_fails():
    plan = Plan(0, 1500)
    levels = expected(plan)
    levels[4:] = [1 - level for level in levels[4:]]
    with pytest.raises(FlowError, match="outside the watch"):
        judged(plan, *synthetic(plan, levels, end=plan.judged(4) - 3 * pulse.STROBE_PS - 1), stopped=True)


def test_stop_in_a_run_without_a_watch_fails():
    plan = Plan(0, 1500, pulse.CHECK_EDGES, watch=False)
    with pytest.raises(FlowError, match="watch that it does not set"):
        judged(plan, *synthetic(plan, expected(plan)), stopped=True)


def test_run_at_its_point_bound_fails_and_one_point_below_passes():
    plan = Plan(0, 1500)
    times, waves = synthetic(plan, expected(plan))
    assert judged(plan, times, waves, points=pulse.limit(plan) - 1).passed
    with pytest.raises(FlowError, match="hit its bound"):
        judged(plan, times, waves, points=pulse.limit(plan))


def test_clock_of_another_half_period_fails():
    plan = Plan(0, 1500)
    with pytest.raises(FlowError, match="not the 1500 ps half period"):
        judged(plan, *synthetic(Plan(0, 1600), expected(plan)))


# the second simulation

def check_run(half, toggles):
    plan = Plan(0, half, pulse.CHECK_EDGES, watch=False)
    levels = [0]
    for edge in range(1, pulse.CHECK_EDGES + 1):
        levels.append(1 - levels[-1] if edge <= toggles else levels[-1])
    return Run(plan, tuple(levels))


@pytest.mark.parametrize("above, below, problems", [
    (32, 31, 0),
    (32, 0, 0),
    (31, 31, 1),
    (32, 32, 1),
    (31, 32, 2),
])
def test_second_simulation_must_count_every_toggle_above_and_miss_one_below(above, below, problems):
    assert len(Check(check_run(1585.5, above), check_run(1434.5, below)).problems()) == problems


def test_bounds_leave_the_second_simulation_less_to_check():
    assert Check(None, None).problems() == []
    assert Check(check_run(525, 32), None).problems() == []
    assert len(Check(check_run(525, 30), None).problems()) == 1


# the bench on made-up waves

class Made:
    """Stands in for an ngspice process: each run writes waves in which Q toggles on every edge at or above
    least_ps and misses edge 3 below it, and stops there where the run sets a watch."""

    def __init__(self, folder, least_ps, change=None):
        self.folder, self.least_ps, self.change = Path(folder), least_ps, change
        self.folder.mkdir(parents=True, exist_ok=True)

    def send(self, lines):
        text = "\n".join(lines)
        number = int(re.search(r"wrdata pulse_(\d+)", text).group(1))
        clock = re.search(r"alter @vclk\[pulse\] = \[ (.*) \]", text).group(1).split()
        half = float(clock[-1].rstrip("p")) / 2
        stop = float(re.search(r"^tran \S+ (\S+)p", text, re.M).group(1))
        stored = round(float(re.search(r"alter @vexpect\[pulse\] = \[ (\S+)", text).group(1)) / VDD)
        edges = round((stop - pulse.LEAD_PS) / half - 1) // 2
        plan = Plan(stored, half, edges, watch="stop when" in text)
        levels = expected(plan)
        end = None
        if half < self.least_ps:
            levels[3:] = [1 - level for level in levels[3:]]
            if plan.watch:
                end = plan.judged(3) - 0.7
        times, waves = synthetic(plan, levels, end=end)
        rows = [f" {at * 1e-12:.12e} " + " ".join(f"{wave[index]:.9e}" for wave in waves)
                for index, at in enumerate(times)]
        (self.folder / f"pulse_{number}").write_text(" time v(q) v(q_n) v(clk)\n" + "\n".join(rows) + "\n")
        output = f"pulse_run {number} {times[-1]:.6g} {len(times)}\n"
        if end is not None:
            output = "2 : condition met: stop  when v(miss) > 0.108\n" + output
        return self.change(self.folder, number, output) if self.change else output

    def close(self):
        return 0.0

    def abort(self):
        return 0.0


def made(monkeypatch, least_ps, change=None, check_least_ps=None):
    def process(self, name, stored):
        if name not in self.processes:
            self.processes[name] = Made(self.folder / name, check_least_ps if name == "check" and check_least_ps
                                        else least_ps, change)
        return self.processes[name]

    monkeypatch.setattr(pulse.Bench, "process", process)


def test_made_waves_give_the_figure_and_agree(tmp_path, monkeypatch, capsys):
    made(monkeypatch, 1505)
    code, out, err = command(capsys, SCHEMATIC, tmp_path)
    assert code == 0, err
    assert figure(out, "clk_min_ps") == 1510
    assert figure(out, "toggles_above") == 32 and figure(out, "toggles_below") == 31
    assert "0 stored: least half period 1510 ps in 12 runs, edge 3 missed at 1500 ps" in out
    assert "1 stored: least half period 1510 ps in 7 runs, edge 3 missed at 1500 ps" in out


@pytest.mark.parametrize("check_least_ps", [1600, 1400])
def test_second_simulation_that_disagrees_fails(tmp_path, monkeypatch, capsys, check_least_ps):
    made(monkeypatch, 1505, check_least_ps=check_least_ps)
    code, out, err = command(capsys, SCHEMATIC, tmp_path)
    assert code == 1 and "the second simulation disagrees" in err


def test_bit_that_toggles_at_the_bottom_is_at_most_the_bottom(tmp_path, monkeypatch, capsys):
    made(monkeypatch, 0)
    code, out, err = command(capsys, SCHEMATIC, tmp_path)
    assert code == 0, err
    assert figure(out, "clk_min_ps") == pulse.BOTTOM_PS and f"at most {pulse.BOTTOM_PS} ps" in out
    assert figure(out, "toggles_above") == 32 and "toggles_below" not in out


def drop_waves(folder, number, output):
    (folder / f"pulse_{number}").unlink()
    return output


def cut_waves(folder, number, output):
    path = folder / f"pulse_{number}"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:20]))
    return output


def garble_waves(folder, number, output):
    path = folder / f"pulse_{number}"
    path.write_text(path.read_text().replace("e-", "x-", 3))
    return output


@pytest.mark.parametrize("change, message", [
    (drop_waves, "no waves written"),
    (cut_waves, "time points, where the transient took"),
    (garble_waves, "unreadable waves"),
    (lambda folder, number, output: "", "left no result"),
    (lambda folder, number, output: re.sub(r" (\S+)\n", " nan\n", output), "unreadable result"),
    (lambda folder, number, output: re.sub(r" (\S+)\n", " x\n", output), "unreadable result"),
])
def test_missing_or_garbled_results_fail_without_a_figure(tmp_path, monkeypatch, capsys, change, message):
    made(monkeypatch, 1505, change)
    code, out, err = command(capsys, SCHEMATIC, tmp_path)
    assert code == 1 and message in err
    assert out == ""


@pytest.mark.parametrize("found, bracket", [(2590, (2330, 2850)), (510, (500, 570)), (9990, (8990, 10000)),
                                            (500, (500, 550))])
def test_second_search_brackets_a_tenth_either_side_of_the_first_inside_the_fixed_ends(found, bracket):
    assert pulse.second_bracket(found) == bracket
