import math
import re
from pathlib import Path

import pytest

from swarm_tally import FlowError, characterise, datasheet, kit, liberty, spice, verilog
from swarm_tally.cells import sw_dly_1, sw_trlat_1
from swarm_tally.characterise import Arc, Race, Timing, bisect
from swarm_tally.spice import solve
from swarm_tally.logic import Logic

LATCH = sw_trlat_1.LOGIC
PORTS = [port for port, _ in sw_trlat_1.PORTS]
KIT_CONSTRAINTS = [0.0186, 0.51636, 1.263, 2.5074]
INDEX = (KIT_CONSTRAINTS, KIT_CONSTRAINTS, KIT_CONSTRAINTS)
SLEWS, LOADS = [0.0186, 0.0966], [0.001, 0.0234]
ROWS = ("H H : - : H", "L H : - : L", "- L : - : N")
PULSE = [[0.12, 0.5, 1.1, 2.2]]
STATES = ["!D&!GATE&!Q", "D&!GATE&!Q", "!D&GATE&!Q", "D&GATE&Q", "D&!GATE&Q", "!D&!GATE&Q"]


def table(base, step=0.01):
    return [[base + step * (row + column) for column in range(4)] for row in range(4)]


def latch_timing(corner="typ"):
    timing = Timing("sw_trlat_1", spice.corner(corner), list(SLEWS), list(LOADS))
    grid, slew = [[1.0, 1.1], [1.2, 1.3]], [[0.02, 0.04], [0.03, 0.05]]
    fast = [[0.25, 0.3], [0.35, 0.4]]
    timing.arcs = {("D", "Q", True): Arc("D", "Q", True, True, grid, slew, slew),
                   ("D", "Q", False): Arc("D", "Q", False, False, grid, slew, slew),
                   ("GATE", "Q", True): Arc("GATE", "Q", True, True, fast, slew, slew),
                   ("GATE", "Q", False): Arc("GATE", "Q", False, True, fast, slew, slew)}
    timing.capacitance = {(pin, rising): [0.002, 0.004] for pin in ("D", "GATE") for rising in (True, False)}
    timing.leakage = {when: 800.0 + index for index, when in enumerate(STATES)}
    timing.hidden = {("D", True, "!GATE&!Q"): [0.01, 0.02], ("GATE", False, "D&Q"): [0.03, 0.04]}
    timing.constraint_index = INDEX
    timing.constraints = {("setup", "D", "GATE", True): table(0.9), ("setup", "D", "GATE", False): table(1.0),
                          ("hold", "D", "GATE", True): table(-0.9), ("hold", "D", "GATE", False): table(-1.0),
                          ("pulse", "GATE", "GATE", True): PULSE}
    return timing


def write_latch(folder, corner="typ", name="sw_trlat_1"):
    path = folder / f"{name}__{corner}.lib"
    liberty.write(path, spice.corner(corner), SLEWS, LOADS, INDEX, [liberty.cell_group(latch_timing(corner), LATCH, PORTS, 38.1)])
    return path


# function

@pytest.mark.parametrize("latch, message", [
    ({"enable": "GATE"}, "needs exactly a data pin"),
    ({"data_in": "D"}, "needs exactly a data pin"),
    ({}, "needs exactly a data pin"),
    (("D", "GATE"), "needs exactly a data pin"),
    ({"data_in": "D", "enable": "GATE", "clear": "D"}, "needs exactly a data pin"),
    ({"data_in": "X", "enable": "GATE"}, "data_in X is no input"),
    ({"data_in": "D", "enable": "!CLK"}, "is not an input or its inverse"),
    ({"data_in": "D", "enable": "!D"}, "are both D"),
])
def test_latch_without_its_pins_is_refused(latch, message):
    with pytest.raises(FlowError, match=message):
        Logic(("D", "GATE"), {"Q": "IQ"}, "IQ", ROWS, latch=latch)


def test_latch_that_disagrees_with_its_table_is_refused():
    with pytest.raises(FlowError, match="does not store what a latch"):
        Logic(("D", "GATE"), {"Q": "IQ"}, "IQ", ROWS, latch={"data_in": "D", "enable": "!GATE"})
    with pytest.raises(FlowError, match="a latch needs a state node"):
        Logic(("D", "GATE"), {"Q": "D"}, latch={"data_in": "D", "enable": "GATE"})


def test_active_low_latch():
    logic = Logic(("D", "GATE_N"), {"Q": "IQ"}, "IQ", ("H L : - : H", "L L : - : L", "- H : - : N"),
                  latch={"data_in": "D", "enable": "!GATE_N"})
    assert (logic.data, logic.enable, logic.enable_level) == ("D", "GATE_N", 0)
    assert 'enable : "!GATE_N";' in logic.liberty()


def test_latch_group_replaces_the_statetable():
    group = liberty.parse(LATCH.liberty()).one("latch")
    assert group.args == ["IQ", "IQN"]
    assert group.attributes == {"data_in": "D", "enable": "GATE"}
    assert (LATCH.data, LATCH.enable, LATCH.enable_level) == ("D", "GATE", 1)


