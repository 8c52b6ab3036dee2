from swarm_tally import conventions as cv
from swarm_tally.layout import CellLayout, Stacks


def sites_for(rules, right_edge):
    """Sites needed so that the diffusion keeps its pSD enclosure inside the cell's own pSD."""
    margin = max(rules.nm("pSD.c") - rules.nm("pSD.c1"), rules.nm("Act.b") // 2)
    return -(-(right_edge + margin) // cv.SITE_WIDTH)


def row_cell(name, rules, layers, islands):
    probe = CellLayout(name, rules, layers, 1)
    stacks = Stacks(probe, islands, cv.SITE_WIDTH)
    cell = CellLayout(name, rules, layers, sites_for(rules, stacks.right_edge()))
    stacks.cell = cell
    cell.frame()
    stacks.draw()
    for island in islands:
        for diff in island[::2]:
            stacks.to_rail(diff)
    return cell, stacks


def gate_pin(cell, stacks, gate, net):
    """Vertical Metal1 pin over a gate column, from its pad to two access rows."""
    half = cell.rules.nm("M1.a") // 2
    y = stacks.levels[gate.pad]
    cap = cell.rules.nm("Cnt.a") // 2 + cell.rules.nm("M1.c1")
    rows = [cv.ACCESS_Y_PITCH * j for j in cv.ACCESS_Y_INDICES]
    below = [row for row in rows if row <= y]
    above = [row for row in rows if row > y]
    low = below[-2] if len(below) >= 2 else below[-1] if below else y
    high = max(y + cap, (above[0] if len(below) < 2 else y) + half)
    rect = (gate.x - half, min(low - half, y - cap), gate.x + half, high)
    cell.metal1(*rect)
    cell.pin(net, rect)


def column_pin(cell, stacks, diff, net):
    half = cell.rules.nm("M1.a") // 2
    stacks.column(diff)
    rect = (diff.x - half, diff.contacts["n"][0], diff.x + half, diff.contacts["p"][1])
    cell.pin(net, rect)
