"""Nets of a row cell routed on a grid of Metal1 and Metal2 by negotiated congestion."""
import heapq
from collections import defaultdict
from dataclasses import dataclass

from swarm_tally import FlowError
from swarm_tally import conventions as cv
from swarm_tally.layout import Diff, Gate

ROUNDS = 200
# congestion schedules tried in turn: starting pressure, its growth per round, history added per shared place,
# and whether the nets are routed in the order given or in reverse
SCHEDULES = ((0.3, 1.2, 3.0, False), (1.0, 1.2, 1.0, False), (1.0, 1.5, 1.0, False),
             (0.3, 1.2, 3.0, True), (1.0, 1.2, 1.0, True), (1.0, 1.5, 1.0, True))
HORIZONTAL_M1 = 1.5
HORIZONTAL_M2 = 1.0
VERTICAL = 1.0
VIA = 4.0


@dataclass
class Point:
    """Where a net is reached: a strip ("n", "p"), a column ("c"), a gate ("g") or a half gate ("gn", "gp")."""
    item: object
    part: str


def tracks(rules, stacks):
    """Heights of the Metal2 tracks: the two gap levels, and every 0.41 um step above and below that clears the rails."""
    pitch = rules.nm("V1.a") + 2 * rules.nm("M2.c") + rules.nm("M2.b")
    pad_half = rules.nm("V1.a") // 2 + rules.nm("V1.c1")
    low, high = stacks.levels["lo"], stacks.levels["hi"]
    bottom = cv.VSS_RAIL[1] + rules.nm("M1.b") + pad_half
    top = cv.VDD_RAIL[0] - rules.nm("M1.b") - pad_half
    below = list(range(low - pitch, bottom - 1, -pitch))[::-1]
    above = list(range(high + pitch, top + 1, pitch))
    return below + [low, high] + above


