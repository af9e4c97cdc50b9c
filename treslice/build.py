import argparse
import contextlib
import io
import multiprocessing
import os
import re
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import gdstk

from . import primitives as prim
from . import drawer, liberty, placer, router
from . import template as frame
from .circuit import Circuit
from .cells import c43, c53, fa, ha, xor2
from .views import gds, lef, verilog

GENERATOR = "treslice.build"
ROOT = Path(__file__).resolve().parents[1]
# the Verilog delays: the typical Liberty at its second slew and second load index
TYPICAL = liberty.TYPICAL
DELAY_POINT = (1, 1)
LOGIC_CELLS = {"xor2_1": xor2, "ha_1": ha, "fa_1": fa, "c43_1": c43, "c53_1": c53}
SUPPORT_CELLS = ("tap", "fill_1")
CELLS = tuple(LOGIC_CELLS) + SUPPORT_CELLS
PLACEMENT_TRIES = 8
TRACK_TRIES = 3
WIDER = 8


def min_sites(circuit):
    """Outputs on tracks t, t + P and t + 2P, none on an edge: 2P + 2 sites for three, P + 2 for two.
    Every pin needs an inner track of its own."""
    pins = len(circuit.outputs) + len(circuit.inputs) + 1
    if len(circuit.outputs) < 2:
        return pins
    return max(pins, frame.SLICE_PITCH_TRACKS * (len(circuit.outputs) - 1) + 2)


def output_tracks(stack, outputs):
    """Pin tracks of the outputs, the most significant on track t and each next one P tracks to its right,
    nearest first to where the outputs' drains lie."""
    if len(outputs) < 2:
        return [{}]
    pitch = frame.SLICE_PITCH_TRACKS
    centres = [prim.drain_centre(stack.terminals, net) for net in outputs]
    choices = []
    for first in range(1, stack.sites - pitch * (len(outputs) - 1)):
        tracks = [frame.M2_PITCH * (first + pitch * k) for k in range(len(outputs))]
        choices.append((sum(abs(track - x) for track, x in zip(tracks, centres)), first, tracks))
    return [dict(zip(outputs, tracks)) for _, _, tracks in sorted(choices)[:TRACK_TRIES]]


def route(name, stack, nets, pins, tracks):
    placer.check_capacity(name, stack, spare=len(frame.M2_LEVELS))
    grid = router.Grid(name, stack, nets, pins, tracks, metal2_levels=placer.metal2_levels_needed(stack))
    routing = router.Router(grid).route()
    shapes = drawer.draw(name, stack, grid, routing)
    return grid, routing, shapes


def signal_nets(circuit):
    return sorted(net for net in circuit.nets() if net not in ("VDD", "VSS"))


def pin_nets(circuit):
    return list(circuit.outputs) + list(circuit.inputs)


def column_name(column):
    return (column.nmos or column.pmos).name


def search(module):
    """Of the placements and output tracks that route in the fewest sites, the one with the least metal.

    The best PLACEMENT_TRIES placements are tried in rank order, each with up
    to TRACK_TRIES output-track choices until one routes, and the cell widens
    by a site, at most WIDER times, while none routes. Returns the stack, its
    output tracks and the count of routing attempts.
    """
    circuit = module.circuit()
    nets, pins = signal_nets(circuit), pin_nets(circuit)
    stages = module.stages(circuit)
    failures, routed = [], []
    sites = search_sites(module, circuit)
    for _ in range(WIDER + 1):
        stacks = placer.placements(module.NAME, circuit, stages, sites, outputs=circuit.outputs,
                                    stage_gap=getattr(module, "STAGE_GAP", 0))
        for tried, stack in enumerate(stacks[:PLACEMENT_TRIES]):
            for tracks in output_tracks(stack, circuit.outputs):
                try:
                    _, _, shapes = route(module.NAME, stack, nets, pins, tracks)
                except (router.RouteError, prim.LayoutError) as error:
                    failures.append(str(error))
                    continue
                routed.append((stack.sites, metal_area(shapes), tried, stack, tracks))
                break
        if routed:
            break
        sites = min(stack.sites for stack in stacks) + 1
    if not routed:
        kinds = {}
        for failure in failures:
            kind = re.sub(r"^cell \S+: |( near| at| after| by| in| for)\b.*$|nets \S+ and \S+ ", "", failure)
            kinds[kind] = kinds.get(kind, 0) + 1
        summary = ", ".join(f"{count} {kind}" for kind, count in sorted(kinds.items(), key=lambda item: -item[1]))
        raise router.RouteError(f"cell {module.NAME}: none of {len(failures)} placements and pin choices routes "
                                f"({summary}); the first said: {failures[0]}")
    _, _, _, stack, tracks = min(routed, key=lambda item: item[:3])
    return stack, tracks, len(failures) + len(routed)