def test_udp_is_level_sensitive():
    lines = LATCH.udp("sw_trlat_1_state").splitlines()
    for row in ("1 1 : x : 1;", "0 1 : x : 0;", "0 0 : 1 : 1;", "1 0 : 0 : 0;", "x 0 : 1 : 1;"):
        assert f"    {row}" in lines
    assert not [line for line in lines if line.strip().startswith(("x 1 :", "0 0 : x", "1 x : 0"))]


def test_sequence_starts_held_at_zero_and_covers_every_arc():
    steps = characterise.plan(LATCH, sw_trlat_1.SEQUENCE)
    characterise.check_coverage(LATCH, steps)
    assert characterise.start(LATCH) == ({"D": 0, "GATE": 0}, {"Q": 0}, 0)
    assert [dict(step.after)["Q"] for step in steps][:3] == [0, 1, 0]


def test_sequence_without_gate_to_q_falling_is_refused():
    steps = characterise.plan(LATCH, "GATE+ D+ D- GATE- D+ GATE+ GATE- D-")
    with pytest.raises(FlowError, match="never makes Q fall from GATE rising"):
        characterise.check_coverage(LATCH, steps)


# leakage

def test_latch_has_six_stable_states():
    found = characterise.stable_states(LATCH)
    whens = [characterise._state_when(LATCH, values, outputs.items()) for values, outputs, _ in found]
    assert sorted(whens) == sorted(STATES)
    for values, outputs, state in found:
        assert outputs["Q"] == state
        if values["GATE"]:
            assert state == values["D"]


def test_leakage_nodeset_covers_every_state():
    steps = characterise.plan(LATCH, sw_trlat_1.SEQUENCE)
    text = characterise.deck("sw_trlat_1", PORTS, "cells/sw_trlat_1.spice", spice.corner("typ"), steps, [0.0186], [0.001],
                             LATCH, sw_trlat_1.STORAGE)
    nodesets = dict(re.findall(r"^\.nodeset v\(xdut\.(\w+)\)=\{(.*)\*vdd\}$", text, re.M))
    stored = {net.lower() for net in sw_trlat_1.STORAGE}
    assert {net: level for net, level in nodesets.items() if net in stored} == \
        {net.lower(): "set_state" if same else "(1-set_state)" for net, same in sw_trlat_1.STORAGE.items()}
    # the nets that inverters drive from D and GATE follow their pins
    assert {net: nodesets[net] for net in ("dl1", "di", "x6", "gb1", "g1", "gb2", "g2")} == \
        {"dl1": "(1-dc_d)", "di": "dc_d", "x6": "dc_d", "gb1": "(1-dc_gate)", "g1": "dc_gate", "gb2": "(1-dc_gate)",
         "g2": "dc_gate"}
    assert set(sw_trlat_1.STORAGE) == {"X1", "X5", "X2", "X3", "X4", "NQ"}

    leakage = text[text.index("let leak0") - 400:]
    blocks = re.findall(r"alterparam dc_d=(\d)\nalterparam dc_gate=(\d)\nalterparam set_q=(\S+)\nalterparam set_state=(\d)\nreset\nop\n",
                        leakage)
    states = {(int(d), int(gate), int(state)) for d, gate, _, state in blocks}
    expected = {(values["D"], values["GATE"], state) for values, _, state in characterise.stable_states(LATCH)}
    assert len(blocks) == 6 and states == expected
    assert all(float(level) == pytest.approx(1.2 * int(state)) for _, _, level, state in blocks)


def test_latch_without_storage_nets_is_refused(tmp_path):
    with pytest.raises(FlowError, match="names no STORAGE nets"):
        characterise.characterise("sw_trlat_1", PORTS, LATCH, sw_trlat_1.SEQUENCE, "cells/sw_trlat_1.spice", "typ",
                                  SLEWS, LOADS, tmp_path, constraint_index=INDEX)
    with pytest.raises(FlowError, match="storage net X9 is not in"):
        characterise.characterise("sw_trlat_1", PORTS, LATCH, sw_trlat_1.SEQUENCE, "cells/sw_trlat_1.spice", "typ",
                                  SLEWS, LOADS, tmp_path, storage={"X1": 1, "X9": 0}, constraint_index=INDEX)
    with pytest.raises(FlowError, match="needs the constraint index"):
        characterise.characterise("sw_trlat_1", PORTS, LATCH, sw_trlat_1.SEQUENCE, "cells/sw_trlat_1.spice", "typ",
                                  SLEWS, LOADS, tmp_path, storage=sw_trlat_1.STORAGE)


