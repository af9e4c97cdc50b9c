import math
from dataclasses import dataclass, field

import klayout.db as kdb
import networkx as nx

from . import primitives as prim
from . import template as frame
from .rules import value as rule

MAX_PASSES = 20
MAX_REPAIRS = 8
GATE_LEVEL = 1

# costs in nm of wire
METAL2_FACTOR = 2
JOG_COST = 300
VIA_COST = 800
FREE_TRACK_COST = 400

SPACE = {"metal1": rule("m1_space"), "metal2": rule("m2_space"), "via1": rule("via1_space")}


class RouteError(RuntimeError):
    pass


def distance(a, b):
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def clash(shapes_a, shapes_b, same_net):
    """True where two groups of shapes break a space rule between them."""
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


@dataclass
class Routing:
    nets: dict = field(default_factory=dict)
    pin_tracks: dict = field(default_factory=dict)
    passes: int = 0


class Router:
    """Routes a placed stack on a grid graph whose nodes and edges carry the
    shapes they would draw. Metal1 runs on three channel levels and Metal2 on
    three levels joined on the inner tracks; a net may use an item only where
    its shapes keep the space rules to every other net's shapes.
    """

    def __init__(self, cell, stack, nets, pins, fixed_tracks=None):
        self.cell = cell
        self.stack = stack
        self.pins = list(pins)
        self.fixed_tracks = dict(fixed_tracks or {})
        self.tracks = frame.inner_tracks(stack.sites)
        for net, track in self.fixed_tracks.items():
            if track not in self.tracks:
                raise RouteError(f"cell {cell}: pin {net} asks for metal2 track x = {track} nm, "
                                 f"which is not an inner track of a {stack.sites}-site cell")
        self.levels = frame.channel()
        self.m2_levels = {"low": frame.M2_LOW, "mid": self.levels[GATE_LEVEL], "high": frame.M2_HIGH}
        xs = set(stack.gates) | set(self.tracks)
        xs |= {terminal.x for terminal in stack.terminals if terminal.kind == "diffusion"}
        self.xs = sorted(xs)

        self.fixed = []
        self.terminals = {net: [] for net in nets}
        self.owner = {}
        self.strips = {}
        for terminal in stack.terminals:
            if terminal.kind != "diffusion":
                continue
            shapes, span = prim.strip(terminal.x, terminal.row, terminal.width, terminal.net)
            key = ("strip", terminal.row, terminal.x)
            self.strips[key] = span
            self.owner[key] = terminal.net
            self.fixed.append((terminal.net, shapes, key))
            if terminal.net in self.terminals:
                self.terminals[terminal.net].append(key)
        for index, x in enumerate(stack.gates):
            net = stack.columns[index][0].gate
            node = ("m1", GATE_LEVEL, x)
            self.fixed.append((net, prim.gate_contact(x, self.levels[GATE_LEVEL]), ("gate", index)))
            self.owner[node] = net
            if net in self.terminals:
                self.terminals[net].append(node)
        half_rail = frame.RAIL_WIDTH // 2
        self.fixed.append(("VSS", [prim.box("metal1", 0, -half_rail, stack.width, half_rail)], ("rail", "VSS")))
        self.fixed.append(("VDD", [prim.box("metal1", 0, frame.VDD_Y - half_rail, stack.width,
                                            frame.VDD_Y + half_rail)], ("rail", "VDD")))
        for net in self.pins:
            if net not in self.terminals:
                raise RouteError(f"cell {cell}: pin {net} is on no device")
            self.terminals[net].append(("pin", net))
        self.graph = self._graph()
        self._index()

    def _pin_box(self):
        middle = self.levels[GATE_LEVEL]
        low = (middle - frame.PIN_MIN_HEIGHT // 2) // 5 * 5
        return low, low + frame.PIN_MIN_HEIGHT

    def _m1(self, level, x0, x1):
        y = self.levels[level]
        half = frame.level_height(level) // 2
        return [prim.box("metal1", x0 - prim.M1_WIDTH // 2, y - half, x1 + prim.M1_WIDTH // 2, y + half)]

    def _m2(self, y0, y1, x0, x1):
        half = prim.M2_WIDTH // 2
        return [prim.box("metal2", x0 - half, y0 - half, x1 + half, y1 + half)]

    def _graph(self):
        graph = nx.Graph()
        levels = range(len(self.levels))
        for level in levels:
            for x in self.xs:
                graph.add_node(("m1", level, x), shapes=self._m1(level, x, x))
            for left, right in zip(self.xs, self.xs[1:]):
                graph.add_edge(("m1", level, left), ("m1", level, right), weight=right - left,
                               kind="wire", shapes=self._m1(level, left, right))
        for x in self.xs:
            for level in list(levels)[:-1]:
                low, high = self.levels[level], self.levels[level + 1]
                shapes = [prim.box("metal1", x - prim.M1_WIDTH // 2, low - frame.level_height(level) // 2,
                                   x + prim.M1_WIDTH // 2, high + frame.level_height(level + 1) // 2)]
                graph.add_edge(("m1", level, x), ("m1", level + 1, x), weight=JOG_COST, kind="jog", shapes=shapes)
            graph.add_edge(("m1", GATE_LEVEL, x), ("m2", "mid", x), weight=VIA_COST, kind="via",
                           shapes=prim.via1(x, self.levels[GATE_LEVEL]))
        for name, y in self.m2_levels.items():
            for x in self.xs:
                graph.add_node(("m2", name, x), shapes=self._m2(y, y, x, x))
            for left, right in zip(self.xs, self.xs[1:]):
                graph.add_edge(("m2", name, left), ("m2", name, right), weight=METAL2_FACTOR * (right - left),
                               kind="wire", shapes=self._m2(y, y, left, right))
        for x in self.tracks:
            for lower, upper in (("low", "mid"), ("mid", "high")):
                y0, y1 = self.m2_levels[lower], self.m2_levels[upper]
                graph.add_edge(("m2", lower, x), ("m2", upper, x), weight=METAL2_FACTOR * (y1 - y0),
                               kind="track", shapes=self._m2(y0, y1, x, x))
        for key, (low, high) in self.strips.items():
            _, row, x = key
            graph.add_node(key, shapes=[])
            half = prim.M1_WIDTH // 2
            if row == "nmos":
                riser = [prim.box("metal1", x - half, high - half, x + half, self.levels[0] + half)]
                graph.add_edge(key, ("m1", 0, x), weight=0, kind="riser", shapes=riser)
                via = prim.via1(x, frame.M2_LOW)
                graph.add_edge(key, ("m2", "low", x), weight=VIA_COST, kind="via", shapes=via)
            else:
                riser = [prim.box("metal1", x - half, self.levels[2] - half, x + half, low + half)]
                graph.add_edge(key, ("m1", 2, x), weight=0, kind="riser", shapes=riser)
                via = prim.via1(x, frame.M2_HIGH)
                graph.add_edge(key, ("m2", "high", x), weight=VIA_COST, kind="via", shapes=via)
        low, high = self._pin_box()
        for net in self.pins:
            for x in ([self.fixed_tracks[net]] if net in self.fixed_tracks else self.tracks):
                box = prim.box("metal2", x - frame.PIN_WIDTH // 2, low, x + frame.PIN_WIDTH // 2, high)
                graph.add_edge(("pin", net), ("m2", "mid", x), weight=0 if net in self.fixed_tracks
                               else FREE_TRACK_COST, kind="pin", shapes=[box])
            graph.nodes[("pin", net)]["shapes"] = []
        return graph

    def _items(self):
        for node, data in self.graph.nodes(data=True):
            yield node, data.get("shapes", [])
        for a, b, data in self.graph.edges(data=True):
            yield (a, b), data["shapes"]

    def _index(self):
        """Pairs of graph items, and items and fixed shapes, that break a space rule."""
        entries = []
        for key, shapes in self._items():
            if shapes:
                entries.append((key, shapes) + extent(shapes))
        self.clashes = {key: set() for key, *_ in entries}
        self.fixed_clashes = {key: [] for key, *_ in entries}
        entries.sort(key=lambda entry: entry[2])
        reach = max(SPACE.values())
        for index, (key, shapes, left, right) in enumerate(entries):
            for other, other_shapes, other_left, _ in entries[index + 1:]:
                if other_left >= right + reach:
                    break
                if clash(shapes, other_shapes, same_net=False):
                    self.clashes[key].add(other)
                    self.clashes[other].add(key)
            for net, fixed_shapes, fixed_key in self.fixed:
                if clash(shapes, fixed_shapes, same_net=False):
                    self.fixed_clashes[key].append((net, fixed_key))

    def _free(self, net, used, banned):
        """A test of whether a net may use a node or an edge, given the items that other nets use."""
        memo = {}

        def free(key):
            if key not in memo:
                memo[key] = self._item_free(net, used, banned, key)
            return memo[key]

        def node_free(node):
            return (node[0] != "pin" or node[1] == net) and free(node)

        def edge_free(a, b):
            return node_free(a) and node_free(b) and free((a, b)) and free((b, a))

        return node_free, edge_free

    def _item_free(self, net, used, banned, key):
        if key in banned:
            return False
        for other_net, _ in self.fixed_clashes.get(key, ()):
            if other_net != net:
                return False
        for other in self.clashes.get(key, ()):
            owner = used.get(other)
            if owner is not None and owner != net:
                return False
        owner = self.owner.get(key)
        return owner is None or owner == net

    def _tree(self, net, used, banned):
        """A Steiner tree by shortest paths from the growing tree; the pin joins
        last, so that no path runs through its virtual node from track to track."""
        terminals = sorted(self.terminals[net], key=lambda point: point[0] == "pin")
        node_free, edge_free = self._free(net, used, banned)

        def weight(pin_allowed):
            def cost(a, b, data):
                if not pin_allowed and "pin" in (a[0], b[0]):
                    return None
                return data["weight"] if edge_free(a, b) else None
            return cost

        tree = {terminals[0]}
        edges = set()
        for target in terminals[1:]:
            if target in tree:
                continue
            # sorted, so that ties between equal paths break alike whatever the hash seed
            sources = sorted((node for node in tree if node_free(node) and node[0] != "pin"), key=repr)
            if not node_free(target) or not sources:
                return None
            try:
                _, path = nx.multi_source_dijkstra(self.graph, sources, target=target,
                                                   weight=weight(target[0] == "pin"))
            except nx.NetworkXNoPath:
                return None
            edges.update(zip(path, path[1:]))
            tree.update(path)
        return tree, edges

    def _edge_key(self, a, b):
        return (a, b) if (a, b) in self.clashes or (a, b) in self.fixed_clashes else (b, a)

    def _shapes(self, net, tree, edges):
        groups = []
        for node in tree:
            shapes = self.graph.nodes[node].get("shapes", [])
            if shapes:
                groups.append((node, shapes))
        for a, b in edges:
            groups.append((self._edge_key(a, b), self.graph.edges[a, b]["shapes"]))
        for fixed_net, shapes, key in self.fixed:
            if fixed_net == net:
                groups.append((key, shapes))
        return groups

    def _self_clashes(self, net, tree, edges):
        """Items of one net whose merged shapes leave a space or notch under the rule."""
        groups = self._shapes(net, tree, edges)
        bad = set()
        for marker in space_markers([shapes for _, shapes in groups]):
            for key, shapes in groups:
                if key in self.clashes and any(distance(b, marker) == 0 for _, b in shapes):
                    bad.add(key)
        return bad

    def _route_net(self, net, used):
        if len(self.terminals[net]) < 2:
            return set(self.terminals[net]), set()
        banned = set()
        for _ in range(MAX_REPAIRS):
            result = self._tree(net, used, banned)
            if result is None:
                return None
            bad = self._self_clashes(net, *result)
            bad -= set(self.terminals[net])
            if not bad:
                return result
            banned |= bad
        return None

    def _span(self, net):
        xs = [point[2] for point in self.terminals[net] if point[0] in ("m1", "strip")]
        return (max(xs) - min(xs) if xs else 0, net)

    def _claim(self, net, result, used):
        tree, edges = result
        for node in tree:
            used[node] = net
        for a, b in edges:
            used[(a, b)] = net
            used[(b, a)] = net

    def route(self, nets):
        queue = sorted(nets, key=self._span)
        used = {}
        routing = Routing()
        while queue:
            net = queue.pop(0)
            result = self._route_net(net, used)
            if result is None:
                routing.passes += 1
                if routing.passes > MAX_PASSES:
                    raise RouteError(f"cell {self.cell}: net {net} is still open after {MAX_PASSES} rip-up passes")
                alone = self._route_net(net, {})
                if alone is None:
                    raise RouteError(f"cell {self.cell}: net {net} cannot be routed even with no other route")
                items = set(alone[0]) | set(alone[1]) | {(b, a) for a, b in alone[1]}
                victims = set()
                for item in items:
                    for other in self.clashes.get(item, ()):
                        owner = used.get(other)
                        if owner is not None and owner != net:
                            victims.add(owner)
                victims = sorted(victims)
                for key in [key for key, owner in used.items() if owner in victims]:
                    del used[key]
                for victim in victims:
                    routing.nets.pop(victim, None)
                queue = [net] + victims + [other for other in queue if other not in victims]
                continue
            self._claim(net, result, used)
            routing.nets[net] = result
        for net in self.pins:
            for a, b in routing.nets[net][1]:
                if ("pin", net) in (a, b):
                    routing.pin_tracks[net] = (b if a[0] == "pin" else a)[2]
        self.verify(routing)
        return routing

    def metal_area(self, routing):
        """Metal1 and Metal2 that the routes add to the strips and gate pads, in nm2."""
        total = 0
        for net, (tree, edges) in routing.nets.items():
            for key, shapes in self._shapes(net, tree, edges):
                if key[0] in ("strip", "gate"):
                    continue
                total += sum((b[2] - b[0]) * (b[3] - b[1]) for layer, b in shapes if layer in ("metal1", "metal2"))
        return total

    def verify(self, routing):
        self.check_pieces(routing)
        self.check_spacing(routing)

    def check_pieces(self, routing):
        """Every net in one piece, joined to at most one pin track."""
        for net, (tree, edges) in routing.nets.items():
            piece = nx.Graph()
            piece.add_nodes_from(node for node in tree if node[0] != "pin")
            piece.add_edges_from((a, b) for a, b in edges if "pin" not in (a[0], b[0]))
            pins = [edge for edge in edges if "pin" in (edge[0][0], edge[1][0])]
            if len(pins) > 1 or (piece.number_of_nodes() and not nx.is_connected(piece)):
                raise RouteError(f"cell {self.cell}: net {net} is not in one piece")

    def check_spacing(self, routing):
        """No short between nets, and every space in the slice keeps its rule."""
        groups = []
        for net, (tree, edges) in routing.nets.items():
            groups += [(net, shapes) for _, shapes in self._shapes(net, tree, edges)]
        routed = set(routing.nets)
        groups += [(net, shapes) for net, shapes, _ in self.fixed if net not in routed]
        for index, (net, shapes) in enumerate(groups):
            for other_net, other_shapes in groups[index + 1:]:
                if net != other_net and clash(shapes, other_shapes, same_net=False):
                    raise RouteError(f"cell {self.cell}: nets {net} and {other_net} come closer than "
                                     f"the space rule near x = {extent(shapes)[0]} nm")
        markers = space_markers([shapes for _, shapes in groups])
        if markers:
            raise RouteError(f"cell {self.cell}: a space or notch under the rule at {markers[0]} nm")


def space_markers(groups):
    """Boxes of every space or notch under the rule in the merged shapes."""
    markers = []
    for layer, space in SPACE.items():
        region = kdb.Region()
        for shapes in groups:
            for shape_layer, box in shapes:
                if shape_layer == layer:
                    region.insert(kdb.Box(*box))
        region.merge()
        for pair in region.space_check(space).each():
            box = pair.bbox()
            markers.append((box.left, box.bottom, box.right, box.top))
    return markers


def draw(shapes, router, routing):
    for net, shapes_of_net, key in router.fixed:
        if key[0] in ("strip", "gate"):
            shapes.add_all(shapes_of_net)
    for net, (tree, edges) in sorted(routing.nets.items()):
        for node in sorted(tree, key=repr):
            shapes.add_all(router.graph.nodes[node].get("shapes", []))
        for a, b in sorted(edges, key=repr):
            data = router.graph.edges[a, b]
            if data["kind"] == "pin":
                layer, box = data["shapes"][0]
                shapes.pin(net, layer, *box)
            else:
                shapes.add_all(data["shapes"])
