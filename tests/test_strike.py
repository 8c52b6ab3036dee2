import random
from pathlib import Path

import pytest

from swarm_tally import FlowError, spice, strike
from swarm_tally.strike import TOP_FC, Case, Critical, Delay, Hold, Run, Sequence, Subject

from conftest import CASES

PLAIN = CASES / "strike_plain_latch.spice"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAST_TAU = (50, 10)
HOLD = Hold("hold", (("D", "other"), ("GATE", 0)))
D_LOW = Hold("d_low", (("D", 0), ("GATE", 0)))
D_HIGH = Hold("d_high", (("D", 1), ("GATE", 0)))


def plain_latch(netlist=PLAIN):
    return Subject("strike_plain_latch", Path(netlist), [], ["D", "GATE"], ["Q"], [HOLD], {"x1": 1, "x2": 0})


def kit_latch(pdk_root, holds):
    """The kit's own sg13g2_dlhq_1, read in place. Q follows qint through qint_b."""
    return Subject("sg13g2_dlhq_1", Path(pdk_root) / KIT_CELLS, [], ["D", "GATE"], ["Q"], list(holds),
                   {"qint": 1, "qint_b": 0})


def kit_runner(pdk_root, holds, nodes, folder, workers=1):
    found = kit_latch(pdk_root, holds)
    classes = strike.check(found)
    return strike.Runner(found, spice.read_setting(spice.header("typ")), classes, nodes, folder, workers)


def edited(tmp_path, changes, source=PLAIN):
    text = source.read_text()
    for old, new in changes.items():
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def bisected(threshold):
    """The runs of one study case on a cell that upsets from the threshold up, in the order the deck makes them."""
    runs = [Run(charge, charge >= threshold) for charge in (TOP_FC, strike.SCREEN_FC, strike.INTERNAL_FC)]
    low, high = 0, TOP_FC
    for _ in range(strike.STEPS):
        charge = (low + high) / 2
        runs.append(Run(charge, charge >= threshold))
        low, high = (low, charge) if charge >= threshold else (charge, high)
    return runs


# critical charge of one case

def test_case_that_moves_without_charge_is_broken():
    with pytest.raises(FlowError, match="broken"):
        strike.judge("hold:0:x1:50/10", bisected(300), True)


def test_upset_at_zero_charge_is_broken():
    with pytest.raises(FlowError, match="broken"):
        strike.judge("hold:0:x1:50/10", [Run(0, True), *bisected(300)], False)


def test_node_that_never_upsets_is_none_up_to_the_top_charge():
    critical = strike.judge("hold:0:x1:50/10", [Run(25, False), Run(250, False), Run(TOP_FC, False)], False)
    assert critical == Critical(None, True, 3)
    assert critical.words() == "none up to 1000 fC"
    case = strike.Case("hold", 0, "x1", FAST_TAU)
    text = strike.study_lines({case: critical}, {"x1": "internal"}, 9)
    assert "least critical charge: none up to 1000 fC" in text
    assert not any(line.startswith("qcrit_fc") for line in text)


def test_case_without_a_top_charge_run_fails():
    with pytest.raises(FlowError, match="no run at 1000 fC"):
        strike.judge("hold:0:x1:50/10", [Run(25, False), Run(250, False)], False)


def test_bisection_gives_the_least_upsetting_charge():
    critical = strike.judge("hold:1:x1:50/10", bisected(26.0), False)
    assert critical.monotonic and critical.runs == 3 + strike.STEPS
    assert 26.0 <= critical.charge < 26.0 + TOP_FC / 2 ** strike.STEPS
    assert critical.words() == f"{critical.charge:.0f} fC"


def test_runs_in_any_order_give_the_same_charge():
    runs = bisected(26.0)
    expected = strike.judge("hold:1:x1:50/10", runs, False)
    orders = [runs[::-1], sorted(runs, key=lambda run: run.charge)]
    for seed in range(5):
        shuffled = list(runs)
        random.Random(seed).shuffle(shuffled)
        orders.append(shuffled)
    for order in orders:
        assert strike.judge("hold:1:x1:50/10", order, False) == expected


def test_held_run_above_an_upset_is_not_monotonic():
    case = strike.Case("hold", 1, "x1", FAST_TAU)
    critical = strike.judge(case.label, [Run(TOP_FC, True), Run(25, True), Run(250, False)], False)
    assert critical == Critical(25, False, 3)
    assert critical.words() == "25 fC, not monotonic"
    assert f"not monotonic: {case.label}" in strike.study_lines({case: critical}, {"x1": "internal"}, 3)


# least of the cases

@pytest.mark.parametrize("first, second", [(120, 80), (80, 120)])
def test_least_is_picked_in_both_orders(first, second):
    criticals = {"a": Critical(first), "none": Critical(None), "b": Critical(second)}
    assert strike.least(criticals) == (("a", Critical(first)) if first < second else ("b", Critical(second)))


def test_equal_charges_pick_the_first():
    assert strike.least({"b": Critical(80), "a": Critical(80)})[0] == "b"
    assert strike.least({"a": Critical(80), "b": Critical(80)})[0] == "a"


def test_no_upset_anywhere_is_none():
    assert strike.least({"a": Critical(None), "b": Critical(None)}) is None


def test_nothing_to_choose_from_fails():
    with pytest.raises(FlowError, match="no critical charge"):
        strike.least({})


# pulse shapes

def test_pairs_are_read_in_ps():
    assert strike.parse_taus(["50/10", "164/50", "62.5/12.5"]) == [(50, 10), (164, 50), (62.5, 12.5)]
    assert strike.check_taus(strike.TAUS) == strike.TAUS


@pytest.mark.parametrize("pair", [(50, 50), (10, 50), (50, 0)])
def test_pair_that_makes_no_pulse_is_refused(pair):
    with pytest.raises(FlowError, match="make no pulse"):
        strike.check_taus([pair])