def search_sites(module, circuit):
    """Where the search starts: the least width that holds the pins, or the cell's SITES where that is wider."""
    return max(min_sites(circuit), getattr(module, "SITES", 0))


def placement(module, stack, tracks):
    """A searched stack as the PLACEMENT that a cell module keeps, each column named by its first device."""
    circuit = module.circuit()
    stages = module.stages(circuit)
    return {
        "sites": stack.sites,
        "stages": tuple(tuple(column_name(stage[index]) for index in order)
                        for stage, order in zip(stages, stack.order)),
        "tracks": {net: tracks[net] for net in circuit.outputs if net in tracks},
        "rank": tuple(placer.rank(stack, circuit.outputs)),
    }


def placement_text(kept):
    lines = ["PLACEMENT = {", f'    "sites": {kept["sites"]},', '    "stages": (']
    for names in kept["stages"]:
        quoted = [f'"{name}"' for name in names]
        lines.append(f"        ({', '.join(quoted)}{',' if len(quoted) == 1 else ''}),")
    lines.append("    ),")
    lines.append('    "tracks": {' + ", ".join(f'"{net}": {x}' for net, x in kept["tracks"].items()) + "},")
    lines.append(f'    "rank": {kept["rank"]},')
    lines.append("}")
    return "\n".join(lines) + "\n"


def kept_placement(module, circuit, stages):
    """The stack and output tracks of the placement that the cell's module keeps, checked against its circuit."""
    name = module.NAME
    again = (f"search again with `python -m treslice.build --search {name}` and keep what it prints as "
             f"{module.__name__}.PLACEMENT")
    kept = getattr(module, "PLACEMENT", None)
    if not well_formed(kept):
        raise prim.LayoutError(f"cell {name}: {module.__name__} keeps no placement in the form that the search "
                               f"prints; {again}")
    names = kept["stages"]
    if len(names) != len(stages):
        raise prim.LayoutError(f"cell {name}: the kept placement orders {len(names)} stages, and the circuit has "
                               f"{len(stages)}; {again}")
    orders = []
    for number, (stage, order) in enumerate(zip(stages, names), 1):
        labels = [column_name(column) for column in stage]
        if sorted(order) != sorted(labels):
            raise prim.LayoutError(f"cell {name}: stage {number} holds the columns {', '.join(labels)}, and the "
                                   f"kept placement orders {', '.join(order)}; {again}")
        indices = tuple(labels.index(label) for label in order)
        if isinstance(stage, placer.Fixed) and indices != tuple(range(len(stage))):
            raise prim.LayoutError(f"cell {name}: stage {number} keeps its given order, and the kept placement "
                                   f"orders it {', '.join(order)}; {again}")
        orders.append(indices)
    outputs = set(circuit.outputs) if len(circuit.outputs) > 1 else set()
    tracks = kept["tracks"]
    if set(tracks) != outputs:
        raise prim.LayoutError(f"cell {name}: the kept placement puts pins on tracks for "
                               f"{', '.join(sorted(tracks)) or 'no output'}, and the circuit's outputs want "
                               f"{', '.join(sorted(outputs)) or 'none'}; {again}")
    stack = placer.arrange(name, circuit, stages, orders, kept["sites"], circuit.outputs,
                           getattr(module, "STAGE_GAP", 0))
    found = tuple(placer.rank(stack, circuit.outputs))
    if stack.sites != kept["sites"] or found != tuple(kept["rank"]):
        raise prim.LayoutError(f"cell {name}: the kept placement now takes {stack.sites} sites with rank {found}, "
                               f"where it kept {kept['sites']} sites and rank {tuple(kept['rank'])}; {again}")
    return stack, dict(tracks), again