def test_state_lost_at_its_operating_point_fails():
    steps = characterise.plan(LATCH, sw_trlat_1.SEQUENCE)
    text = characterise.deck("sw_trlat_1", PORTS, "cells/sw_trlat_1.spice", spice.corner("typ"), steps, [0.0186], [0.001],
                             LATCH, sw_trlat_1.STORAGE)
    held = characterise.stable_states(LATCH)
    found = {}
    for line in text.splitlines():
        if line.startswith("meas tran "):
            name = line.split()[2]
            kind, index = name.split("_")[2][0], int(name.split("_")[2][1:])
            found[name] = {"q": -1e-14, "p": 1e-15, "d": 1e-10, "s": 5e-11,
                           "f": dict(steps[index].after)["Q"] * 1.2}[kind]
        elif line.startswith("let leak"):
            found[line.split()[1]] = 8e-10
        elif line.startswith("let lev"):
            index = int(line.split()[1][3:].split("_")[0])
            found[line.split()[1]] = held[index][1]["Q"] * 1.2
    timing = characterise.collect("sw_trlat_1", spice.corner("typ"), steps, [0.0186], [0.001], found, LATCH)
    assert sorted(timing.leakage) == sorted(STATES)
    lost = next(index for index, (values, _, state) in enumerate(held) if state == 1 and not values["GATE"])
    found[f"lev{lost}_q"] = 0.6
    with pytest.raises(FlowError, match="Q is at 0.600 V at the operating point of D=. GATE=0 Q=1, so that state is lost"):
        characterise.collect("sw_trlat_1", spice.corner("typ"), steps, [0.0186], [0.001], found, LATCH)


# bisection

WIDE = (-4.0, 4.0)


def threshold(limit):
    calls = []

    def simulate(probes):
        calls.append(len(probes))
        return [value >= limit for _, value in probes]
    return simulate, calls


@pytest.mark.parametrize("limit", [0.3, -0.2999, -0.9999, 0.9999, 1.0001, -1.0001])
def test_bisection_picks_the_boundary(limit):
    simulate, calls = threshold(limit)
    found = solve({"entry": lambda done: bisect(-1.0, 1.0, WIDE, 0.005)}, simulate)["entry"]
    # works at the value, fails a resolution below it
    assert limit <= found <= limit + 0.005
    assert simulate([("entry", found)]) == [True]
    assert simulate([("entry", found - 0.005)]) == [False]


def test_bisection_steps_are_counted():
    simulate, calls = threshold(0.3)
    solve({"entry": lambda done: bisect(-1.0, 1.0, WIDE, 0.005)}, simulate)
    # both ends at once, then one value for each halving of the 2 ns bracket down to 5 ps
    assert calls == [2] + [1] * math.ceil(math.log2(2.0 / 0.005))


def test_bracket_of_exactly_two_resolutions_halves_once():
    simulate, calls = threshold(0.3021)
    found = solve({"entry": lambda done: bisect(0.3 - 0.005, 0.3 + 0.005, WIDE, 0.005)}, simulate)["entry"]
    assert calls == [2, 1] and found == pytest.approx(0.305)


@pytest.mark.parametrize("limit, widenings", [(0.3101, 1), (0.2899, 1), (0.3601, 2), (0.1501, 3)])
def test_boundary_outside_the_first_bracket_is_reached_by_doubling_steps(limit, widenings):
    simulate, calls = threshold(limit)
    found = solve({"entry": lambda done: bisect(0.29, 0.31, WIDE, 0.005, step=0.04)}, simulate)["entry"]
    assert limit <= found <= limit + 0.005
    assert calls[:1 + widenings] == [2] + [1] * widenings
    # the last widening leaves a bracket of the step it took, which then halves to the resolution
    taken = 0.04 * 2 ** (widenings - 1)
    assert len(calls) == 1 + widenings + math.ceil(math.log2(taken / 0.005) - 1e-9)


def test_widening_stops_at_its_count():
    with pytest.raises(FlowError, match="entry: no bracket after 2 widenings"):
        solve({"entry": lambda done: bisect(0.0, 0.01, WIDE, 0.005, step=0.01, widen=2)}, threshold(1.0)[0])


def test_inverted_bracket_fails():
    def simulate(probes):
        return [value < 0.5 for _, value in probes]
    with pytest.raises(FlowError, match="entry: the bracket is inverted: it works at 0.4 ns and not at 0.6 ns"):
        solve({"entry": lambda done: bisect(0.4, 0.6, WIDE, 0.005)}, simulate)


def test_value_that_never_works_fails():
    with pytest.raises(FlowError, match="setup of D: it does not work even at the fixed end 4 ns"):
        solve({"setup of D": lambda done: bisect(-1.0, 1.0, WIDE, 0.005)}, lambda probes: [False] * len(probes))


def test_value_that_works_at_the_floor_fails():
    with pytest.raises(FlowError, match="it still works at the fixed end 0 ns"):
        solve({"pulse": lambda done: bisect(0.0, 1.0, (0.0, 4.0), 0.005)}, lambda probes: [True] * len(probes))
    with pytest.raises(FlowError, match="it still works at the fixed end -4 ns"):
        solve({"hold": lambda done: bisect(-1.0, 1.0, WIDE, 0.005)}, lambda probes: [True] * len(probes))


@pytest.mark.parametrize("low, high, first", [(3.0, 5.0, [2.0, 4.0]), (5.0, 6.0, [3.0, 4.0]), (-6.0, -5.0, [-4.0, -3.0]),
                                               (-9.0, 9.0, [-4.0, 4.0])])