@pytest.mark.parametrize("word, message", [("50-10", "not two numbers"), ("50/ten", "not two numbers"),
                                           ("50/10/5", "not two numbers"), ("inf/10", "not finite")])
def test_garbled_pair_is_refused(word, message):
    with pytest.raises(FlowError, match=message):
        strike.parse_taus([word])


# netlists

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FlowError, match="netlist not found"):
        strike.read_devices(tmp_path / "none.spice", "strike_plain_latch")


def test_netlist_without_the_cell_fails():
    with pytest.raises(FlowError, match="no .subckt strike_other_latch"):
        strike.read_devices(PLAIN, "strike_other_latch")


@pytest.mark.parametrize("line", ["XMN9 nq x1 sg13_lv_nmos w=0.3u l=0.13u", "D1 ns VSS dantenna",
                                  "XMN9 nq x1 ns VSS sg13_lv_xmos w=0.3u l=0.13u"])
def test_unreadable_device_line_fails(tmp_path, line):
    netlist = edited(tmp_path, {"Cq Q VSS 1f": f"Cq Q VSS 1f\n{line}"})
    with pytest.raises(FlowError, match="cannot read the line"):
        strike.read_devices(netlist, "strike_plain_latch")


def test_cell_without_transistors_fails(tmp_path):
    netlist = tmp_path / "wires.spice"
    netlist.write_text("* wires only\n.subckt strike_plain_latch D GATE Q VDD VSS\nr1 D Q 1k\nc1 Q VSS 1f\n.ends\n")
    with pytest.raises(FlowError, match="has no transistors"):
        strike.read_devices(netlist, "strike_plain_latch")


def test_continued_device_line_is_one_device(tmp_path):
    line = "XMN8 Q nq VSS VSS sg13_lv_nmos w=0.74u l=0.13u"
    netlist = edited(tmp_path, {line: line.replace(" sg13_lv_nmos", "\n+ sg13_lv_nmos")})
    ports, devices, nets = strike.read_devices(netlist, "strike_plain_latch")
    assert ports == ["D", "GATE", "Q", "VDD", "VSS"]
    assert strike.Device("XMN8", "Q", "nq", "VSS", "nmos") in devices
    assert (devices, nets) == strike.read_devices(PLAIN, "strike_plain_latch")[1:]


@pytest.mark.parametrize("changes, message", [
    ({"strike_plain_latch D GATE Q VDD VSS": "strike_plain_latch D GATE VDD VSS"}, "has no Q pin"),
    ({"Q nq VDD VDD": "out nq VDD VDD", "Q nq VSS VSS": "out nq VSS VSS"}, "not a net of the cell's transistors")])
def test_netlist_without_the_output_fails(tmp_path, changes, message):
    netlist = edited(tmp_path, changes)
    with pytest.raises(FlowError, match=message):
        strike.check(plain_latch(netlist))


def test_unknown_node_fails():
    classes = strike.check(plain_latch())
    assert strike.pick_nodes(classes, ["q", "NQ"]) == ["Q", "nq"]
    for name in ("x9", "D", "VDD"):
        with pytest.raises(FlowError, match=f"{name} is no node"):
            strike.pick_nodes(classes, [name])


def test_nodes_struck_together_are_one_case():
    classes = strike.check(plain_latch())
    assert strike.pick_nodes(classes, ["X1+x3", "q+ns"]) == ["x1+x3", "Q+ns"]
    assert strike.node_class(classes, "x1+x3") == "internal"
    assert strike.node_class(classes, "x1+nq") == "output"
    with pytest.raises(FlowError, match="x9 is no node"):
        strike.pick_nodes(classes, ["x1+x9"])
    with pytest.raises(FlowError, match="names a node twice"):
        strike.pick_nodes(classes, ["x1+X1"])


# node classes

def test_plain_latch_output_set_is_q_and_the_nq_stage():
    classes = strike.check(plain_latch())
    assert classes == {"Q": "output", "nq": "output", "ns": "output",
                       "x1": "internal", "x2": "internal", "x3": "internal", "gb": "internal"}
    assert strike.pick_nodes(classes, None) == ["nq", "ns", "Q", "gb", "x1", "x2", "x3"]


def test_extracted_latch_output_set_is_q_nq_and_the_ce1_series_nodes(extracted):
    subject = strike.subject("sw_trlat_1", extracted / "sw_trlat_1.spice")
    classes = strike.check(subject)
    outputs = {net for net, kind in classes.items() if kind == "output"}
    series = {net for net in classes if net.startswith("net_")}
    assert len(series) == 6
    assert outputs == {"Q", "nq"} | series
    internal = {"x1", "x2", "x3", "x4", "x5", "x6", "gb1", "gb2", "g1", "g2", "p6", "n7", "di",
                "dl1", "dl2", "dl3", "dl4"}
    assert {net for net, kind in classes.items() if kind == "internal"} == internal


# the command

def command(root, tmp_path, monkeypatch, capsys, *words, netlist=None):
    """main() with a report asked for; returns its code, stdout and stderr and whether the report was written."""
    monkeypatch.chdir(root)
    report = tmp_path / "report.rst"
    code = strike.main(["sw_trlat_1", "--netlist", str(netlist or root / "cells" / "sw_trlat_1.spice"),
                        "--folder", str(tmp_path / "run"), "--report", str(report), *words])
    out, err = capsys.readouterr()
    return code, out, err, report.exists()


@pytest.mark.parametrize("words, message", [(["--node", "x9"], "x9 is no node"),
                                            (["--tau", "10/50"], "make no pulse")])
def test_bad_arguments_write_no_report(root, tmp_path, monkeypatch, capsys, words, message):
    code, out, err, written = command(root, tmp_path, monkeypatch, capsys, *words)
    assert code == 1 and err.startswith("strike: ") and message in err
    assert out == "" and not written


