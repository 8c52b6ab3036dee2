import pytest

from swarm_tally import characterise, kit, liberty, spice
from swarm_tally.cells import sw_trlat_1
from swarm_tally.characterise import Race, bisect
from swarm_tally.spice import solve

PORTS = [port for port, _ in sw_trlat_1.PORTS]
TIMING_TYPES = {"setup": "setup_falling", "hold": "hold_falling"}


def committed(root, kind, rising, row, column):
    """An entry of the typical Liberty that make update-views wrote from the characteriser's own search."""
    cell = liberty.read(root / "lib" / "swarm_tally_typ.lib").one("cell", "sw_trlat_1")
    timing = next(group for group in cell.one("pin", "D").all("timing")
                  if group.attributes["timing_type"] == TIMING_TYPES[kind])
    return liberty.table(timing.one("rise_constraint" if rising else "fall_constraint"))[2][row][column]


def slowest_delay(root):
    cell = liberty.read(root / "lib" / "swarm_tally_typ.lib").one("cell", "sw_trlat_1")
    return max(liberty.table(group.one(edge))[2][0][0] for group in cell.one("pin", "Q").all("timing")
               for edge in ("cell_rise", "cell_fall"))


def test_search_agrees_with_a_full_bisection_at_the_least_and_greatest_slews(root, extracted, pdk_root, tmp_path):
    """Second simulation of the constraint search: each entry bisected from the fixed ends of its search, with no
    bracket taken from a neighbour, at the corner points of the 4 by 4 tables."""
    constrained, related, _ = kit.constraint_index(kit.kit_root(pdk_root))
    delay = slowest_delay(root)
    racing = characterise.RaceBench("sw_trlat_1", PORTS, extracted / "sw_trlat_1.spice", spice.corner("typ"),
                                    sw_trlat_1.LOGIC, sw_trlat_1.STORAGE, kit.delay_index(kit.kit_root(pdk_root))[1][0],
                                    characterise.RACE_SETTLE * delay, tmp_path, pdk_root, workers=4)
    points = [(0, 0), (len(constrained) - 1, len(related) - 1)]
    entries, slews = {}, {}
    for kind in ("setup", "hold"):
        for rising in (True, False):
            race = Race(kind, "D", "GATE", rising, (("state", int(not rising)),))
            for row, column in points:
                span = characterise.BRACKET * delay + (constrained[row] + related[column]) / characterise.RAMP
                entries[(race, row, column)] = lambda done, span=span: bisect(-span, span, (-span, span))
                slews[(race, row, column)] = (constrained[row], related[column])
    found = solve(entries, lambda probes: racing([(key[0], *slews[key], value) for key, value in probes]))
    for (race, row, column), value in found.items():
        assert value == pytest.approx(committed(root, race.kind, race.rising, row, column), abs=0.005), \
            f"{race.kind} of D {'rising' if race.rising else 'falling'} at row {row}, column {column}"
