import re
import shutil
from pathlib import Path
import subprocess

import pytest

from swarm_tally import FlowError, characterise, datasheet, liberty, spice, verilog
from swarm_tally.cells import sw_cnttff_1, sw_trlat_1
from swarm_tally.characterise import Arc, Race, Timing
from swarm_tally.logic import Logic

TOGGLE = sw_cnttff_1.LOGIC
PORTS = [port for port, _ in sw_cnttff_1.PORTS]
FLIPFLOP = {"clocked_on": "CLK", "next_state": "IQN", "clear": "!RESET_B"}
KIT_CONSTRAINTS = [0.0186, 0.51636, 1.263, 2.5074]
INDEX = (KIT_CONSTRAINTS, KIT_CONSTRAINTS, KIT_CONSTRAINTS)
LEAST = ([0.0186], [0.0186], [0.0186])
SLEWS, LOADS = [0.0186, 0.0966], [0.001, 0.0234]
STATES = ["!CLK&!RESET_B&!Q&Q_N", "CLK&!RESET_B&!Q&Q_N", "!CLK&RESET_B&!Q&Q_N", "CLK&RESET_B&!Q&Q_N",
          "CLK&RESET_B&Q&!Q_N", "!CLK&RESET_B&Q&!Q_N"]
HOLDS = sw_cnttff_1.HOLDS
STORAGE = sw_cnttff_1.STORAGE
VDD = 1.2


# function

@pytest.mark.parametrize("state, after", [(0, 1), (1, 0)])
def test_toggle_stores_only_on_the_rising_clock_edge(state, after):
    assert TOGGLE.settle({"CLK": 1, "RESET_B": 1}, state, "CLK") == ({"Q": after, "Q_N": 1 - after}, after)
    assert TOGGLE.settle({"CLK": 0, "RESET_B": 1}, state, "CLK") == ({"Q": state, "Q_N": 1 - state}, state)
    # RESET_B released while CLK is high is no clock edge
    assert TOGGLE.settle({"CLK": 1, "RESET_B": 1}, state, "RESET_B") == ({"Q": state, "Q_N": 1 - state}, state)
    assert TOGGLE.settle({"CLK": 1, "RESET_B": 1}, state) == ({"Q": state, "Q_N": 1 - state}, state)


def test_clear_wins_over_the_clock_edge_and_an_unknown_state():
    for state in (None, 0, 1):
        assert TOGGLE.settle({"CLK": 1, "RESET_B": 0}, state, "CLK") == ({"Q": 0, "Q_N": 1}, 0)
        assert TOGGLE.settle({"CLK": 0, "RESET_B": 0}, state) == ({"Q": 0, "Q_N": 1}, 0)
    assert TOGGLE.settle({"CLK": 1, "RESET_B": 1}, None, "CLK") == ({"Q": None, "Q_N": None}, None)


def test_clear_and_preset_together_leave_the_state_unknown():
    both = Logic(("CLK", "R", "S"), {"Q": "IQ"}, "IQ", flipflop={"clocked_on": "CLK", "next_state": "IQN", "clear": "R",
                                                               "preset": "S"})
    assert both.next_state({"CLK": 0, "R": 1, "S": 1}, 0) is None
    assert both.next_state({"CLK": 0, "R": 0, "S": 1}, 0) == 1
    assert both.next_state({"CLK": 0, "R": 1, "S": 0}, 1) == 0
    assert both.asynchronous == {"R": ("clear", 1), "S": ("preset", 1)}


def test_data_flipflop_stores_the_data_before_the_edge():
    dff = Logic(("D", "CLK"), {"Q": "IQ"}, "IQ", flipflop={"clocked_on": "!CLK", "next_state": "D"})
    assert (dff.clock, dff.clock_level) == ("CLK", 0)
    assert dff.next_state({"D": 1, "CLK": 0}, 0, "CLK") == 1
    assert dff.next_state({"D": 1, "CLK": 1}, 0, "CLK") == 0
    assert dff.next_state({"D": 1, "CLK": 0}, 0, "D") == 0


def test_ff_group_is_written():
    group = liberty.parse(TOGGLE.liberty()).one("ff")
    assert group.args == ["IQ", "IQN"]
    assert group.attributes == {"clocked_on": "CLK", "next_state": "IQN", "clear": "!RESET_B"}
    assert TOGGLE.rows == [] and TOGGLE.latch is None and TOGGLE.enable is None


@pytest.mark.parametrize("flipflop, message", [
    ({"clocked_on": "CLK", "clear": "!RESET_B"}, "needs clocked_on and next_state"),
    ({"next_state": "IQN"}, "needs clocked_on and next_state"),
    ({**FLIPFLOP, "enable": "CLK"}, "needs clocked_on and next_state"),
    ({}, "needs clocked_on and next_state"),
    (("CLK", "IQN"), "needs clocked_on and next_state"),
    ({**FLIPFLOP, "clocked_on": "CK"}, "clocked_on 'CK' is not an input"),
    ({**FLIPFLOP, "clear": "!RESET_B&CLK"}, "clear '!RESET_B&CLK' is not an input"),
    ({**FLIPFLOP, "clear": "!CLK"}, "share the pin CLK"),
    ({**FLIPFLOP, "next_state": "D"}, "next_state names D"),
    ({**FLIPFLOP, "next_state": "IQN&CLK"}, "next_state names its own clock CLK"),
    ({**FLIPFLOP, "next_state": "IQN&"}, "cannot read function 'IQN&'"),
])
def test_flipflop_without_its_pins_is_refused(flipflop, message):
    with pytest.raises(FlowError, match=message):
        Logic(("CLK", "RESET_B"), {"Q": "IQ"}, "IQ", flipflop=flipflop)


