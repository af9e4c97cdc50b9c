import gdstk
import klayout.db as kdb

from . import contacts
from . import primitives as prim
from . import router
from . import template as frame
from .rules import value as rule

GAP_ROUNDS = 4
ROOM_ROUNDS = 4
ROOM_RULES = ("cont_size", "cont_space", "cont_active_enclosure", "diff_cont_gate_space")


class Drawing:
    """Shapes of every net of a routed slice, with the fixed ones, before they go into the cell."""

    def __init__(self, grid, routing):
        self.grid = grid
        self.nets = {}
        self.pins = {}
        for net, shapes in grid.fixed:
            self.nets.setdefault(net, []).extend(shapes)
        for net in sorted(routing.nets):
            for item in sorted(routing.nets[net]):
                key = grid.keys[item]
                shapes = list(grid.shapes[item])
                if key[0] == "pin":
                    self.pins[net] = next(box for layer, box in shapes if layer == "metal2")
                    shapes = [(layer, box) for layer, box in shapes if layer != "metal2"]
                elif key[0] == "m1" and grid.sites.get(key[1:]) == net:
                    shapes.append(prim.contact(*key[1:]))
                self.nets.setdefault(net, []).extend(shapes)
            if net in self.pins:
                self.nets[net].append(("metal2", self.pins[net]))

    def others(self, net):
        return [(other, shapes) for other, shapes in sorted(self.nets.items()) if other != net]

    def fits(self, net, shapes):
        """A candidate keeps every space rule to other nets; spaces inside its own net are closed later."""
        return not any(router.clash(shapes, other_shapes, same_net=False) for _, other_shapes in self.others(net))

    def contact_fill(self):
        """A Cont, with its Metal1 joined along the terminal's column, on every further site where it fits,
        outwards from the sites that the route uses and never past a site left empty."""
        filled = []
        half = prim.M1_WIDTH // 2
        for terminal, ys in sorted(self.grid.terminal_sites, key=lambda entry: (entry[0].x, entry[0].row)):
            own = self.nets.get(terminal.net, [])
            ys = sorted(ys)
            done = [index for index, y in enumerate(ys) if prim.contact(terminal.x, y) in own]
            if not done:
                raise router.RouteError(f"cell {self.grid.cell}: the {terminal.row} terminal of {terminal.net} "
                                        f"at x = {terminal.x} nm has no Cont")
            for step, start in ((-1, min(done)), (1, max(done))):
                index = start + step
                while 0 <= index < len(ys) and index not in done:
                    y, last = ys[index], ys[index - step]
                    shapes = [
                        prim.contact(terminal.x, y),
                        prim.site_metal(terminal.x, y),
                        prim.box("metal1", terminal.x - half, min(y, last) - half, terminal.x + half,
                                 max(y, last) + half),
                    ]
                    if not self.fits(terminal.net, shapes):
                        break
                    self.nets[terminal.net].extend(shapes)
                    filled.append((terminal.net, terminal.x, y))
                    index += step
        return filled

    def close_gaps(self):
        """Fill every space under M1.b between shapes of one net, where the fill keeps clear of other nets.
        A fill can leave a new notch beside it, so the search runs again up to GAP_ROUNDS times."""
        for _ in range(GAP_ROUNDS):
            added = False
            for net in sorted(self.nets):
                for layer, pair in router.space_pairs([self.nets[net]]):
                    if layer != "metal1":
                        continue
                    fill = (layer, on_grid(facing(pair)))
                    if self.fits(net, [fill]):
                        self.nets[net].append(fill)
                        added = True
            if not added:
                return

    def grow_small_pieces(self):
        """Lengthen a Metal1 piece under M1.d along one of its wires, where that keeps clear of other nets."""
        limit = rule("m1_area")
        for net in sorted(self.nets):
            boxes = [box for layer, box in self.nets[net] if layer == "metal1"]
            for polygon in gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in boxes], [], "or"):
                if polygon.area() >= limit:
                    continue
                inside = [b for b in boxes if polygon.contain(((b[0] + b[2]) / 2, (b[1] + b[3]) / 2))]
                for grown in growths(inside, limit - polygon.area()):
                    piece = gdstk.boolean([polygon, gdstk.rectangle(grown[:2], grown[2:])], [], "or")
                    if sum(p.area() for p in piece) >= limit and self.fits(net, [("metal1", grown)]):
                        self.nets[net].append(("metal1", grown))
                        break

    def fill_rooms(self):
        """A Cont, with the Metal1 endcaps it needs, wherever a net's Metal1 lies over its own source or drain
        with room for one, as the contact rule asks."""
        sizes = {name: rule(name) for name in ROOM_RULES}
        activ = region(box for _, box in self.grid.active)
        for _ in range(ROOM_ROUNDS):
            added = False
            gate = region(box for shapes in self.nets.values() for layer, box in shapes if layer == "gatpoly")
            for net in sorted(self.nets):
                cont = region(box for shapes in self.nets.values() for layer, box in shapes if layer == "cont")
                metal = region(box for layer, box in self.nets[net] if layer == "metal1")
                for _, room in contacts.rooms(activ, gate, cont, metal, sizes):
                    if room is None or room.is_empty():
                        continue
                    for x, y in contacts.places(room, sizes["cont_size"]):
                        self._room_contact(net, room, round(x / 5) * 5, round(y / 5) * 5)
                        added = True
                        break
            if not added:
                return
        raise router.RouteError(f"cell {self.grid.cell}: Metal1 over a source or drain still leaves room for a Cont "
                                f"after {ROOM_ROUNDS} rounds of filling")

    def _room_contact(self, net, room, x, y):
        half = prim.HALF_CONT
        for dx in (0, -5, 5):
            for dy in (0, -5, 5):
                cont = prim.contact(x + dx, y + dy)
                if not (region([cont[1]]) - room).is_empty():
                    continue
                width, height = prim.M1_WIDTH // 2, half + prim.M1_ENDCAP
                for pad in (prim.site_metal(x + dx, y + dy),
                            prim.box("metal1", x + dx - width, y + dy - height, x + dx + width, y + dy + height)):
                    if self.fits(net, [pad]):
                        self.nets[net] += [cont, pad]
                        return
        raise router.RouteError(f"cell {self.grid.cell}: the Metal1 of {net} leaves room for a Cont near "
                                f"({x / 1000:.3f}, {y / 1000:.3f}) um where none can be drawn")

    def markers(self):
        return router.space_markers(list(self.nets.values()))

    def shorts(self):
        """Pairs of nets whose shapes touch or come closer than a space rule."""
        found = []
        names = sorted(self.nets)
        for index, net in enumerate(names):
            for other in names[index + 1:]:
                if router.clash(self.nets[net], self.nets[other], same_net=False):
                    found.append((net, other))
        return found


