import heapq
import math
from dataclasses import dataclass, field

import klayout.db as kdb
import networkx as nx

from . import primitives as prim
from . import template as frame
from .rules import value as rule

MAX_PASSES = 50
FIRST_PRESENT = 0.2
PRESENT_GROWTH = 1.5
HISTORY_STEP = 100

# costs in nm of Metal1 wire
NODE_COST = 10
SHIFT_COST = 80
VIA_COST = 1500
METAL2_FACTOR = 4

PIN_YS = frame.SLICE_TRACKS
RAILS = ("VDD", "VSS")

# a free pin lies on a track within this reach of its net's devices
PIN_REACH = frame.M2_PITCH

SPACE = {
    "metal1": rule("m1_space"),
    "metal2": rule("m2_space"),
    "via1": rule("via1_space"),
    "gatpoly": rule("poly_space"),
    "cont": rule("cont_space"),
}
EDGE_KEEP = {
    "gatpoly": frame.EDGE_POLY,
    "metal1": frame.EDGE_METAL1,
    "metal2": -(-rule("m2_space") // 2 // 5) * 5,
}
FORBIDDEN = "forbidden"


class RouteError(RuntimeError):
    pass


def distance(a, b):
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def clash(shapes_a, shapes_b, same_net):
    """True where two groups of shapes break a space rule between them; shapes of one net may touch."""
    for layer_a, box_a in shapes_a:
        space = SPACE.get(layer_a)
        if space is None:
            continue
        for layer_b, box_b in shapes_b:
            if layer_a != layer_b:
                continue
            gap = distance(box_a, box_b)
            if gap < space and (not same_net or gap > 0):
                return True
    return False


def extent(shapes):
    return min(b[0] for _, b in shapes), max(b[2] for _, b in shapes)


def centre(shapes):
    x0, x1 = extent(shapes)
    y0, y1 = min(b[1] for _, b in shapes), max(b[3] for _, b in shapes)
    return (x0 + x1) / 2000, (y0 + y1) / 2000


def space_pairs(groups):
    """KLayout's edge pair of every space or notch under the rule in the merged shapes, with its layer."""
    pairs = []
    for layer, space in SPACE.items():
        region = kdb.Region()
        for shapes in groups:
            for shape_layer, box in shapes:
                if shape_layer == layer:
                    region.insert(kdb.Box(*box))
        region.merge()
        pairs += [(layer, pair) for pair in region.space_check(space).each()]
    return pairs


def space_markers(groups):
    """Boxes of every space or notch under the rule in the merged shapes."""
    markers = []
    for layer, pair in space_pairs(groups):
        box = pair.bbox()
        markers.append((layer, (box.left, box.bottom, box.right, box.top)))
    return markers


@dataclass
class Routing:
    nets: dict = field(default_factory=dict)
    passes: int = 0
    pin_tracks: dict = field(default_factory=dict)


class Grid:
    """The routing grid of one placed slice.

    Metal1 nodes lie on the slice tracks at every gate, moved-pad, contact and
    Metal2 track position, joined by wires along the tracks and across them.
    A gate is reached at one of its pads, a source or drain at one of its
    contact sites and a pin at a Via1 under its Metal2 rectangle. Every node
    and edge carries the shapes that it draws, and two items clash where their
    shapes break a space rule.
    """

    def __init__(self, cell, stack, nets, pins, fixed_tracks=None, metal2_levels=False):
        self.cell = cell
        self.stack = stack
        # nets inside shared diffusion have no terminal and need no wire
        self.nets = sorted(net for net in nets if any(t.net == net for t in stack.terminals))
        self.pins = list(pins)
        self.fixed_tracks = dict(fixed_tracks or {})
        self.tracks = frame.inner_tracks(stack.sites)
        for net, track in sorted(self.fixed_tracks.items()):
            if track not in self.tracks:
                raise RouteError(f"cell {cell}: pin {net} asks for Metal2 track x = {track} nm, "
                                 f"which is not an inner track of a {stack.sites}-site cell")
        for net in self.pins:
            if not any(t.net == net for t in stack.terminals):
                raise RouteError(f"cell {cell}: pin {net} is on no device")
        self.metal2_levels = metal2_levels
        self.ys = frame.SLICE_TRACKS

        self.fixed = []
        self.sites = {}
        self.terminal_sites = []
        for terminal in stack.terminals:
            if terminal.kind != "diffusion":
                continue
            ys = prim.site_ys(terminal.row, terminal.width)
            self.terminal_sites.append((terminal, ys))
            for y in ys:
                self.sites[(terminal.x, y)] = terminal.net
            if terminal.net in RAILS:
                self.fixed.append((terminal.net, strap(terminal, ys[0])))
        half_rail = frame.RAIL_WIDTH // 2
        self.rails = [prim.box("metal1", 0, y - half_rail, stack.width, y + half_rail)
                      for y in (frame.VSS_Y, frame.VDD_Y)]
        self.fixed += [("VSS", [self.rails[0]]), ("VDD", [self.rails[1]])]
        for index in range(len(stack.gates)):
            self.fixed.append((stack.columns[index][0].gate, [prim.gate_line(stack, index)]))
        self.active = prim.active_shapes(stack)

        self.graph = self._graph()
        self._index()

    # grid
    def _graph(self):
        graph = nx.Graph()
        stack = self.stack
        xs = set(stack.gates) | set(self.tracks)
        xs |= {x + shift for x in stack.gates for shift in (-prim.PAD_SHIFT, prim.PAD_SHIFT)}
        xs |= {terminal.x for terminal in stack.terminals if terminal.kind == "diffusion"}
        self.xs = sorted(xs)
        half = prim.M1_WIDTH // 2

        for x in self.xs:
            for y in self.ys:
                if (x, y) in self.sites:
                    shapes = [prim.site_metal(x, y)]
                else:
                    shapes = [prim.box("metal1", x - half, y - half, x + half, y + half)]
                graph.add_node(("m1", x, y), shapes=shapes, cost=NODE_COST, owner=None)
        for y in self.ys:
            for left, right in zip(self.xs, self.xs[1:]):
                graph.add_edge(("m1", left, y), ("m1", right, y), cost=right - left,
                               shapes=[prim.box("metal1", left - half, y - half, right + half, y + half)])
        for x in self.xs:
            for low, high in zip(self.ys, self.ys[1:]):
                graph.add_edge(("m1", x, low), ("m1", x, high), cost=high - low,
                               shapes=[prim.box("metal1", x - half, low - half, x + half, high + half)])

        # gate pads, moved sideways where a crossing needs room
        for index, gate_x in enumerate(stack.gates):
            net = stack.columns[index][0].gate
            for shift in (0, -prim.PAD_SHIFT, prim.PAD_SHIFT):
                for y in self.ys:
                    shapes = prim.gate_pad(gate_x + shift, y, shift != 0)
                    if not self._pad_fits(shapes):
                        continue
                    node = ("pad", index, shift, y)
                    graph.add_node(node, shapes=shapes, cost=NODE_COST + (SHIFT_COST if shift else 0), owner=net)
                    graph.add_edge(node, ("m1", gate_x + shift, y), cost=0, shapes=[])

        # via1 on the inner tracks, metal2 jumpers along them and, where asked, two horizontal levels
        half_m2 = prim.M2_WIDTH // 2
        for x in self.tracks:
            for y in self.ys:
                graph.add_node(("m2", x, y), shapes=[prim.box("metal2", x - half_m2, y - half_m2, x + half_m2,
                                                              y + half_m2)], cost=NODE_COST, owner=None)
                graph.add_edge(("m1", x, y), ("m2", x, y), cost=VIA_COST, kind="via", shapes=prim.via_stack(x, y))
            for low, high in zip(self.ys, self.ys[1:]):
                graph.add_edge(("m2", x, low), ("m2", x, high), cost=METAL2_FACTOR * (high - low),
                               kind="jumper", shapes=[jumper(x, low, high)])
        if self.metal2_levels:
            for y in frame.M2_LEVELS:
                for left, right in zip(self.tracks, self.tracks[1:]):
                    shapes = [prim.box("metal2", left - half_m2, y - half_m2, right + half_m2, y + half_m2)]
                    graph.add_edge(("m2", left, y), ("m2", right, y), cost=METAL2_FACTOR * (right - left),
                                   kind="level", shapes=shapes)

        # pins
        for net in self.pins:
            xs = [t.x for t in stack.terminals if t.net == net]
            near = [x for x in self.tracks if min(xs) - PIN_REACH <= x <= max(xs) + PIN_REACH]
            for x in [self.fixed_tracks[net]] if net in self.fixed_tracks else near:
                for y in PIN_YS:
                    node = ("pin", net, x, y)
                    graph.add_node(node, shapes=prim.pin_stack(x, y), cost=VIA_COST, owner=net)
                    graph.add_edge(node, ("m1", x, y), cost=0, shapes=[])
        return graph

    def _pad_fits(self, shapes):
        """Gat.d from every Activ and Cnt.e from every Activ."""
        for layer, pad in shapes:
            if layer not in ("gatpoly", "cont"):
                continue
            space = rule("poly_active_space") if layer == "gatpoly" else rule("poly_cont_active_space")
            for _, active in self.active:
                if distance(pad, active) < space:
                    return False
        return True

    def _index(self):
        """Items (nodes, then edges) with integer ids, their costs and owners, and every clash between them."""
        self.keys = sorted(self.graph.nodes, key=repr)
        ids = {key: number for number, key in enumerate(self.keys)}
        self.node_count = len(self.keys)
        self.shapes = [self.graph.nodes[key]["shapes"] for key in self.keys]
        self.cost = [self.graph.nodes[key]["cost"] for key in self.keys]
        self.owner = [self.graph.nodes[key]["owner"] for key in self.keys]
        self.kind = [key[0] for key in self.keys]
        self.adjacency = [[] for _ in self.keys]
        for a, b in sorted((tuple(sorted((ids[a], ids[b]))) for a, b in self.graph.edges)):
            data = self.graph.edges[self.keys[a], self.keys[b]]
            item = len(self.shapes)
            self.keys.append((self.keys[a], self.keys[b]))
            self.shapes.append(data["shapes"])
            self.cost.append(data["cost"])
            self.owner.append(None)
            self.kind.append(data.get("kind", "wire"))
            self.adjacency[a].append((b, item))
            self.adjacency[b].append((a, item))
        self.ids = ids

        # the only net that may use an item, from the fixed shapes it touches
        self.allowed = [None] * len(self.shapes)
        for item, shapes in enumerate(self.shapes):
            if not shapes:
                continue
            if self._off_edge(shapes):
                self.allowed[item] = FORBIDDEN
                continue
            for net, fixed_shapes in self.fixed:
                if clash(shapes, fixed_shapes, same_net=True):
                    self.allowed[item] = FORBIDDEN
                elif clash(shapes, fixed_shapes, same_net=False):
                    if self.allowed[item] not in (None, net):
                        self.allowed[item] = FORBIDDEN
                    else:
                        self.allowed[item] = net
            owner = self.owner[item]
            if owner is not None and self.allowed[item] not in (None, owner):
                self.allowed[item] = FORBIDDEN

        # clashes between items, each item with itself; items a rule's reach apart in x or y cannot clash
        entries = sorted((extent(shapes) + (item,) for item, shapes in enumerate(self.shapes) if shapes))
        heights = {item: (min(b[1] for _, b in self.shapes[item]), max(b[3] for _, b in self.shapes[item]))
                   for _, _, item in entries}
        reach = max(SPACE.values())
        self.near = [[item] if shapes else [] for item, shapes in enumerate(self.shapes)]
        for position, (left, right, item) in enumerate(entries):
            bottom, top = heights[item]
            for other_left, _, other in entries[position + 1:]:
                if other_left >= right + reach:
                    break
                other_bottom, other_top = heights[other]
                if other_bottom >= top + reach or bottom >= other_top + reach:
                    continue
                if clash(self.shapes[item], self.shapes[other], same_net=False):
                    self.near[item].append(other)
                    self.near[other].append(item)

    def _off_edge(self, shapes):
        for layer, box in shapes:
            keep = EDGE_KEEP.get(layer)
            if keep is not None and (box[0] < keep or self.stack.width - box[2] < keep):
                return True
        return False

    # terminals of a net, each a list of the nodes that can reach it
    def terminals(self, net):
        found = []
        for terminal, ys in self.terminal_sites:
            if terminal.net == net:
                found.append(sorted(self.ids[("m1", terminal.x, y)] for y in ys))
        for index in range(len(self.stack.gates)):
            if self.stack.columns[index][0].gate == net:
                pads = [self.ids[key] for key in self.graph.nodes if key[0] == "pad" and key[1] == index]
                if not pads:
                    raise RouteError(f"cell {self.cell}: the gate of {net} at x = {self.stack.gates[index]} nm "
                                     "has no room for a pad")
                found.append(sorted(pads))
        if net in self.pins:
            found.append(sorted(self.ids[key] for key in self.graph.nodes if key[0] == "pin" and key[1] == net))
        return found

    def span(self, net):
        xs = [t.x for t in self.stack.terminals if t.net == net]
        return (max(xs) - min(xs), net)

    def usable(self, item, net):
        allowed = self.allowed[item]
        if allowed == FORBIDDEN or allowed not in (None, net):
            return False
        return self.owner[item] in (None, net)

    def where(self, item):
        x, y = centre(self.shapes[item])
        return f"({x:.3f}, {y:.3f}) um"


def strap(terminal, y):
    """A source on a rail: Metal1 from the rail to its first Cont."""
    rail = frame.VSS_Y if terminal.net == "VSS" else frame.VDD_Y
    half = prim.M1_WIDTH // 2
    return [
        prim.box("metal1", terminal.x - half, min(rail, y), terminal.x + half, max(rail, y)),
        prim.site_metal(terminal.x, y),
        prim.contact(terminal.x, y),
    ]


def jumper(x, low, high):
    """Metal2 between two Via1 on one track, long enough for M2.d."""
    half = prim.HALF_VIA + prim.VIA_M2_END
    y0, y1 = low - half, high + half
    short = -(-rule("m2_area") // prim.M2_WIDTH) - (y1 - y0)
    if short > 0:
        grow = -(-short // 2 // 5) * 5
        y0, y1 = y0 - grow, y1 + grow

    # a jumper grown past an edge of the metal2 band is moved back into it
    move = max(frame.METAL2_BAND_LOW - y0, 0) - max(y1 - frame.METAL2_BAND_HIGH, 0)
    y0, y1 = y0 + move, y1 + move
    return prim.box("metal2", x - prim.M2_WIDTH // 2, y0, x + prim.M2_WIDTH // 2, y1)


class Router:
    """Negotiated congestion: every net is routed in a fixed order, items that
    several nets want grow dearer, and every net is routed again while a clash
    is left, for at most MAX_PASSES passes."""

    def __init__(self, grid):
        self.grid = grid

    def route(self):
        grid = self.grid
        order = sorted(grid.nets, key=grid.span)
        terminals = {net: grid.terminals(net) for net in order}
        history = [0.0] * len(grid.shapes)
        users = [set() for _ in grid.shapes]
        # for each item, the nets on every item that clashes with it, counted once for each such item
        crowd = [0] * len(grid.shapes)
        routes = {}
        present = FIRST_PRESENT
        clashes = []
        for passes in range(1, MAX_PASSES + 1):
            for net in order:
                if net in routes:
                    for item in routes[net]:
                        users[item].discard(net)
                        for other in grid.near[item]:
                            crowd[other] -= 1
                routes[net] = self._route_net(net, terminals[net], history, crowd, present)
                for item in routes[net]:
                    users[item].add(net)
                    for other in grid.near[item]:
                        crowd[other] += 1
            clashes = self._clashes(routes, users)
            if not clashes:
                return self._result(routes, passes)
            for item in sorted({item for pair in clashes for item in pair[2:]}):
                history[item] += HISTORY_STEP
            present *= PRESENT_GROWTH
        net, other, item, _ = clashes[0]
        raise RouteError(f"cell {grid.cell}: nets {net} and {other} still clash after {MAX_PASSES} passes, "
                         f"near {grid.where(item)}")

    def _clashes(self, routes, users):
        found = []
        for net in sorted(routes):
            for item in sorted(routes[net]):
                for other in self.grid.near[item]:
                    for other_net in sorted(users[other]):
                        if other_net != net:
                            found.append((net, other_net, item, other))
        return found

    def _route_net(self, net, terminals, history, crowd, present):
        """The net's tree, with every other net's route in place. The net's own route is taken out before,
        so an item's crowd counts other nets only."""
        grid = self.grid
        memo = {}

        def cost(item):
            if item not in memo:
                if not grid.usable(item, net):
                    memo[item] = None
                else:
                    memo[item] = (grid.cost[item] + history[item]) * (1 + present * crowd[item])
            return memo[item]

        if len(terminals) < 2 and net not in grid.pins:
            raise RouteError(f"cell {grid.cell}: net {net} has one terminal and no pin")
        start = [node for node in terminals[0] if cost(node) is not None]
        tree = set()
        sources = {node: cost(node) for node in start}
        left = [set(nodes) for nodes in terminals[1:]]
        if not left:
            best = min(sources, key=lambda node: (sources[node], node))
            return {best}
        while left:
            targets = set().union(*left)
            path = self._search(sources, targets, cost)
            if path is None:
                reached = sorted(tree) or start
                raise RouteError(f"cell {grid.cell}: net {net} finds no path from {grid.where(reached[0])} "
                                 f"to {len(left)} more of its terminals")
            tree.update(path)
            left = [nodes for nodes in left if not nodes & tree]
            sources = {item: 0.0 for item in tree if item < grid.node_count}
        return tree

    def _search(self, sources, targets, cost):
        grid = self.grid
        best = dict(sources)
        heap = [(value, node) for node, value in sorted(sources.items())]
        heapq.heapify(heap)
        previous = {}
        while heap:
            value, node = heapq.heappop(heap)
            if value > best[node]:
                continue
            if node in targets:
                path = {node}
                while node in previous:
                    node, edge = previous[node]
                    path.update((node, edge))
                return path
            for neighbour, edge in grid.adjacency[node]:
                edge_cost = cost(edge)
                if edge_cost is None:
                    continue
                node_cost = cost(neighbour)
                if node_cost is None:
                    continue
                total = value + edge_cost + node_cost
                if total < best.get(neighbour, math.inf):
                    best[neighbour] = total
                    previous[neighbour] = (node, edge)
                    heapq.heappush(heap, (total, neighbour))
        return None

    def _result(self, routes, passes):
        grid = self.grid
        routing = Routing(passes=passes)
        for net in sorted(routes):
            routing.nets[net] = routes[net]
            for item in routes[net]:
                key = grid.keys[item]
                if key[0] == "pin":
                    routing.pin_tracks[net] = key[2]
        return routing