def test_flipflop_with_a_table_latch_or_no_state_is_refused():
    with pytest.raises(FlowError, match="not from a state table or a latch group"):
        Logic(("CLK", "RESET_B"), {"Q": "IQ"}, "IQ", ("H H : - : H",), flipflop=FLIPFLOP)
    with pytest.raises(FlowError, match="a flip-flop needs a state node"):
        Logic(("CLK", "RESET_B"), {"Q": "CLK"}, flipflop=FLIPFLOP)
    # only a flip-flop names the complement of its state
    with pytest.raises(FlowError, match="function of Q_N names IQN"):
        Logic(("D", "GATE"), {"Q": "IQ", "Q_N": "IQN"}, "IQ", ("H H : - : H", "L H : - : L", "- L : - : N"))


# sequence and states

def test_sequence_covers_every_arc_and_measures_each_once():
    steps = characterise.plan(TOGGLE, sw_cnttff_1.SEQUENCE)
    characterise.check_coverage(TOGGLE, steps)
    assert characterise.start(TOGGLE) == ({"CLK": 0, "RESET_B": 0}, {"Q": 0, "Q_N": 1}, 0)
    assert [dict(step.after)["Q"] for step in steps] == [0, 1, 1, 0, 0, 0, 0, 1, 0, 0, 0, 1, 1, 0, 0, 0]
    measured = characterise.arc_steps(steps)
    assert measured == [1, 3, 8, 13]
    assert len({(steps[index].pin, steps[index].rising, steps[index].side) for index in measured}) == 4


def test_sequence_without_a_reset_at_clk_low_is_refused():
    steps = characterise.plan(TOGGLE, "RESET_B+ CLK+ CLK- CLK+ CLK- RESET_B- RESET_B+ CLK+ RESET_B- CLK-")
    with pytest.raises(FlowError, match="never makes Q fall from RESET_B falling with CLK=0 state=1"):
        characterise.check_coverage(TOGGLE, steps)


def test_toggle_has_six_stable_states():
    found = characterise.stable_states(TOGGLE)
    assert sorted(characterise._state_when(TOGGLE, values, outputs.items()) for values, outputs, _ in found) == sorted(STATES)


def synthetic(overrides=None, alone=()):
    """Figures that a table deck of the toggle bit would print, in round numbers."""
    steps = characterise.plan(TOGGLE, sw_cnttff_1.SEQUENCE)
    windows = {(0, column): [1.0] * len(steps) for column in range(2)}
    text = characterise.deck("sw_cnttff_1", PORTS, "cells/sw_cnttff_1.spice", spice.corner("typ"), steps, [0.0186],
                             [0.001, 0.0234], TOGGLE, STORAGE, windows, alone=alone, holds=HOLDS)
    held = characterise.stable_states(TOGGLE)
    found = {}
    for line in text.splitlines():
        if line.startswith("meas tran "):
            name = line.split()[2]
            kind, index = name.split("_")[2][0], int(name.split("_")[2][1:])
            found[name] = {"q": -10e-15, "p": 2e-15, "d": 300e-12, "s": 50e-12}.get(kind)
            if kind == "f":
                found[name] = dict(steps[index].after)[name.split("_", 3)[3].upper()] * VDD
        elif line.startswith("let leak"):
            found[line.split()[1]] = 3e-9
        elif line.startswith("let lev"):
            index, output = line.split()[1][3:].split("_", 1)
            found[line.split()[1]] = held[int(index)][1][output.upper()] * VDD
    found.update(overrides or {})
    return steps, text, found


@pytest.mark.parametrize("first, second", [(300e-12, 400e-12), (400e-12, 300e-12)])
def test_repeated_arc_is_taken_from_its_first_step(first, second):
    # steps 1, 7 and 11 all toggle Q up from state 0; the point in alone runs only step 1
    steps, text, found = synthetic({"c0_0_d1_q": first, "c0_0_d7_q": second, "c0_0_d11_q": second,
                                    "c0_1_d1_q": second}, alone={(0, 1)})
    assert "c0_1_d7_q" not in found and "c0_1_t7_end" not in text and "c0_1_t8_end" in text
    timing = characterise.collect("sw_cnttff_1", spice.corner("typ"), steps, [0.0186], [0.001, 0.0234], found, TOGGLE,
                                  {(0, column): [1.0] * len(steps) for column in range(2)}, {(0, 1)})
    assert timing.arcs[("CLK", "Q", True)].delay == [[pytest.approx(first * 1e9), pytest.approx(second * 1e9)]]
    assert sorted(timing.leakage) == sorted(STATES)


