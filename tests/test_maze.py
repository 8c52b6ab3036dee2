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


def pull_cell(table, pdk_root, islands_of, name):
    layers = kit.layers(kit.kit_root(pdk_root))
    items = {"y": Diff("Y", "Y", grid=True), "a": Gate("A", 300, 420, grid=True), "pull": Gate("A", 740, 0),
             "drain": Diff("Y", None)}
    cell, stacks = row_cell(name, table, layers, islands_of(items), tight=True)
    return cell, stacks, items, layers


def nmos_pull(items):
    return [[items["y"], items["a"], Diff("VSS", "VDD")], [items["drain"], items["pull"], Diff("VSS", None)]]


def test_nmos_only_island_is_drc_clean_and_its_poly_ends_at_its_pad(table, pdk_root, tmp_path):
    cell, stacks, items, layers = pull_cell(table, pdk_root, nmos_pull, "pulled")
    maze = Maze(cell, stacks)
    maze.claim(items["a"].x, "A", *gate_pin_span(cell, stacks, items["a"]))
    maze.wire({"Y": [Point(items["y"], "c"), Point(items["drain"], "n")],
               "A": [Point(items["a"], "g"), Point(items["pull"], "g")]})
    gate_pin(cell, stacks, items["a"], "A")
    path = tmp_path / "pulled.gds"
    cell.write(path)
    assert kit_drc(path, pdk_root, tmp_path) == set()
    poly, keep = region(path, layers, "GatPoly.drawing")
    x = items["pull"].x
    top = poly.interacting(db.Region(db.Box(x - 10, 0, x + 10, 3780))).bbox().top
    assert top <= stacks.pad_span(items["pull"])[1] + table.nm("Cnt.d")
    active, keep_active = region(path, layers, "Activ.drawing")
    assert active.interacting(db.Region(db.Box(x - 10, 1750, x + 10, 3500))).is_empty()


def mixed(items):
    return [[items["y"], items["a"], Diff("VSS", "VDD"), items["pull"], items["drain"]]]


def pmos_contact(items):
    return [[Diff("Y", "Y"), items["pull"], Diff("VSS", None)]]


@pytest.mark.parametrize("islands_of, message", [
    (mixed, "PMOS under all its gates or under none"),
    (pmos_contact, "NMOS only has no PMOS contacts"),
])
def test_nmos_only_gates_share_no_island_with_pmos(table, pdk_root, islands_of, message):
    with pytest.raises(FlowError, match=message):
        pull_cell(table, pdk_root, islands_of, islands_of.__name__)


def test_reserved_via_keeps_every_other_net_off_its_place(table, pdk_root):
    layers = kit.layers(kit.kit_root(pdk_root))
    items = {"ab": Diff("AB", "AB"), "y": Diff("Y", "Y", grid=True), "z": Diff("Z", "Z"), "w": Diff("W", "W"),
             "inverter": Gate("A", 300, 420, grid=True), "transfer": Gate("A", 300, 300, net_p="AB"),
             "half": Gate("Y", 300, 300, net_p="Z"), "output": Gate("Z", 740, 1120)}
    islands = [[items["ab"], items["inverter"], Diff("VSS", "VDD"), items["half"], items["z"]],
               [items["y"], items["transfer"], items["w"], items["output"], Diff("VSS", "VDD")]]
    cell, stacks = row_cell("reserved", table, layers, islands, tight=True)
    maze = Maze(cell, stacks)
    maze.claim(items["inverter"].x, "A", *gate_pin_span(cell, stacks, items["inverter"]))
    # the lowest track under the output gate, which Z's own pad does not reach
    column = maze.place[items["output"].x]
    maze.reserve_via(items["output"].x, 0, "K/pass")
    trees = maze.wire(small_nets(items))
    for net, (nodes, edges) in trees.items():
        assert (column, 0, 2) not in nodes
        assert not any(a[:2] == (column, 0) and a[2] != b[2] for a, b in edges)
        assert not any(i in (column - 1, column + 1) and j == 0 and layer == 2 for i, j, layer in nodes)