def test_first_bracket_past_a_fixed_end_is_moved_inside(low, high, first):
    simulate, calls = threshold(3.9)
    seen = []

    def recorded(probes):
        seen.append([value for _, value in probes])
        return simulate(probes)

    found = solve({"entry": lambda done: bisect(low, high, WIDE, 0.005)}, recorded)["entry"]
    assert seen[0] == pytest.approx(first)
    assert 3.9 <= found <= 3.905


def test_empty_bracket_fails():
    with pytest.raises(FlowError, match="are empty"):
        solve({"entry": lambda done: bisect(1.0, 1.0, WIDE, 0.005)}, threshold(0.5)[0])
    with pytest.raises(FlowError, match="are empty"):
        solve({"entry": lambda done: bisect(0.0, 1.0, (1.0, 1.0), 0.005)}, threshold(0.5)[0])


def test_entry_starts_from_its_neighbour():
    seen = []

    def simulate(probes):
        seen.append(sorted(key for key, _ in probes))
        return [value >= (0.3 if key == "first" else 0.35) for key, value in probes]

    def second(done):
        return bisect(done["first"] - 0.1, done["first"] + 0.1, WIDE, 0.005) if "first" in done else None

    found = solve({"second": second, "first": lambda done: bisect(-1.0, 1.0, WIDE, 0.005)}, simulate)
    assert 0.35 <= found["second"] <= 0.355
    assert seen[0] == ["first", "first"] and seen[-1] == ["second"]


def test_entries_that_wait_on_each_other_fail():
    with pytest.raises(FlowError, match="no bisection can start: a"):
        solve({"a": lambda done: None}, lambda probes: [])


# races

def test_short_pulse_does_not_reach_the_far_rail():
    assert characterise.waveform(0, [1.0, 1.5], 1.0) == [(0.0, 0.0), (0.5, 0.0), (1.0, 0.5), (1.5, 0.5), (2.0, 0.0)]
    assert characterise.waveform(1, [1.0, 3.0], 1.0) == [(0.0, 1.0), (0.5, 1.0), (1.5, 0.0), (2.5, 0.0), (3.5, 1.0)]
    assert characterise.waveform(1, [], 1.0) == [(0.0, 1.0)]


@pytest.mark.parametrize("kind, value, data, gate", [("setup", 0.9, 0.0, 0.9), ("setup", -0.2, 0.2, 0.0),
                                                     ("hold", -0.9, 0.0, 0.9), ("hold", 0.3, 0.3, 0.0)])
def test_race_edges(kind, value, data, gate):
    race = Race(kind, "D", "GATE", True, (("state", 0),))
    levels, state, times, ramps, after, end = characterise.stimulus(LATCH, race, value, 0.06, 0.12)
    lead = characterise.RACE_LEAD_NS
    first = min(data - 0.05, gate - 0.1)
    assert times["D"][0] - lead == pytest.approx(data - first)
    assert times["GATE"][0] - lead == pytest.approx(gate - first)
    assert (levels, state, after) == ({"D": 0, "GATE": 1}, 0, 1 if kind == "setup" else 0)
    assert end == pytest.approx(max(times["D"][0] + 0.05, times["GATE"][0] + 0.1))


def test_pulse_race_opens_the_latch_on_a_changed_d():
    race = Race("pulse", "GATE", "GATE", True, (("D", 1), ("state", 0)))
    levels, state, times, _, after, _ = characterise.stimulus(LATCH, race, 0.2, 0.06, 0.06)
    assert (levels, state, after) == ({"D": 1, "GATE": 0}, 0, 1)
    assert times["GATE"][1] - times["GATE"][0] == pytest.approx(0.2)


def test_every_latch_race():
    found = characterise.races(LATCH)
    assert {(race.kind, race.rising, race.side) for race in found} == {
        ("setup", True, (("state", 0),)), ("setup", False, (("state", 1),)),
        ("hold", True, (("state", 0),)), ("hold", False, (("state", 1),)),
        ("pulse", True, (("D", 1), ("state", 0))), ("pulse", True, (("D", 0), ("state", 1)))}
    assert characterise.races(sw_dly_1.LOGIC) == []


def fake_ngspice(limits, vdd=1.2):
    """Answers a race deck as ngspice would, storing where the value reaches the race's limit."""
    def run(text, folder, pdk_root=None):
        lines = []
        for index, describe, value in re.findall(r"^\* (\d+): (.*) at (\S+) ns, slews", text, re.M):
            kind = describe.split()[0] if not describe.startswith("least") else "pulse"
            side = describe.split(" from ")[1]
            rising = "falling" not in describe.split(" to ")[0]
            works = float(value) >= limits[(kind, rising, side)]
            if kind == "pulse":
                new = int(side.split()[0][-1])
                old, stored = 1 - new, new if works else 1 - new
            else:
                old = 0 if rising else 1
                stored = (1 - old if works else old) if kind == "setup" else (old if works else 1 - old)
            lines += [f"r{index}_end = 1", f"r{index}_points = 10",
                      f"r{index}_start_q = {old * vdd}", f"r{index}_q = {stored * vdd}",
                      f"r{index}_hi_q = {max(old, stored) * vdd}", f"r{index}_lo_q = {min(old, stored) * vdd}"]
            lines += [f"r{index}_net_{net.lower()} = {(stored if same else 1 - stored) * vdd}"
                      for net, same in sw_trlat_1.STORAGE.items()]
        return "\n".join(lines) + "\n", []
    return run