def well_formed(kept):
    def names(items):
        return isinstance(items, (tuple, list)) and all(isinstance(item, str) for item in items)

    return (isinstance(kept, dict) and set(kept) == {"sites", "stages", "tracks", "rank"}
            and isinstance(kept["sites"], int) and isinstance(kept["stages"], (tuple, list))
            and all(names(order) for order in kept["stages"]) and isinstance(kept["tracks"], dict)
            and all(isinstance(net, str) and isinstance(x, int) for net, x in kept["tracks"].items())
            and isinstance(kept["rank"], (tuple, list)))


def logic_cell(module):
    circuit = module.circuit()
    stages = module.stages(circuit)
    stack, tracks, again = kept_placement(module, circuit, stages)
    try:
        grid, routing, shapes = route(module.NAME, stack, signal_nets(circuit), pin_nets(circuit), tracks)
    except (router.RouteError, prim.LayoutError) as error:
        raise type(error)(f"{error}; the kept placement no longer routes, so {again}") from None
    directions = {pin: "INPUT" for pin in circuit.inputs}
    directions.update({pin: "OUTPUT" for pin in circuit.outputs})
    directions.update({"VDD": "INOUT", "VSS": "INOUT"})
    return {
        "shapes": shapes,
        "cdl": circuit.cdl(GENERATOR),
        "lef": lef.macro(shapes, directions, antenna=antenna_areas(circuit, shapes, stack)),
        "verilog": verilog.module(module.NAME, circuit.inputs, circuit.outputs, assigns=module.FUNCTIONS,
                                  delays=path_delays(module.NAME), source=TYPICAL.name),
        "routing": routing,
        "grid": grid,
        "circuit": circuit,
        "stack": stack,
        "metal2": drawer.metal2_report(grid, routing),
    }


def path_delays(cell, path=None):
    """Rise and fall delay of every path of a cell from the typical Liberty, or None where the Liberty
    does not hold the cell yet."""
    path = Path(path or TYPICAL)
    if not path.is_file():
        print(f"build: {cell}: no {path.name}, so its Verilog has no delays", file=sys.stderr)
        return None
    library = liberty.read(path)
    if not any(group.name == cell for group in library.children("cell")):
        print(f"build: {cell}: not in {path.name}, so its Verilog has no delays", file=sys.stderr)
        return None
    return liberty.delays(library, cell, DELAY_POINT)


def metal_area(shapes):
    """Metal1 and Metal2 drawn, overlaps counted once, in nm2."""
    total = 0
    for layer in ("metal1", "metal2"):
        polygons = [gdstk.rectangle(b[:2], b[2:]) for b in shapes.rects.get(layer, [])]
        total += sum(polygon.area() for polygon in gdstk.boolean(polygons, [], "or"))
    return total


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
        points = [(terminal.x, prim.site_ys(terminal.row, terminal.width)[0])
                  for terminal in stack.terminals if terminal.kind == "diffusion" and terminal.net == pin]
        areas[pin] = ("DIFF", sum(piece.area() for piece in pieces if any(piece.contain(point) for point in points))
                      / 1e6)
    return areas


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


def missing_views(out, cells=None):
    """The views of the given cells (every drawn cell by default) that a build folder lacks."""
    out = Path(out)
    wanted = [f"{folder}/{cell}.{suffix}" for cell in (cells or CELLS)
              for folder, suffix in (("gds", "gds"), ("cdl", "cdl"), ("lef", "lef"), ("verilog", "v"))]
    return [name for name in wanted + ["lef/treslice_site.lef"] if not (out / name).is_file()]