def test_netlist_without_q_writes_no_report(root, tmp_path, monkeypatch, capsys):
    netlist = edited(tmp_path, {"sw_trlat_1 D GATE Q VDD VSS": "sw_trlat_1 D GATE VDD VSS"},
                     root / "cells" / "sw_trlat_1.spice")
    code, out, err, written = command(root, tmp_path, monkeypatch, capsys, netlist=netlist)
    assert code == 1 and err.startswith("strike: ") and "has no Q pin" in err
    assert out == "" and not written


def test_missing_netlist_writes_no_report(root, tmp_path, monkeypatch, capsys):
    code, out, err, written = command(root, tmp_path, monkeypatch, capsys, netlist=tmp_path / "none.spice")
    assert code == 1 and err.startswith("strike: ") and "netlist not found" in err
    assert out == "" and not written


# a clock-net strike on the kit's latch

def test_kit_latch_storage_levels_follow_its_devices(pdk_root, tmp_path):
    _, devices, _ = strike.read_devices(Path(pdk_root) / KIT_CELLS, "sg13g2_dlhq_1")

    def gates(net):
        return {device.gate for device in devices if net in (device.drain, device.source) and
                {device.drain, device.source} & {"VDD", "VSS"}}

    # Q inverts qint_b, which inverts qint, so qint carries the stored value
    assert gates("Q") == {"qint_b"} and "qint" in gates("qint_b")
    write = {device.gate for device in devices if "qint" in (device.drain, device.source)}
    assert {"GATE_B", "GATE_BB"} <= write

    runner = kit_runner(pdk_root, [HOLD], ["qint", "qint_b"], tmp_path)
    levels = runner.levels()[HOLD.name]
    vdd = runner.setting.vdd
    for stored in (0, 1):
        assert levels[stored]["qint"] == pytest.approx(stored * vdd, abs=0.01)
        assert levels[stored]["qint_b"] == pytest.approx((1 - stored) * vdd, abs=0.01)
        assert levels[stored]["Q"] == pytest.approx(stored * vdd, abs=0.01)


@pytest.fixture(scope="module")
def clock_strike(pdk_root, tmp_path_factory):
    """Study of GATE_B at typ and 50/10 ps, with D opposite the stored value and with D fixed low and high."""
    runner = kit_runner(pdk_root, [HOLD, D_LOW, D_HIGH], ["GATE_B"], tmp_path_factory.mktemp("clock_strike"), 3)
    runner.levels()
    found = strike.study(runner, [FAST_TAU])
    return {(case.hold, case.stored): critical for case, critical in found.items()}


def test_clock_strike_with_d_opposite_upsets_a_plain_latch(clock_strike):
    # about 25 fC with 0 stored and 22 fC with 1 stored
    opposite = strike.least({stored: clock_strike[("hold", stored)] for stored in (0, 1)})
    assert opposite is not None and opposite[1].charge <= 100
    assert all(clock_strike[("hold", stored)].monotonic for stored in (0, 1))


def test_clock_strike_with_d_at_the_stored_value_shows_nothing(clock_strike):
    assert clock_strike[("d_low", 0)] == Critical(None, True, 3)
    assert clock_strike[("d_high", 1)] == Critical(None, True, 3)


def test_other_is_the_level_opposite_the_stored_value(clock_strike):
    assert clock_strike[("hold", 0)] == clock_strike[("d_high", 0)]
    assert clock_strike[("hold", 1)] == clock_strike[("d_low", 1)]


def test_each_hold_strikes_a_node_away_from_its_own_level(pdk_root, tmp_path):
    # Db is at 1.2 V with D low and at 0 V with D high
    runner = kit_runner(pdk_root, [D_LOW, D_HIGH], ["Db"], tmp_path / "both")
    alone = kit_runner(pdk_root, [D_HIGH], ["Db"], tmp_path / "d_high")
    runner.levels()
    alone.levels()
    assert alone.signs["d_high"]["Db"] == (-1, -1)
    assert runner.signs["d_low"]["Db"] == (1, 1)
    lines = strike.bench(runner.subject, D_HIGH, ["Db"], runner.signs["d_high"])
    assert any("(stored*-1+(1-stored)*-1)" in line for line in lines if line.startswith("bstrike0"))


# strikes on the extracted latch

def slow_latch(extracted, folder):
    return strike.prepare("sw_trlat_1", extracted / "sw_trlat_1.spice", "slow", folder=folder,
                          nodes=["Q", "nq"], workers=2)


def test_top_charge_on_q_upsets_both_values_at_slow(extracted, tmp_path):
    runner = slow_latch(extracted, tmp_path)
    cases = strike.cases_for(runner.subject, ["Q"], [FAST_TAU])
    charges = {case: [TOP_FC] for case in cases}
    runs, zeros = runner.run(cases, lambda hold, indexed, slots: strike.screen_control(
        runner.subject, runner.output_levels[hold.name], indexed, charges, runner.setting.vdd, slots, True))
    assert zeros == {("hold", 0): False, ("hold", 1): False}
    assert {case.stored: runs[case.label] for case in cases} == {stored: [Run(TOP_FC, True)] for stored in (0, 1)}


def test_output_set_holds_25fc_at_slow(extracted, tmp_path):
    runner = slow_latch(extracted, tmp_path)
    result = strike.screen(runner, runner.classes, [FAST_TAU])
    assert result.upsets == {strike.SCREEN_FC: [], strike.INTERNAL_FC: []}
    assert (result.cases_25fc, result.cases_internal) == (4, 0)


# ngspice results

def test_held_run_that_stopped_early_fails():
    with pytest.raises(FlowError, match="ended at 300 ps, before its window's end at 770 ps"):
        strike.parse_runs("strike_case hold:0:Q:50/10 25 0 300 40 770 5000 0.01\n", VDD)


def test_run_that_hit_its_count_bound_fails():
    with pytest.raises(FlowError, match="hit its bound of 5000 time points"):
        strike.parse_runs("strike_case hold:0:Q:50/10 25 1 300 5000 770 5000 0.01\n", VDD)