def bench(tmp_path, run):
    return characterise.RaceBench("sw_trlat_1", PORTS, "cells/sw_trlat_1.spice", spice.corner("typ"), LATCH,
                                  sw_trlat_1.STORAGE, 0.001, 2.5, tmp_path, run=run)


SETUP = Race("setup", "D", "GATE", True, (("state", 0),))
LIMITS = {("setup", True, "state=0"): 0.9, ("setup", False, "state=1"): 1.0,
          ("hold", True, "state=0"): -0.88, ("hold", False, "state=1"): -0.98}


@pytest.mark.parametrize("first, second", [(0.12, 0.2), (0.2, 0.12)])
def test_pulse_is_the_worst_over_stored_values_in_both_orders(tmp_path, first, second):
    limits = {**LIMITS, ("pulse", True, "D=1 state=0"): first, ("pulse", True, "D=0 state=1"): second}
    racing = bench(tmp_path, fake_ngspice(limits))
    seen = []

    def simulate(probes):
        seen.extend(race.kind for race, *_ in probes)
        return racing(probes)

    found = characterise.constraints(LATCH, ([0.0186], [0.0186], [0.0186]), 1.0, simulate)
    assert 0.2 <= found[("pulse", "GATE", "GATE", True)][0][0] <= 0.2 + characterise.RESOLUTION_NS
    assert 0.9 <= found[("setup", "D", "GATE", True)][0][0] <= 0.905
    assert -0.98 <= found[("hold", "D", "GATE", False)][0][0] <= -0.975
    assert racing.runs == len(seen) and racing.rounds >= 10
    # each hold search starts from its setup entry mirrored, the setup searches from the fixed ends
    assert seen.count("hold") < seen.count("setup")


SIDED = Logic(("D", "GATE", "S"), {"Q": "IQ"}, "IQ", ("H H - : - : H", "L H - : - : L", "- L - : - : N"),
              latch={"data_in": "D", "enable": "GATE"})


@pytest.mark.parametrize("low_side, high_side", [(0, 1), (1, 0)])
def test_setup_is_the_worst_over_side_states_in_both_orders(low_side, high_side):
    def simulate(probes):
        setup = {low_side: 0.3, high_side: 0.5}
        return [value >= {"setup": setup[dict(race.side)["S"]], "hold": -0.4, "pulse": 0.1}[race.kind]
                for race, _, _, value in probes]

    found = characterise.constraints(SIDED, ([0.0186, 0.5], [0.0186], [0.0186]), 1.0, simulate)
    assert len([race for race in characterise.races(SIDED) if race.kind == "setup"]) == 4
    for row in found[("setup", "D", "GATE", True)]:
        assert 0.5 <= row[0] <= 0.505


def test_garbled_race_output_fails(tmp_path):
    racing = bench(tmp_path, lambda text, folder, pdk_root=None: ("r0_q = 1.2\nnonsense\n", []))
    with pytest.raises(FlowError, match="the race setup of D rising to GATE falling from state=0 at 0.9 ns left no end time"):
        racing([(Race("setup", "D", "GATE", True, (("state", 0),)), 0.0186, 0.0186, 0.9)])
    racing = bench(tmp_path, lambda text, folder, pdk_root=None: ("r0_end = 1\nr0_points = 9\nr0_q = 1.2\nnonsense\n", []))
    with pytest.raises(FlowError, match="no sample of Q in the race setup of D rising to GATE falling from state=0 at 0.9 ns"):
        racing([(Race("setup", "D", "GATE", True, (("state", 0),)), 0.0186, 0.0186, 0.9)])
    racing = bench(tmp_path, lambda text, folder, pdk_root=None: ("", ["Error: unknown subckt: sw_trlat_1"]))
    with pytest.raises(FlowError, match="ngspice failed in a race: Error: unknown subckt"):
        racing([(Race("setup", "D", "GATE", True, (("state", 0),)), 0.0186, 0.0186, 0.9)])


def test_race_that_leaves_a_storage_net_undecided_fails(tmp_path):
    race = Race("setup", "D", "GATE", True, (("state", 0),))
    found = {"r0_end": 1.0, "r0_points": 10, "r0_start_q": 0.0, "r0_q": 1.2, "r0_hi_q": 1.2, "r0_lo_q": 0.0}
    found.update({f"r0_net_{net.lower()}": (1.2 if same else 0.0) for net, same in sw_trlat_1.STORAGE.items()})
    racing = bench(tmp_path, None)
    assert racing.judge(0, race, 0.0186, 0.0186, 0.9, found)
    found["r0_net_x5"] = 0.6
    assert not racing.judge(0, race, 0.0186, 0.0186, 0.9, found)