def report(cell, views):
    width = views["shapes"].width
    line = (f"build: {cell}: {width // frame.SITE_WIDTH} sites, {width / 1000:.2f} x {frame.ROW_HEIGHT / 1000:.2f} um, "
            f"{len(views['circuit'].devices)} transistors")
    if "metal2" in views:
        count, length = views["metal2"]["horizontal"]
        jumpers, rise = views["metal2"]["vertical"]
        line += (f", horizontal Metal2 {count} pieces ({length / 1000:.2f} um), "
                 f"Metal2 jumpers {jumpers} ({rise / 1000:.2f} um), {views['routing'].passes} routing passes")
    return line


def make(cell, out):
    """Build one cell and write its views. Returns the report line or the error, with whatever the build wrote
    to stderr, so that the caller prints them in the cells' order."""
    notes = io.StringIO()
    with contextlib.redirect_stderr(notes):
        try:
            views = build(cell)
        except (KeyError, prim.LayoutError, router.RouteError, liberty.LibertyError, ValueError) as error:
            return None, str(error), notes.getvalue()
    write(cell, views, out)
    return report(cell, views), None, notes.getvalue()


def workers(jobs, cells):
    """Processes for the views step: the cores that this process may run on, no more than `jobs` where given,
    and no more than the cells."""
    return max(1, min(len(os.sched_getaffinity(0)), cells, jobs or cells))


def make_all(cells, out, jobs=None):
    """Every cell's outcome in the cells' order, from a process pool where more than one worker is allowed."""
    count = workers(jobs, len(cells))
    if count == 1:
        for cell in cells:
            yield outcome(make, cell, out)
        return
    # fork, so that each worker starts from this process as it is instead of importing everything again
    with ProcessPoolExecutor(max_workers=count, mp_context=multiprocessing.get_context("fork")) as pool:
        futures = [pool.submit(make, cell, out) for cell in cells]
        for future in futures:
            yield outcome(future.result)


def outcome(call, *args):
    try:
        return call(*args)
    except Exception as error:
        return None, "crashed\n" + "".join(traceback.format_exception(error)).rstrip(), ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m treslice.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, help="worker processes, at most the usable cores and the cells")
    parser.add_argument("--search", metavar="CELL", help="search the placement of a logic cell and print it")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error(f"--jobs {args.jobs}: at least one worker is needed")
    if args.search:
        if args.cells:
            parser.error("--search takes one cell and builds none")
        return search_command(args.search)

    cells = args.cells or list(CELLS)
    failed = False
    for cell, (line, error, notes) in zip(cells, make_all(cells, args.out, args.jobs)):
        sys.stderr.write(notes)
        if error is None:
            print(line, flush=True)
        else:
            print(f"build: {cell}: {error}", file=sys.stderr)
            failed = True
    out = Path(args.out) / "lef"
    out.mkdir(parents=True, exist_ok=True)
    (out / "treslice_site.lef").write_text(lef.site())
    return 1 if failed else 0


def search_command(cell):
    module = LOGIC_CELLS.get(cell)
    if module is None:
        print(f"build: --search {cell}: not a logic cell; the logic cells are {', '.join(LOGIC_CELLS)}",
              file=sys.stderr)
        return 1
    try:
        stack, tracks, attempts = search(module)
    except (prim.LayoutError, router.RouteError, ValueError) as error:
        print(f"build: --search {cell}: {error}", file=sys.stderr)
        return 1
    found = placement(module, stack, tracks)
    same = found == getattr(module, "PLACEMENT", None)
    print(f"# python -m treslice.build --search {cell}: {attempts} placements and pin choices tried, "
          f"this one routes in {stack.sites} sites")
    print(placement_text(found), end="")
    print(f"# {'the same as' if same else 'not the same as'} {module.__name__}.PLACEMENT")
    return 0


if __name__ == "__main__":
    sys.exit(main())