def test_reset_b_has_internal_power_both_ways():
    steps, _, found = synthetic()
    timing = characterise.collect("sw_cnttff_1", spice.corner("typ"), steps, [0.0186], [0.001, 0.0234], found, TOGGLE,
                                  {(0, column): [1.0] * len(steps) for column in range(2)})
    assert {key for key in timing.hidden if key[0] == "RESET_B"} == {
        ("RESET_B", True, "!CLK&!Q&Q_N"), ("RESET_B", False, "!CLK&!Q&Q_N"), ("RESET_B", True, "CLK&!Q&Q_N")}
    text = liberty.cell_group(flipflop_timing(), TOGGLE, PORTS, 217.7)
    assert liberty.parse(text).one("cell").one("pin", "CLK").one("internal_power").attributes["when"] == "RESET_B&Q&!Q_N"


def test_reset_state_lost_at_its_operating_point_fails():
    steps, _, found = synthetic()
    held = characterise.stable_states(TOGGLE)
    lost = next(index for index, (values, _, _) in enumerate(held) if values == {"CLK": 0, "RESET_B": 0})
    found[f"lev{lost}_q_n"] = 0.7
    with pytest.raises(FlowError, match="Q_N is at 0.700 V at the operating point of CLK=0 RESET_B=0 Q_N=1, so that "
                                        "state is lost"):
        characterise.collect("sw_cnttff_1", spice.corner("typ"), steps, [0.0186], [0.001, 0.0234], found, TOGGLE,
                             {(0, column): [1.0] * len(steps) for column in range(2)})


# storage by clock level

@pytest.mark.parametrize("order", [("clk_low", "clk_high"), ("clk_high", "clk_low")])
def test_phase_is_the_hold_that_agrees_at_most_pins_in_both_orders(order):
    holds = {name: HOLDS[name] for name in order}
    assert characterise.phase(holds, {"CLK": 0, "RESET_B": 1}) == "clk_low"
    assert characterise.phase(holds, {"CLK": 1, "RESET_B": 1}) == "clk_high"
    # in reset each phase agrees at the clock pin or at none
    assert characterise.phase(holds, {"CLK": 0, "RESET_B": 0}) == "clk_low"
    assert characterise.phase(holds, {"CLK": 1, "RESET_B": 0}) == "clk_high"
    # a tie goes to the first
    assert characterise.phase(holds, {}) == order[0]


def test_flat_storage_has_no_phase():
    assert characterise.phase_params({"X1": 1}, None, {"CLK": 0}) == []
    assert characterise.storage_at({"X1": 1}, None, {"CLK": 0}) == {"X1": 1}
    assert characterise.storage_at(STORAGE, HOLDS, {"CLK": 1, "RESET_B": 1})["M_X1"] == 1
    assert characterise.storage_at(STORAGE, HOLDS, {"CLK": 0, "RESET_B": 1})["M_X1"] == 0


@pytest.mark.parametrize("holds, storage, message", [
    (None, STORAGE, "its HOLDS must give the input levels of exactly those"),
    ({"clk_low": HOLDS["clk_low"]}, STORAGE, "its HOLDS must give the input levels of exactly those"),
    (HOLDS, {"clk_low": STORAGE["clk_low"], "clk_high": {**STORAGE["clk_high"], "M_X6": 1}}, "name different nets"),
    (HOLDS, {name: {**levels, "M_X9": 1} for name, levels in STORAGE.items()}, "storage net M_X9 is not in"),
])
def test_phased_storage_needs_its_holds_and_nets(holds, storage, message):
    with pytest.raises(FlowError, match=message):
        characterise.check_storage("sw_cnttff_1", "cells/sw_cnttff_1.spice", storage, holds)


def test_deck_sets_the_phase_and_the_data_path_of_each_state():
    steps, text, _ = synthetic()
    assert ".param phase_clk_low=1 phase_clk_high=0\n" in text
    assert ".nodeset v(xdut.m_x1)={(phase_clk_low*(1-set_state)+phase_clk_high*set_state)*vdd}" in text
    assert ".nodeset v(xdut.s_nq)={(phase_clk_low*(1-set_state)+phase_clk_high*(1-set_state))*vdd}" in text
    # the master's data path follows Q_N, and the slave's follows the master, from the storage nets
    assert ".nodeset v(xdut.m_di)={(phase_clk_low*(1-set_state)+phase_clk_high*(1-set_state))*vdd}" in text
    assert ".nodeset v(xdut.s_x6)={(1-(phase_clk_low*set_state+phase_clk_high*(1-set_state)))*vdd}" in text
    leakage = text[text.index("let leak0") - 600:]
    blocks = re.findall(r"alterparam dc_clk=(\d)\nalterparam dc_reset_b=(\d)\nalterparam set_q=\S+\nalterparam set_q_n=\S+\n"
                        r"alterparam set_state=(\d)\nalterparam phase_clk_low=(\d)\nalterparam phase_clk_high=(\d)\nreset\nop\n",
                        leakage)
    assert sorted(blocks) == sorted([("0", "0", "0", "1", "0"), ("1", "0", "0", "0", "1"), ("0", "1", "0", "1", "0"),
                                     ("1", "1", "0", "0", "1"), ("1", "1", "1", "0", "1"), ("0", "1", "1", "1", "0")])


