import klayout.db as db
import pytest

from swarm_tally import FlowError, kit
from swarm_tally.cells.common import column_pin, gate_pin, gate_pin_span, row_cell
from swarm_tally.layout import Diff, Gate
from swarm_tally.maze import Maze, Point

from test_fingers import kit_drc, region


def build(table, pdk_root, nets_of, name="routed", feeds=()):
    layers = kit.layers(kit.kit_root(pdk_root))
    items = {"ab": Diff("AB", "AB"), "y": Diff("Y", "Y", grid=True), "z": Diff("Z", "Z"), "w": Diff("W", "W"),
             "inverter": Gate("A", 300, 420, grid=True), "transfer": Gate("A", 300, 300, net_p="AB"),
             "half": Gate("Y", 300, 300, net_p="Z"), "output": Gate("Z", 740, 1120)}
    islands = [[items["ab"], items["inverter"], Diff("VSS", "VDD"), items["half"], items["z"]],
               [items["y"], items["transfer"], items["w"], items["output"], Diff("VSS", "VDD")]]
    cell, stacks = row_cell(name, table, layers, islands, tight=True, feeds=feeds)
    maze = Maze(cell, stacks)
    maze.claim(items["inverter"].x, "A", *gate_pin_span(cell, stacks, items["inverter"]))
    trees = maze.wire(nets_of(items))
    gate_pin(cell, stacks, items["inverter"], "A")
    column_pin(cell, stacks, items["y"], "Y")
    return cell, stacks, items, trees, layers, maze


def small_nets(items):
    return {"AB": [Point(items["ab"], "c"), Point(items["transfer"], "gp")],
            "A": [Point(items["inverter"], "g"), Point(items["transfer"], "gn")],
            "Y": [Point(items["y"], "c"), Point(items["half"], "gn")],
            "Z": [Point(items["z"], "n"), Point(items["z"], "p"), Point(items["half"], "gp"), Point(items["output"], "g")],
            "W": [Point(items["w"], "n"), Point(items["w"], "p")]}


@pytest.fixture(scope="module")
def routed(table, pdk_root, tmp_path_factory):
    cell, stacks, items, trees, layers, maze = build(table, pdk_root, small_nets)
    path = tmp_path_factory.mktemp("routed") / "routed.gds"
    cell.write(path)
    return path, layers, items, trees, maze


def test_split_gates_tight_placement_and_maze_are_drc_clean(routed, pdk_root, tmp_path):
    path, *_ = routed
    assert kit_drc(path, pdk_root, tmp_path) == set()


def test_split_gate_is_two_poly_nets(routed):
    path, layers, items, *_ = routed
    poly, keep = region(path, layers, "GatPoly.drawing")
    x = items["transfer"].x
    assert poly.interacting(db.Region(db.Box(x - 10, 0, x + 10, 3780))).count() == 2


def test_both_strips_of_one_diffusion_are_joined(routed):
    path, layers, items, trees, maze = routed
    metal, keep = region(path, layers, "Metal1.drawing")
    x = items["w"].x
    low, high = items["w"].contacts["n"], items["w"].contacts["p"]
    bottom = metal.interacting(db.Region(db.Box(x - 10, low[0], x + 10, low[1])))
    top = metal.interacting(db.Region(db.Box(x - 10, high[0], x + 10, high[1])))
    assert bottom.count() == 1 and top.count() == 1
    assert len(maze.terminals("W", x)) == 2


def test_tight_placement_leaves_metal_room_over_each_gate(routed, table):
    *_, items, trees, maze = routed
    clearance = table.nm("V1.a") // 2 + table.nm("V1.c") + table.nm("M1.b") + table.nm("M1.a") // 2
    assert items["transfer"].x - items["y"].x >= clearance
    assert items["w"].x - items["transfer"].x >= clearance


def test_grid_items_sit_on_the_access_grid(routed):
    *_, items, trees, maze = routed
    assert items["inverter"].x % 480 == 0 and items["y"].x % 480 == 0


def test_feed_column_between_widened_islands(table, pdk_root):
    cell, stacks, items, trees, layers, maze = build(table, pdk_root, small_nets, "fed", feeds={1})
    clearance = stacks.route_clearance()
    assert items["y"].x - items["z"].x >= 2 * clearance
    assert items["z"].x + clearance in maze.xs


def lone(items):
    return {"AB": [Point(items["ab"], "c")]}


def stranger(items):
    return {"L": [Point(items["ab"], "n"), Point(items["output"], "g")]}


def garbled(items):
    return {"A": [Point(items["inverter"], "x"), Point(items["transfer"], "gn")]}


@pytest.mark.parametrize("nets_of, message", [
    (lone, "needs two points"),
    (stranger, "net L has no Metal1"),
    (garbled, "unknown point part x"),
])
def test_unroutable_nets_fail(table, pdk_root, nets_of, message):
    with pytest.raises(FlowError, match=message):
        build(table, pdk_root, nets_of, nets_of.__name__)


def test_no_schedule_left_fails(table, pdk_root, monkeypatch):
    from swarm_tally import maze
    monkeypatch.setattr(maze, "SCHEDULES", ())
    with pytest.raises(FlowError, match="no routing after"):
        build(table, pdk_root, small_nets, "unscheduled")