@pytest.mark.parametrize("high, works", [(0.59, True), (0.61, False)])
def test_hold_with_a_glitch_past_half_the_swing_fails(tmp_path, high, works):
    race = Race("hold", "D", "GATE", True, (("state", 0),))
    found = {"r0_end": 1.0, "r0_points": 10, "r0_start_q": 0.0, "r0_q": 0.0, "r0_hi_q": high, "r0_lo_q": 0.0}
    found.update({f"r0_net_{net.lower()}": (0.0 if same else 1.2) for net, same in sw_trlat_1.STORAGE.items()})
    assert bench(tmp_path, None).judge(0, race, 0.0186, 0.0186, 0.5, found) is works


def test_race_whose_stored_value_was_not_set_fails(tmp_path):
    race = Race("pulse", "GATE", "GATE", True, (("D", 0), ("state", 1)))
    found = {"r0_end": 1.0, "r0_points": 10, "r0_start_q": 0.0, "r0_q": 0.0, "r0_hi_q": 0.0, "r0_lo_q": 0.0}
    found.update({f"r0_net_{net.lower()}": (0.0 if same else 1.2) for net, same in sw_trlat_1.STORAGE.items()})
    with pytest.raises(FlowError, match="Q starts at 0.000 V, not at 1, in the race least high pulse on GATE from D=0 state=1"):
        bench(tmp_path, None).judge(0, race, 0.0186, 0.0186, 0.5, found)


def test_setup_and_hold_of_the_schematic_lie_past_delta(tmp_path, pdk_root):
    racing = characterise.RaceBench("sw_trlat_1", PORTS, "cells/sw_trlat_1.spice", spice.corner("typ"), LATCH,
                                    sw_trlat_1.STORAGE, 0.001, 2.5, tmp_path, pdk_root)
    setup, hold = Race("setup", "D", "GATE", True, (("state", 0),)), Race("hold", "D", "GATE", True, (("state", 0),))
    found = solve({setup: lambda done: bisect(0.6, 1.2, WIDE, 0.005), hold: lambda done: bisect(-1.2, -0.6, WIDE, 0.005)},
                  lambda probes: racing([(race, 0.0186, 0.0186, value) for race, value in probes]))
    # δ from D to X6 is about 0.78 ns at typ, and TG2 closes a clock path's delay after GATE crosses half way
    assert 0.7 < found[setup] < 1.1
    assert abs(found[setup] + found[hold]) <= 0.015
    assert racing.runs == 2 * (2 + math.ceil(math.log2(0.6 / 0.005)))


# views

def test_latch_liberty_has_every_group(tmp_path, pdk_root):
    assert kit.constraint_index(kit.kit_root(pdk_root)) == INDEX
    library = liberty.read(write_latch(tmp_path))
    assert liberty.template_index(library, "CONSTRAINT_4x4") == (KIT_CONSTRAINTS, KIT_CONSTRAINTS)
    assert liberty.template_index(library, "mpw_CONSTRAINT_4x4") == (KIT_CONSTRAINTS, [])
    cell = library.one("cell", "sw_trlat_1")
    assert cell.all("statetable") == []
    group = cell.one("latch")
    assert group.args == ["IQ", "IQN"] and group.attributes == {"data_in": "D", "enable": "GATE"}
    assert sorted(group.attributes["when"] for group in cell.all("leakage_power")) == sorted(STATES)

    output = cell.one("pin", "Q")
    assert output.attributes["function"] == "IQ" and "state_function" not in output.attributes
    arcs = {timing.attributes["related_pin"]: timing for timing in output.all("timing")}
    assert (arcs["D"].attributes["timing_type"], arcs["D"].attributes["timing_sense"]) == ("combinational", "positive_unate")
    assert (arcs["GATE"].attributes["timing_type"], arcs["GATE"].attributes["timing_sense"]) == ("rising_edge", "non_unate")
    for timing in arcs.values():
        assert timing.one("cell_rise") and timing.one("cell_fall")

    data = cell.one("pin", "D")
    assert "clock" not in data.attributes
    checks = {timing.attributes["timing_type"]: timing for timing in data.all("timing")}
    assert sorted(checks) == ["hold_falling", "setup_falling"]
    for kind, rise, fall in (("setup_falling", 0.9, 1.0), ("hold_falling", -0.9, -1.0)):
        assert checks[kind].attributes["related_pin"] == "GATE"
        assert checks[kind].one("rise_constraint").args == ["CONSTRAINT_4x4"]
        for edge, start in (("rise_constraint", rise), ("fall_constraint", fall)):
            constrained, related, rows = liberty.table(checks[kind].one(edge))
            assert (constrained, related) == (KIT_CONSTRAINTS, KIT_CONSTRAINTS)
            assert rows == [pytest.approx(row) for row in table(start)]

    gate = cell.one("pin", "GATE")
    assert gate.attributes["clock"] == "true"
    pulse = gate.one("timing")
    assert (pulse.attributes["related_pin"], pulse.attributes["timing_type"]) == ("GATE", "min_pulse_width")
    assert pulse.all("fall_constraint") == []
    assert pulse.one("rise_constraint").args == ["mpw_CONSTRAINT_4x4"]
    assert liberty.table(pulse.one("rise_constraint")) == (KIT_CONSTRAINTS, [], PULSE)