def test_flipflop_without_storage_or_index_is_refused(tmp_path):
    with pytest.raises(FlowError, match="a flip-flop needs STORAGE nets"):
        characterise.characterise("sw_cnttff_1", PORTS, TOGGLE, sw_cnttff_1.SEQUENCE, "cells/sw_cnttff_1.spice", "typ",
                                  SLEWS, LOADS, tmp_path, constraint_index=INDEX, holds=HOLDS)
    with pytest.raises(FlowError, match="needs the constraint index for its recovery, removal and pulse widths"):
        characterise.characterise("sw_cnttff_1", PORTS, TOGGLE, sw_cnttff_1.SEQUENCE, "cells/sw_cnttff_1.spice", "typ",
                                  SLEWS, LOADS, tmp_path, storage=STORAGE, holds=HOLDS)


# races

RECOVERY = Race("recovery", "RESET_B", "CLK", True, (("state", 0),))
REMOVAL = Race("removal", "RESET_B", "CLK", True, (("state", 0),))


def test_every_flipflop_race():
    assert {(race.kind, race.pin, race.rising, race.side) for race in characterise.races(TOGGLE)} == {
        ("recovery", "RESET_B", True, (("state", 0),)), ("removal", "RESET_B", True, (("state", 0),)),
        ("pulse", "CLK", True, (("RESET_B", 1), ("state", 0))), ("pulse", "CLK", True, (("RESET_B", 1), ("state", 1))),
        ("pulse", "CLK", False, (("RESET_B", 1), ("state", 0))), ("pulse", "CLK", False, (("RESET_B", 1), ("state", 1))),
        ("pulse", "RESET_B", False, (("CLK", 0), ("state", 1))), ("pulse", "RESET_B", False, (("CLK", 1), ("state", 1)))}
    assert RECOVERY.describe(TOGGLE) == "recovery of RESET_B rising to CLK rising from state=0"


def test_flipflop_with_a_data_input_is_refused():
    dff = Logic(("D", "CLK", "RESET_B"), {"Q": "IQ"}, "IQ", flipflop={**FLIPFLOP, "next_state": "D"})
    with pytest.raises(FlowError, match=r"setup and hold of a flip-flop's data input \(D\) are not characterised"):
        characterise.races(dff)


@pytest.mark.parametrize("race, value, start, pin_first, after", [
    (RECOVERY, 0.7, {"CLK": 0, "RESET_B": 0}, "RESET_B", 1),
    (RECOVERY, -0.7, {"CLK": 0, "RESET_B": 0}, "CLK", 1),
    (REMOVAL, -0.7, {"CLK": 0, "RESET_B": 0}, "RESET_B", 0),
    (REMOVAL, 0.7, {"CLK": 0, "RESET_B": 0}, "CLK", 0),
    (Race("pulse", "CLK", "CLK", True, (("RESET_B", 1), ("state", 1))), 0.2, {"CLK": 0, "RESET_B": 1}, "CLK", 0),
    (Race("pulse", "CLK", "CLK", False, (("RESET_B", 1), ("state", 0))), 0.2, {"CLK": 1, "RESET_B": 1}, "CLK", 1),
    (Race("pulse", "RESET_B", "RESET_B", False, (("CLK", 1), ("state", 1))), 0.4, {"CLK": 1, "RESET_B": 1}, "RESET_B", 0),
])
def test_race_edges(race, value, start, pin_first, after):
    levels, state, times, ramps, found, end = characterise.stimulus(TOGGLE, race, value, 0.06, 0.12)
    assert (levels, found) == (start, after)
    edges = sorted((at, pin) for pin, moments in times.items() for at in moments)
    assert edges[0][1] == pin_first
    assert edges[-1][0] - edges[0][0] == pytest.approx(abs(value))
    assert end == pytest.approx(max(at + ramps[pin] / 2 for at, pin in edges))


def race_of(describe):
    return next(race for race in characterise.races(TOGGLE) if race.describe(TOGGLE) == describe)


def fake_ngspice(limits, calls=None):
    """Answers a race deck as the toggle bit would, working at and past each race's limit (keyed by its description)."""
    def run(text, folder, pdk_root=None):
        lines = []
        for index, describe, value, pin_slew, related_slew in re.findall(
                r"^\* (\d+): (.*) at (\S+) ns, slews (\S+) and (\S+) ns", text, re.M):
            race = race_of(describe)
            if calls is not None:
                calls.append((describe, float(value)))
            levels, state, times, _, after, _ = characterise.stimulus(TOGGLE, race, float(value), float(pin_slew),
                                                                      float(related_slew))
            final = {pin: (level + len(times.get(pin, []))) % 2 for pin, level in levels.items()}
            stored = after if float(value) >= limits[describe] else 1 - after
            lines += [f"r{index}_end = 1", f"r{index}_points = 10", f"r{index}_start_q = {state * VDD}",
                      f"r{index}_start_q_n = {(1 - state) * VDD}", f"r{index}_q = {stored * VDD}",
                      f"r{index}_q_n = {(1 - stored) * VDD}", f"r{index}_hi_q = {max(state, stored) * VDD}",
                      f"r{index}_lo_q = {min(state, stored) * VDD}", f"r{index}_hi_q_n = {max(1 - state, 1 - stored) * VDD}",
                      f"r{index}_lo_q_n = {min(1 - state, 1 - stored) * VDD}"]
            lines += [f"r{index}_net_{net.lower()} = {(stored if same else 1 - stored) * VDD}"
                      for net, same in characterise.storage_at(STORAGE, HOLDS, final).items()]
        return "\n".join(lines) + "\n", []
    return run


