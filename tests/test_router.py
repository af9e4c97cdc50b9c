import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from treslice import build, drawer, placer, router
from treslice import primitives as prim
from treslice import template as frame
from treslice.circuit import Circuit, Device
from treslice.views import gds

from cases import mirror_adder, nand2_cell
from conftest import gds_boxes

ROOT = Path(__file__).resolve().parents[1]
RAILS = ("VDD", "VSS")


@pytest.fixture(scope="module")
def views():
    return build.logic_cell(nand2_cell)


def columns_of(circuit):
    pairs = {}
    for device in circuit.devices:
        pairs.setdefault(device.gate, [None, None])[0 if device.kind == "nmos" else 1] = device
    return [prim.Column(nmos, pmos) for nmos, pmos in pairs.values()]


def nets_of(circuit):
    return sorted(net for net in circuit.nets() if net not in RAILS)


# rail-side tracks
@pytest.mark.parametrize("cell", build.LOGIC_CELLS)
def test_no_wire_beside_the_rails(built, cell):
    half = frame.RAIL_WIDTH // 2
    low, high = frame.VSS_Y + half, frame.VDD_Y - half
    near = []
    for box in gds_boxes(built / "gds" / f"{cell}.gds", "metal1"):
        gap = min(box[1] - low, high - box[3])
        if 0 < gap < 220:
            near.append((box, gap))
    assert near == []


# determinism, on the case
def test_same_build_twice(views, tmp_path):
    again = build.logic_cell(nand2_cell)
    assert again["shapes"] == views["shapes"]
    first = gds.write(views["shapes"], tmp_path / "first.gds").read_bytes()
    second = gds.write(again["shapes"], tmp_path / "second.gds").read_bytes()
    assert first == second


def test_same_build_under_any_hash_seed(views, tmp_path):
    script = ("import sys\nsys.path.insert(0, 'tests')\nfrom cases import nand2_cell\nfrom treslice import build\n"
              "from treslice.views import gds\ngds.write(build.logic_cell(nand2_cell)['shapes'], sys.argv[1])\n")
    written = []
    for seed in ("1", "2"):
        path = tmp_path / f"seed{seed}.gds"
        environment = {**os.environ, "PYTHONHASHSEED": seed}
        subprocess.run([sys.executable, "-c", script, str(path)], cwd=ROOT, env=environment, check=True)
        written.append(path.read_bytes())
    here = gds.write(views["shapes"], tmp_path / "here.gds").read_bytes()
    assert written == [here, here]


# pins
def lef_pins(text):
    """Each signal pin's layer and rectangles in nm, from a LEF macro."""
    pins = {}
    for name, block in re.findall(r"^  PIN (\S+)$(.*?)^  END \1$", text, re.S | re.M):
        if name not in RAILS:
            pins[name] = (re.findall(r"^ +LAYER (\S+) ;$", block, re.M),
                          [tuple(round(float(value) * 1000) for value in rect.split())
                           for rect in re.findall(r"RECT ([^;]*);", block)])
    return pins


@pytest.mark.parametrize("cell", build.LOGIC_CELLS)
def test_signal_pins_on_inner_tracks(built, cell):
    text = (built / "lef" / f"{cell}.lef").read_text()
    sites = round(float(re.search(r"^  SIZE (\S+) BY", text, re.M).group(1)) * 1000) // frame.SITE_WIDTH
    circuit = build.LOGIC_CELLS[cell].circuit()
    pins = lef_pins(text)
    assert sorted(pins) == sorted(circuit.outputs + circuit.inputs)
    for net, (layers, rects) in pins.items():
        [(x0, y0, x1, y1)] = rects
        assert layers == ["Metal2"]
        assert x1 - x0 == 200
        assert y1 - y0 >= 840
        centre = (x0 + x1) // 2
        assert centre % 480 == 0 and 1 <= centre // 480 <= sites - 1, (net, centre)


def test_fixed_track_not_inner(views):
    stack = views["stack"]
    for track in (0, 240, stack.width):
        with pytest.raises(router.RouteError, match=rf"cell nand2_case: pin Y .*x = {track} nm"):
            router.Grid("nand2_case", stack, ["A", "B", "Y"], ["Y", "A", "B"], {"Y": track})


# negotiated congestion: the case's routing needs more than one pass
def test_passes_limit(views, monkeypatch):
    grid = views["grid"]
    needed = router.Router(grid).route().passes
    assert needed >= 2
    monkeypatch.setattr(router, "MAX_PASSES", needed)
    assert router.Router(grid).route().passes == needed

    monkeypatch.setattr(router, "MAX_PASSES", needed - 1)
    with pytest.raises(router.RouteError) as error:
        router.Router(grid).route()
    message = str(error.value)
    words = message.split()
    assert message.startswith("cell nand2_case: nets ")
    assert words[3] in grid.nets and words[5] in grid.nets
    assert f"after {needed - 1} passes, near (" in message