def test_run_without_charge_that_stopped_early_fails():
    with pytest.raises(FlowError, match="run without charge ended"):
        strike.parse_runs("strike_zero hold 0 0 1 20 770 5000 0\n", VDD)


def test_run_without_charge_that_leaves_a_storage_net_short_moves():
    _, zeros = strike.parse_runs("strike_zero hold 0 0 770 60 770 5000 0.2\n", VDD)
    assert zeros == {("hold", 0): True}


@pytest.mark.parametrize("line", ["strike_case hold:0:Q:50/10 25 nan? 770 40 770 5000 0.01",
                                  "strike_case hold:0:Q:50/10 25 0 770 40 770 inf 0.01",
                                  "strike_case hold:0:Q:50/10 25 0 770 40 770 5000 O.01",
                                  "strike_zero hold 1 x 770 40 770 5000 0",
                                  "strike_transient w0_0 0 77O 40"])
def test_garbled_result_fails(line):
    with pytest.raises(FlowError, match="unreadable"):
        strike.parse_runs(line + "\n", VDD)
        strike.parse_transients(line + "\n")


def test_upset_run_may_stop_early():
    runs, zeros = strike.parse_runs("strike_case hold:1:Q:50/10 40 1 100 30 770 5000 0.5\n"
                                    "strike_zero hold 1 0 770 60 770 5000 0.001\n", VDD)
    assert runs == {"hold:1:Q:50/10": [Run(40, True)]} and zeros == {("hold", 1): False}
    assert runs["hold:1:Q:50/10"][0].doublings == 0


# the end of a strike's window and its doublings (design review finding 33)

# a 750 ps window from 20 ps, and its doublings
ENDS = [770, 1520, 3020, 6020]


def settled(crossing=None, reached=6020, **distances):
    """settle() on the ends above, with the storage distance at each end given as at770=0.3 and so on, 0.3 V at an
    end not given."""
    return strike.settle("the run", ENDS, reached, crossing, lambda end: distances.get(f"at{end:.0f}", 0.3), 0.12)


def test_storage_back_at_the_window_end_holds_without_doubling():
    assert strike.window_ends(770) == ENDS
    assert settled(at770=0.05, reached=770) == (False, 0, False)


@pytest.mark.parametrize("end, doublings", [(1520, 1), (3020, 2), (6020, 3)])
def test_storage_back_at_a_doubling_holds(end, doublings):
    assert settled(reached=end, **{f"at{end}": 0.1}) == (False, doublings, False)


def test_storage_short_after_the_third_doubling_upsets():
    assert settled() == (True, 3, True)


def test_crossing_in_a_doubling_upsets_and_one_after_the_storage_is_back_does_not():
    assert settled(crossing=2000, reached=2000) == (True, 2, False)
    assert settled(crossing=3500, reached=6020, at3020=0.1) == (False, 2, False)


def test_run_that_stops_before_its_storage_is_back_fails():
    with pytest.raises(FlowError, match="the run ended at 1520 ps, before its window's end at 3020 ps"):
        settled(reached=1520)
    with pytest.raises(FlowError, match="the run ended at 5000 ps, before its window's end at 6020 ps"):
        settled(reached=5000)


def test_printed_run_is_judged_at_its_last_point():
    def run(words):
        return strike.parse_runs(f"strike_case hold:1:x1:50/10 {words}\n", VDD)[0]["hold:1:x1:50/10"][0]

    held = run("100 0 3020 300 770 5000 0.11")
    assert (held.upset, held.doublings, held.short) == (False, 2, False)
    short = run("100 0 6020 400 770 5000 0.3")
    assert (short.upset, short.doublings, short.short) == (True, 3, True)
    crossed = run("100 1 1000 200 770 5000 0.8")
    assert (crossed.upset, crossed.doublings, crossed.short) == (True, 1, False)
    with pytest.raises(FlowError, match="ended at 3020 ps, before its window's end at 6020 ps"):
        run("100 0 3020 300 770 5000 0.2")


@pytest.mark.parametrize("sequence, folder", [(True, "hold_0_0"), (False, "hold_0")])
def test_strike_that_hits_its_count_bound_fails_with_its_folder(extracted, tmp_path, monkeypatch, sequence, folder):
    runner = slow_latch(extracted, tmp_path)
    runner.sequence = sequence
    monkeypatch.setattr(spice, "POINTS_PER_STEP", 0)
    monkeypatch.setattr(spice, "POINTS_SPARE", 20)
    monkeypatch.setattr(strike, "STRIKE_POINTS", 0)
    with pytest.raises(FlowError, match=f"{tmp_path}/{folder}/run.sp: .* hit its bound of 20 time points"):
        strike.screen(runner, runner.classes, [FAST_TAU])


# strikes in sequence, judged from written waves

PLAN = Sequence("hold", 1, FAST_TAU, 750.0, (25, 25, 25))
LEVELS = {"x1": 1.2, "Q": 1.2}
VDD = 1.2


def written(tmp_path, rows):
    """Rows of (time in ps, x1, Q) written as wrdata writes them, and read back."""
    path = tmp_path / "wave"
    lines = [" time            v(xdut.x1)      v(q)"]
    lines += [f" {at * 1e-12:.8e}  {x1:.8e}  {q:.8e}" for at, x1, q in rows]
    path.write_text("\n".join(lines) + "\n")
    times, (x1, q) = strike.read_wave(path, ["v(xdut.x1)", "v(q)"])
    return times, {"x1": x1, "Q": q}


def judged(tmp_path, rows, first=0, points=100, limit=5000, storage=()):
    times, waves = written(tmp_path, rows)
    return strike.judge_sequence(f"{tmp_path}/run.sp: the transient", PLAN, first, times, waves, LEVELS, storage,
                                 [(waves["Q"], 1)], VDD, times[-1], points, limit)


