import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from treslice import rules

GDS_HEADER = b"\x00\x06\x00\x02"


class ContactError(Exception):
    pass


def read(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            start = stream.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise ContactError(f"{path}: missing") from None
    except OSError as error:
        raise ContactError(f"{path}: {error.strerror}") from None
    if start != GDS_HEADER:
        raise ContactError(f"{path}: not a GDS file")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ContactError(f"{path}: cannot be read ({error})") from None
    if not layout.top_cells():
        raise ContactError(f"{path}: contains no cell")
    return layout


def units(layout, name):
    size = rules.value(name) / 1000 / layout.dbu
    if abs(size - round(size)) > 1e-6:
        raise ContactError(f"{rules.RULES[name].code} ({name}) is not a whole number of database units ({layout.dbu} um)")
    return round(size)


def shapes(layout, cell, name):
    index = layout.find_layer(*rules.layer(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def places(room, size):
    # shrink by size - 1 on doubled coordinates, so a room of exactly size keeps a sliver two units wide.
    # A shrink by size / 2 would leave nothing there.
    doubled = room.transformed(kdb.ICplxTrans(2.0)).sized(1 - size)
    for polygon in doubled.each():
        centre = polygon.bbox().center()
        if not polygon.inside(centre):
            centre = next(polygon.each_point_hull())
        yield centre.x / 2, centre.y / 2


def rooms(activ, gate, cont, metal, sizes):
    """Each source or drain with a Cont, and the room on it, under its own Metal1, where a further Cont fits
    by Cnt.c, Cnt.f and Cnt.b; sources and drains without a Cont come back with room None."""
    blocked = gate.sized(sizes["diff_cont_gate_space"]) + cont.sized(sizes["cont_space"])
    for terminal in (activ - gate).merged().each():
        piece = kdb.Region(terminal)
        own_conts = cont.overlapping(piece)
        if own_conts.is_empty():
            yield terminal, None
            continue
        yield terminal, (piece.sized(-sizes["cont_active_enclosure"]) - blocked) & metal.interacting(own_conts)


def check_cell(layout, cell):
    names = ("cont_size", "cont_space", "cont_active_enclosure", "diff_cont_gate_space")
    sizes = {name: units(layout, name) for name in names}
    um = layout.dbu

    findings = []
    checked = skipped = 0
    for terminal, room in rooms(*(shapes(layout, cell, name) for name in ("activ", "gatpoly", "cont", "metal1")),
                                sizes):
        if room is None:
            skipped += 1
            continue
        checked += 1
        box = terminal.bbox()
        for x, y in places(room, sizes["cont_size"]):
            findings.append(
                f"{cell.name}: a Cont fits at ({x * um:.3f}, {y * um:.3f}) um under the Metal1 of the terminal "
                f"from ({box.left * um:.3f}, {box.bottom * um:.3f}) to ({box.right * um:.3f}, {box.top * um:.3f}) um, "
                "and there is none"
            )
    return checked, skipped, findings


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m treslice.contacts",
        description="Fail where a Cont fits under the own Metal1 of a source or drain terminal and is missing.",
    )
    parser.add_argument("gds", nargs="*", type=Path, help="GDS files, every top cell of each is checked")
    arguments = parser.parse_args(argv)
    if not arguments.gds:
        print("error: no GDS files given", file=sys.stderr)
        return 2

    failed = broken = False
    for path in arguments.gds:
        try:
            layout = read(path)
            for cell in layout.top_cells():
                checked, skipped, findings = check_cell(layout, cell)
                for finding in findings:
                    print(finding)
                if findings:
                    failed = True
                else:
                    print(f"{cell.name}: {checked} terminals checked, {skipped} without a Cont skipped, no Cont missing")
        except ContactError as error:
            print(f"error: {error}", file=sys.stderr)
            broken = True

    if broken:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