def test_latch_merges_with_other_cells(tmp_path):
    latch = write_latch(tmp_path / "latch")
    other = Timing("sw_dly_1", spice.corner("typ"), list(SLEWS), list(LOADS))
    grid, slew = [[0.5, 0.6], [0.7, 0.8]], [[0.01, 0.02], [0.03, 0.04]]
    other.arcs = {("A", "Y", rising): Arc("A", "Y", rising, rising, grid, slew, slew) for rising in (True, False)}
    other.capacitance = {("A", True): [0.001], ("A", False): [0.002]}
    other.leakage = {"!A": 10.0, "A": 20.0}
    dly = tmp_path / "dly" / "sw_dly_1__typ.lib"
    liberty.write(dly, other.corner, SLEWS, LOADS, INDEX, [liberty.cell_group(other, sw_dly_1.LOGIC, ["A", "Y", "VDD", "VSS"], 7.0)])
    merged = tmp_path / "swarm_tally_typ.lib"
    assert liberty.merge([dly, latch], merged) == ["sw_dly_1", "sw_trlat_1"]
    assert liberty.cell_text(merged.read_text(), "sw_trlat_1") == liberty.cell_text(latch.read_text(), "sw_trlat_1")
    cell = liberty.read(merged).one("cell", "sw_trlat_1")
    assert cell.one("latch").attributes["enable"] == "GATE"
    assert len(cell.one("pin", "D").all("timing")) == 2


def test_missing_constraint_table_is_refused():
    timing = latch_timing()
    del timing.constraints[("hold", "D", "GATE", False)]
    with pytest.raises(FlowError, match="sw_trlat_1 typ: no hold table of D to write"):
        liberty.cell_group(timing, LATCH, PORTS, 38.1)


def test_latch_verilog_takes_limits_from_the_tables(tmp_path):
    path = write_latch(tmp_path)
    text = verilog.model("sw_trlat_1", sw_trlat_1.PORTS, LATCH, path)
    assert "    (D => Q) = (1.300, 1.300);" in text
    assert "    (GATE => Q) = (0.400, 0.400);" in text
    assert "    $setuphold (negedge GATE, posedge D, 0.900, -0.900);" in text
    assert "    $setuphold (negedge GATE, negedge D, 1.000, -1.000);" in text
    assert "    $width (posedge GATE, 0.120);" in text
    assert [related for related, *_ in verilog.specify_delays(path, "sw_trlat_1")] == ["D", "GATE"]


def test_datasheet_lists_setup_hold_and_pulse(tmp_path):
    timings = {corner: latch_timing(corner) for corner in ("typ", "slow")}
    datasheet.write("sw_trlat_1", sw_trlat_1.SUMMARY, sw_trlat_1.PORTS, LATCH, 38.1, 21, timings, tmp_path)
    text = (tmp_path / "sw_trlat_1.md").read_text()
    assert "## Timing checks" in text
    for row in ("| setup, D rising | 900 | 900 |", "| hold, D falling | -1000 | -1000 |", "| least high pulse on GATE | 120 | 120 |"):
        assert row in text


def test_probes_from_one_state_share_a_reset(tmp_path):
    setup = Race("setup", "D", "GATE", True, (("state", 0),))
    fall = Race("setup", "D", "GATE", False, (("state", 1),))
    pulse = Race("pulse", "GATE", "GATE", True, (("D", 0), ("state", 1)))
    text = bench(tmp_path, None).deck([(fall, 0.0186, 0.0186, 0.9), (setup, 0.0186, 0.0186, 0.9),
                                       (pulse, 0.0186, 0.0186, 0.2), (setup, 0.0186, 0.0186, 0.8)])
    # a start is the state, Q and the input levels, which the nodesets of the nets that D and GATE drive follow; the
    # two setups of D rising start alike and share one reset
    assert re.findall(r"^\* (\d):", text, re.M) == ["1", "3", "2", "0"]
    assert text.count("\nreset\n") == 3
    assert "alterparam set_state=0\nalterparam set_q=0\nalterparam start_d=0\nalterparam start_gate=1\nreset\n" in text
    assert "alterparam set_state=1\nalterparam set_q=1.2\nalterparam start_d=1\nalterparam start_gate=1\nreset\n" in text


