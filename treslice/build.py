import argparse
import sys
from pathlib import Path

import gdstk

from . import primitives as prim
from . import router
from . import template as frame
from .circuit import Circuit
from .cells import xor2
from .rules import value as rule
from .views import gds, lef, verilog

GENERATOR = "treslice.build"
LOGIC_CELLS = {"xor2_1": xor2}
SUPPORT_CELLS = ("tap", "fill_1")
CELLS = tuple(LOGIC_CELLS) + SUPPORT_CELLS
PLACEMENT_TRIES = 200


def logic_cell(module):
    circuit = module.circuit()
    nets = sorted(net for net in circuit.nets() if net not in ("VDD", "VSS"))
    pins = list(circuit.outputs) + list(circuit.inputs)
    # of the placements that route in the fewest sites, the one with the least routed metal
    failures, routed, tried = [], [], 0
    for stack in prim.candidate_stacks(module.NAME, circuit, module.columns(circuit)):
        if routed and stack.sites > routed[0][2].width // frame.SITE_WIDTH:
            break
        tried += 1
        if tried > PLACEMENT_TRIES:
            break
        slice_router = router.Router(module.NAME, stack, nets, pins, module.PIN_TRACKS)
        try:
            routing = slice_router.route(nets)
            shapes = draw(module.NAME, stack, slice_router, routing)
        except (router.RouteError, prim.LayoutError) as error:
            failures.append(str(error))
            continue
        routed.append((slice_router.metal_area(routing), tried, shapes, routing, stack))
    if not routed:
        raise router.RouteError(f"cell {module.NAME}: none of {tried} placements routes; the first said: {failures[0]}")
    _, _, shapes, routing, stack = min(routed, key=lambda item: item[:2])
    directions = {pin: "INPUT" for pin in circuit.inputs}
    directions.update({pin: "OUTPUT" for pin in circuit.outputs})
    directions.update({"VDD": "INOUT", "VSS": "INOUT"})
    assigns = {circuit.outputs[0]: module.FUNCTION.split("=", 1)[1].strip()}
    return {
        "shapes": shapes,
        "cdl": circuit.cdl(GENERATOR),
        "lef": lef.macro(shapes, directions, antenna=antenna_areas(circuit, shapes, stack)),
        "verilog": verilog.module(module.NAME, circuit.inputs, circuit.outputs, assigns=assigns),
        "routing": routing,
        "circuit": circuit,
        "stack": stack,
    }


def antenna_areas(circuit, shapes, stack):
    """Gate area on each input and drain diffusion on each output, in um2, for the LEF."""
    areas = {}
    for pin in circuit.inputs:
        gate = sum(device.width * device.length for device in circuit.devices if device.gate == pin)
        areas[pin] = ("GATE", gate / 1e6)
    activ = [gdstk.rectangle(b[:2], b[2:]) for b in shapes.rects.get("activ", [])]
    poly = [gdstk.rectangle(b[:2], b[2:]) for b in shapes.rects.get("gatpoly", [])]
    pieces = gdstk.boolean(activ, poly, "not")
    for pin in circuit.outputs:
        points = [(terminal.x, prim.contact_ys(terminal.row, terminal.width)[0] + prim.HALF_CONT)
                  for terminal in stack.terminals if terminal.kind == "diffusion" and terminal.net == pin]
        areas[pin] = ("DIFF", sum(piece.area() for piece in pieces if any(piece.contain(point) for point in points))
                      / 1e6)
    return areas


def draw(name, stack, slice_router, routing):
    shapes = prim.Shapes(name, stack.width)
    prim.frame_layers(shapes)
    shapes.add_all(prim.stack_shapes(stack))
    router.draw(shapes, slice_router, routing)
    check_metal_area(shapes)
    check_edges(shapes)
    return shapes


def tap_cell():
    shapes = prim.Shapes("tap", frame.cell_width(1))
    prim.frame_layers(shapes)
    prim.ties(shapes, 0, shapes.width)
    circuit = Circuit("tap", inputs=[], outputs=[])
    return support_views(shapes, circuit, "CORE WELLTAP")


def fill_cell():
    shapes = prim.Shapes("fill_1", frame.cell_width(1))
    prim.frame_layers(shapes)
    circuit = Circuit("fill_1", inputs=[], outputs=[])
    return support_views(shapes, circuit, "CORE SPACER")


def support_views(shapes, circuit, cell_class):
    directions = {"VDD": "INOUT", "VSS": "INOUT"}
    return {
        "shapes": shapes,
        "cdl": circuit.cdl(GENERATOR),
        "lef": lef.macro(shapes, directions, cell_class),
        "verilog": verilog.module(shapes.name, [], []),
        "circuit": circuit,
    }


def check_metal_area(shapes):
    for name, limit in (("metal1", rule("m1_area")), ("metal2", rule("m2_area"))):
        polygons = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in shapes.rects.get(name, [])]
        for polygon in gdstk.boolean(polygons, [], "or"):
            if polygon.area() < limit:
                x, y = polygon.points[0]
                raise prim.LayoutError(f"cell {shapes.name}: {name} piece at ({x:.0f}, {y:.0f}) nm has "
                                       f"{polygon.area():.0f} nm2, under the {limit} nm2 of the area rule")


def check_edges(shapes):
    """Every shape keeps half its space rule from the side edges, so any two cells abut."""
    keep = {"activ": frame.EDGE_ACTIV, "gatpoly": frame.EDGE_POLY, "metal1": frame.EDGE_METAL1,
            "metal2": -(-rule("m2_space") // 2 // 5) * 5}
    for layer, distance in keep.items():
        for x0, y0, x1, y1 in shapes.rects.get(layer, []):
            if x0 <= 0 and x1 >= shapes.width:
                continue
            if x0 < distance or shapes.width - x1 < distance:
                raise prim.LayoutError(f"cell {shapes.name}: {layer} at x = {x0} to {x1} nm lies closer than "
                                       f"{distance} nm to a side edge")


def build(cell):
    if cell in LOGIC_CELLS:
        return logic_cell(LOGIC_CELLS[cell])
    if cell == "tap":
        return tap_cell()
    if cell == "fill_1":
        return fill_cell()
    raise KeyError(f"no cell {cell!r}; the drawn cells are {', '.join(CELLS)}")


def write(cell, views, out):
    out = Path(out)
    for folder in ("gds", "cdl", "lef", "verilog"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    gds.write(views["shapes"], out / "gds" / f"{cell}.gds")
    (out / "cdl" / f"{cell}.cdl").write_text(views["cdl"])
    (out / "lef" / f"{cell}.lef").write_text(views["lef"])
    (out / "verilog" / f"{cell}.v").write_text(views["verilog"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m treslice.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    cells = args.cells or list(CELLS)
    failed = False
    for cell in cells:
        try:
            views = build(cell)
        except (KeyError, prim.LayoutError, router.RouteError, ValueError) as error:
            print(f"build: {cell}: {error}", file=sys.stderr)
            failed = True
            continue
        write(cell, views, args.out)
        width = views["shapes"].width
        print(f"build: {cell}: {width / 1000:.2f} x {frame.ROW_HEIGHT / 1000:.2f} um, "
              f"{len(views['circuit'].devices)} transistors")
    out = Path(args.out) / "lef"
    out.mkdir(parents=True, exist_ok=True)
    (out / "treslice_site.lef").write_text(lef.site())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