def region(boxes):
    result = kdb.Region()
    for box in boxes:
        result.insert(kdb.Box(*box))
    return result.merged()


def facing(pair):
    """The box between the two edges of a space or notch, over the length where they face each other.

    KLayout's Euclidean check also reports the parts of the edges that lie
    within the rule of the other edge's corner, so the pair's bounding box can
    reach past the notch to another net. Edges that do not face each other
    over any length (corner to corner) keep the bounding box.
    """
    edges = [((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)) for edge in (pair.first, pair.second)]
    for along, across in ((0, 1), (1, 0)):
        if all(start[across] == end[across] for start, end in edges):
            spans = [sorted((start[along], end[along])) for start, end in edges]
            low, high = max(span[0] for span in spans), min(span[1] for span in spans)
            if low < high:
                near, far = sorted(start[across] for start, _ in edges)
                return (low, near, high, far) if along == 0 else (near, low, far, high)
    box = pair.bbox()
    return (box.left, box.bottom, box.right, box.top)


def on_grid(box):
    x0, y0, x1, y1 = box
    return (x0 // 5 * 5, y0 // 5 * 5, -(-x1 // 5) * 5, -(-y1 // 5) * 5)


def growths(boxes, short):
    """Each box of a piece lengthened along its long side, to either end or both, by one to four times
    the missing area, since the box may overlap the rest of the piece."""
    found = []
    for times in range(1, 5):
        for x0, y0, x1, y1 in sorted(boxes, key=lambda b: -max(b[2] - b[0], b[3] - b[1])):
            if x1 - x0 >= y1 - y0:
                step = -(-times * short // (y1 - y0) // 5) * 5
                half = -(-step // 2 // 5) * 5
                found += [(x0 - half, y0, x1 + half, y1), (x0, y0, x1 + step, y1), (x0 - step, y0, x1, y1)]
            else:
                step = -(-times * short // (x1 - x0) // 5) * 5
                half = -(-step // 2 // 5) * 5
                found += [(x0, y0 - half, x1, y1 + half), (x0, y0, x1, y1 + step), (x0, y0 - step, x1, y1)]
    return found


def draw(name, stack, grid, routing):
    drawing = Drawing(grid, routing)
    drawing.contact_fill()
    drawing.close_gaps()
    drawing.grow_small_pieces()
    drawing.close_gaps()
    drawing.fill_rooms()
    drawing.close_gaps()
    shorts = drawing.shorts()
    if shorts:
        raise router.RouteError(f"cell {name}: nets {shorts[0][0]} and {shorts[0][1]} come closer than a space rule")
    markers = drawing.markers()
    if markers:
        layer, (x0, y0, x1, y1) = markers[0]
        raise router.RouteError(f"cell {name}: {layer} space under the rule at "
                                f"({x0 / 1000:.3f}, {y0 / 1000:.3f}) to ({x1 / 1000:.3f}, {y1 / 1000:.3f}) um")

    check_band(name, drawing.nets)

    shapes = prim.Shapes(name, stack.width)
    prim.frame_layers(shapes)
    shapes.add_all(prim.active_shapes(stack))
    for net in sorted(drawing.nets):
        for layer, box in drawing.nets[net]:
            if net in drawing.pins and (layer, box) == ("metal2", drawing.pins[net]):
                shapes.pin(net, layer, *box)
            elif (layer, box) not in grid.rails:
                shapes.add(layer, *box)
    check_metal_area(shapes)
    check_edges(shapes)
    return shapes


def metal2_report(grid, routing):
    """Horizontal and vertical Metal2 inside the slice, pins aside, as (pieces, length in nm)."""
    counts = {"level": [0, 0], "jumper": [0, 0]}
    for net in routing.nets:
        for item in routing.nets[net]:
            kind = grid.kind[item]
            if kind in counts:
                (_, x0, y0), (_, x1, y1) = grid.keys[item]
                counts[kind][0] += 1
                counts[kind][1] += abs(x1 - x0) + abs(y1 - y0)
    return {"horizontal": tuple(counts["level"]), "vertical": tuple(counts["jumper"])}


def check_metal_area(shapes):
    for name, limit in (("metal1", rule("m1_area")), ("metal2", rule("m2_area"))):
        polygons = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in shapes.rects.get(name, [])]
        for polygon in gdstk.boolean(polygons, [], "or"):
            if polygon.area() < limit:
                x, y = polygon.points[0]
                raise prim.LayoutError(f"cell {shapes.name}: {name} piece at ({x:.0f}, {y:.0f}) nm has "
                                       f"{polygon.area():.0f} nm2, under the {limit} nm2 of the area rule")


def check_band(name, nets):
    """Every Metal2 shape of every net, pins included, lies inside the Metal2 band."""
    for net in sorted(nets):
        for layer, (x0, y0, x1, y1) in nets[net]:
            if layer == "metal2" and prim.outside_band((x0, y0, x1, y1)):
                raise prim.LayoutError(
                    f"cell {name}: net {net}: Metal2 from ({x0 / 1000:.3f}, {y0 / 1000:.3f}) to "
                    f"({x1 / 1000:.3f}, {y1 / 1000:.3f}) um leaves the Metal2 band from "
                    f"{frame.METAL2_BAND_LOW / 1000:.3f} to {frame.METAL2_BAND_HIGH / 1000:.3f} um")


def check_edges(shapes):
    """Every shape keeps half its space rule from the side edges, so any two cells abut."""
    keep = {"activ": frame.EDGE_ACTIV, **router.EDGE_KEEP}
    for layer, distance in keep.items():
        for x0, y0, x1, y1 in shapes.rects.get(layer, []):
            if x0 <= 0 and x1 >= shapes.width:
                continue
            if x0 < distance or shapes.width - x1 < distance:
                raise prim.LayoutError(f"cell {shapes.name}: {layer} at x = {x0} to {x1} nm lies closer than "
                                       f"{distance} nm to a side edge")
