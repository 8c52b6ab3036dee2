from pathlib import Path

import pytest

from swarm_tally import FlowError, setwidth, spice
from swarm_tally.setwidth import Run, Width

from conftest import CASES

LABELS = [case.label for case in setwidth.CASES]
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"


def report(widths, singles=None):
    return setwidth.Report(widths, 800.0, 10, singles or {})


def mismatch_header(tmp_path, pdk_root, seed):
    path = tmp_path / f"header_{seed}.spice"
    path.write_text(f"* typ, sample {seed}\n.lib {Path(pdk_root) / 'ihp-sg13g2' / MODELS} mos_tt_mismatch\n"
                    f".option seed={seed}\n.temp 25\n.param vdd=1.2\n")
    return path


# bisection results

def test_no_upset_at_the_limit_is_at_least_the_limit():
    width = setwidth.judge("middle high", [Run(0, True), Run(2000, True)])
    assert width == Width(2000, at_least=True)
    text = setwidth.lines(report({label: width for label in LABELS}))
    assert "width_ps = 2000" in text
    assert "middle high: at least 2000 ps, no upset at the widest pulse" in text
    assert not any(line.endswith("= 0") for line in text)


def test_q_moving_without_a_pulse_is_broken():
    with pytest.raises(FlowError, match="broken"):
        setwidth.judge("middle high", [Run(0, False, upset=True)])


def test_bisection_keeps_the_widest_passing_pulse():
    runs = [Run(0, True), Run(2000, False), Run(1000, True), Run(1500, False), Run(1005, False)]
    assert setwidth.judge("middle high", runs) == Width(1000)


@pytest.mark.parametrize("gap, closed", [(5, True), (6, False)])
def test_bisection_must_close_to_the_resolution(gap, closed):
    runs = [Run(0, True), Run(2000, False), Run(700, True), Run(700 + gap, False)]
    if closed:
        assert setwidth.judge("middle high", runs) == Width(700)
    else:
        with pytest.raises(FlowError, match="stopped between"):
            setwidth.judge("middle high", runs)


def test_wider_pulse_that_passes_fails():
    with pytest.raises(FlowError, match="passes"):
        setwidth.judge("middle high", [Run(0, True), Run(2000, False), Run(600, False), Run(900, True)])


@pytest.mark.parametrize("first, second", [(700, 900), (900, 700)])
def test_least_is_picked_in_both_orders(first, second):
    widths = {label: Width(1500) for label in LABELS}
    widths["closing_0_low"], widths["middle_high"] = Width(first), Width(second)
    text = setwidth.lines(report(widths))
    assert "width_ps = 700" in text
    assert f"least width at {'closing_0 low' if first < second else 'middle high'}" in text


# mismatch

def test_cases_within_a_quarter_of_the_least_are_bisected():
    nominal = {label: Width(2000, at_least=True) for label in LABELS}
    nominal |= {"closing_m50_high": Width(800), "closing_0_high": Width(1000), "closing_m100_high": Width(1001)}
    assert setwidth.near_least(nominal) == ["closing_m50_high", "closing_0_high"]


