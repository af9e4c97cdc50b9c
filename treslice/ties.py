import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as kdb
import numpy as np

from treslice import contacts, rules, template

LIMIT = template.TIE_DISTANCE / 1000
KINDS = ("NMOS", "PMOS")
TIE_NAMES = {"NMOS": "substrate tie", "PMOS": "NWell tie"}
LAYER_NAMES = ("activ", "gatpoly", "psd", "nsd_block", "nwell", "pwell_block", "salblock", "cont")

# search of the farthest points: stop within this fraction of a database unit, fail past this many boxes or levels
TOLERANCE = 0.05
SEARCH_BOXES = 1000000
SEARCH_LEVELS = 60
# devices per step of the candidate search, and the reach in um that is tried before every tie
CHUNK = 256
WINDOW = 25.0


class TieError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    """A MOS device and its distance in um to the nearest tie of its kind, math.inf where none can serve it."""
    kind: str
    gate: tuple
    distance: float
    farthest: tuple
    tie: tuple | None
    cell: str


@dataclass(frozen=True)
class Kind:
    name: str
    devices: int
    worst: Device
    over: tuple


@dataclass(frozen=True)
class Report:
    path: Path
    top: str
    limit: float
    kinds: dict

    @property
    def over(self):
        return [device for kind in self.kinds.values() for device in kind.over]

    @property
    def passed(self):
        return not self.over


def read(path):
    try:
        return contacts.read(path)
    except contacts.ContactError as error:
        raise TieError(str(error)) from None