def quiet(start, end):
    return [(at, 1.2, 1.2) for at in (start, (start + end) / 2)]


def test_recovered_sequence_judges_every_strike(tmp_path):
    rows = [*quiet(0, 20), (20, 1.2, 1.2), (100, 0.4, 1.1), (770, 1.15, 1.2), (1520, 1.2, 1.2), (2270, 1.2, 1.2)]
    assert judged(tmp_path, rows) == ({0: False, 1: False, 2: False}, None, None)


def test_node_not_back_before_a_strike_reruns_from_that_strike(tmp_path):
    # x1 stores nothing here and is 0.2 V low at the second strike, so the first stands and the second is made
    # again from the op
    rows = [*quiet(0, 20), (20, 1.2, 1.2), (100, 0.4, 1.1), (770, 1.0, 1.2), (800, 0.9, 1.2)]
    assert judged(tmp_path, rows) == ({0: False}, 1, "recovery")


def test_storage_net_not_back_at_the_end_of_a_window_is_left_to_be_followed_alone(tmp_path):
    # as above with x1 a storage net: the first strike is judged None, to be made again alone and followed
    rows = [*quiet(0, 20), (20, 1.2, 1.2), (100, 0.4, 1.1), (770, 1.0, 1.2), (800, 0.9, 1.2)]
    assert judged(tmp_path, rows, storage=["x1"]) == ({0: None}, 1, "recovery")
    rows = [*quiet(0, 20), (770, 1.2, 1.2), (1520, 1.2, 1.2), (1600, 0.5, 1.2), (2270, 1.0, 1.2)]
    assert judged(tmp_path, rows, storage=["x1"]) == ({0: False, 1: False, 2: None}, None, None)


def test_node_that_is_not_at_its_level_at_the_first_strike_fails(tmp_path):
    rows = [(0, 1.2, 1.2), (20, 1.0, 1.2), (2270, 1.2, 1.2)]
    with pytest.raises(FlowError, match=f"{tmp_path}/run.sp: .* x1 is at 1.000 V at the first strike"):
        judged(tmp_path, rows)


def test_upset_belongs_to_the_last_strike_started_and_the_rest_reruns(tmp_path):
    rows = [*quiet(0, 20), (20, 1.2, 1.2), (770, 1.2, 1.2), (900, 1.2, 0.9), (950, 1.2, 0.5)]
    assert judged(tmp_path, rows) == ({0: False, 1: True}, 2, "upset")
    rows = [*quiet(0, 20), (770, 1.2, 1.2), (1520, 1.2, 1.2), (1700, 1.2, 0.5)]
    assert judged(tmp_path, rows) == ({0: False, 1: False, 2: True}, None, "upset")
    rows = [(0, 1.2, 1.2), (20, 1.2, 1.2), (770, 1.2, 1.2), (1000, 1.2, 0.5)]
    assert judged(tmp_path, rows, first=1) == ({1: False, 2: True}, None, "upset")


def test_crossing_before_the_first_strike_fails(tmp_path):
    with pytest.raises(FlowError, match="crossed VDD/2 at 10 ps, before the strike at 20 ps"):
        judged(tmp_path, [(0, 1.2, 1.2), (10, 1.2, 0.5)])


def test_sequence_that_ended_short_without_a_crossing_fails_with_its_folder(tmp_path):
    with pytest.raises(FlowError, match=f"{tmp_path}/run.sp: the transient ended at 1000 ps, before the strike at 15"):
        judged(tmp_path, [*quiet(0, 20), (770, 1.2, 1.2), (1000, 1.2, 1.2)])
    with pytest.raises(FlowError, match=f"{tmp_path}/run.sp: the transient ended at 2000 ps, before its window's end"):
        judged(tmp_path, [*quiet(0, 20), (770, 1.2, 1.2), (1520, 1.2, 1.2), (2000, 1.2, 1.2)])


def test_sequence_that_hit_its_count_bound_fails_with_its_folder(tmp_path):
    rows = [*quiet(0, 20), (770, 1.2, 1.2), (1520, 1.2, 1.2), (2270, 1.2, 1.2)]
    with pytest.raises(FlowError, match=f"{tmp_path}/run.sp: the transient hit its bound of 5000 time points"):
        judged(tmp_path, rows, points=5000)


@pytest.mark.parametrize("text", ["", " time v(xdut.x1)\n 0 1.2\n", " time v(xdut.x1) v(q)\n 0 1.2 x\n",
                                  " time v(xdut.x1) v(q)\n 0 1.2\n", " time v(xdut.x1) v(q)\n"])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "wave"
    path.write_text(text)
    with pytest.raises(FlowError, match=f"{path}: (unreadable waves|columns)"):
        strike.read_wave(path, ["v(xdut.x1)", "v(q)"])


def test_missing_waves_fail(tmp_path):
    with pytest.raises(FlowError, match="no waves written"):
        strike.read_wave(tmp_path / "wave", ["v(q)"])


# strikes in sequence on the plain latch

def plain_runner(folder, sequence=True, follow=True, nodes=None):
    found = plain_latch()
    classes = strike.check(found)
    runner = strike.Runner(found, spice.read_setting(spice.header("typ")), classes, strike.pick_nodes(classes, nodes),
                           folder, 1, sequence, follow)
    runner.levels()
    return runner


def one_by_one(runner, strikes):
    """{(case, charge): upset} of each strike in a transient of its own."""
    taus = [FAST_TAU]
    cases = strike.cases_for(runner.subject, list(dict.fromkeys(node for node, _ in strikes)), taus)
    charges = {case: [charge for node, charge in strikes if node == case.node] for case in cases}
    runs, zeros = runner.run(cases, lambda hold, indexed, slots: strike.screen_control(
        runner.subject, runner.output_levels[hold.name], indexed, charges, runner.setting.vdd, slots, runner.follow))
    assert not any(zeros.values())
    return {(case, run.charge): run.upset for case in cases for run in runs[case.label]}