LIMITS = {"recovery of RESET_B rising to CLK rising from state=0": 0.68,
          "removal of RESET_B rising to CLK rising from state=0": -0.67,
          "least high pulse on CLK from RESET_B=1 state=0": 0.11, "least high pulse on CLK from RESET_B=1 state=1": 0.1,
          "least low pulse on CLK from RESET_B=1 state=0": 0.13, "least low pulse on CLK from RESET_B=1 state=1": 0.135,
          "least low pulse on RESET_B from CLK=0 state=1": 0.33, "least low pulse on RESET_B from CLK=1 state=1": 0.33}


def bench(tmp_path, run, settle=2.0):
    return characterise.RaceBench("sw_cnttff_1", PORTS, "cells/sw_cnttff_1.spice", spice.corner("typ"), TOGGLE, STORAGE,
                                  0.001, settle, tmp_path, run=run, holds=HOLDS)


def test_each_check_is_found_at_its_boundary(tmp_path):
    found = characterise.constraints(TOGGLE, LEAST, 0.87, bench(tmp_path, fake_ngspice(LIMITS)))
    resolution = characterise.RESOLUTION_NS
    for key, limit in ((("recovery", "RESET_B", "CLK", True), 0.68), (("removal", "RESET_B", "CLK", True), -0.67),
                       (("pulse", "CLK", "CLK", True), 0.11), (("pulse", "CLK", "CLK", False), 0.135),
                       (("pulse", "RESET_B", "RESET_B", False), 0.33)):
        assert limit <= found[key][0][0] <= limit + resolution, key


@pytest.mark.parametrize("first, second", [(0.13, 0.2), (0.2, 0.13)])
def test_pulse_is_the_worst_over_stored_values_in_both_orders(tmp_path, first, second):
    limits = {**LIMITS, "least low pulse on CLK from RESET_B=1 state=0": first,
              "least low pulse on CLK from RESET_B=1 state=1": second}
    calls = []
    found = characterise.constraints(TOGGLE, LEAST, 0.87, bench(tmp_path, fake_ngspice(limits, calls)))
    assert 0.2 <= found[("pulse", "CLK", "CLK", False)][0][0] <= 0.2 + characterise.RESOLUTION_NS
    # the second stored value is tried at the first one's width, and searched only where it fails there
    later = [value for describe, value in calls if describe == "least low pulse on CLK from RESET_B=1 state=1"]
    assert len(later) == 1 if first > second else len(later) > 3


@pytest.mark.parametrize("first, second", [(0.33, 0.5), (0.5, 0.33)])
def test_reset_pulse_is_the_worst_over_clock_levels_in_both_orders(tmp_path, first, second):
    limits = {**LIMITS, "least low pulse on RESET_B from CLK=0 state=1": first,
              "least low pulse on RESET_B from CLK=1 state=1": second}
    found = characterise.constraints(TOGGLE, LEAST, 0.87, bench(tmp_path, fake_ngspice(limits)))
    assert 0.5 <= found[("pulse", "RESET_B", "RESET_B", False)][0][0] <= 0.5 + characterise.RESOLUTION_NS


def test_removal_starts_from_its_recovery_mirrored(tmp_path):
    calls = []
    characterise.constraints(TOGGLE, LEAST, 0.87, bench(tmp_path, fake_ngspice(LIMITS, calls)))
    kinds = [describe.split()[0] for describe, _ in calls]
    assert kinds.count("removal") < kinds.count("recovery")


@pytest.mark.parametrize("settled, expected", [(0.2, 1.5 * 0.3), (1.0, 1.25 * 1.0 + 0.1)])
def test_race_window_is_the_longer_of_delay_and_settling_in_both_orders(settled, expected):
    assert characterise.race_settle(TOGGLE, 0.3, [0.1, settled, 0.05]) == pytest.approx(expected)
    # a latch keeps its window of RACE_SETTLE delays
    assert characterise.race_settle(sw_trlat_1.LOGIC, 0.3, [settled]) == pytest.approx(0.45)


HIGH_PULSE = Race("pulse", "CLK", "CLK", True, (("RESET_B", 1), ("state", 0)))


def judged(stored, q=None, nets=None):
    """Figures of one CLK high pulse from state 0, which ends with CLK low, where the master follows Q_N."""
    found = {"r0_end": 1.0, "r0_points": 10, "r0_start_q": 0.0, "r0_start_q_n": VDD,
             "r0_q": stored * VDD if q is None else q, "r0_q_n": (1 - stored) * VDD,
             "r0_hi_q": VDD, "r0_lo_q": 0.0, "r0_hi_q_n": VDD, "r0_lo_q_n": 0.0}
    found.update({f"r0_net_{net.lower()}": (stored if same else 1 - stored) * VDD
                  for net, same in STORAGE["clk_low"].items()})
    found.update(nets or {})
    return found


def test_toggle_is_judged_by_the_nets_of_its_final_phase(tmp_path):
    racing = bench(tmp_path, None)
    assert racing.judge(0, HIGH_PULSE, 0.0186, 0.0186, 0.2, judged(1))
    assert not racing.judge(0, HIGH_PULSE, 0.0186, 0.0186, 0.2, judged(0))
    # the master carries Q_N once CLK is low again
    assert not racing.judge(0, HIGH_PULSE, 0.0186, 0.0186, 0.2, judged(1, nets={"r0_net_m_x1": VDD}))
    assert racing.moved((HIGH_PULSE, 0.0186, 0.0186, 0.2))[1]["M_X1"] == 0


