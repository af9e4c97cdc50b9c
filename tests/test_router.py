import copy
import os
import subprocess
import sys
from pathlib import Path

import pytest

from treslice import build, router
from treslice import primitives as prim
from treslice import template as frame
from treslice.cells import xor2
from treslice.views import gds

ROOT = Path(__file__).resolve().parents[1]
RAILS = ("VDD", "VSS")


@pytest.fixture(scope="module")
def views():
    return build.build("xor2_1")


@pytest.fixture(scope="module")
def circuit():
    return xor2.circuit()


@pytest.fixture(scope="module")
def nets(circuit):
    return sorted(net for net in circuit.nets() if net not in RAILS)


@pytest.fixture(scope="module")
def pins(circuit):
    return list(circuit.outputs) + list(circuit.inputs)


@pytest.fixture(scope="module")
def stacks(circuit):
    return prim.candidate_stacks(xor2.NAME, circuit, xor2.columns(circuit))


@pytest.fixture(scope="module")
def routed(stacks, nets, pins):
    for stack in stacks:
        slice_router = router.Router(xor2.NAME, stack, nets, pins, xor2.PIN_TRACKS)
        try:
            return slice_router, slice_router.route(nets)
        except router.RouteError:
            continue
    pytest.fail("no placement of xor2_1 routes")


# rail-side tracks
def test_no_wire_beside_the_rails(views):
    half = frame.RAIL_WIDTH // 2
    low, high = frame.VSS_Y + half, frame.VDD_Y - half
    near = []
    for box in views["shapes"].rects["metal1"]:
        gap = min(box[1] - low, high - box[3])
        if 0 < gap < 220:
            near.append((box, gap))
    assert near == []


# determinism
def test_same_build_twice(views, tmp_path):
    again = build.build("xor2_1")
    assert again["shapes"] == views["shapes"]
    first = gds.write(views["shapes"], tmp_path / "first.gds").read_bytes()
    second = gds.write(again["shapes"], tmp_path / "second.gds").read_bytes()
    assert first == second


def test_same_build_under_any_hash_seed(views, tmp_path):
    script = ("import sys\nfrom treslice import build\nfrom treslice.views import gds\n"
              "gds.write(build.build('xor2_1')['shapes'], sys.argv[1])\n")
    written = []
    for seed in ("1", "2"):
        path = tmp_path / f"seed{seed}.gds"
        environment = {**os.environ, "PYTHONHASHSEED": seed}
        subprocess.run([sys.executable, "-c", script, str(path)], cwd=ROOT, env=environment, check=True)
        written.append(path.read_bytes())
    here = gds.write(views["shapes"], tmp_path / "here.gds").read_bytes()
    assert written == [here, here]


# pins
def test_signal_pins_on_inner_tracks(views, pins):
    shapes = views["shapes"]
    sites = shapes.width // frame.SITE_WIDTH
    assert sorted(net for net in shapes.pins if net not in RAILS) == sorted(pins)
    for net in pins:
        [(layer, (x0, y0, x1, y1))] = shapes.pins[net]
        assert layer == "metal2"
        assert x1 - x0 == 200
        assert y1 - y0 >= 840
        centre = (x0 + x1) // 2
        assert centre % 480 == 0 and 1 <= centre // 480 <= sites - 1, (net, centre)


def test_fixed_track_not_inner(stacks, nets, pins):
    stack = stacks[0]
    for track in (0, 240, stack.width):
        with pytest.raises(router.RouteError, match=rf"cell xor2_1: pin X .*x = {track} nm"):
            router.Router(xor2.NAME, stack, nets, pins, {"X": track})


# verification
def test_verify_passes_the_routing(routed):
    slice_router, routing = routed
    slice_router.verify(routing)


def test_verify_finds_a_planted_short(routed):
    slice_router, routing = routed
    planted = copy.deepcopy(routing)
    tree, _ = planted.nets["A"]
    node = next(node for node in sorted(routing.nets["B"][0], key=repr)
                if slice_router.graph.nodes[node].get("shapes"))
    tree.add(node)
    with pytest.raises(router.RouteError, match=r"cell xor2_1: nets (A and B|B and A) come closer"):
        slice_router.check_spacing(planted)


def test_verify_finds_a_pin_on_two_tracks(routed):
    slice_router, routing = routed
    planted = copy.deepcopy(routing)
    _, edges = planted.nets["A"]
    other = next(x for x in slice_router.tracks if x != routing.pin_tracks["A"])
    edges.add((("pin", "A"), ("m2", "mid", other)))
    with pytest.raises(router.RouteError, match=r"cell xor2_1: net A is not in one piece"):
        slice_router.check_pieces(planted)


@pytest.mark.parametrize("gap, count", [(175, 1), (180, 0)])
def test_space_markers(gap, count):
    left = [("metal1", (0, 0, 200, 200))]
    right = [("metal1", (200 + gap, 0, 400 + gap, 200))]
    assert len(router.space_markers([left, right])) == count


# rip-up limit
def test_rip_up_limit(stacks, nets, pins, monkeypatch):
    # longest net first, an order under which one xor2_1 placement needs rip-up
    span = router.Router._span
    monkeypatch.setattr(router.Router, "_span", lambda self, net: (-span(self, net)[0], net))
    for stack in stacks:
        try:
            needed = router.Router(xor2.NAME, stack, nets, pins).route(nets).passes
        except router.RouteError:
            continue
        if needed:
            break
    else:
        pytest.fail("no placement of xor2_1 needs rip-up")

    for limit in sorted({0, needed - 1}):
        monkeypatch.setattr(router, "MAX_PASSES", limit)
        with pytest.raises(router.RouteError) as error:
            router.Router(xor2.NAME, stack, nets, pins).route(nets)
        message = str(error.value)
        assert message.startswith("cell xor2_1: net ")
        assert message.split()[3] in nets
        assert f"after {limit} rip-up passes" in message

    monkeypatch.setattr(router, "MAX_PASSES", needed)
    assert router.Router(xor2.NAME, stack, nets, pins).route(nets).passes == needed
