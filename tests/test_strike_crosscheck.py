from pathlib import Path

import pytest

from swarm_tally import spice, strike
from swarm_tally.strike import STEPS, TOP_FC, Hold, Run, Subject

from conftest import CASES

PLAIN = CASES / "strike_plain_latch.spice"
FAST_TAU = (50, 10)
# Q, nq and the ring node x1, which holds up to the top charge, and a PMOS series node of CE1
STUDY_NODES = ["Q", "nq", "x1"]


def plain_runner(folder, sequence):
    hold = Hold("hold", (("D", "other"), ("GATE", 0)))
    found = Subject("strike_plain_latch", PLAIN, [], ["D", "GATE"], ["Q"], [hold], {"x1": 1, "x2": 0})
    classes = strike.check(found)
    runner = strike.Runner(found, spice.read_setting(spice.header("typ")), classes, strike.pick_nodes(classes, None),
                           folder, 1, sequence, sequence)
    runner.levels()
    return runner


def latch_runner(extracted, folder, sequence, nodes=None):
    return strike.prepare("sw_trlat_1", Path(extracted) / "sw_trlat_1.spice", "slow", folder=folder, nodes=nodes,
                          sequence=sequence, follow=sequence)


def upsets(result):
    return {charge: sorted(case.label for case in cases) for charge, cases in result.upsets.items()}


def test_plain_latch_screen_in_sequence_gives_the_upsets_of_one_transient_per_strike(tmp_path):
    new = plain_runner(tmp_path / "sequence", True)
    old = plain_runner(tmp_path / "alone", False)
    found = strike.screen(new, new.classes, strike.TAUS)
    expected = strike.screen(old, old.classes, strike.TAUS)
    assert upsets(found) == upsets(expected)
    assert found.upsets[strike.SCREEN_FC] and found.upsets[strike.INTERNAL_FC]
    assert (found.cases_25fc, found.cases_internal, found.runs) == (expected.cases_25fc, expected.cases_internal,
                                                                    expected.runs)
    assert new.reruns["upset"] > 0


def test_extracted_latch_screen_in_sequence_gives_the_upsets_of_one_transient_per_strike(extracted, tmp_path):
    new = latch_runner(extracted, tmp_path / "sequence", True)
    old = latch_runner(extracted, tmp_path / "alone", False)
    found = strike.screen(new, new.classes, [FAST_TAU])
    expected = strike.screen(old, old.classes, [FAST_TAU])
    assert upsets(found) == upsets(expected)
    assert found.cases_25fc == expected.cases_25fc == 2 * len(new.nodes)
    assert found.runs == expected.runs


def series_node(extracted):
    """The first PMOS series node of CE1, which Magic names after its position."""
    _, devices, nets = strike.read_devices(Path(extracted) / "sw_trlat_1.spice", "sw_trlat_1")
    found = sorted(net for net in nets
                   if net.startswith("net_") and strike.describe(net, devices) == "PMOS channels, gates x1 x5")
    assert len(found) == 3
    return found[0]


def test_study_with_the_following_step_is_within_one_bisection_step_of_the_fixed_step(extracted, tmp_path):
    nodes = STUDY_NODES + [series_node(extracted)]
    new = strike.study(latch_runner(extracted, tmp_path / "follow", True, nodes), [FAST_TAU])
    old = strike.study(latch_runner(extracted, tmp_path / "fixed", False, nodes), [FAST_TAU])
    assert new.keys() == old.keys()
    for case, critical in new.items():
        if case.node == "x1" or (case.node.startswith("net_") and case.stored):
            assert critical.charge is None and old[case].charge is None, case.label
            continue
        assert critical.charge is not None and old[case].charge is not None, case.label
        # charges carry four decimals of fC, so two of them one step apart may differ by a step and that rounding
        assert abs(critical.charge - old[case].charge) <= TOP_FC / 2 ** STEPS + 1e-4, case.label
        assert critical.monotonic and old[case].monotonic, case.label


SLOW = CASES / "strike_slow_storage.spice"
SLOW_STORAGE = {"x1": 1, "x2": 0, "x5": 1, "nq": 0, "s1": 1, "s3": 1, "s4": 1, "sn": 1}
# the ring left in the wrong state, and nets back in the first and the third doubling
SLOW_NODES = ["x1", "s1", "s3"]
SLOW_FC = 100


def slow_outcomes(folder, sequence):
    """{(node, stored): (upset, doublings, short)} of each node struck once at typ and 50/10 ps, in sequence with the
    following step or one transient per strike with the fixed step."""
    hold = Hold("hold", (("D", "other"), ("GATE", 0)))
    found = Subject("strike_slow_storage", SLOW, [], ["D", "GATE"], ["Q"], [hold], SLOW_STORAGE)
    classes = strike.check(found)
    runner = strike.Runner(found, spice.read_setting(spice.header("typ")), classes, SLOW_NODES, folder, 1, sequence,
                           sequence)
    runner.levels()
    if sequence:
        judged = runner.sequences([FAST_TAU], [(node, SLOW_FC) for node in SLOW_NODES])
        runs = {(case.node, case.stored): runner.followed.get((case.label, SLOW_FC), Run(SLOW_FC, upset))
                for (case, _), upset in judged.items()}
    else:
        cases = strike.cases_for(found, SLOW_NODES, [FAST_TAU])
        found_runs, zeros = runner.run(cases, lambda hold, indexed, slots: strike.screen_control(
            found, runner.output_levels[hold.name], indexed, {case: [SLOW_FC] for case in cases},
            runner.setting.vdd, slots, False))
        assert not any(zeros.values())
        runs = {(case.node, case.stored): found_runs[case.label][0] for case in cases}
    return {key: (run.upset, run.doublings, run.short) for key, run in runs.items()}


def test_slow_storage_is_judged_alike_with_the_fixed_step(tmp_path):
    new = slow_outcomes(tmp_path / "sequence", True)
    old = slow_outcomes(tmp_path / "fixed", False)
    assert new == old
    assert {new[(node, stored)] for node in SLOW_NODES for stored in (0, 1)} == {(True, 3, True), (False, 1, False),
                                                                                 (False, 3, False)}