@pytest.mark.parametrize("q, works", [(VDD - 0.359, True), (VDD - 0.361, False)])
def test_output_just_past_the_working_band(tmp_path, q, works):
    assert bench(tmp_path, None).judge(0, HIGH_PULSE, 0.0186, 0.0186, 0.2, judged(1, q=q)) is works


@pytest.mark.parametrize("high, works", [(0.59, True), (0.61, False)])
def test_removal_with_a_glitch_past_half_the_swing_fails(tmp_path, high, works):
    found = {"r0_end": 1.0, "r0_points": 10, "r0_start_q": 0.0, "r0_start_q_n": VDD, "r0_q": 0.0, "r0_q_n": VDD,
             "r0_hi_q": high, "r0_lo_q": 0.0, "r0_hi_q_n": VDD, "r0_lo_q_n": VDD - high}
    found.update({f"r0_net_{net.lower()}": 0.0 if same else VDD for net, same in STORAGE["clk_high"].items()})
    assert bench(tmp_path, None).judge(0, REMOVAL, 0.0186, 0.0186, 0.5, found) is works


def test_garbled_flipflop_race_output_fails(tmp_path):
    racing = bench(tmp_path, lambda text, folder, pdk_root=None: ("r0_q = 1.2\ngarbage\n", []))
    with pytest.raises(FlowError, match="the race recovery of RESET_B rising to CLK rising from state=0 at 0.7 ns left no end time"):
        racing([(RECOVERY, 0.0186, 0.0186, 0.7)])
    found = judged(1)
    del found["r0_net_s_nq"]
    with pytest.raises(FlowError, match="no sample of storage net S_NQ in the race least high pulse on CLK"):
        bench(tmp_path, None).judge(0, HIGH_PULSE, 0.0186, 0.0186, 0.2, found)


def test_race_whose_stored_value_was_not_set_fails(tmp_path):
    found = judged(1)
    found["r0_start_q"] = VDD
    with pytest.raises(FlowError, match="Q starts at 1.200 V, not at 0, in the race least high pulse on CLK"):
        bench(tmp_path, None).judge(0, HIGH_PULSE, 0.0186, 0.0186, 0.2, found)


def test_every_race_starts_in_its_state_on_the_schematic(tmp_path, pdk_root):
    # each race at a value that decides it: the pulses too short to do anything, the recovery and removal wide
    probes = [(race, 0.0186, 0.0186, 0.0 if race.kind == "pulse" else 3.0) for race in characterise.races(TOGGLE)]
    racing = characterise.RaceBench("sw_cnttff_1", PORTS, "cells/sw_cnttff_1.spice", spice.corner("typ"), TOGGLE, STORAGE,
                                    0.001, 1.5, tmp_path, pdk_root, holds=HOLDS)
    assert racing(probes) == [race.kind != "pulse" for race, *_ in probes]


# views

def flipflop_timing(corner="typ"):
    timing = Timing("sw_cnttff_1", spice.corner(corner), list(SLEWS), list(LOADS))
    fast, slow = [[0.28, 0.3], [0.32, 0.34]], [[0.85, 0.87], [0.89, 0.91]]
    slew = [[0.03, 0.05], [0.04, 0.06]]
    timing.arcs = {("CLK", "Q", True): Arc("CLK", "Q", True, True, fast, slew, slew),
                   ("CLK", "Q", False): Arc("CLK", "Q", False, True, fast, slew, slew),
                   ("CLK", "Q_N", True): Arc("CLK", "Q_N", True, True, fast, slew, slew),
                   ("CLK", "Q_N", False): Arc("CLK", "Q_N", False, True, fast, slew, slew),
                   ("RESET_B", "Q", False): Arc("RESET_B", "Q", False, False, slow, slew, slew),
                   ("RESET_B", "Q_N", True): Arc("RESET_B", "Q_N", True, False, slow, slew, slew)}
    timing.capacitance = {(pin, rising): [0.005, 0.008] for pin in ("CLK", "RESET_B") for rising in (True, False)}
    timing.leakage = {when: 2700.0 + index for index, when in enumerate(STATES)}
    timing.hidden = {("CLK", False, "RESET_B&Q&!Q_N"): [0.02, 0.03]}
    timing.constraint_index = INDEX
    grid = [[0.68 + 0.1 * row - 0.05 * column for column in range(4)] for row in range(4)]
    timing.constraints = {("recovery", "RESET_B", "CLK", True): grid,
                          ("removal", "RESET_B", "CLK", True): [[-value for value in row] for row in grid],
                          ("pulse", "CLK", "CLK", True): [[0.11, 0.45, 1.04, 2.04]],
                          ("pulse", "CLK", "CLK", False): [[0.135, 0.44, 1.02, 1.97]],
                          ("pulse", "RESET_B", "RESET_B", False): [[0.335, 0.57, 1.16, 2.19]]}
    return timing


