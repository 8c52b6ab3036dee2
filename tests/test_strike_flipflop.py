import dataclasses
import tomllib
from types import SimpleNamespace

import pytest

from swarm_tally import FlowError, spice, strike
from swarm_tally.cells import sw_cnttff_1
from swarm_tally.strike import Case, Delay

from conftest import CASES, ROOT

SCHEMATIC = ROOT / "cells" / "sw_cnttff_1.spice"
TOGGLE = CASES / "strike_ms_toggle.spice"
RING = {"X1": 1, "X5": 1, "X2": 1, "X3": 0, "X4": 0, "NQ": 0}
SLOW_TAU = (250, 50)


def toggle_module(**changes):
    """The cell module of the toggle fixture, which has no reset and so no RESET_B."""
    found = dict(
        PORTS=[("CLK", "input"), ("Q", "output"), ("Q_N", "output"), ("VDD", "inout"), ("VSS", "inout")],
        MASTER="M_", SLAVE="S_",
        STORAGE={"clk_low": {**{f"M_{net}": 1 - level for net, level in RING.items()},
                             **{f"S_{net}": level for net, level in RING.items()}},
                 "clk_high": {**{f"M_{net}": level for net, level in RING.items()},
                              **{f"S_{net}": level for net, level in RING.items()}}},
        HOLDS={"clk_low": {"CLK": 0}, "clk_high": {"CLK": 1}},
        KEEPERS={"master": ("M_X1", "M_X5", "M_NQ", "M_Q"), "slave": ("S_X1", "S_X5", "S_NQ", "Q")},
        DATA_NETS={"clk_low": ("M_DL1", "M_DI"), "clk_high": ("S_DL1", "S_DI")})
    found.update(changes)
    return SimpleNamespace(**found)