def top_cell(layout, path, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise TieError(f"{path}: no cell {name}")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise TieError(f"{path}: contains no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise TieError(f"{path}: {len(tops)} top cells ({names}), so the top cell must be named")
    return tops[0]


def layer_region(layout, cell, name):
    index = layout.find_layer(*rules.layer(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def derive(layout, cell):
    """Diffusion of each device kind and the ties that serve it, as the kit's deck derives them."""
    shapes = {name: layer_region(layout, cell, name) for name in LAYER_NAMES}
    extent = kdb.Region(cell.bbox().enlarged(1, 1))
    nplus = shapes["activ"] - shapes["psd"] - shapes["nsd_block"]
    pplus = shapes["activ"] & shapes["psd"]
    pwell = extent - shapes["pwell_block"] - shapes["nwell"]

    # a tie must hold a Cont, which the deck does not ask
    substrate_ties = (pplus & pwell).merged().covering(shapes["cont"])
    nwell_ties = ((nplus & shapes["nwell"]) - shapes["salblock"]).merged().covering(shapes["cont"])
    return {
        "NMOS": ((nplus & pwell).merged(), substrate_ties),
        "PMOS": ((pplus & shapes["nwell"]).merged(), nwell_ties),
        "gatpoly": shapes["gatpoly"],
        "nwell": shapes["nwell"],
    }


def boxes(region):
    return np.array([[box.left, box.bottom, box.right, box.top] for box in (p.bbox() for p in region.each())],
                    dtype=float).reshape(-1, 4)


def inner_point(polygon):
    piece = polygon.decompose_trapezoids()[0] if isinstance(polygon, kdb.Polygon) else polygon
    points = list(piece.each_point())
    return kdb.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


class BoxIndex:
    """Boxes in buckets of a square grid, for the boxes that touch a given one."""

    def __init__(self, boxes, size):
        self.boxes = boxes
        self.size = size
        self.buckets = {}
        for i, box in enumerate(boxes):
            for key in self.keys(box):
                self.buckets.setdefault(key, []).append(i)

    def keys(self, box):
        left, bottom, right, top = (int(value // self.size) for value in box)
        return [(x, y) for x in range(left, right + 1) for y in range(bottom, top + 1)]

    def touching(self, box):
        found = {i for key in self.keys(box) for i in self.buckets.get(key, ())}
        left, bottom, right, top = box
        return sorted(i for i in found if self.boxes[i][0] <= right and self.boxes[i][2] >= left
                      and self.boxes[i][1] <= top and self.boxes[i][3] >= bottom)


def piece_boxes(polygon):
    # the bounding box of each trapezoid, exact on Manhattan shapes and larger on slanted ones
    return [(b.left, b.bottom, b.right, b.top) for b in (t.bbox() for t in polygon.decompose_trapezoids())]


def shares_edge(first, second):
    overlap_x = min(first[2], second[2]) - max(first[0], second[0])
    overlap_y = min(first[3], second[3]) - max(first[1], second[1])
    return (overlap_x == 0 and overlap_y > 0) or (overlap_y == 0 and overlap_x > 0)


def devices(diffusion, gatpoly, bucket):
    """Each gate with the boxes of its own diffusion: the channel and the source and drain beside it."""
    terminals = [piece_boxes(polygon) for polygon in (diffusion - gatpoly).merged().each()]
    owners = [i for i, pieces in enumerate(terminals) for _ in pieces]
    flat = [box for pieces in terminals for box in pieces]
    index = BoxIndex(flat, bucket)
    for gate in (diffusion & gatpoly).merged().each():
        parts = piece_boxes(gate)
        own = {owners[j] for box in parts for j in index.touching(box) if shares_edge(box, flat[j])}
        for i in sorted(own):
            parts += terminals[i]
        yield gate, np.array(parts, dtype=float)


class Ties:
    """Convex pieces of tie diffusion and the distance from points to them, in database units."""

    def __init__(self, region):
        pieces = [piece for polygon in region.each() for piece in polygon.decompose_trapezoids()]
        vertices = np.zeros((len(pieces), 4, 2))
        for i, piece in enumerate(pieces):
            points = [(p.x, p.y) for p in piece.each_point()]
            points += [points[-1]] * (4 - len(points))
            vertices[i] = points
        # counter-clockwise, so a point is inside where every edge has it on its left
        x, y = vertices[..., 0], vertices[..., 1]
        area = (x * np.roll(y, -1, axis=1) - np.roll(x, -1, axis=1) * y).sum(axis=1)
        vertices[area < 0] = vertices[area < 0, ::-1]
        self.pieces = pieces
        self.vertices = vertices
        self.boxes = np.stack([x.min(axis=1), y.min(axis=1), x.max(axis=1), y.max(axis=1)], axis=1)
        self.rectangular = np.array([piece.is_box() for piece in pieces], dtype=bool)
        self.centres = vertices.mean(axis=1)

    def __len__(self):
        return len(self.pieces)

    def distances(self, points, which):
        """Distance from points (shape S + (2,)) to the pieces which (shape S, broadcast with S) and the nearest
        point of each piece."""
        x, y = points[..., 0], points[..., 1]
        if self.rectangular[which].all():
            box = self.boxes[which]
            nearest_x = np.clip(x, box[..., 0], box[..., 2])
            nearest_y = np.clip(y, box[..., 1], box[..., 3])
            return np.hypot(x - nearest_x, y - nearest_y), np.stack([nearest_x, nearest_y], axis=-1)

        start = self.vertices[which]
        edge = np.roll(start, -1, axis=-2) - start
        here = points[..., None, :]
        length = (edge ** 2).sum(axis=-1)
        along = np.where(length > 0, ((here - start) * edge).sum(axis=-1) / np.where(length > 0, length, 1), 0)
        foot = start + np.clip(along, 0, 1)[..., None] * edge
        gap = np.sqrt(((here - foot) ** 2).sum(axis=-1))
        nearest_edge = gap.argmin(axis=-1)[..., None]
        distance = np.take_along_axis(gap, nearest_edge, axis=-1)[..., 0]
        nearest = np.take_along_axis(foot, nearest_edge[..., None], axis=-2)[..., 0, :]
        cross = edge[..., 0] * (here[..., 1] - start[..., 1]) - edge[..., 1] * (here[..., 0] - start[..., 0])
        inside = (cross >= 0).all(axis=-1)
        distance = np.where(inside, 0, distance)
        nearest = np.where(inside[..., None], np.broadcast_to(points, nearest.shape), nearest)
        return distance, nearest


def corners(cells):
    return np.stack([cells[:, [0, 1]], cells[:, [0, 3]], cells[:, [2, 1]], cells[:, [2, 3]]], axis=1)


def reach_and_gap(ties, which, outlines):
    """For each outline and piece of which, the farthest distance from the outline to the piece, where a box piece
    is reached at its box and any other at its centre, which lies inside it, and the least distance between the
    outline and the piece's box."""
    rectangular = ties.rectangular[which, None]
    low = np.where(rectangular, ties.boxes[which, :2], ties.centres[which])
    high = np.where(rectangular, ties.boxes[which, 2:], ties.centres[which])
    box = outlines[:, None, :]
    reach = np.zeros((len(outlines), len(which)))
    for x, y in ((0, 1), (0, 3), (2, 1), (2, 3)):
        reach = np.maximum(reach, np.hypot(np.clip(box[..., x], low[:, 0], high[:, 0]) - box[..., x],
                                           np.clip(box[..., y], low[:, 1], high[:, 1]) - box[..., y]))
    boxes = ties.boxes[which]
    dx = np.maximum(0, np.maximum(boxes[:, 0] - box[..., 2], box[..., 0] - boxes[:, 2]))
    dy = np.maximum(0, np.maximum(boxes[:, 1] - box[..., 3], box[..., 1] - boxes[:, 3]))
    return reach, np.hypot(dx, dy)


def candidates(ties, tie_groups, outlines, groups, window):
    """For each device, the tie pieces of its group that can be nearest somewhere on it. A piece whose box lies
    farther from the device's outline than another piece's farthest reach over that outline is never the nearest.

    Devices are taken in chunks, first against the pieces within window of the chunk. That is exact for every
    chunk whose devices all have a piece within window, and any other chunk is taken against every piece."""
    found = [np.array([], dtype=int) for _ in outlines]
    if not len(ties):
        return found
    # chunks of nearby devices
    order = np.lexsort((outlines[:, 0], outlines[:, 0] // window, outlines[:, 1] // window))
    for first in range(0, len(order), CHUNK):
        chunk = order[first:first + CHUNK]
        left, bottom = outlines[chunk, :2].min(axis=0)
        right, top = outlines[chunk, 2:].max(axis=0)
        _, gap = reach_and_gap(ties, np.arange(len(ties)), np.array([[left, bottom, right, top]]))
        near = np.nonzero(gap[0] <= window)[0]
        for which in (near, np.arange(len(ties))):
            reach, gap = reach_and_gap(ties, which, outlines[chunk])
            ours = (tie_groups[which] == groups[chunk, None]) & (tie_groups[which] >= 0)
            least = np.where(ours, reach, np.inf).min(axis=1, initial=np.inf)
            if (least <= window).all():
                break
        for device, row in zip(chunk, ours & (gap <= least[:, None])):
            found[device] = which[row]
    return found


def farthest(ties, jobs):
    """For each job, a device's boxes and its candidate pieces, the point farthest from its nearest piece, that
    distance and the nearest point, searched by branch and bound over boxes of every job at once.

    A box's bound is the lesser of its centre's distance plus its half diagonal and, for each piece, the largest
    distance at its corners, since the distance to one convex piece is convex. A device with one piece is
    therefore settled at its corners."""
    table = np.full((len(jobs), max(len(which) for which, _ in jobs)), -1)
    for i, (which, _) in enumerate(jobs):
        table[i, :len(which)] = which
    cells = np.concatenate([parts for _, parts in jobs])
    owners = np.repeat(np.arange(len(jobs)), [len(parts) for _, parts in jobs])
    best = np.full(len(jobs), -1.0)
    points_found = np.zeros((len(jobs), 2))
    nearest_found = np.zeros((len(jobs), 2))

    for _ in range(SEARCH_LEVELS):
        if len(cells) > SEARCH_BOXES:
            raise TieError(f"the search for the devices' farthest points passed {SEARCH_BOXES} boxes")
        centres = (cells[:, :2] + cells[:, 2:]) / 2
        points = np.concatenate([corners(cells), centres[:, None, :]], axis=1)
        pieces = table[owners][:, None, :]
        distance, nearest = ties.distances(points[:, :, None, :], np.maximum(pieces, 0))
        distance = np.where(pieces >= 0, distance, np.inf)

        # best point of each device so far
        piece = distance.argmin(axis=2)
        least = np.take_along_axis(distance, piece[..., None], axis=2)[..., 0].ravel()
        point_owners = np.repeat(owners, 5)
        order = np.lexsort((-least, point_owners))
        first = order[np.r_[0, np.nonzero(np.diff(point_owners[order]))[0] + 1]]
        better = first[least[first] > best[point_owners[first]]]
        device = point_owners[better]
        best[device] = least[better]
        points_found[device] = points.reshape(-1, 2)[better]
        nearest_found[device] = np.take_along_axis(nearest, piece[..., None, None], axis=2).reshape(-1, 2)[better]

        half = np.hypot(cells[:, 2] - cells[:, 0], cells[:, 3] - cells[:, 1]) / 2
        bound = np.minimum(distance[:, :4, :].max(axis=1).min(axis=1), distance[:, 4, :].min(axis=1) + half)
        open_cells = bound > best[owners] + TOLERANCE
        if not open_cells.any():
            return list(zip(best, points_found, nearest_found))
        left, bottom, right, top = cells[open_cells].T
        middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
        cells = np.concatenate([
            np.stack([left, bottom, middle_x, middle_y], axis=1), np.stack([middle_x, bottom, right, middle_y], axis=1),
            np.stack([left, middle_y, middle_x, top], axis=1), np.stack([middle_x, middle_y, right, top], axis=1),
        ])
        owners = np.tile(owners[open_cells], 4)
    raise TieError(f"the search for the devices' farthest points did not settle in {SEARCH_LEVELS} levels")


def holder(layout, cell, point):
    """Cell of the top cell's instance that draws the gate poly at point, or the top cell."""
    index = layout.find_layer(*rules.layer("gatpoly"))
    search = kdb.RecursiveShapeIterator(layout, cell, index, kdb.Box(point, point).enlarged(1, 1), True)
    if search.at_end() or not search.path():
        return cell.name
    return layout.cell(search.path()[0].cell_inst().cell_index).name


def with_holder(layout, cell, device):
    return replace(device, cell=holder(layout, cell, kdb.DPoint(*device.gate).to_itype(layout.dbu)))


def measure_kind(layout, kind, diffusion, ties_region, gatpoly, group_of):
    """Every device of one kind. group_of gives the well of a point inside a device or tie, or one group for all."""
    ties = Ties(ties_region)
    tie_groups = np.array([group_of(inner_point(piece)) for piece in ties.pieces], dtype=int)
    um = layout.dbu
    # buckets of about a contacted gate pitch
    found = list(devices(diffusion, gatpoly, max(1, round(0.5 / um))))
    if not found:
        return []
    outlines = np.array([[parts[:, 0].min(), parts[:, 1].min(), parts[:, 2].max(), parts[:, 3].max()]
                         for _, parts in found])
    groups = np.array([group_of(inner_point(gate)) for gate, _ in found], dtype=int)

    found_candidates = candidates(ties, tie_groups, outlines, groups, round(WINDOW / um))
    served = [i for i, which in enumerate(found_candidates) if len(which)]
    results = {}
    for first in range(0, len(served), CHUNK):
        batch = served[first:first + CHUNK]
        jobs = [(found_candidates[i], found[i][1]) for i in batch]
        results.update(zip(batch, farthest(ties, jobs)))

    measured = []
    for i, (gate, _) in enumerate(found):
        place = gate.bbox().center()
        centre = (place.x * um, place.y * um)
        if i not in results:
            measured.append(Device(kind, centre, math.inf, centre, None, None))
            continue
        value, point, nearest = results[i]
        measured.append(Device(kind, centre, round(value) * um, (round(point[0]) * um, round(point[1]) * um),
                               (round(nearest[0]) * um, round(nearest[1]) * um), None))
    return measured


def measure(path, top=None, limit=LIMIT):
    """Distance in um from each PMOS and NMOS of a GDS to the nearest tie of its kind, with the worst device of
    each kind and every device over limit.

    A device is its channel (Activ under GatPoly) with the source and drain beside it, up to the next gate or the
    end of the Activ. Its distance is the straight-line distance from its farthest point to the nearest point
    of tie diffusion, so a device passes only if every part of it lies within limit of a tie. For an NMOS that
    is p+ Activ outside NWell and PWell:block, for a PMOS n+ Activ inside the same NWell polygon, and either must
    hold a Cont. A layout without both kinds fails.
    """
    path = Path(path)
    if not (limit > 0 and math.isfinite(limit)):
        raise TieError(f"limit {limit} um is not a positive distance")
    layout = read(path)
    cell = top_cell(layout, path, top)
    shapes = derive(layout, cell)

    wells = list(shapes["nwell"].each())
    well_boxes = boxes(shapes["nwell"])

    def well_of(point):
        inside = np.nonzero((well_boxes[:, 0] <= point.x) & (well_boxes[:, 2] >= point.x)
                            & (well_boxes[:, 1] <= point.y) & (well_boxes[:, 3] >= point.y))[0]
        return next((int(i) for i in inside if wells[i].inside(point)), -1)

    groups = {"NMOS": lambda point: 0, "PMOS": well_of}
    found = {kind: measure_kind(layout, kind, *shapes[kind], shapes["gatpoly"], groups[kind]) for kind in KINDS}

    # a layout with one kind only is taken as misread, for example a lost pSD that turns every PMOS into a tie
    missing = [kind for kind in KINDS if not found[kind]]
    if missing:
        raise TieError(f"{path}: cell {cell.name} holds no {' and no '.join(missing)}")

    limit_units = limit / layout.dbu
    kinds = {}
    for kind, measured in found.items():
        measured.sort(key=lambda device: (-device.distance, device.gate[1], device.gate[0]))
        over = [device for device in measured if device.distance / layout.dbu > limit_units + 1e-6]
        worst = with_holder(layout, cell, measured[0])
        over = tuple(worst if device is measured[0] else with_holder(layout, cell, device) for device in over)
        kinds[kind] = Kind(kind, len(measured), worst, over)
    return Report(path, cell.name, limit, kinds)


def devices_counted(count):
    return f"{count} device" if count == 1 else f"{count} devices"


def describe(device):
    where = f"the device at ({device.gate[0]:.3f}, {device.gate[1]:.3f}) um in {device.cell}"
    if device.tie is None:
        return f"no {TIE_NAMES[device.kind]} for {where}"
    return (f"{device.distance:.3f} um for {where}, from ({device.farthest[0]:.3f}, {device.farthest[1]:.3f}) um "
            f"to the {TIE_NAMES[device.kind]} at ({device.tie[0]:.3f}, {device.tie[1]:.3f}) um")


def lines(report):
    yield f"{report.top}: limit {report.limit:.3f} um"
    for kind in report.kinds.values():
        yield f"{kind.name}: {devices_counted(kind.devices)}, worst {describe(kind.worst)}"
    for device in report.over:
        yield f"over: {device.kind} {describe(device)}"
    if report.passed:
        yield f"pass: every device within {report.limit:.3f} um of a tie of its kind"
    else:
        yield f"fail: {devices_counted(len(report.over))} over {report.limit:.3f} um"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m treslice.ties",
        description="Fail where a PMOS or NMOS lies farther than the limit from a tie of its kind.",
    )
    parser.add_argument("gds", type=Path, help="the GDS file")
    parser.add_argument("--top", help="the top cell, needed where the GDS holds several")
    parser.add_argument("--limit", type=float, default=LIMIT, help=f"largest distance in um (default {LIMIT})")
    arguments = parser.parse_args(argv)

    try:
        report = measure(arguments.gds, arguments.top, arguments.limit)
    except TieError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines(report):
        print(line)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
