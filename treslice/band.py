import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import contacts
from . import template as frame
from .rules import layer

METAL2 = layer("metal2")[0]

# tap and fill_1 draw no Metal2 at all
BARE_CELLS = ("tap", "fill_1")


class BandError(Exception):
    pass


@dataclass(frozen=True)
class Outside:
    cell: str
    datatype: int
    box: tuple

    def __str__(self):
        x0, y0, x1, y1 = self.box
        return (f"{self.cell}: Metal2 {METAL2}/{self.datatype} from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um "
                f"leaves the band from {frame.METAL2_BAND_LOW / 1000:.3f} to {frame.METAL2_BAND_HIGH / 1000:.3f} um")


def read(path):
    try:
        return contacts.read(path)
    except contacts.ContactError as error:
        raise BandError(str(error)) from None


def band_in_units(layout):
    edges = []
    for edge in (frame.METAL2_BAND_LOW, frame.METAL2_BAND_HIGH):
        units = edge / 1000 / layout.dbu
        if abs(units - round(units)) > 1e-6:
            raise BandError(f"the Metal2 band edge at {edge} nm is not a whole number of database units "
                            f"({layout.dbu} um)")
        edges.append(round(units))
    return edges


def metal2_shapes(layout, cell):
    """Every polygon, box and path on any datatype of Metal2 in a cell and the cells under it, as
    (datatype, box in database units); labels have no extent and are left out."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer != METAL2:
            continue
        for polygon in kdb.Region(cell.begin_shapes_rec(index)).each():
            box = polygon.bbox()
            found.append((info.datatype, (box.left, box.bottom, box.right, box.top)))
    return sorted(found)


@dataclass
class Band:
    """Metal2 of a GDS: the shape count of each top cell and every shape outside the band."""
    path: Path
    counts: dict
    outside: list

    def lines(self):
        found = [str(shape) for shape in self.outside]
        for cell, count in sorted(self.counts.items()):
            if count == 0:
                found.append(f"{cell}: no Metal2, as in every cell that draws none")
            elif not any(shape.cell == cell for shape in self.outside):
                found.append(f"{cell}: {count} Metal2 shapes, all inside the band")
        return found


def outside_band(path, bare=BARE_CELLS):
    """Every Metal2 shape of each top cell of a GDS that leaves the Metal2 band, in the cell's own um.
    A cell with no Metal2 on any datatype fails unless it is named in bare."""
    layout = read(path)
    low, high = band_in_units(layout)
    um = layout.dbu
    band = Band(Path(path), {}, [])
    for cell in layout.top_cells():
        shapes = metal2_shapes(layout, cell)
        if not shapes and cell.name not in bare:
            allowed = ", ".join(bare) or "no cell"
            raise BandError(f"{path}: {cell.name} has no Metal2 at all, which only {allowed} may lack")
        band.counts[cell.name] = len(shapes)
        for datatype, (x0, y0, x1, y1) in shapes:
            if y0 < low or y1 > high:
                band.outside.append(Outside(cell.name, datatype, tuple(round(v * um, 6) for v in (x0, y0, x1, y1))))
    return band


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m treslice.band",
        description="Fail where a Metal2 shape of a cell leaves the band that keeps it clear of the block's "
                    "power vias on the rails.",
    )
    parser.add_argument("gds", nargs="*", type=Path, help="GDS files, every top cell of each is checked")
    parser.add_argument("--bare", nargs="*", default=list(BARE_CELLS),
                        help="cells that may hold no Metal2 (default: %(default)s)")
    arguments = parser.parse_args(argv)
    if not arguments.gds:
        print("error: no GDS files given", file=sys.stderr)
        return 2

    failed = broken = False
    for path in arguments.gds:
        try:
            band = outside_band(path, arguments.bare)
        except BandError as error:
            print(f"error: {error}", file=sys.stderr)
            broken = True
            continue
        for line in band.lines():
            print(line)
        failed = failed or bool(band.outside)

    if broken:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
