from swarm_tally import conventions as cv
from swarm_tally.layout import CellLayout, Stacks


def side_margin(rules):
    """Least distance from a cell side to diffusion, so that it keeps its pSD enclosure inside the cell's own pSD."""
    return max(rules.nm("pSD.c") - rules.nm("pSD.c1"), rules.nm("Act.b") // 2)


def sites_for(rules, right_edge):
    return -(-(right_edge + side_margin(rules)) // cv.SITE_WIDTH)


def row_cell(name, rules, layers, islands, tight=False, feeds=()):
    """A framed row cell with its islands drawn and tied to the rails; tight packs them off the site grid."""
    start = side_margin(rules) + rules.nm("Cnt.a") // 2 + rules.nm("Cnt.c") if tight else cv.SITE_WIDTH
    stacks = Stacks(name, rules, islands, start, tight, feeds)
    cell = CellLayout(name, rules, layers, sites_for(rules, stacks.right_edge()))
    cell.frame()
    stacks.draw(cell)
    for island in islands:
        for diff in island[::2]:
            stacks.to_rail(diff)
    return cell, stacks


def gate_pin_span(cell, stacks, gate):
    """Height of the Metal1 pin over a gate column, through its pad and the two access rows around it."""
    half = cell.rules.nm("M1.a") // 2
    y = stacks.levels[gate.pad]
    cap = cell.rules.nm("Cnt.a") // 2 + cell.rules.nm("M1.c1")
    rows = [cv.ACCESS_Y_PITCH * j for j in cv.ACCESS_Y_INDICES]
    low = max((row for row in rows if row <= y), default=rows[0])
    high = min((row for row in rows if row > low), default=rows[-1])
    return min(low - half, y - cap), max(high + half, y + cap)


def gate_pin(cell, stacks, gate, net):
    half = cell.rules.nm("M1.a") // 2
    low, high = gate_pin_span(cell, stacks, gate)
    rect = (gate.x - half, low, gate.x + half, high)
    cell.metal1(*rect)
    cell.pin(net, rect)


def column_pin(cell, stacks, diff, net):
    half = cell.rules.nm("M1.a") // 2
    stacks.column(diff)
    rect = (diff.x - half, diff.contacts["n"][0], diff.x + half, diff.contacts["p"][1])
    cell.pin(net, rect)
