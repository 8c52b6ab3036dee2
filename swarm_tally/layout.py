from dataclasses import dataclass, field

import klayout.db as db

from swarm_tally import FlowError
from swarm_tally import conventions as cv

DBU = 0.001


def nmos_bottom(rules):
    """Lowest NMOS diffusion edge, a pSD.j clear of the substrate tie's pSD."""
    return cv.SUBSTRATE_TIE[1] + rules.nm("pSD.c1") + rules.nm("pSD.j")


def pmos_top(rules):
    """Highest PMOS diffusion edge, a pSD.i inside the pSD that stops short of the well tie."""
    return cv.WELL_TIE[0] - rules.nm("pSD.d1") - rules.nm("pSD.i")


def nmos_limit(rules):
    """Highest NMOS diffusion edge below the NWell and the PMOS pSD."""
    return cv.NWELL[0] - max(rules.nm("NW.d"), rules.nm("pSD.d"), rules.nm("pSD.j"))


def pmos_limit(rules):
    """Lowest PMOS diffusion edge inside the NWell and its pSD."""
    return cv.NWELL[0] + max(rules.nm("NW.c"), rules.nm("pSD.c"), rules.nm("pSD.i"))


class CellLayout:
    """One standard cell drawn in plain klayout.db shapes, in nm."""

    def __init__(self, name, rules, layer_map, sites):
        self.name = name
        self.rules = rules
        self.sites = sites
        self.width = sites * cv.SITE_WIDTH
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.layer_map = layer_map

    def layer(self, name):
        try:
            number, datatype = self.layer_map[name]
        except KeyError:
            raise FlowError(f"kit layer {name} not in the layer definitions") from None
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((round(x1), round(x2)))
        bottom, top = sorted((round(y1), round(y2)))
        if left == right or bottom == top:
            raise FlowError(f"{self.name}: empty {layer} box at ({x1}, {y1})")
        self.cell.shapes(self.layer(f"{layer}.drawing")).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y):
        self.square("Cont", x, y, self.rules.nm("Cnt.a"))

    def metal1(self, x1, y1, x2, y2):
        self.box("Metal1", x1, y1, x2, y2)

    def via1(self, x, y):
        """Via1 whose Metal1 pad runs along y, as a column does, and whose Metal2 pad runs along x."""
        r = self.rules
        half = r.nm("V1.a") / 2
        self.square("Via1", x, y, r.nm("V1.a"))
        self.box("Metal1", x - half - r.nm("V1.c"), y - half - r.nm("V1.c1"), x + half + r.nm("V1.c"), y + half + r.nm("V1.c1"))
        self.box("Metal2", x - half - r.nm("M2.c1"), y - half - r.nm("M2.c"), x + half + r.nm("M2.c1"), y + half + r.nm("M2.c"))

    def metal2(self, x1, x2, y):
        """Horizontal Metal2 wire between two vias at height y, long enough for the least area."""
        r = self.rules
        half = r.nm("V1.a") / 2 + r.nm("M2.c")
        left, right = sorted((x1, x2))
        reach = r.nm("V1.a") / 2 + r.nm("M2.c1")
        if 2 * half < r.nm("M2.a") or (right - left + 2 * reach) * 2 * half < r.nm("M2.d"):
            raise FlowError(f"{self.name}: Metal2 from {left} to {right} is below the least width or area")
        if min(left - reach, self.width - right - reach) < cv.METAL2_SIDE_CLEARANCE:
            raise FlowError(f"{self.name}: Metal2 from {left} to {right} comes too close to a cell side")
        self.box("Metal2", left - reach, y - half, right + reach, y + half)

    def check_conventions(self):
        """Fail where the row conventions and the rule table disagree, before anything is drawn."""
        r = self.rules
        half_tie = (cv.SUBSTRATE_TIE[1] - cv.SUBSTRATE_TIE[0]) // 2
        checks = [
            ("NW.e", min(cv.NWELL[1] - cv.WELL_TIE[1], cv.NWELL_OVERHANG)),
            ("NW.f", cv.NWELL[0] - cv.SUBSTRATE_TIE[1]),
            ("Cnt.c", half_tie - r.nm("Cnt.a") // 2),
            ("Cnt.g2", r.nm("pSD.c1") + half_tie - r.nm("Cnt.a") // 2),
            ("Gat.d", nmos_bottom(r) - r.nm("Gat.c") - cv.SUBSTRATE_TIE[1]),
            ("Gat.d", cv.WELL_TIE[0] - pmos_top(r) - r.nm("Gat.c")),
            ("Act.c", r.nm("Cnt.f") + r.nm("Cnt.a") + r.nm("Cnt.c")),
        ]
        for rule, value in checks:
            if value < r.nm(rule):
                raise FlowError(f"{self.name}: the row conventions break {rule} ({value} nm)")

    def frame(self):
        """Boundary, rails, ties, NWell and pSD of a row cell."""
        self.check_conventions()
        r = self.rules
        w = self.width
        self.cell.shapes(self.layer("prBoundary.boundary")).insert(db.Box(0, 0, w, cv.ROW_HEIGHT))
        self.box("Metal1", 0, cv.VSS_RAIL[0], w, cv.VSS_RAIL[1])
        self.box("Metal1", 0, cv.VDD_RAIL[0], w, cv.VDD_RAIL[1])
        self.box("Activ", 0, cv.SUBSTRATE_TIE[0], w, cv.SUBSTRATE_TIE[1])
        self.box("Activ", 0, cv.WELL_TIE[0], w, cv.WELL_TIE[1])
        for k in range(self.sites):
            x = cv.TIE_CONTACT_OFFSET + k * cv.SITE_WIDTH
            self.contact(x, sum(cv.SUBSTRATE_TIE) / 2)
            self.contact(x, sum(cv.WELL_TIE) / 2)
        self.box("NWell", -cv.NWELL_OVERHANG, cv.NWELL[0], w + cv.NWELL_OVERHANG, cv.NWELL[1])
        enclosure = r.nm("pSD.c1")
        self.box("pSD", -enclosure, cv.SUBSTRATE_TIE[0] - enclosure, w + enclosure, cv.SUBSTRATE_TIE[1] + enclosure)
        self.box("pSD", -enclosure, cv.NWELL[0], w + enclosure, pmos_top(r) + r.nm("pSD.i"))
        for net, rail in (("VSS", cv.VSS_RAIL), ("VDD", cv.VDD_RAIL)):
            self.pin(net, (0, rail[0], w, rail[1]))

    def pin(self, net, rect):
        """Metal1 pin shape with its label; the drawn metal must already cover it."""
        x1, y1, x2, y2 = (round(v) for v in rect)
        self.cell.shapes(self.layer("Metal1.pin")).insert(db.Box(x1, y1, x2, y2))
        text = db.Text(net, db.Trans(db.Vector((x1 + x2) // 2, (y1 + y2) // 2)))
        self.cell.shapes(self.layer("Metal1.text")).insert(text)

    def write(self, path):
        self.layout.write(str(path))


@dataclass
class Gate:
    """A gate column; with net_p set, the poly is cut in the gap and the PMOS gate is a net of its own. With wp of 0
    it is an NMOS only, in an island of NMOS only, and its poly ends at its pad."""
    net: str
    wn: int
    wp: int
    length: int = 0
    pad: str = "lo"
    x: int = 0
    contacted: bool = True
    net_p: str | None = None
    grid: bool = False

    @property
    def split(self):
        return self.net_p is not None and self.net_p != self.net


@dataclass
class Diff:
    """A source or drain column; None leaves that row uncontacted."""
    n: str | None
    p: str | None
    x: int = 0
    contacts: dict = field(default_factory=dict)
    grid: bool = False


def fingers(gate, source, drain, count, wn, wp, length=0, pad="lo"):
    """Island items of one device folded into count gates, with a source column at the left end."""
    if count < 1:
        raise FlowError(f"gate {gate}: a device needs at least one finger")
    items = [Diff(*source)]
    for finger in range(count):
        items.append(Gate(gate, wn, wp, length, pad, contacted=finger == 0))
        items.append(Diff(*(drain if finger % 2 == 0 else source)))
    return items


class Stacks:
    """Rows of NMOS and PMOS devices that share vertical gates, placed on the access grid."""

    def __init__(self, name, rules, islands, start, tight=False, feeds=()):
        self.name = name
        self.rules = rules
        self.cell = None
        self.islands = islands
        for island in islands:
            for gate in island[1::2]:
                gate.length = gate.length or self.rules.nm("Gat.a")
            self._check(island)
        self.feed_before = set(feeds)
        if tight:
            self._place_tight(start)
        else:
            self._place(start)
        self.levels = self._levels()

    def _check(self, island):
        if len(island) < 3 or len(island) % 2 == 0:
            raise FlowError(f"{self.name}: an island runs diffusion, gate, diffusion, ...")
        for index, item in enumerate(island):
            expected = Diff if index % 2 == 0 else Gate
            if not isinstance(item, expected):
                raise FlowError(f"{self.name}: island item {index} must be a {expected.__name__}")
        nmos_only = all(gate.wp == 0 for gate in island[1::2])
        if nmos_only and any(diff.p is not None for diff in island[::2]):
            raise FlowError(f"{self.name}: an island of NMOS only has no PMOS contacts")
        if not nmos_only and any(gate.wp == 0 for gate in island[1::2]):
            raise FlowError(f"{self.name}: an island has PMOS under all its gates or under none")
        for end in (island[0], island[-1]):
            if end.n is None or (end.p is None and not nmos_only):
                raise FlowError(f"{self.name}: an island must end in contacted diffusion")
        for gate in island[1::2]:
            if min(gate.wn, gate.wp or gate.wn) < self.rules.nm("Act.a") or gate.length < self.rules.nm("Gat.a"):
                raise FlowError(f"{self.name}: gate {gate.net} is below the least width or length")
            if nmos_bottom(self.rules) + gate.wn > nmos_limit(self.rules):
                raise FlowError(f"{self.name}: NMOS of gate {gate.net} is too wide for the row ({gate.wn} nm)")
            if gate.wp and pmos_top(self.rules) - gate.wp < pmos_limit(self.rules):
                raise FlowError(f"{self.name}: PMOS of gate {gate.net} is too wide for the row ({gate.wp} nm)")

    def _grid_up(self, value):
        pitch = cv.ACCESS_X_PITCH
        return -(-value // pitch) * pitch

    def _place(self, start):
        r = self.rules
        half_contact = r.nm("Cnt.a") // 2

        def reach(gate):
            return self._grid_up(round(gate.length / 2 + r.nm("Cnt.f") + half_contact))

        def step(a, b):
            spacing = r.nm("Gat.b")
            return self._grid_up(round(max((a.length + b.length) / 2, (self.pad_width(a) + self.pad_width(b)) / 2) + spacing))

        x = start
        for number, island in enumerate(self.islands):
            if number:
                x = self._grid_up(self.islands[number - 1][-1].x + 2 * (half_contact + r.nm("Cnt.c")) + r.nm("Act.b"))
            island[0].x = x
            index = 1
            while index < len(island):
                last = index
                while last + 1 < len(island) - 1 and self._uncontacted(island[last + 1]):
                    last += 2
                gates = island[index:last + 1:2]
                left, right = island[index - 1], island[last + 1]
                if len(gates) == 1:
                    span = self._grid_up(round(gates[0].length + 2 * (r.nm("Cnt.f") + half_contact)))
                    gates[0].x = left.x + span // 2
                    right.x = left.x + span
                else:
                    gates[0].x = left.x + reach(gates[0])
                    for a, b in zip(gates, gates[1:]):
                        b.x = a.x + step(a, b)
                    for gap, a, b in zip(island[index + 1:last:2], gates, gates[1:]):
                        gap.x = (a.x + b.x) // 2
                    right.x = gates[-1].x + reach(gates[-1])
                index = last + 2

    def feeds(self):
        """Middles of the island gaps wide enough for a Metal1 wire clear of both contact columns."""
        found = []
        for left, right in zip(self.islands, self.islands[1:]):
            if right[0].x - left[-1].x >= 2 * self.route_clearance():
                found.append(left[-1].x + self.route_clearance())
        return found

    def route_clearance(self):
        """Least distance from a contact column to a gate, so that Metal1 with a Via1 pad runs on both."""
        r = self.rules
        return -(-(r.nm("V1.a") // 2 + r.nm("V1.c") + r.nm("M1.b") + r.nm("M1.a") // 2) // 10) * 10

    def _place_tight(self, start):
        """Pack the islands at the least pitch that still leaves Metal1 room over every gate and contact."""
        r = self.rules
        half_contact = r.nm("Cnt.a") // 2

        def up(value):
            return -(-round(value) // 10) * 10

        def reach(gate):
            # a contact pad taller than a long gate's channel must keep Gat.d from its poly
            pad_room = gate.length / 2 + r.nm("Gat.d") + half_contact + r.nm("Cnt.c")
            return up(max(gate.length / 2 + r.nm("Cnt.f") + half_contact, pad_room, self.route_clearance()))

        def step(a, b):
            return up(max((a.length + b.length) / 2, (self.pad_width(a) + self.pad_width(b)) / 2) + r.nm("Gat.b"))

        def snap(item, x):
            return self._grid_up(x) if item.grid else x

        x = start
        for number, island in enumerate(self.islands):
            if number:
                x = up(self.islands[number - 1][-1].x + 2 * (half_contact + r.nm("Cnt.c")) + r.nm("Act.b"))
                if number in self.feed_before:
                    x = max(x, self.islands[number - 1][-1].x + 2 * self.route_clearance())
            island[0].x = snap(island[0], x)
            for index in range(1, len(island), 2):
                gate, left, right = island[index], island[index - 1], island[index + 1]
                if self._uncontacted(left):
                    previous = island[index - 2]
                    gate.x = snap(gate, previous.x + step(previous, gate))
                    left.x = (previous.x + gate.x) // 2
                else:
                    gate.x = snap(gate, left.x + reach(gate))
                if not self._uncontacted(right):
                    right.x = snap(right, gate.x + reach(gate))

    def _uncontacted(self, diff):
        return diff.n is None and diff.p is None

    def pad_width(self, gate):
        return max(gate.length, self.rules.nm("Cnt.a") + 2 * self.rules.nm("Cnt.d"))

    def column_height(self):
        """Least diffusion height of a contacted column."""
        return self.rules.nm("Cnt.a") + 2 * self.rules.nm("Cnt.c")

    def _levels(self):
        r = self.rules
        reach = r.nm("Cnt.e") + r.nm("Cnt.a") // 2
        column = self.column_height()
        nmos_top = max(nmos_bottom(r) + max(g.wn, column) for island in self.islands for g in island[1::2])
        pmos_bottom = min(pmos_top(r) - max(g.wp, column) for island in self.islands for g in island[1::2])
        low, high = nmos_top + reach, pmos_bottom - reach
        if high - low < r.nm("M1.a") + r.nm("M1.b"):
            raise FlowError(f"{self.name}: no room for two tracks between the device rows")
        # a split gate has a contact pad on each level, one above the other
        if any(gate.split for island in self.islands for gate in island[1::2]):
            pads = max(r.nm("Cnt.a") + 2 * r.nm("Cnt.d") + r.nm("Gat.b"), r.nm("Cnt.a") + 2 * r.nm("M1.c1") + r.nm("M1.b"))
            if high - low < pads:
                raise FlowError(f"{self.name}: the pads of a split gate need {pads} nm between the two levels, "
                                f"and the device rows leave {high - low} nm")
        return {"lo": low, "hi": high}

    def right_edge(self):
        return self.islands[-1][-1].x + self.rules.nm("Cnt.a") // 2 + self.rules.nm("Cnt.c")

    def draw(self, cell):
        self.cell = cell
        for island in self.islands:
            self._draw_diffusion(island)
            for gate in island[1::2]:
                self._draw_gate(gate)
            for net in {gate.net for gate in island[1::2] if not gate.contacted}:
                self.poly_strap([gate for gate in island[1::2] if gate.net == net])

    def _contact_rows(self, bottom, top):
        r = self.rules
        size, space, enclosure = r.nm("Cnt.a"), r.nm("Cnt.b"), r.nm("Cnt.c")
        room = top - bottom - 2 * enclosure
        count = (room + space) // (size + space)
        if count < 1:
            raise FlowError(f"{self.name}: no room for a contact between {bottom} and {top}")
        used = count * size + (count - 1) * space
        first = bottom + enclosure + (room - used) // 2 + size // 2
        return [first + k * (size + space) for k in range(count)]

    def _draw_diffusion(self, island):
        r = self.rules
        cell = self.cell
        half_contact = r.nm("Cnt.a") // 2
        reach = half_contact + r.nm("Cnt.c")
        pad_height = self.column_height()
        for row in ("n", "p"):
            widths = {}
            for index in range(1, len(island), 2):
                gate = island[index]
                width = gate.wn if row == "n" else gate.wp
                if not width:
                    continue
                left, right = island[index - 1], island[index + 1]
                self._row_box(row, left.x, right.x, width)
                for side in (left, right):
                    widths[id(side)] = max(widths.get(id(side), 0), width)
            for diff in island[::2]:
                net = diff.n if row == "n" else diff.p
                if net is None:
                    continue
                height = max(widths[id(diff)], pad_height)
                self._row_box(row, diff.x - reach, diff.x + reach, height)
                ys = self._contact_rows(*self._row_span(row, height))
                for y in ys:
                    cell.contact(diff.x, y)
                cap = r.nm("M1.c1")
                cell.metal1(diff.x - half_contact, ys[0] - half_contact - cap, diff.x + half_contact, ys[-1] + half_contact + cap)
                diff.contacts[row] = (ys[0] - half_contact - cap, ys[-1] + half_contact + cap)

    def _row_span(self, row, height):
        if row == "n":
            return nmos_bottom(self.rules), nmos_bottom(self.rules) + height
        return pmos_top(self.rules) - height, pmos_top(self.rules)

    def _row_box(self, row, x1, x2, height):
        bottom, top = self._row_span(row, height)
        self.cell.box("Activ", x1, bottom, x2, top)

    def _draw_gate(self, gate):
        r = self.rules
        bottom = nmos_bottom(r) - r.nm("Gat.c")
        top = pmos_top(r) + r.nm("Gat.c")
        half = gate.length / 2
        if not gate.wp:
            # an NMOS gate stops at its pad in the gap
            if gate.split or gate.pad != "lo":
                raise FlowError(f"{self.name}: NMOS-only gate {gate.net} takes one net and its pad below the gap")
            self.cell.box("GatPoly", gate.x - half, bottom, gate.x + half, self.levels["lo"])
            self._draw_pad(gate, self.levels["lo"])
            return
        if not gate.split:
            self.cell.box("GatPoly", gate.x - half, bottom, gate.x + half, top)
            self._draw_pad(gate, self.levels[gate.pad])
            return
        if not gate.contacted:
            raise FlowError(f"{self.name}: split gate {gate.net}/{gate.net_p} must be contacted")
        low, high = self.levels["lo"], self.levels["hi"]
        self.cell.box("GatPoly", gate.x - half, bottom, gate.x + half, low)
        self.cell.box("GatPoly", gate.x - half, high, gate.x + half, top)
        self._draw_pad(gate, low)
        self._draw_pad(gate, high)

    def _draw_pad(self, gate, y):
        r = self.rules
        cell = self.cell
        half_width = self.pad_width(gate) / 2
        half_height = r.nm("Cnt.a") / 2 + r.nm("Cnt.d")
        cell.box("GatPoly", gate.x - half_width, y - half_height, gate.x + half_width, y + half_height)
        if not gate.contacted:
            return
        cell.contact(gate.x, y)
        half_contact = r.nm("Cnt.a") / 2
        cap = r.nm("M1.c1")
        cell.metal1(gate.x - half_contact, y - half_contact - cap, gate.x + half_contact, y + half_contact + cap)

    def pad_span(self, gate, half="n"):
        """Metal1 of a gate's contact pad; half picks the NMOS or PMOS pad of a split gate."""
        r = self.rules
        y = self.levels[("lo" if half == "n" else "hi") if gate.split else gate.pad]
        reach = r.nm("Cnt.a") // 2 + r.nm("M1.c1")
        return y - reach, y + reach

    def column(self, diff):
        """Metal1 joining a column's NMOS and PMOS contacts through the gap."""
        half = self.rules.nm("M1.a") // 2
        self.cell.metal1(diff.x - half, diff.contacts["n"][0], diff.x + half, diff.contacts["p"][1])

    def to_rail(self, diff):
        """Metal1 from a column's contacts to the rail of its row."""
        half = self.rules.nm("M1.a") // 2
        if "n" in diff.contacts and diff.n == "VSS":
            self.cell.metal1(diff.x - half, cv.VSS_RAIL[1] - half, diff.x + half, diff.contacts["n"][1])
        if "p" in diff.contacts and diff.p == "VDD":
            self.cell.metal1(diff.x - half, diff.contacts["p"][0], diff.x + half, cv.VDD_RAIL[0] + half)

    def poly_strap(self, gates):
        """GatPoly bar through the pads of gates that share a net, as the fingers of one device."""
        r = self.rules
        levels = {gate.pad for gate in gates}
        if len(levels) != 1 or len({gate.net for gate in gates}) != 1:
            raise FlowError(f"{self.name}: strapped gates need one net and one pad level")
        y = self.levels[levels.pop()]
        half = r.nm("Cnt.a") // 2 + r.nm("Cnt.d")
        xs = [gate.x for gate in gates]
        crossed = [g.net for island in self.islands for g in island[1::2]
                   if g.net != gates[0].net and min(xs) < g.x < max(xs)]
        if crossed:
            raise FlowError(f"{self.name}: the strap of gate {gates[0].net} would cross gate {crossed[0]}")
        self.cell.box("GatPoly", min(xs), y - half, max(xs), y + half)

    def track(self, level, x1, x2):
        y = self.levels[level]
        half = self.rules.nm("M1.a") // 2
        self.cell.metal1(min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)