def write_flipflop(folder, corner="typ"):
    path = folder / f"sw_cnttff_1__{corner}.lib"
    liberty.write(path, spice.corner(corner), SLEWS, LOADS, INDEX,
                  [liberty.cell_group(flipflop_timing(corner), TOGGLE, PORTS, 217.7)])
    return path


def test_flipflop_liberty_has_every_group(tmp_path):
    cell = liberty.read(write_flipflop(tmp_path)).one("cell", "sw_cnttff_1")
    group = cell.one("ff")
    assert group.args == ["IQ", "IQN"] and group.attributes["clear"] == "!RESET_B"
    assert cell.all("statetable") == [] and cell.all("latch") == []
    assert sorted(group.attributes["when"] for group in cell.all("leakage_power")) == sorted(STATES)

    for output, function, reset_kind, reset_sense in (("Q", "IQ", "clear", "positive_unate"),
                                                      ("Q_N", "IQN", "preset", "negative_unate")):
        pin = cell.one("pin", output)
        assert pin.attributes["function"] == function and "state_function" not in pin.attributes
        arcs = {timing.attributes["related_pin"]: timing for timing in pin.all("timing")}
        assert (arcs["CLK"].attributes["timing_type"], arcs["CLK"].attributes["timing_sense"]) == ("rising_edge", "non_unate")
        assert (arcs["RESET_B"].attributes["timing_type"], arcs["RESET_B"].attributes["timing_sense"]) == (reset_kind, reset_sense)
        assert arcs["CLK"].one("cell_rise") and arcs["CLK"].one("cell_fall")
        assert len(arcs["RESET_B"].all("cell_rise") + arcs["RESET_B"].all("cell_fall")) == 1

    clock = cell.one("pin", "CLK")
    assert clock.attributes["clock"] == "true"
    pulse = clock.one("timing")
    assert (pulse.attributes["related_pin"], pulse.attributes["timing_type"]) == ("CLK", "min_pulse_width")
    assert liberty.table(pulse.one("rise_constraint")) == (KIT_CONSTRAINTS, [], [[0.11, 0.45, 1.04, 2.04]])
    assert liberty.table(pulse.one("fall_constraint")) == (KIT_CONSTRAINTS, [], [[0.135, 0.44, 1.02, 1.97]])

    reset = cell.one("pin", "RESET_B")
    assert "clock" not in reset.attributes
    checks = {timing.attributes["timing_type"]: timing for timing in reset.all("timing")}
    assert sorted(checks) == ["min_pulse_width", "recovery_rising", "removal_rising"]
    for kind, sign in (("recovery_rising", 1), ("removal_rising", -1)):
        assert checks[kind].attributes["related_pin"] == "CLK" and checks[kind].all("fall_constraint") == []
        constrained, related, rows = liberty.table(checks[kind].one("rise_constraint"))
        assert (constrained, related) == (KIT_CONSTRAINTS, KIT_CONSTRAINTS)
        assert rows[3][0] == pytest.approx(sign * 0.98)
    assert checks["min_pulse_width"].attributes["related_pin"] == "RESET_B"
    assert checks["min_pulse_width"].all("rise_constraint") == []
    assert liberty.table(checks["min_pulse_width"].one("fall_constraint"))[2] == [[0.335, 0.57, 1.16, 2.19]]


def test_missing_recovery_table_is_refused():
    timing = flipflop_timing()
    del timing.constraints[("recovery", "RESET_B", "CLK", True)]
    with pytest.raises(FlowError, match="sw_cnttff_1 typ: no recovery table of RESET_B to write"):
        liberty.cell_group(timing, TOGGLE, PORTS, 217.7)
    timing = flipflop_timing()
    del timing.constraints[("pulse", "CLK", "CLK", False)]
    with pytest.raises(FlowError, match="no pulse table of CLK to write"):
        liberty.cell_group(timing, TOGGLE, PORTS, 217.7)


def test_clear_that_raises_and_lowers_an_output_is_refused():
    timing = flipflop_timing()
    timing.arcs[("RESET_B", "Q", True)] = Arc("RESET_B", "Q", True, False, [[0.9, 0.9], [0.9, 0.9]],
                                              [[0.03, 0.05], [0.04, 0.06]], [[0.0, 0.0], [0.0, 0.0]])
    with pytest.raises(FlowError, match="RESET_B both raises and lowers Q, which no clear or preset does"):
        liberty.cell_group(timing, TOGGLE, PORTS, 217.7)


def test_flipflop_verilog_takes_limits_from_the_tables(tmp_path):
    text = verilog.model("sw_cnttff_1", sw_cnttff_1.PORTS, TOGGLE, write_flipflop(tmp_path))
    assert "primitive" not in text
    assert "  always @(posedge CLK or negedge RESET_B)\n    if (~RESET_B) IQ <= 1'b0;\n    else IQ <= IQN;\n" in text
    assert "    (CLK => Q) = (0.340, 0.340);" in text
    assert "    (RESET_B => Q_N) = (0.910, 0.910);" in text
    assert "    $recrem (posedge RESET_B, posedge CLK, 0.680, -0.680);" in text
    for line in ("$width (posedge CLK, 0.110);", "$width (negedge CLK, 0.135);", "$width (negedge RESET_B, 0.335);"):
        assert f"    {line}" in text