def test_upset_in_the_middle_of_a_sequence_reruns_the_rest(tmp_path):
    # at typ and 50/10 ps, 25 fC upsets the plain latch on Q with either value and on gb with 0 stored only
    strikes = [("ns", 25), ("Q", 25), ("gb", 25)]
    runner = plain_runner(tmp_path / "sequence")
    found = runner.sequences([FAST_TAU], strikes)
    expected = {(Case("hold", stored, node, FAST_TAU), charge): upset for stored, node, charge, upset in
                [(0, "ns", 25, False), (0, "Q", 25, True), (0, "gb", 25, True),
                 (1, "ns", 25, False), (1, "Q", 25, True), (1, "gb", 25, False)]}
    assert found == expected
    assert found == one_by_one(plain_runner(tmp_path / "alone", False), strikes)
    assert runner.reruns["upset"] == 2 and runner.runs == 6
    # Q crosses within its own slot, well before the strike on gb
    for stored in (0, 1):
        assert 0 < runner.crossings[(Case("hold", stored, "Q", FAST_TAU), 25)] < runner.slot("hold", FAST_TAU)


def test_slot_too_short_for_recovery_waits_and_never_strikes_early(tmp_path, monkeypatch):
    # a 50 ps slot ends while the pulse of τα 50 ps still flows, so the next strike must wait for the op
    monkeypatch.setattr(strike, "RECOVERY_PS", 0)
    monkeypatch.setattr(strike, "SLOT_TAUS", 1)
    strikes = [("gb", 25), ("ns", 25), ("x3", 25), ("nq", 25)]
    runner = plain_runner(tmp_path / "sequence")
    assert runner.slot("hold", FAST_TAU) == 50
    found = runner.sequences([FAST_TAU], strikes)
    assert runner.reruns["recovery"] > 0
    assert found == one_by_one(plain_runner(tmp_path / "alone", False), strikes)
    folders = list(tmp_path.glob("sequence/hold_*"))
    assert folders == [tmp_path / "sequence" / "hold_0_0"]


def test_waves_overrule_a_deck_that_strikes_before_recovery(tmp_path, monkeypatch):
    # a watch that never fires lets the deck strike early, and the waves send the rest to a further process
    monkeypatch.setattr(strike, "RECOVERY_PS", 0)
    monkeypatch.setattr(strike, "SLOT_TAUS", 1)
    monkeypatch.setattr(strike, "WATCH_MARGIN", 100)
    strikes = [("gb", 25), ("ns", 25), ("x3", 25), ("nq", 25)]
    runner = plain_runner(tmp_path / "sequence")
    found = runner.sequences([FAST_TAU], strikes)
    assert runner.reruns["recovery"] > 0
    assert found == one_by_one(plain_runner(tmp_path / "alone", False), strikes)
    assert (tmp_path / "sequence" / "hold_1_0").is_dir()


# storage nets that come back late, or never (design review finding 33)

SLOW = CASES / "strike_slow_storage.spice"
SLOW_STORAGE = {"x1": 1, "x2": 0, "x5": 1, "nq": 0, "s1": 1, "s3": 1, "s4": 1, "sn": 1}
# x1 flips the weak ring, s1 to sn come back late, and s4 would be back only in a fourth doubling
SLOW_NODES = ["x1", "s1", "s3", "s4", "sn"]
SLOW_FC = 100


def slow_runner(folder, sequence=True, nodes=SLOW_NODES):
    found = Subject("strike_slow_storage", SLOW, [], ["D", "GATE"], ["Q"], [HOLD], SLOW_STORAGE)
    classes = strike.check(found)
    runner = strike.Runner(found, spice.read_setting(spice.header("typ")), classes, nodes, folder, 1, sequence)
    runner.levels()
    return runner


def struck(runner, charge=SLOW_FC):
    """{(node, stored): Run} of each node struck once, in sequence or one transient per strike."""
    if runner.sequence:
        found = runner.sequences([FAST_TAU], [(node, charge) for node in runner.nodes])
        return {(case.node, case.stored): runner.followed.get((case.label, charge), Run(charge, upset))
                for (case, _), upset in found.items()}
    cases = strike.cases_for(runner.subject, runner.nodes, [FAST_TAU])
    runs, zeros = runner.run(cases, lambda hold, indexed, slots: strike.screen_control(
        runner.subject, runner.output_levels[hold.name], indexed, {case: [charge] for case in cases},
        runner.setting.vdd, slots, runner.follow))
    assert not any(zeros.values())
    return {(case.node, case.stored): runs[case.label][0] for case in cases}


@pytest.fixture(scope="module")
def slow_strikes(tmp_path_factory):
    """The fixture's nodes struck at typ and 50/10 ps, with the runner, in sequence and one transient per strike."""
    found = {}
    for sequence in (True, False):
        runner = slow_runner(tmp_path_factory.mktemp("sequence" if sequence else "alone"), sequence)
        found[sequence] = (runner, struck(runner))
    return found


def outcomes(slow_strikes, node):
    return {(sequence, stored): (run.upset, run.doublings, run.short)
            for sequence, (_, runs) in slow_strikes.items() for (name, stored), run in runs.items() if name == node}


def test_ring_left_in_the_wrong_state_with_q_held_is_an_upset(slow_strikes):
    # the keeper holds nq while x1 and x5 differ, so Q does not move in the window or its doublings
    assert set(outcomes(slow_strikes, "x1").values()) == {(True, 3, True)}
    for runner, _ in slow_strikes.values():
        assert not [key for key in runner.crossings if key[0].node == "x1"]


def test_storage_net_back_in_the_first_doubling_holds(slow_strikes):
    assert set(outcomes(slow_strikes, "s1").values()) == {(False, 1, False)}


def test_storage_net_back_only_in_the_third_doubling_holds(slow_strikes):
    assert set(outcomes(slow_strikes, "s3").values()) == {(False, 3, False)}