def test_a_failing_single_run_is_bisected(monkeypatch, tmp_path):
    nominal = {label: Width(1600) for label in LABELS} | {"closing_m50_high": Width(800), "closing_0_low": Width(950)}
    sample = {"closing_m50_high": 790, "closing_0_low": 900, "middle_low": 760}
    calls = []

    class Runner:
        def __init__(self, *args):
            self.runs = 0

        def bisect(self, cases):
            calls.append(("bisect", [case.label for case in cases]))
            return {case.label: Width(sample[case.label]) for case in cases}

        def single(self, cases, width):
            calls.append(("single", [case.label for case in cases], width))
            return {case.label: Run(width, sample.get(case.label, 2000) >= width) for case in cases}

    monkeypatch.setattr(setwidth, "Runner", Runner)
    monkeypatch.setattr(setwidth, "measure_delta", lambda *args: 800.0)
    monkeypatch.setattr(setwidth, "cached_nominal", lambda *args: (nominal, 0, tmp_path / "nominal.json"))
    setting = setwidth.read_setting(spice.header("typ").replace("mos_tt", "mos_tt_mismatch"))
    found = setwidth.sampled("sw_trlat_1", [], "", "typ", setting, "x6", tmp_path, tmp_path, 1)
    assert calls[0] == ("bisect", ["closing_m50_high", "closing_0_low"])
    assert calls[1][0] == "single" and calls[1][2] == 790 and len(calls[1][1]) == len(LABELS) - 2
    assert calls[2] == ("bisect", ["middle_low"])
    assert setwidth.least(found.widths) == ("middle_low", Width(760))
    assert "middle low: passes" not in "\n".join(setwidth.lines(found))


def test_cache_key_follows_the_netlist():
    setting = setwidth.read_setting(spice.header("typ"))
    text = (CASES / "trlat_delta_shorted.spice").read_text()
    key = setwidth.cache_key(text, "typ", setting)
    assert key == setwidth.cache_key(text, "typ", setting)
    assert key != setwidth.cache_key(text.replace("w=0.3u", "w=0.4u", 1), "typ", setting)
    assert key != setwidth.cache_key(text, "slow", setting)


def test_header_without_mismatch_fails_in_a_sample(root, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "1001")
    with pytest.raises(FlowError, match="no mismatch section"):
        setwidth.measure("sw_trlat_1", root / "cells" / "sw_trlat_1.spice", "typ")


def test_header_without_supply_fails():
    with pytest.raises(FlowError, match="vdd"):
        setwidth.read_setting(".lib cornerMOSlv.lib mos_tt\n.temp 25\n")


# logs

def test_stop_at_the_crossing_is_no_failure(tmp_path):
    text = ("2 : condition met: stop  when v(q) gt 0.6\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
            "setwidth_case middle_high 2000 0 1 0.64 1142.5 4100\n")
    setwidth.check_log(tmp_path, text)
    assert setwidth.parse_runs(text)["middle_high"] == [Run(2000, False, True)]


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted",
                                  "doAnalyses: Too many iterations without convergence"])
def test_failed_transient_fails(tmp_path, line):
    with pytest.raises(FlowError, match="ngspice failed"):
        setwidth.check_log(tmp_path, line + "\n")


@pytest.mark.parametrize("line, message", [("setwidth_case middle_high 500 1 0 0.0 900 2600", "before"),
                                           ("setwidth_case middle_high 500 1 0 nan ~ 2600", "unreadable")])
def test_short_or_garbled_run_fails(line, message):
    with pytest.raises(FlowError, match=message):
        setwidth.parse_runs(line)


# the command