def test_report_counts_horizontal_metal2():
    level = frame.M2_LEVELS[0]
    keys = [(("m2", 480, level), ("m2", 960, level)), (("m2", 960, level), ("m2", 1440, level)),
            (("m2", 960, 640), ("m2", 960, 980)), (("m1", 480, 640), ("m1", 960, 640))]
    grid = SimpleNamespace(keys=keys, kind=["level", "level", "jumper", "wire"])
    routing = router.Routing(nets={"A": {0, 2}, "B": {1, 3}})
    assert drawer.metal2_report(grid, routing) == {"horizontal": (2, 2 * frame.M2_PITCH), "vertical": (1, 340)}


# a drain net with terminals in both halves between two gates
def crossing_cell():
    return Circuit("cross", inputs=["A", "B"], outputs=["Y"], devices=[
        Device("MN1", "nmos", "Y", "A", "VSS", 740),
        Device("MN2", "nmos", "Y", "B", "VSS", 740),
        Device("MP1", "pmos", "Y", "A", "VDD", 1120),
        Device("MP2", "pmos", "Y", "B", "VDD", 1120),
    ]).check()


def test_drain_crosses_between_moved_pads(monkeypatch):
    # at the contacted pitch, with no slack to spread the gates
    monkeypatch.setattr(prim, "SPREAD_MAX", 0)
    cell = crossing_cell()
    stack = prim.place("cross", cell, columns_of(cell), 4)
    assert stack.gates[1] - stack.gates[0] == prim.CONTACTED_PITCH
    [middle] = {t.x for t in stack.terminals if t.net == "Y"}
    assert stack.gates[0] < middle < stack.gates[1]
    grid = router.Grid("cross", stack, nets_of(cell), ["Y", "A", "B"])
    routing = router.Router(grid).route()
    used = [grid.keys[item] for item in routing.nets["Y"]]
    assert ("m1", middle, frame.PAD_Y) in used
    pads = {key[1]: key[2] for net in ("A", "B") for key in (grid.keys[i] for i in routing.nets[net])
            if key[0] == "pad"}
    assert pads == {0: -prim.PAD_SHIFT, 1: prim.PAD_SHIFT}
    drawer.draw("cross", stack, grid, routing)


# contact fill beside a gate riser (RC4)
def fill_case():
    """A PMOS drain on its top site, with a gate net rising beside its column to the lowest PMOS site."""
    x = 1000
    riser = x - prim.GATE_TO_CONT
    top, middle, bottom = frame.SLICE_TRACKS[-1], frame.SLICE_TRACKS[-2], frame.SLICE_TRACKS[-3]
    terminal = prim.Terminal("D", "diffusion", x, "pmos", 1120)
    half = prim.M1_WIDTH // 2
    nets = {
        "D": [prim.site_metal(x, top), prim.contact(x, top),
              prim.box("metal1", x - half, top - half, x + half, top + 400)],
        "G": [prim.box("metal1", riser - half, frame.PAD_Y - half, riser + half, bottom + half)],
    }
    grid = SimpleNamespace(fixed=[(net, shapes) for net, shapes in nets.items()], cell="fill",
                           terminal_sites=[(terminal, [bottom, middle, top])], keys=[], shapes=[], sites={})
    return drawer.Drawing(grid, router.Routing()), x, (bottom, middle, top)


def test_fill_site_beside_a_riser_stays_empty():
    drawing, x, (bottom, middle, top) = fill_case()
    filled = drawing.contact_fill()
    assert ("D", x, middle) in filled
    assert ("D", x, bottom) not in filled
    assert prim.contact(x, bottom) not in drawing.nets["D"]


def test_fill_site_without_a_riser_is_filled():
    drawing, x, (bottom, middle, top) = fill_case()
    drawing.nets["G"] = []
    assert {y for _, _, y in drawing.contact_fill()} == {bottom, middle}


# verification
def test_space_markers_just_past_the_rule():
    for gap, count in ((175, 1), (180, 0)):
        left = [("metal1", (0, 0, 200, 200))]
        right = [("metal1", (200 + gap, 0, 400 + gap, 200))]
        assert len(router.space_markers([left, right])) == count


def test_draw_finds_a_planted_short(views):
    grid, routing = views["grid"], views["routing"]
    planted = router.Routing(nets={net: set(items) for net, items in routing.nets.items()})
    taken = sorted(item for item in routing.nets["B"] if grid.kind[item] == "m1")
    planted.nets["A"].add(taken[0])
    with pytest.raises(router.RouteError, match=r"cell nand2_case: nets (A and B|B and A) come closer"):
        drawer.draw("nand2_case", views["stack"], grid, planted)