def test_storage_net_that_never_comes_back_is_an_upset(slow_strikes):
    assert set(outcomes(slow_strikes, "sn").values()) == {(True, 3, True)}


def test_sequence_and_one_transient_per_strike_agree_on_the_slow_storage(slow_strikes):
    (runner, runs), (_, alone) = slow_strikes[True], slow_strikes[False]
    assert {key: (run.upset, run.doublings, run.short) for key, run in runs.items()} == \
        {key: (run.upset, run.doublings, run.short) for key, run in alone.items()}
    # the sequence found every strike short at the end of its window, and made each again alone
    made = strike.CASE.findall((runner.folder / "alone_hold_0" / "run.log").read_text())
    assert len(made) == 2 * len(SLOW_NODES)
    assert runner.runs == 2 * len(SLOW_NODES)


def test_no_fourth_doubling_is_made(slow_strikes, tmp_path, monkeypatch):
    assert set(outcomes(slow_strikes, "s4").values()) == {(True, 3, True)}
    for runner, _ in slow_strikes.values():
        folder = runner.folder / ("alone_hold_0" if runner.sequence else "hold_0")
        ends = [float(words[2]) for label, *words in strike.CASE.findall((folder / "run.log").read_text())]
        assert max(ends) == pytest.approx(strike.START_PS + 8 * runner.slot("hold", FAST_TAU), abs=0.01)

    # s4 is back in a fourth doubling, which a bench with four would allow
    monkeypatch.setattr(strike, "FOLLOWS", 4)
    found = struck(slow_runner(tmp_path, nodes=["s4"]))
    assert {(run.upset, run.doublings) for run in found.values()} == {(False, 4)}


@pytest.mark.parametrize("sequence", [True, False])
def test_followed_strike_that_hits_its_count_bound_fails(tmp_path, monkeypatch, sequence):
    # a strike that holds in its window takes 60 to 80 points, and one followed to the end of the third doubling
    # about 130
    monkeypatch.setattr(spice, "POINTS_PER_STEP", 0)
    monkeypatch.setattr(spice, "POINTS_SPARE", 0)
    monkeypatch.setattr(strike, "STRIKE_POINTS", 100)
    held = struck(slow_runner(tmp_path / "held", sequence, ["s1"]), 10)
    assert {(run.upset, run.doublings) for run in held.values()} == {(False, 0)}
    folder = tmp_path / "followed" / ("alone_hold_0" if sequence else "hold_0")
    with pytest.raises(FlowError, match=f"{folder}/run.sp: hold:.:sn:50/10: the 100 fC run hit its bound of 100 time "
                                        "points"):
        struck(slow_runner(tmp_path / "followed", sequence, ["sn"]))


def test_study_counts_the_ring_left_in_the_wrong_state(tmp_path):
    runner = slow_runner(tmp_path, False, ["x1"])
    criticals = strike.study(runner, [FAST_TAU])
    for case, critical in criticals.items():
        # about 8 fC with 1 stored and 10 fC with 0, where Q never crosses
        assert critical.charge is not None and critical.charge < 25 and critical.monotonic, case.label
        upsets = [run for (label, _), run in runner.followed.items() if label == case.label and run.upset]
        assert upsets and all(run.short for run in upsets), case.label
    assert "followed = " in "\n".join(strike.study_lines(criticals, runner.classes, runner.runs, runner.transients,
                                                         len(runner.followed)))


def test_screen_prints_the_strikes_followed():
    case = Case("hold", 1, "x1", FAST_TAU)
    result = strike.Screen({strike.SCREEN_FC: [case], strike.INTERNAL_FC: []}, 2, 2, 4, {"hold": 2}, 4,
                           {"upset": 0, "recovery": 1},
                           {(case.label, strike.SCREEN_FC): Run(strike.SCREEN_FC, True, 3, True),
                            ("hold:0:x1:50/10", strike.SCREEN_FC): Run(strike.SCREEN_FC, False, 1)})
    lines = strike.screen_lines(result, {"x1": "internal"})
    assert lines[0] == ("upset at 25 fC: x1 (internal), 1 stored, τ 50/10 ps, hold, storage net short after "
                        "3 doublings")
    assert "followed = 2" in lines
    for name in ("upsets_25fc", "upsets_internal_250fc", "cases_25fc", "cases_internal_250fc", "runs", "transients",
                 "reruns_upset", "reruns_recovery"):
        assert any(line.startswith(f"{name} = ") for line in lines), name


# a flip-flop whose master upset reaches Q through the slave's δ (design review finding 28)

PAIR = CASES / "strike_ms_pair.spice"
PAIR_STORAGE = {"m_x1": 1, "m_x5": 1, "m_x2": 1, "m_x3": 0, "m_x4": 0, "m_nq": 0, "mq": 1,
                "s_x1": 1, "s_x5": 1, "s_x2": 1, "s_x3": 0, "s_x4": 0, "s_nq": 0}
SLAVE_DELTA = Delay((("D", 0), ("CLK", 0)), "D", "mq", "s_x6")
MASTER = "m_x1+m_x5"
# well above the 12 to 14 fC that flips the master with X1 and X5 struck together at slow and 50/10 ps
MASTER_FC = 50


def pair_runner(folder, delay):
    hold = Hold("clk_high", (("D", "other"), ("CLK", 1)), delay)
    found = Subject("strike_ms_pair", PAIR, [], ["D", "CLK"], ["Q"], [hold], PAIR_STORAGE)
    classes = strike.check(found)
    nodes = strike.pick_nodes(classes, [MASTER])
    runner = strike.Runner(found, spice.read_setting(spice.header("slow")),
                           classes | {MASTER: strike.node_class(classes, MASTER)}, nodes, folder, 1)
    runner.levels()
    return runner