def test_storage_net_named_only_by_a_device_is_missing(tmp_path):
    netlist = tmp_path / "sw_trlat_1.spice"
    netlist.write_text(".subckt sw_trlat_1 D GATE Q VDD VSS\nX1 Q D VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                       "X2 Q x5 VSS VSS sg13_lv_nmos\n+ w=1u l=0.13u\n.ends\n")
    characterise.check_storage("sw_trlat_1", netlist, {"X5": 1, "Q": 1})
    with pytest.raises(FlowError, match="storage net X1 is not in"):
        characterise.check_storage("sw_trlat_1", netlist, {"X5": 1, "X1": 1})


def test_sessions_side_by_side_give_the_answers_of_one(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "ROUND_SHARE", 2)
    limits = {**LIMITS, ("pulse", True, "D=1 state=0"): 0.12, ("pulse", True, "D=0 state=1"): 0.2}
    folders = []

    def recorded(text, folder, pdk_root=None):
        folders.append(Path(folder).name)
        return fake_ngspice(limits)(text, folder, pdk_root)

    alone = bench(tmp_path / "alone", fake_ngspice(limits))
    shared = characterise.RaceBench("sw_trlat_1", PORTS, "cells/sw_trlat_1.spice", spice.corner("typ"), LATCH,
                                    sw_trlat_1.STORAGE, 0.001, 2.5, tmp_path / "shared", run=recorded, workers=3)
    index = ([0.0186, 0.51636], [0.0186, 0.51636], [0.0186, 0.51636])
    assert characterise.constraints(LATCH, index, 1.0, shared) == characterise.constraints(LATCH, index, 1.0, alone)
    assert {"part0", "part1", "part2"} <= set(folders)
    assert shared.runs == alone.runs and shared.rounds == alone.rounds


# races that end early

def settled_found(q, nets, end):
    found = {"r0_end": end, "r0_points": 200, "r0_start_q": 0.0, "r0_q": q, "r0_hi_q": max(q, 1.2), "r0_lo_q": 0.0}
    found.update({f"r0_net_{net.lower()}": level for net, level in nets.items()})
    return found


def moved(stored):
    return {net: 1.2 * (stored if same else 1 - stored) for net, same in sw_trlat_1.STORAGE.items()}


def test_race_that_settles_in_the_other_state_may_end_early(tmp_path):
    racing = bench(tmp_path, None)
    early = 1.5e-9
    assert racing.judge(0, SETUP, 0.0186, 0.0186, 0.9, settled_found(1.2, moved(1), early))
    # a hold race that moved has not held
    hold = Race("hold", "D", "GATE", True, (("state", 0),))
    assert not racing.judge(0, hold, 0.0186, 0.0186, -0.9, settled_found(1.2, moved(1), early))


def test_output_that_crosses_and_comes_back_is_not_decided(tmp_path):
    racing = bench(tmp_path, None)
    with pytest.raises(FlowError, match="the race setup of D rising to GATE falling from state=0 at 0.9 ns ended at 1.5 ns, "
                                        "before its window's end at .* without a settled crossing"):
        racing.judge(0, SETUP, 0.0186, 0.0186, 0.9, settled_found(0.0, moved(0), 1.5e-9))
    # run to its window's end, the same race has not stored
    assert not racing.judge(0, SETUP, 0.0186, 0.0186, 0.9, settled_found(0.0, moved(0), 1.0))


def test_race_with_one_storage_net_short_of_its_rail_is_not_decided(tmp_path):
    nets = moved(1)
    nets["X4"] = 0.2
    with pytest.raises(FlowError, match="without a settled crossing"):
        bench(tmp_path, None).judge(0, SETUP, 0.0186, 0.0186, 0.9, settled_found(1.2, nets, 1.5e-9))


def test_race_that_hits_its_count_bound_fails(tmp_path):
    racing = bench(tmp_path, None)
    limit = racing.bound([(SETUP, 0.0186, 0.0186, 0.9)])
    found = settled_found(1.2, moved(1), 1.0)
    found["r0_points"] = limit
    with pytest.raises(FlowError, match=f"the race setup of D rising .* at 0.9 ns hit its bound of {limit} time points"):
        racing.judge(0, SETUP, 0.0186, 0.0186, 0.9, found)


def test_race_deck_stops_on_the_moved_state_only_after_the_last_edge(tmp_path):
    racing = bench(tmp_path, None)
    text = racing.deck([(SETUP, 0.0186, 0.0186, 0.9)])
    end, _ = racing.window((SETUP, 0.0186, 0.0186, 0.9))
    stop = next(line for line in text.splitlines() if line.startswith("stop when"))
    assert stop.startswith(f"stop when time gt {end * 1e-9:.12g} when v(q) gt 1.08 ")
    assert "when v(xdut.x1) gt 1.08" in stop and "when v(xdut.x3) lt 0.12" in stop
    assert f"stop after {racing.bound([(SETUP, 0.0186, 0.0186, 0.9)])}" in text


def test_search_that_cannot_straddle_names_the_arc_and_point(tmp_path):
    limits = {**LIMITS, ("setup", True, "state=0"): 99.0, ("pulse", True, "D=1 state=0"): 0.12,
              ("pulse", True, "D=0 state=1"): 0.2}
    racing = bench(tmp_path, fake_ngspice(limits))
    with pytest.raises(FlowError, match=r"setup of D rising to GATE falling from state=0 at slews 0.51636 and 0.0186 ns: "
                                        r"it does not work even at the fixed end 2.8\d* ns"):
        characterise.constraints(LATCH, ([0.51636], [0.0186], [0.0186]), 1.0, racing)