@pytest.mark.parametrize("pin", ["D", "GATE"])
def test_cell_without_a_pin_prints_no_width(root, tmp_path, capsys, pin):
    text = (root / "cells" / "sw_trlat_1.spice").read_text()
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(text.replace("sw_trlat_1 D GATE Q", f"sw_trlat_1 {'DATA GATE' if pin == 'D' else 'D CLK'} Q"))
    assert setwidth.main(["sw_trlat_1", "--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    out, err = capsys.readouterr()
    assert f"no {pin} pin" in err and "width" not in out


def test_missing_netlist_prints_no_width(tmp_path, capsys):
    assert setwidth.main(["sw_trlat_1", "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "not found" in err and "width" not in out


def test_failed_simulation_prints_no_width(tmp_path, capsys):
    netlist = CASES / "trlat_stub_bad_model.spice"
    assert setwidth.main(["sw_trlat_1", "--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    out, err = capsys.readouterr()
    assert "ngspice failed" in err and "width" not in out


def test_broken_cell_prints_no_width(tmp_path, capsys):
    netlist = CASES / "trlat_stub_broken.spice"
    assert setwidth.main(["sw_trlat_1", "--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    out, err = capsys.readouterr()
    assert "broken" in err and "width" not in out


def test_missing_delay_net_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(setwidth, "delay_net", lambda cell: "x66")
    with pytest.raises(FlowError, match="no delay from D to X66"):
        setwidth.measure("sw_trlat_1", CASES / "trlat_stub_rc.spice", "typ", folder=tmp_path / "run", root=tmp_path)


def test_stub_that_never_upsets_is_at_least_the_limit(tmp_path):
    found = setwidth.measure("sw_trlat_1", CASES / "trlat_stub_rc.spice", "typ", folder=tmp_path / "run",
                             root=tmp_path, workers=3)
    assert all(width == Width(2000, at_least=True) for width in found.widths.values())
    assert found.runs == 1 + 2 * len(LABELS)


# simulations of the latch

@pytest.fixture(scope="module")
def typical(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("setwidth")
    return setwidth.measure("sw_trlat_1", extracted / "sw_trlat_1.spice", "typ", folder=folder / "run", root=folder, workers=3)


def test_delta_shorted_gives_a_width_near_zero(tmp_path, typical):
    found = setwidth.measure("sw_trlat_1", CASES / "trlat_delta_shorted.spice", "typ", folder=tmp_path / "run",
                             root=tmp_path, workers=3)
    width = setwidth.least(found.widths)[1].width
    assert width < 150 and width < 0.2 * found.delta_ps
    assert setwidth.least(typical.widths)[1].width > 4 * width


def test_width_agrees_with_sw_dly_1_simulated_apart(root, extracted, tmp_path, typical):
    cell = (extracted / "sw_dly_1.spice").read_text()
    deck = "* delay of sw_dly_1\n" + spice.header("typ") + cell + (root / "benches" / "delay_sw_dly_1.sp").read_text()
    figures = spice.run(deck, tmp_path)
    delta = max(figures["rise_ps"], figures["fall_ps"])
    assert setwidth.least(typical.widths)[1].width == pytest.approx(delta, rel=0.25)


def test_step_limit_keeps_the_width_within_the_resolution(extracted, tmp_path, monkeypatch):
    setting = setwidth.read_setting(spice.header("typ"))
    lines = setwidth.bench("sw_trlat_1", ["D", "GATE", "Q", "VDD", "VSS"], extracted / "sw_trlat_1.spice", setting)
    case = setwidth.CASES[6]
    widths = []
    for step in (setwidth.STEP_PS, 5):
        monkeypatch.setattr(setwidth, "STEP_PS", step)
        runner = setwidth.Runner(lines, setting.vdd, 873.0, tmp_path / str(step), 1)
        widths.append(runner.bisect([case])[case.label].width)
    assert abs(widths[0] - widths[1]) <= setwidth.RESOLUTION_PS


def test_a_sample_is_the_same_circuit_in_every_process(extracted, tmp_path, pdk_root):
    ports = ["D", "GATE", "Q", "VDD", "VSS"]
    delays = []
    for seed, name in ((1001, "a"), (1001, "b"), (1002, "c")):
        setting = setwidth.read_setting(mismatch_header(tmp_path, pdk_root, seed).read_text())
        lines = setwidth.bench("sw_trlat_1", ports, extracted / "sw_trlat_1.spice", setting)
        delays.append(setwidth.measure_delta(lines, "x6", setting.vdd, tmp_path / name))
    assert delays[0] == delays[1] != delays[2]


def test_run_that_hits_its_count_bound_fails_with_its_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "POINTS_PER_STEP", 0)
    monkeypatch.setattr(spice, "POINTS_SPARE", 20)
    with pytest.raises(FlowError, match=f"{tmp_path}/run/delta/run.log"):
        setwidth.measure("sw_trlat_1", CASES / "trlat_stub_rc.spice", "typ", folder=tmp_path / "run", root=tmp_path)