def edited(tmp_path, changes, source=TOGGLE):
    text = source.read_text()
    for old, new in changes.items():
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def limit(name):
    rows = tomllib.loads(spice.LIMITS.read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


# holds from the cell module

class Untouchable:
    def __getattr__(self, name):
        raise AssertionError(f"the strike bench read LOGIC.{name}")


def test_toggle_bit_holds_come_from_its_module_without_logic(monkeypatch):
    monkeypatch.setattr(sw_cnttff_1, "LOGIC", Untouchable())
    found = strike.subject("sw_cnttff_1", SCHEMATIC)
    assert found.inputs == ["CLK", "RESET_B"] and found.outputs == ["Q", "Q_N"]
    low, high = found.holds
    assert (low.name, low.levels, low.delay) == ("clk_low", (("CLK", 0), ("RESET_B", 1)), None)
    assert (high.name, high.levels) == ("clk_high", (("CLK", 1), ("RESET_B", 1)))
    assert high.delay == Delay((("CLK", 1), ("RESET_B", 1)), "CLK", "M_Q", "S_X6", (("CLK", "Q"),))
    for hold in found.holds:
        assert strike.storage_of(found, hold) == sw_cnttff_1.STORAGE[hold.name]
    assert strike.storage_of(found, low)["M_X1"] == 0 and strike.storage_of(found, high)["M_X1"] == 1
    assert found.data == {"clk_low": ("M_DL1", "M_DI"), "clk_high": ("S_DL1", "S_DI")}
    # no data pin is driven to the opposite value: the toggle bit's own input already is
    assert not any(level == "other" for hold in found.holds for _, level in hold.levels)


@pytest.mark.parametrize("changes, message", [
    (dict(HOLDS={}), "names no hold"),
    (dict(HOLDS={"clk_low": {"CLK": 0}, "clk_high": {"CLK": 1, "RESET_B": 1}}), "RESET_B, which is no input"),
    (dict(PORTS=[("CLK", "input"), ("RESET_B", "input"), ("Q", "output"), ("Q_N", "output")]),
     "input RESET_B has no level in hold clk_low"),
    (dict(HOLDS={"clk_low": {"CLK": 0}, "clk_high": {"CLK": 2}}), "CLK is at 2 in hold clk_high"),
    (dict(HOLDS={"clk_low": {"CLK": 0}, "clk_high": {"CLK": 0}}), "differ in one clock pin .* not in none"),
    (dict(HOLDS={"clk_low": {"CLK": 0}, "clk_high": {"CLK": 1}, "third": {"CLK": 1}},
          DATA_NETS={"clk_low": ("M_DI",), "clk_high": ("S_DI",), "third": ("S_DI",)},
          STORAGE={"clk_low": {"M_X1": 0}, "clk_high": {"M_X1": 1}, "third": {"M_X1": 1}}), "not in 3 holds"),
    (dict(STORAGE={"clk_low": {"M_X1": 0}}), "STORAGE gives no storage nets of hold clk_high"),
    (dict(STORAGE={"clk_low": {"M_X1": 0}, "clk_high": {"M_X1": "1"}}), "M_X1 of hold clk_high has level '1'"),
    (dict(DATA_NETS={"clk_low": ("M_DI",)}), "DATA_NETS gives no data input nets of hold clk_high"),
    (dict(DATA_NETS={"clk_low": ("M_DI",), "clk_high": ("S_DI", "M_DL1")}), "not all of one stage"),
    (dict(DATA_NETS={"clk_low": ("S_DI",), "clk_high": ("S_DL1",)}), "not slave and slave"),
    (dict(KEEPERS={"master": ("M_X1", "M_X5", "M_NQ")}), "KEEPERS must give"),
])
def test_garbled_module_fails(changes, message):
    with pytest.raises(FlowError, match=message):
        strike.subject("strike_ms_toggle", TOGGLE, toggle_module(**changes))


def test_module_without_storage_is_no_storage_cell():
    with pytest.raises(FlowError, match="names no STORAGE nets"):
        strike.subject("strike_ms_toggle", TOGGLE, toggle_module(STORAGE={}))


# nodes

def test_every_net_but_supplies_and_inputs_is_struck():
    found = strike.subject("sw_cnttff_1", SCHEMATIC)
    classes = strike.check(found)
    _, devices, nets = strike.read_devices(SCHEMATIC, "sw_cnttff_1")
    assert set(classes) == nets - {"VDD", "VSS", "CLK", "RESET_B"}
    for hold, data in sw_cnttff_1.DATA_NETS.items():
        assert set(data) <= set(strike.pick_nodes(classes, None)), hold
    # the output set is Q, Q_N, QC and the slave's output stage; the master's output stage is held to 250 fC
    assert {net for net, kind in classes.items() if kind == "output"} == \
        {"Q", "Q_N", "QC", "S_NQ", "S_P15", "S_N15", "S_P19", "S_N19", "S_P21", "S_N21"}
    assert classes["M_NQ"] == classes["M_Q"] == classes["S_DI"] == classes["R1"] == "internal"


@pytest.mark.parametrize("net, message", [("S_DI", "data input net S_DI"), ("M_X4", "storage net M_X4")])
def test_netlist_without_a_named_net_fails(tmp_path, net, message):
    netlist = edited(tmp_path, {f" {net} ": " RENAMED "}, TOGGLE)
    with pytest.raises(FlowError, match=message):
        strike.check(strike.subject("strike_ms_toggle", netlist, toggle_module()))


# the delay that the hold with the slave open waits for (design review finding 28)

def ramp(times, at, rising, level=1.2):
    """A wave that crosses level / 2 at time at, rising or falling over 20 ps."""
    low, high = (0.0, level) if rising else (level, 0.0)
    return [low if time < at - 10 else high if time > at + 10 else low + (high - low) * (time - at + 10) / 20
            for time in times]


def flat(times, value=0.0):
    return [value for _ in times]


TIMES = [index * 5.0 for index in range(4001)]
WINDOWS = [(100, 10100), (10100, 20100)]
TWO_LEGS = Delay((("CLK", 1),), "CLK", "M_Q", "S_X6", (("CLK", "Q"),))


def toggle_waves(master, slave, clock_to_q, stored=0):
    """Waves as a toggle bit gives them: CLK falls at 110 ps and M_Q crosses master ps later, S_X6 slave ps after
    M_Q, and CLK rises at 10110 ps with Q crossing clock_to_q ps after it."""
    rising = stored == 0
    clock = [fall if time < 5000 else rise for time, fall, rise in
             zip(TIMES, ramp(TIMES, 110, False), ramp(TIMES, 10110, True))]
    return TIMES, {"CLK": clock,
                   "M_Q": ramp(TIMES, 110 + master, rising), "S_X6": ramp(TIMES, 110 + master + slave, rising),
                   "Q": ramp(TIMES, 10110 + clock_to_q, rising)}


def test_each_leg_takes_the_one_edge_that_gives_it():
    waves = {stored: toggle_waves(260, 740, 270, stored) for stored in (0, 1)}
    value, legs = strike.path_delay("the delay of clk_high", TWO_LEGS, waves, 0.6, WINDOWS)
    assert legs == [pytest.approx(740, abs=0.5), pytest.approx(270, abs=0.5)]
    assert value == pytest.approx(1010, abs=1)


@pytest.mark.parametrize("first, second", [((740, 270), (700, 330)), ((700, 330), (740, 270))])
def test_larger_sum_of_the_stored_values_counts_in_both_orders(first, second):
    waves = {0: toggle_waves(260, *first, stored=0), 1: toggle_waves(260, *second, stored=1)}
    value, legs = strike.path_delay("the delay of clk_high", TWO_LEGS, waves, 0.6, WINDOWS)
    assert value == pytest.approx(1030, abs=1)
    assert legs == [pytest.approx(740, abs=0.5), pytest.approx(330, abs=0.5)]


@pytest.mark.parametrize("first, second", [(900, 1100), (1100, 900)])
def test_leg_that_both_edges_give_takes_the_larger_in_both_orders(first, second):
    # a data pin stepped up and back, as on the master-slave pair
    times = TIMES
    waves = {"D": [1.2 if 110 < time < 10110 else 0.0 for time in times],
             "mq": [1.2 if 500 < time < 10500 else 0.0 for time in times],
             "s_x6": [1.2 if 500 + first < time < 10500 + second else 0.0 for time in times]}
    delay = Delay((("D", 0),), "D", "mq", "s_x6")
    value, legs = strike.path_delay("the delay", delay, {0: (times, waves), 1: (times, waves)}, 0.6, WINDOWS)
    assert value == pytest.approx(1100, abs=5) and legs == [value]


def test_leg_that_no_edge_gives_fails():
    times, waves = toggle_waves(260, 740, 270)
    waves["S_X6"] = flat(times)
    with pytest.raises(FlowError, match="the delay of clk_high from M_Q to S_X6 was not measured: after neither edge "
                                        "of CLK with 0 stored does M_Q cross VDD/2 and S_X6 follow"):
        strike.path_delay("the delay of clk_high", TWO_LEGS, {0: (times, waves), 1: (times, waves)}, 0.6, WINDOWS)
    times, waves = toggle_waves(260, 740, 270)
    waves["Q"] = flat(times)
    with pytest.raises(FlowError, match="from CLK to Q was not measured"):
        strike.path_delay("the delay of clk_high", TWO_LEGS, {0: (times, waves), 1: (times, waves)}, 0.6, WINDOWS)


def test_end_that_moves_before_its_start_fails():
    times, waves = toggle_waves(900, -400, 270)
    with pytest.raises(FlowError, match="S_X6 crosses VDD/2 at 610 ps, before M_Q at 1010 ps"):
        strike.path_delay("the delay of clk_high", TWO_LEGS, {0: (times, waves), 1: (times, waves)}, 0.6, WINDOWS)


def test_delay_without_the_waves_of_a_stored_value_fails():
    with pytest.raises(FlowError, match="has no waves with 1 stored"):
        strike.path_delay("the delay of clk_high", TWO_LEGS, {0: toggle_waves(260, 740, 270)}, 0.6, WINDOWS)


# the toggle fixture

def toggle_runner(folder, netlist=TOGGLE, nodes=(), corner="typ", workers=1):
    found = strike.subject("strike_ms_toggle", netlist, toggle_module())
    classes = strike.check(found)
    runner = strike.Runner(found, spice.read_setting(spice.header(corner)), classes, list(nodes), folder, workers)
    runner.levels()
    return runner


@pytest.fixture(scope="module")
def toggle_typ(tmp_path_factory):
    return toggle_runner(tmp_path_factory.mktemp("toggle_typ"))


def test_operating_points_hold_each_stored_value_at_both_clock_levels(toggle_typ):
    vdd = toggle_typ.setting.vdd
    for hold in toggle_typ.subject.holds:
        levels = toggle_typ.found_levels[hold.name]
        for stored in (0, 1):
            assert toggle_typ.output_levels[hold.name][stored] == {"Q": stored, "Q_N": 1 - stored}
            for net, carries in strike.storage_of(toggle_typ.subject, hold).items():
                assert levels[stored][net] == pytest.approx(vdd * (stored if carries else 1 - stored), abs=0.05)
            # the open stage's input follows its own D: Q_N for the master, M_Q and so Q for the slave
            data = "M_DI" if hold.name == "clk_low" else "S_DI"
            assert levels[stored][data] == pytest.approx(vdd * ((1 - stored) if hold.name == "clk_low" else stored),
                                                         abs=0.05)


def test_storage_level_that_the_operating_point_misses_fails(tmp_path):
    storage = toggle_module().STORAGE
    storage = {"clk_low": storage["clk_low"], "clk_high": {**storage["clk_high"], "S_X3": 1}}
    found = strike.subject("strike_ms_toggle", TOGGLE, toggle_module(STORAGE=storage))
    classes = strike.check(found)
    runner = strike.Runner(found, spice.read_setting(spice.header("typ")), classes, [], tmp_path, 1)
    with pytest.raises(FlowError, match="storage net S_X3 is at 1.200 V in clk_high with 0 stored, not at 0.000 V"):
        runner.levels()


def test_slave_delay_is_measured_from_the_clock_steps(toggle_typ):
    # with CLK held high the slave is open: the master opens after the falling edge and M_Q moves, which S_X6
    # follows through the slave's input stage and δ, and Q moves only after the rising edge
    assert toggle_typ.delays["clk_low"] == 0.0
    master_leg, clock_leg = toggle_typ.legs["clk_high"]
    assert 400 < master_leg < 1500 and 100 < clock_leg < 500
    assert max(master_leg, clock_leg) < toggle_typ.delays["clk_high"] <= master_leg + clock_leg
    nets = strike.delay_nets(toggle_typ.subject.holds[1].delay)
    assert nets == ["M_Q", "S_X6", "CLK", "Q"]
    folder = toggle_typ.folder / "delay_clk_high"
    for stored in (0, 1):
        times, values = strike.read_wave(folder / f"delay_{stored}", ["v(xdut.m_q)", "v(xdut.s_x6)", "v(clk)", "v(q)"])
        found = [[strike.crossings(times, wave, 0.6, low, high) for low, high in strike.delay_windows()]
                 for wave in values]
        assert [[len(window) for window in wave] for wave in found] == [[1, 0], [1, 0], [1, 1], [0, 1]], stored
        assert values[3][0] == pytest.approx(1.2 * stored, abs=0.05)
    assert toggle_typ.slot("clk_high", SLOW_TAU) == pytest.approx(5 * 250 + 500 + toggle_typ.delays["clk_high"],
                                                                  abs=0.001)


def test_delay_printed_in_words_that_are_no_figure(toggle_typ):
    lines = strike.delay_lines(toggle_typ)
    assert len(lines) == 1 and lines[0].startswith("delay of clk_high: M_Q to S_X6 ")
    assert spice.figures("\n".join(lines)) == {}


def test_delay_that_never_arrives_fails(tmp_path):
    # the master's own δ output moves only once Q has toggled after the rising edge, when M_Q no longer moves
    found = strike.subject("strike_ms_toggle", TOGGLE, toggle_module())
    low, high = found.holds
    found.holds = [low, dataclasses.replace(high, delay=dataclasses.replace(high.delay, end="M_X6"))]
    runner = strike.Runner(found, spice.read_setting(spice.header("typ")), strike.check(found), [], tmp_path, 1)
    with pytest.raises(FlowError, match=f"{tmp_path}/delay_clk_high/run.sp: the delay of clk_high from M_Q to M_X6 "
                                        "was not measured: after neither edge of CLK with 0 stored"):
        runner.levels()


# a strike on the open slave's data input (design review finding 35)

WEAK_DI = {"XMP25S S_DI S_DL1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u": "XMP25S S_DI S_DL1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u",
           "XMN25S S_DI S_DL1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u": "XMN25S S_DI S_DL1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u"}


def di_strikes(folder, netlist):
    runner = toggle_runner(folder, netlist, ["S_DI"], "slow")
    found = runner.sequences([SLOW_TAU], [("S_DI", strike.INTERNAL_FC)])
    return runner, {case.stored: upset for (case, _), upset in found.items() if case.hold == "clk_high"}


def test_di_strike_that_outlasts_delta_with_clk_high_is_an_upset(tmp_path):
    # with a weak DI driver (0.15/0.5 um) 250 fC holds DI flipped past the slave's δ, so X1 and X5 both take it
    runner, found = di_strikes(tmp_path / "weak", edited(tmp_path, WEAK_DI))
    assert found == {0: True, 1: True}
    for stored in (0, 1):
        crossing = runner.crossings[(Case("clk_high", stored, "S_DI", SLOW_TAU), strike.INTERNAL_FC)]
        assert crossing < runner.slot("clk_high", SLOW_TAU), f"{stored} stored"
    assert not runner.followed


def test_di_strike_shorter_than_delta_with_clk_high_holds(tmp_path):
    # the cell's own driver (0.74/1.12 um) keeps DI flipped for about 0.8 ns at slow, well inside δ
    _, found = di_strikes(tmp_path, TOGGLE)
    assert found == {0: False, 1: False}


# printed rows

def test_screen_prints_each_clock_level_count_and_a_count_just_short_fails():
    upsets = {strike.SCREEN_FC: [], strike.INTERNAL_FC: [Case("clk_high", 1, "S_DI", SLOW_TAU)]}
    result = strike.Screen(upsets, 511, 400, 911, {"clk_low": 255, "clk_high": 256}, 600, {}, {})
    figures = spice.figures("\n".join(strike.screen_lines(result, {"S_DI": "internal"})))
    assert (figures["upsets_25fc"], figures["upsets_internal_250fc"]) == (0, 1)
    assert (figures["cases_25fc_clk_low"], figures["cases_25fc_clk_high"]) == (255, 256)
    for hold, passes in (("clk_low", False), ("clk_high", True)):
        row = limit(f"sw_cnttff_1_strike_cases_{hold}")
        assert row["figure"] == f"strike_sw_cnttff_1.cases_25fc_{hold}"
        assert (figures[f"cases_25fc_{hold}"] >= row["min"]) is passes
    assert limit("sw_cnttff_1_strike_internal")["max"] < figures["upsets_internal_250fc"]


@pytest.mark.parametrize("fixture, pin", [("pulse_no_clk.spice", "CLK"), ("pulse_no_reset.spice", "RESET_B")])
def test_toggle_netlist_without_its_clock_or_reset_pin_fails_with_no_figure(tmp_path, capsys, fixture, pin):
    code = strike.main(["sw_cnttff_1", "--screen", "--netlist", str(CASES / fixture), "--corner", "typ",
                        "--folder", str(tmp_path), "--workers", "1"])
    out, err = capsys.readouterr()
    assert code == 1 and f"no {pin} pin" in err
    assert "upsets_25fc" not in out and "cases_25fc" not in out
