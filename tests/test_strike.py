import random
from pathlib import Path

import pytest

from swarm_tally import FlowError, spice, strike
from swarm_tally.setwidth import read_setting
from swarm_tally.strike import TOP_FC, Critical, Hold, Run, Subject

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
    return strike.Runner(found, read_setting(spice.header("typ")), classes, nodes, folder, workers)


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
    internal = {"x1", "x2", "x3", "x4", "x5", "x6", "gb1", "gb2", "p6", "n7", "dl1", "dl2", "dl3"}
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
    lines = strike.bench(runner.subject, runner.setting, D_HIGH, ["Db"], runner.signs["d_high"])
    assert any("(stored*-1+(1-stored)*-1)" in line for line in lines if line.startswith("bstrike0"))


# strikes on the extracted latch

def slow_latch(extracted, folder):
    return strike.prepare("sw_trlat_1", extracted / "sw_trlat_1.spice", "slow", folder=folder,
                          nodes=["Q", "nq"], workers=2)


def test_top_charge_on_q_upsets_both_values_at_slow(extracted, tmp_path):
    runner = slow_latch(extracted, tmp_path)
    cases = strike.cases_for(runner.subject, ["Q"], [FAST_TAU])
    charges = {case: [TOP_FC] for case in cases}
    runs, zeros = runner.run(cases, lambda hold, indexed: strike.screen_control(
        runner.subject, runner.output_levels[hold.name], indexed, charges, runner.setting.vdd))
    assert zeros == {("hold", 0): False, ("hold", 1): False}
    assert {case.stored: runs[case.label] for case in cases} == {stored: [Run(TOP_FC, True)] for stored in (0, 1)}


def test_output_set_holds_25fc_at_slow(extracted, tmp_path):
    runner = slow_latch(extracted, tmp_path)
    result = strike.screen(runner, runner.classes, [FAST_TAU])
    assert result.upsets == {strike.SCREEN_FC: [], strike.INTERNAL_FC: []}
    assert (result.cases_25fc, result.cases_internal) == (4, 0)


# ngspice results

def test_held_run_that_stopped_early_fails():
    with pytest.raises(FlowError, match="ended at"):
        strike.parse_runs("strike_case hold:0:Q:50/10 25 0 3e-10 7.7e-10\n")


def test_run_without_charge_that_stopped_early_fails():
    with pytest.raises(FlowError, match="run without charge ended"):
        strike.parse_runs("strike_zero hold 0 0 1e-12 7.7e-10\n")


@pytest.mark.parametrize("line", ["strike_case hold:0:Q:50/10 25 nan? 7.7e-10 7.7e-10",
                                  "strike_zero hold 1 x 7.7e-10 7.7e-10"])
def test_garbled_result_fails(line):
    with pytest.raises(FlowError, match="unreadable"):
        strike.parse_runs(line + "\n")


def test_upset_run_may_stop_early():
    runs, zeros = strike.parse_runs("strike_case hold:1:Q:50/10 40 1 1e-10 7.7e-10\n"
                                    "strike_zero hold 1 0 7.7e-10 7.7e-10\n")
    assert runs == {"hold:1:Q:50/10": [Run(40, True)]} and zeros == {("hold", 1): False}


def test_strike_that_hits_its_count_bound_fails_with_its_folder(extracted, tmp_path, monkeypatch):
    runner = slow_latch(extracted, tmp_path)
    monkeypatch.setattr(spice, "POINTS_PER_STEP", 0)
    monkeypatch.setattr(spice, "POINTS_SPARE", 20)
    with pytest.raises(FlowError, match=f"{tmp_path}/hold_0/run.sp: .* ended at .* before .*"):
        strike.screen(runner, runner.classes, [FAST_TAU])
