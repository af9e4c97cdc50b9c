import gdstk

from ..rules import layer

GENERATOR = "treslice.views.gds"


def write(shapes, path):
    library = gdstk.Library(name="treslice", unit=1e-6, precision=1e-9)
    cell = library.new_cell(shapes.name)
    for name, rects in sorted(shapes.rects.items()):
        number, datatype = layer(name)
        for x0, y0, x1, y1 in rects:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=number, datatype=datatype))
    for name, text, x, y in shapes.labels:
        number, datatype = layer(name)
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
    # fixed timestamp, so that a rebuild gives the same bytes
    library.write_gds(str(path), timestamp=__import__("datetime").datetime(2026, 1, 1))
    return path