def test_pair_is_a_rising_edge_flip_flop(tmp_path):
    clock = [(0, 0), (2, 0), (2.02, 1), (4, 1), (4.02, 0), (6, 0), (6.02, 1), (8, 1), (8.02, 0), (10, 0), (10.02, 1)]
    data = [(0, 0), (3, 0), (3.02, 1), (7, 1), (7.02, 0)]
    samples = {1.9: None, 3.9: 0, 5.9: 0, 7.9: 1, 9.9: 1, 11.9: 0}

    def pwl(points):
        return " ".join(f"{at}n {{{level}*vdd}}" for at, level in points)

    lines = [strike.SOLVER, "vsupply vdd 0 {vdd}", "vground vss 0 0", f"vd d 0 pwl({pwl(data)})",
             f"vclk clk 0 pwl({pwl(clock)})", "xdut d clk q vdd vss strike_ms_pair"]
    control = [f"stop after {spice.bound(12, 20)}", "tran 5p 12n 0 20p"]
    control += [f"meas tran q_{index} find v(q) at={at}n" for index, at in enumerate(samples)]
    found = spice.checked(spice.deck("strike_ms_pair as a flip-flop", spice.header("slow"), PAIR, lines, control),
                          tmp_path)
    figures = spice.figures(found.output)
    vdd = spice.corner("slow").vdd
    for index, (at, level) in enumerate(samples.items()):
        if level is not None:
            assert figures[f"q_{index}"] == pytest.approx(level * vdd, abs=0.05 * vdd), f"Q at {at} ns"


def test_master_upset_with_clk_high_counts_only_with_the_slave_delay_in_its_slot(tmp_path):
    # with the slave's δ (from mq to its X6, about 1.4 ns at slow) in the slot the upset is counted, and Q
    # moves only after the slot that the strike alone would have had
    runner = pair_runner(tmp_path / "delayed", SLAVE_DELTA)
    found = runner.sequences([FAST_TAU], [(MASTER, MASTER_FC)])
    slot = runner.slot("clk_high", FAST_TAU)
    assert runner.delays["clk_high"] > 500
    assert slot == pytest.approx(5 * 50 + 500 + runner.delays["clk_high"], abs=0.001)
    for stored in (0, 1):
        case = Case("clk_high", stored, MASTER, FAST_TAU)
        assert found[(case, MASTER_FC)], f"{stored} stored"
        assert 5 * 50 + 500 < runner.crossings[(case, MASTER_FC)] < slot

    # without it the slot ends with the master flipped and Q still at its level, so the master's storage nets are
    # short and the strike is followed alone until Q moves in a doubling of the window
    runner = pair_runner(tmp_path / "bare", None)
    found = runner.sequences([FAST_TAU], [(MASTER, MASTER_FC)])
    assert runner.slot("clk_high", FAST_TAU) == 750
    nets = runner.nets
    columns = [f"v({strike._node(runner.subject, net)})" for net in nets]
    ends = []
    for path in sorted((runner.folder / "clk_high_0_0").glob("w[0-9]*_0")):
        _, values = strike.read_wave(path, columns)
        ends.append({net: wave[-1] for net, wave in zip(nets, values)})
    vdd = runner.setting.vdd
    assert len(ends) == 4
    assert sum(abs(end["mq"] - end["Q"]) > vdd / 2 for end in ends) == 2, "the master did not flip in both sequences"
    for stored in (0, 1):
        case = Case("clk_high", stored, MASTER, FAST_TAU)
        assert found[(case, MASTER_FC)], f"{stored} stored"
        run = runner.followed[(case.label, MASTER_FC)]
        assert run.doublings >= 1 and not run.short
        assert 750 < runner.crossings[(case, MASTER_FC)] < 750 * 2 ** run.doublings


def test_master_upset_behind_the_slave_delta_counts_only_with_the_delay(tmp_path, monkeypatch):
    # with only the nets behind the slave's δ judged at the end of the window, the bare slot ends before the flipped
    # master reaches them and the strike counts as held; the slave's delay in the slot lets Q cross inside it
    monkeypatch.setattr(strike, "storage_nets", lambda subject, nets, hold: ["s_nq", "s_x5"])
    for name, delay, expected in (("bare", None, False), ("delayed", SLAVE_DELTA, True)):
        runner = pair_runner(tmp_path / name, delay)
        found = runner.sequences([FAST_TAU], [(MASTER, MASTER_FC)])
        assert {case.stored: upset for (case, _), upset in found.items()} == {0: expected, 1: expected}, name
        assert not runner.followed, name


def test_delay_that_never_arrives_fails(tmp_path):
    with pytest.raises(FlowError, match="the delay of clk_high from mq to s_gb1 was not measured"):
        pair_runner(tmp_path, Delay((("D", 0), ("CLK", 0)), "D", "mq", "s_gb1"))


def test_nets_that_inverters_drive_from_held_inputs_get_their_levels():
    devices = [strike.Device("MP1", "a", "D", "VDD", "pmos"), strike.Device("MN1", "a", "D", "VSS", "nmos"),
               strike.Device("MP2", "b", "a", "VDD", "pmos"), strike.Device("MN2", "VSS", "a", "b", "nmos"),
               strike.Device("MN3", "x1", "GATE", "b", "nmos"),
               strike.Device("MP4", "gb", "GATE", "VDD", "pmos"), strike.Device("MN4", "gb", "GATE", "VSS", "nmos"),
               strike.Device("MP5", "c", "x1", "VDD", "pmos"), strike.Device("MN5", "c", "x1", "VSS", "nmos"),
               strike.Device("MP6", "half", "D", "VDD", "pmos")]
    found = strike.driven(devices, {"D": "(1-stored)", "GATE": 0})
    assert found == {"A": "stored", "B": "(1-stored)", "GB": "1"}
    assert strike.driven(devices, {"D": "dc_d", "GATE": "dc_gate"}) == {"A": "(1-dc_d)", "B": "dc_d", "GB": "(1-dc_gate)"}
    assert strike.driven([], {"D": "(1-stored)"}) == {}