def test_flipflop_model_toggles_and_clears_in_icarus(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, so the model cannot be run")
    model = tmp_path / "sw_cnttff_1.v"
    model.write_text(verilog.model("sw_cnttff_1", sw_cnttff_1.PORTS, TOGGLE, write_flipflop(tmp_path)))
    bench_text = """`timescale 1ns/1ps
module bench;
  reg clk, reset_b;
  wire q, q_n;
  sw_cnttff_1 dut (.CLK(clk), .RESET_B(reset_b), .Q(q), .Q_N(q_n));
  initial begin
    #1 clk = 0; reset_b = 0;
    #10 reset_b = 1;
    repeat (3) begin #10 clk = 1; #10 $display("%b%b", q, q_n); clk = 0; end
    #10 reset_b = 0; #10 $display("%b%b", q, q_n);
    #10 clk = 1; #10 $display("%b%b", q, q_n);
    #10 reset_b = 1; #10 clk = 0; #10 clk = 1; #10 $display("%b%b", q, q_n);
    $finish;
  end
endmodule
"""
    (tmp_path / "bench.v").write_text(bench_text)
    subprocess.run(["iverilog", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v"), str(model)], check=True,
                   capture_output=True, text=True)
    shown = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], check=True, capture_output=True, text=True).stdout
    # three toggles, a clear, an edge in reset that does nothing, and a toggle once RESET_B is released
    assert re.findall(r"^([01x]{2})$", shown, re.M) == ["10", "01", "10", "01", "01", "10"]


def test_flipflop_datasheet_lists_function_and_checks(tmp_path):
    timings = {corner: flipflop_timing(corner) for corner in ("typ", "slow")}
    datasheet.write("sw_cnttff_1", sw_cnttff_1.SUMMARY, sw_cnttff_1.PORTS, TOGGLE, 217.7, 120, timings, tmp_path)
    text = (tmp_path / "sw_cnttff_1.md").read_text()
    for row in ("| CLK | RESET_B | IQ next |", "| any | 0 | 0 |", "| rising | 1 | IQN |", "| other | 1 | holds |",
                "IQN is the complement of IQ. Q = IQ, Q_N = IQN.", "| recovery, RESET_B rising | 680 | 680 |",
                "| removal, RESET_B rising | -680 | -680 |", "| least high pulse on CLK | 110 | 110 |",
                "| least low pulse on CLK | 135 | 135 |", "| least low pulse on RESET_B | 335 | 335 |",
                "| RESET_B to Q falling | 910.0 | 910.0 |"):
        assert row in text


def test_flipflop_datasheet_before_its_first_study_says_the_figures_are_not_measured(tmp_path):
    timings = {corner: flipflop_timing(corner) for corner in ("typ", "slow")}
    doc = tmp_path / "doc"
    (doc / "strike").mkdir(parents=True)
    (doc / "hardening.csv").write_text("row,where,value,unit,netlist\nsw_trlat_1_strike,typ,0.0,strikes,layout\n")
    datasheet.write("sw_cnttff_1", sw_cnttff_1.SUMMARY, sw_cnttff_1.PORTS, TOGGLE, 217.7, 120, timings, tmp_path,
                    storage=STORAGE, doc=doc)
    text = (tmp_path / "sw_cnttff_1.md").read_text()
    assert "The hardening figures of sw_cnttff_1 are not measured yet." in text
    assert "fC" not in text.split("## Hardening")[1]


@pytest.mark.parametrize("study, row", [("sw_cnttff_1 strike study\n", "sw_trlat_1_strike"), (None, "sw_cnttff_1_strike")])
def test_flipflop_datasheet_with_a_garbled_study_or_rows_without_one_fails(tmp_path, study, row):
    timings = {corner: flipflop_timing(corner) for corner in ("typ", "slow")}
    doc = tmp_path / "doc"
    (doc / "strike").mkdir(parents=True)
    if study is not None:
        (doc / "strike" / "sw_cnttff_1.rst").write_text(study)
    (doc / "hardening.csv").write_text(f"row,where,value,unit,netlist\n{row},typ,0.0,strikes,layout\n")
    with pytest.raises(FlowError):
        datasheet.write("sw_cnttff_1", sw_cnttff_1.SUMMARY, sw_cnttff_1.PORTS, TOGGLE, 217.7, 120, timings, tmp_path,
                        storage=STORAGE, doc=doc)


def test_flipflop_datasheet_with_its_study_before_its_rows_gives_the_charges_only(tmp_path):
    timings = {corner: flipflop_timing(corner) for corner in ("typ", "slow")}
    doc = tmp_path / "doc"
    (doc / "strike").mkdir(parents=True)
    shutil.copy(Path(__file__).resolve().parent.parent / "doc" / "strike" / "sw_cnttff_1.rst", doc / "strike")
    (doc / "hardening.csv").write_text("row,where,value,unit,netlist\nsw_trlat_1_strike,typ,0.0,strikes,layout\n")
    datasheet.write("sw_cnttff_1", sw_cnttff_1.SUMMARY, sw_cnttff_1.PORTS, TOGGLE, 217.7, 120, timings, tmp_path,
                    storage=STORAGE, doc=doc)
    text = (tmp_path / "sw_cnttff_1.md").read_text().split("## Hardening")[1]
    assert "least critical charge" in text and "are not copied from a signoff run yet" in text