class Maze:
    """A grid whose columns are the contact and gate positions of the stacks and whose rows are the Metal2 tracks."""

    def __init__(self, cell, stacks):
        self.cell = cell
        self.stacks = stacks
        r = cell.rules
        self.half_wire = r.nm("M1.a") // 2
        self.pad_half = r.nm("V1.a") // 2 + r.nm("V1.c1")
        self.pad_side = r.nm("V1.a") // 2 + r.nm("V1.c")
        self.wire_room = self.half_wire + r.nm("M1.b")
        self.via_room = self.pad_half + r.nm("M1.b")
        self.least_m2 = r.nm("M2.d")
        self.m2_half = r.nm("V1.a") // 2 + r.nm("M2.c")
        self.m2_end = r.nm("V1.a") // 2 + r.nm("M2.c1")
        self.ys = tracks(r, stacks)
        self.anchors = defaultdict(list)
        # Metal1 pieces too small for the least area once a via lands on them, with the way a stub may grow
        self.small = {}
        least_height = -(-r.nm("M1.d") // r.nm("M1.a"))
        items = [item for island in stacks.islands for item in island]
        xs = set()
        for item in items:
            if isinstance(item, Diff) and item.contacts:
                xs.add(item.x)
                for row, net in (("n", item.n), ("p", item.p)):
                    if row in item.contacts:
                        low, high = item.contacts[row]
                        if net == "VSS":
                            low = cv.VSS_RAIL[0]
                        if net == "VDD":
                            high = cv.VDD_RAIL[1]
                        self.anchors[item.x].append((net, low, high))
                        if net not in cv.SUPPLIES and high - low < least_height:
                            self.small[(item.x, low, high)] = 1 if row == "n" else -1
            elif isinstance(item, Gate) and item.contacted:
                xs.add(item.x)
                halves = (("n", item.net), ("p", item.net_p)) if item.split else (("n", item.net),)
                for half, net in halves:
                    low, high = stacks.pad_span(item, half)
                    self.anchors[item.x].append((net, low, high))
                    self.small[(item.x, low, high)] = -1 if half == "n" else 1
        xs.update(stacks.feeds())
        self.xs = sorted(xs)
        self.place = {x: i for i, x in enumerate(self.xs)}
        # grid places held by wiring drawn outside the router, such as a via that leaves for the pass track
        self.fixed = defaultdict(set)

    def claim(self, x, net, low, high):
        """Metal1 of a net drawn outside the router, such as a column or a pin."""
        self.anchors[x].append((net, low, high))
        for key in [key for key in self.small if key[0] == x and low <= key[1] and key[2] <= high]:
            del self.small[key]

    def reserve_via(self, x, j, net):
        """A via at column x on track j drawn outside the router for net, with the places its pads keep clear."""
        i = self.place[x]
        electric = self.electric(net)
        for resource, user in ((("via", i, j), net), (("m", i, j, 2), electric), (("m", i, j, 1), electric),
                               (("m2near", i - 1, j), electric), (("m2near", i + 1, j), electric),
                               (("vianear", i - 1, j), net), (("vianear", i + 1, j), net),
                               (("vianear", i, j - 1), net), (("vianear", i, j + 1), net)):
            self.fixed[resource].add(user)

    def owner(self, i, j):
        y = self.ys[j]
        for net, low, high in self.anchors[self.xs[i]]:
            if low <= y <= high:
                return net
        return None

    def usable(self, net, i, j, room):
        """Whether a net may put Metal1 reaching room either side of track j at column i."""
        y = self.ys[j]
        for other, low, high in self.anchors[self.xs[i]]:
            if other != net and low - room < y < high + room:
                return False
        return True

    def passable(self, net, i, j):
        """Whether a net may run Metal1 up column i from track j to track j + 1."""
        low, high = self.ys[j], self.ys[j + 1]
        for other, bottom, top in self.anchors[self.xs[i]]:
            if other != net and bottom - self.wire_room < high and low < top + self.wire_room:
                return False
        return True

    def terminals(self, net, x):
        """One group of grid places for each separate piece of the net's Metal1 at x."""
        i = self.place[x]
        pieces = sorted((low, high) for other, low, high in self.anchors[x] if other == net)
        merged = []
        for low, high in pieces:
            if merged and low <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        groups = []
        for low, high in merged:
            group = [(i, j, 1) for j, y in enumerate(self.ys) if low <= y <= high]
            if not group:
                raise FlowError(f"{self.cell.name}: net {net} at x = {x} has Metal1 on no track")
            groups.append(group)
        if not groups:
            raise FlowError(f"{self.cell.name}: net {net} has no Metal1 at x = {x}")
        return groups

    def _neighbours(self, net, node):
        i, j, layer = node
        if layer == 1:
            for step in (-1, 1):
                k = i + step
                if 0 <= k < len(self.xs) and self.usable(net, k, j, self.wire_room):
                    yield (k, j, 1), HORIZONTAL_M1 * abs(self.xs[k] - self.xs[i]) / 100
            for step in (-1, 1):
                k = j + step
                if 0 <= k < len(self.ys) and self.usable(net, i, k, self.wire_room) and self.passable(net, i, min(j, k)):
                    yield (i, k, 1), VERTICAL * abs(self.ys[k] - self.ys[j]) / 100
            if self.usable(net, i, j, self.via_room):
                yield (i, j, 2), VIA
        else:
            for step in (-1, 1):
                k = i + step
                if 0 <= k < len(self.xs):
                    yield (k, j, 2), HORIZONTAL_M2 * abs(self.xs[k] - self.xs[i]) / 100
            if self.usable(net, i, j, self.via_room):
                yield (i, j, 1), VIA

    def column(self, diff, net):
        """A diffusion whose NMOS and PMOS contacts are joined straight across the gap."""
        self.stacks.column(diff)
        self.claim(diff.x, net, diff.contacts["n"][0], diff.contacts["p"][1])

    def wire(self, nets, schedules=None):
        """Route and draw nets given as points; columns are drawn and claimed first."""
        for net, points in nets.items():
            for point in points:
                if point.part == "c":
                    self.column(point.item, self.electric(net))
                elif point.part not in ("n", "p", "g", "gn", "gp"):
                    raise FlowError(f"{self.cell.name}: unknown point part {point.part}")
        trees = self.route({net: sorted({point.item.x for point in points}) for net, points in nets.items()}, schedules)
        self.draw(trees)
        return trees

    def route(self, nets, schedules=None):
        """nets: {net: [x of each point]}, each point's Metal1 already claimed. Returns {net: (nodes, edges)}."""
        for net, xs in nets.items():
            if len(xs) < 2 and len(self.terminals(self.electric(net), xs[0])) < 2:
                raise FlowError(f"{self.cell.name}: net {net} needs two points to route")
        terminals = {net: [group for x in xs for group in self.terminals(self.electric(net), x)] for net, xs in nets.items()}
        failures = []
        schedules = SCHEDULES if schedules is None else schedules
        for schedule in schedules:
            trees, shared = self._negotiate(nets, terminals, *schedule)
            if not shared:
                return trees
            failures.append(f"{len(shared)} places shared (first {shared[0]})")
        raise FlowError(f"{self.cell.name}: no routing after {ROUNDS} rounds of each of {len(schedules)} schedules: {'; '.join(failures)}")

    def _negotiate(self, nets, terminals, pressure, growth, penalty, reverse):
        history = defaultdict(float)
        trees = {}
        order = list(nets)[::-1] if reverse else list(nets)
        for round_number in range(ROUNDS):
            use = defaultdict(set, {resource: set(users) for resource, users in self.fixed.items()})
            for net in order:
                trees[net] = self._tree(net, terminals[net], use, history, pressure)
                for resource in self._resources(trees[net]):
                    # via spacing holds between the parts of one net too
                    use[resource].add(net if resource[0].startswith("via") else self.electric(net))
            shared = self._conflicts(use)
            if not shared:
                return trees, shared
            for resource in shared:
                history[resource] += penalty
            pressure *= growth
        return trees, shared

    @staticmethod
    def _conflicts(use):
        """Places a net holds while another net holds the same place or keeps it clear."""
        shared = []
        for resource, users in use.items():
            kind = resource[0]
            if kind == "m" and resource[3] == 1 and len(users) > 1:
                shared.append(resource)
            elif kind == "m" and resource[3] == 2 and len(users | use.get(("m2near", *resource[1:3]), set())) > 1:
                shared.append(resource)
            elif kind == "via" and len(users | use.get(("vianear", *resource[1:]), set())) > 1:
                shared.append(resource)
        return shared

    @staticmethod
    def electric(net):
        return net.split("/")[0]

    def _resources(self, tree):
        """Grid places a tree takes, with the neighbours that its vias and Metal2 keep from other nets."""
        nodes, edges = tree
        taken = set()
        for i, j, layer in nodes:
            taken.add(("m", i, j, layer))
            if layer == 2:
                taken.update({("m2near", i - 1, j), ("m2near", i + 1, j)})
        for (i, j, a), (k, m, b) in edges:
            if a != b:
                taken.update({("via", i, j), ("vianear", i - 1, j), ("vianear", i + 1, j),
                              ("vianear", i, j - 1), ("vianear", i, j + 1)})
                stub = self._stub(i, j, nodes, edges)
                if stub is not None:
                    taken.add(("m", i, stub, 1))
        return taken

    def _stub(self, i, j, nodes, edges):
        """The track next to a small pad or strip that a lone via on it needs for Metal1 area."""
        x, y = self.xs[i], self.ys[j]
        way = next((way for (at, low, high), way in self.small.items() if at == x and low <= y <= high), None)
        if way is None or not 0 <= j + way < len(self.ys):
            return None
        wired = any(a == b == 1 and (i, j) in ((p, q), (k, m)) for (p, q, a), (k, m, b) in edges)
        return None if wired else j + way

    def _cost(self, net, node, use, history, pressure):
        i, j, layer = node
        cost = 0.0
        for resource in [("m", i, j, layer)] + ([("m2near", i, j)] if layer == 2 else []):
            others = use.get(resource, set()) - {self.electric(net)}
            cost += history[resource] + pressure * len(others)
        return cost

    def _via_cost(self, net, i, j, use, history, pressure):
        cost = 0.0
        places = [("via", i, j), ("vianear", i, j)]
        stub = self._stub(i, j, set(), set())
        if stub is not None:
            places.append(("m", i, stub, 1))
        for resource in places:
            others = use.get(resource, set()) - {net if resource[0].startswith("via") else self.electric(net)}
            cost += history[resource] + pressure * len(others) * 2
        return cost

    def _tree(self, net, terminals, use, history, pressure):
        electric = self.electric(net)
        nodes = set(terminals[0])
        edges = set()
        vias = set()
        left = [set(group) for group in terminals[1:]]
        while left:
            targets = set().union(*left)
            best = {node: 0.0 for node in nodes}
            came = {}
            queue = [(0.0, node) for node in nodes]
            heapq.heapify(queue)
            reached = None
            while queue:
                cost, node = heapq.heappop(queue)
                if cost > best.get(node, float("inf")):
                    continue
                if node in targets:
                    reached = node
                    break
                for following, step in self._neighbours(electric, node):
                    extra = self._cost(net, following, use, history, pressure)
                    if following[2] != node[2]:
                        # two vias one column apart break the via spacing even on one net
                        if (following[0] - 1, following[1]) in vias or (following[0] + 1, following[1]) in vias:
                            continue
                        extra += self._via_cost(net, following[0], following[1], use, history, pressure)
                    total = cost + step + extra
                    if total < best.get(following, float("inf")):
                        best[following] = total
                        came[following] = node
                        heapq.heappush(queue, (total, following))
            if reached is None:
                raise FlowError(f"{self.cell.name}: net {net} cannot reach all its points")
            node = reached
            while node not in nodes:
                previous = came[node]
                edges.add((previous, node))
                if previous[2] != node[2]:
                    vias.add(node[:2])
                nodes.add(node)
                node = previous
            for group in left:
                if reached in group:
                    nodes.update(group)
            left = [group for group in left if reached not in group]
        return nodes, edges

    def draw(self, trees):
        cell = self.cell
        half = self.half_wire
        # vias of one net on neighbouring tracks of a column are joined at pad width, which leaves no notch
        landed = defaultdict(set)
        for net, (nodes, edges) in trees.items():
            landed[self.electric(net)].update((i, j) for (i, j, a), (k, m, b) in edges if a != b)
        for vias in landed.values():
            for i, j in vias:
                if (i, j + 1) in vias:
                    cell.metal1(self.xs[i] - self.pad_side, self.ys[j], self.xs[i] + self.pad_side, self.ys[j + 1])
        for net, (nodes, edges) in trees.items():
            vias = {(i, j) for (i, j, a), (k, m, b) in edges if a != b}
            for (i, j, a), (k, m, b) in edges:
                x1, x2 = sorted((self.xs[i], self.xs[k]))
                y1, y2 = sorted((self.ys[j], self.ys[m]))
                if a != b:
                    cell.via1(self.xs[i], self.ys[j])
                    stub = self._stub(i, j, nodes, edges)
                    if stub is not None:
                        cell.metal1(self.xs[i] - half, self.ys[j], self.xs[i] + half, self.ys[stub] + (half if stub > j else -half))
                elif a == 1:
                    # Metal1 between two vias of one column is as wide as their pads, which leaves no notch
                    wide = i == k and (i, j) in vias and (k, m) in vias
                    side = self.pad_side if wide else half
                    cell.metal1(x1 - side, y1 - half, x2 + side, y2 + half)
            for j in range(len(self.ys)):
                row = sorted(i for i, m, layer in nodes if layer == 2 and m == j)
                for run in self._runs(row):
                    left, right = self.xs[run[0]], self.xs[run[-1]]
                    reach = self.m2_end
                    short = self.least_m2 / (2 * self.m2_half) - (right - left + 2 * reach)
                    extra = max(0, -(-short // 20) * 10)
                    cell.box("Metal2", left - reach - extra, self.ys[j] - self.m2_half,
                             right + reach + extra, self.ys[j] + self.m2_half)

    @staticmethod
    def _runs(columns):
        runs = []
        for i in columns:
            if runs and i == runs[-1][-1] + 1:
                runs[-1].append(i)
            else:
                runs.append([i])
        return runs