# a listed miss, row router:inverters_inside_stages in signoff/pending
@pytest.mark.xfail(reason="listed miss: router:inverters_inside_stages in signoff/pending", raises=router.RouteError,
                   strict=True)
def test_mirror_adder_with_inverters_inside_stages_routes_in_28_sites():
    cell = mirror_adder.circuit()
    nets = sorted(net for net in cell.nets() if net not in RAILS)
    stack = placer.placements(cell.name, cell, mirror_adder.stages(cell), 28, outputs=cell.outputs)[0]
    tracks = build.output_tracks(stack, cell.outputs)[0]
    build.route(cell.name, stack, nets, list(cell.outputs) + list(cell.inputs), tracks)


# notch fill between the facing edges
def notch_case(gap, other):
    """Two Metal1 boxes of net D whose facing edges overlap from x = 600 to 1000 nm, `gap` nm apart,
    and a box of net G left of the upper one."""
    nets = {
        "D": [("metal1", (0, 0, 1000, 200)), ("metal1", (600, 200 + gap, 1000, 400 + gap))],
        "G": [("metal1", other)],
    }
    grid = SimpleNamespace(fixed=list(nets.items()), cell="notch", keys=[], shapes=[], sites={})
    return drawer.Drawing(grid, router.Routing())


def test_notch_filled_between_the_facing_edges():
    # the pair's bounding box reaches x = 509 nm, 89 nm from G, and the facing part keeps 180 nm
    drawing = notch_case(155, (0, 380, 420, 600))
    drawing.close_gaps()
    assert ("metal1", (600, 200, 1000, 355)) in drawing.nets["D"]
    assert drawing.shorts() == [] and drawing.markers() == []


@pytest.mark.parametrize("right, filled", [(420, True), (425, False)])
def test_notch_fill_refused_where_it_clashes(right, filled):
    # G lies in the notch's height, over 180 nm from either box of D and 180 or 175 nm from the facing fill
    drawing = notch_case(155, (0, 0, 1, 1))
    drawing.nets["D"][0] = ("metal1", (600, 0, 1000, 200))
    drawing.nets["G"] = [("metal1", (right - 200, 275, right, 280))]
    assert not router.clash(drawing.nets["G"], drawing.nets["D"], same_net=False)
    drawing.close_gaps()
    assert (("metal1", (600, 200, 1000, 355)) in drawing.nets["D"]) == filled
    assert [layer for layer, _ in drawing.markers()] == ([] if filled else ["metal1"])


def test_no_fill_at_the_rule():
    for gap, added in ((175, 1), (180, 0)):
        drawing = notch_case(gap, (0, 600, 100, 800))
        drawing.close_gaps()
        assert len(drawing.nets["D"]) == 2 + added


@pytest.mark.parametrize("flip", [False, True])
def test_facing_box_in_either_edge_order(flip):
    lower, upper = kdb.Edge(509, 200, 1000, 200), kdb.Edge(1000, 355, 600, 355)
    pair = kdb.EdgePair(upper, lower) if flip else kdb.EdgePair(lower, upper)
    assert drawer.facing(pair) == (600, 200, 1000, 355)
    sideways = kdb.EdgePair(kdb.Edge(200, 600, 200, 0), kdb.Edge(355, 100, 355, 800))
    assert drawer.facing(sideways) == (200, 100, 355, 600)


def test_corner_to_corner_keeps_the_bounding_box():
    pair = kdb.EdgePair(kdb.Edge(0, 0, 100, 0), kdb.Edge(200, 100, 150, 100))
    assert drawer.facing(pair) == (0, 0, 200, 100)


def test_xor2_1_order_refused_by_the_bounding_box_fill(monkeypatch):
    # xor2_1 in 9 sites with its AOI21 first; before the fill kept to the facing edges, a notch of B
    # was filled up to a VDD strap and the placement failed with a Metal1 space under the rule
    module = build.LOGIC_CELLS["xor2_1"]
    cell = module.circuit()
    [stage] = module.stages(cell)
    stack = prim.place("xor2_1", cell, [stage[i] for i in (2, 3, 4, 0, 1)], 9, cell.outputs)
    nets, pins = nets_of(cell), list(cell.outputs) + list(cell.inputs)
    _, _, shapes = build.route("xor2_1", stack, nets, pins, {})
    assert shapes.width == 9 * frame.SITE_WIDTH

    def bounding_box(pair):
        box = pair.bbox()
        return (box.left, box.bottom, box.right, box.top)

    monkeypatch.setattr(drawer, "facing", bounding_box)
    with pytest.raises(router.RouteError, match=r"cell xor2_1: metal1 space under the rule"):
        build.route("xor2_1", stack, nets, pins, {})
