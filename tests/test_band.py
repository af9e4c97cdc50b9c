import re

import gdstk
import pytest

from treslice import band, build, drawer, router
from treslice import primitives as prim
from treslice import template as frame

from cases import nand2_cell

METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL1 = (8, 0)


def write(tmp_path, rects=(), name="xor2_1", child=None, path=None, label=False):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for (number, datatype), x0, y0, x1, y1 in rects:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    if child:
        below = library.new_cell(name + "_inner")
        for (number, datatype), x0, y0, x1, y1 in child:
            below.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        cell.add(gdstk.Reference(below, (0, 0.1)))
    if path:
        cell.add(gdstk.FlexPath(path, 0.2, layer=10, datatype=0))
    if label:
        cell.add(gdstk.Label("X", (2.88, 0.3), layer=10, texttype=25))
    file = tmp_path / f"{name}.gds"
    library.write_gds(file)
    return file


def pin(y0, y1, kind=METAL2):
    return (kind, 2.78, y0, 2.98, y1)


# built cells
@pytest.mark.parametrize("cell", build.CELLS)
def test_every_built_cell_keeps_to_the_band(built, cell):
    result = band.outside_band(built / "gds" / f"{cell}.gds")
    assert result.outside == []
    if cell in band.BARE_CELLS:
        assert result.counts == {cell: 0}
    else:
        assert result.counts[cell] > 0


def test_bare_cells_are_the_support_cells():
    assert set(band.BARE_CELLS) == set(build.SUPPORT_CELLS)


# edges
@pytest.mark.parametrize("y0, y1, outside", [
    (0.425, 1.265, True),
    (0.43, 1.27, False),
    (2.515, 3.355, True),
    (2.51, 3.35, False),
    (0.43, 3.35, False),
    (0.22, 1.06, True),
])
def test_band_edges(tmp_path, y0, y1, outside):
    result = band.outside_band(write(tmp_path, [pin(y0, y1)]))
    assert bool(result.outside) == outside
    if outside:
        [shape] = result.outside
        assert shape == band.Outside("xor2_1", 0, (2.78, y0, 2.98, y1))


def test_every_metal2_datatype_is_read(tmp_path):
    rects = [pin(0.43, 1.27), pin(0.43, 1.27, METAL2_PIN), ((10, 22), 0.5, 3.3, 1.5, 3.5), ((10, 4), 1, 0.3, 2, 0.5)]
    result = band.outside_band(write(tmp_path, rects))
    assert [(shape.datatype, shape.box) for shape in result.outside] == [(4, (1.0, 0.3, 2.0, 0.5)),
                                                                         (22, (0.5, 3.3, 1.5, 3.5))]
    assert result.counts == {"xor2_1": 4}


def test_other_layers_are_left_alone(tmp_path):
    result = band.outside_band(write(tmp_path, [pin(0.43, 1.27), (METAL1, 0, -0.22, 3.84, 0.22)]))
    assert result.outside == []


def test_shapes_below_the_top_cell_count_where_placed(tmp_path):
    # the reference lifts the child by 0.1 um, so 0.33 lands on 0.43 and 0.325 on 0.425
    for folder in ("inside", "outside"):
        (tmp_path / folder).mkdir()
    inside = write(tmp_path / "inside", [pin(1, 2)], child=[pin(0.33, 1.17)])
    assert band.outside_band(inside).outside == []
    outside = write(tmp_path / "outside", [pin(1, 2)], child=[pin(0.325, 1.165)])
    assert [shape.box for shape in band.outside_band(outside).outside] == [(2.78, 0.425, 2.98, 1.265)]


def test_a_path_is_a_shape(tmp_path):
    result = band.outside_band(write(tmp_path, [pin(1, 2)], path=[(1, 3.0), (1, 3.4)]))
    assert [shape.box for shape in result.outside] == [(0.9, 3.0, 1.1, 3.4)]


# no metal2
def test_a_logic_cell_without_metal2_fails(tmp_path):
    with pytest.raises(band.BandError, match="xor2_1 has no Metal2 at all"):
        band.outside_band(write(tmp_path, [(METAL1, 0, -0.22, 3.84, 0.22)]))


def test_a_label_alone_is_no_metal2(tmp_path):
    with pytest.raises(band.BandError, match="no Metal2 at all"):
        band.outside_band(write(tmp_path, [(METAL1, 0, -0.22, 3.84, 0.22)], label=True))


@pytest.mark.parametrize("cell", band.BARE_CELLS)
def test_a_support_cell_without_metal2_passes_and_says_so(tmp_path, cell):
    result = band.outside_band(write(tmp_path, [(METAL1, 0, -0.22, 0.48, 0.22)], name=cell))
    assert result.outside == []
    assert result.lines() == [f"{cell}: no Metal2, as in every cell that draws none"]


# broken input
def test_missing_gds(tmp_path):
    with pytest.raises(band.BandError, match="nokit.gds: missing"):
        band.outside_band(tmp_path / "nokit.gds")


def test_not_a_gds(tmp_path):
    path = tmp_path / "xor2_1.gds"
    path.write_text("MACRO xor2_1\n")
    with pytest.raises(band.BandError, match="not a GDS file"):
        band.outside_band(path)


def test_garbled_gds(tmp_path):
    path = write(tmp_path, [pin(0.43, 1.27)])
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(band.BandError, match="cannot be read"):
        band.outside_band(path)


def test_a_grid_that_cannot_hold_the_band(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-7)
    library.new_cell("xor2_1").add(gdstk.rectangle((2.8, 0.5), (3.0, 1.3), layer=10, datatype=0))
    path = tmp_path / "xor2_1.gds"
    library.write_gds(path)
    with pytest.raises(band.BandError, match="not a whole number of database units"):
        band.outside_band(path)


def test_command_line(tmp_path, capsys):
    for folder in ("good", "bad"):
        (tmp_path / folder).mkdir()
    good = write(tmp_path / "good", [pin(0.43, 1.27)])
    bad = write(tmp_path / "bad", [pin(0.22, 1.06)])
    assert band.main([str(good)]) == 0
    assert band.main([str(good), str(bad)]) == 1
    assert "xor2_1: Metal2 10/0 from (2.780, 0.220) to (2.980, 1.060) um leaves the band" in capsys.readouterr().out
    assert band.main([str(good), str(tmp_path / "nokit.gds")]) == 2
    assert "nokit.gds: missing" in capsys.readouterr().err
    assert band.main([]) == 2


# generator
@pytest.mark.parametrize("y", frame.SLICE_TRACKS)
def test_a_pin_on_every_slice_track_keeps_to_the_band(y):
    via, _, (layer, (x0, y0, x1, y1)) = prim.pin_stack(960, y)
    assert layer == "metal2"
    assert (x0, x1) == (960 - frame.PIN_WIDTH // 2, 960 + frame.PIN_WIDTH // 2)
    assert y1 - y0 == frame.PIN_MIN_HEIGHT
    assert not prim.outside_band((x0, y0, x1, y1))
    assert y0 <= via[1][1] - prim.VIA_M2_END and y1 >= via[1][3] + prim.VIA_M2_END
    reach = prim.HALF_VIA + prim.VIA_M2_END
    if prim.LEVELS_LOW <= y - reach and y + reach <= prim.LEVELS_HIGH:
        assert prim.LEVELS_LOW <= y0 and y1 <= prim.LEVELS_HIGH
    elif frame.METAL2_BAND_LOW + frame.PIN_MIN_HEIGHT // 2 <= y <= frame.METAL2_BAND_HIGH - frame.PIN_MIN_HEIGHT // 2:
        assert y0 + y1 == 2 * y


def test_pins_between_the_levels():
    # the two slice tracks whose Via1 lies between the levels, and one Via1 5 nm past each edge of that room
    reach = prim.HALF_VIA + prim.VIA_M2_END
    inside = [y for y in frame.SLICE_TRACKS if prim.LEVELS_LOW <= y - reach and y + reach <= prim.LEVELS_HIGH]
    assert inside == [1660, 2000]
    assert prim.LEVELS_LOW == frame.M2_LEVELS[0] + prim.M2_WIDTH // 2 + 210 == 1290
    assert prim.LEVELS_HIGH == frame.M2_LEVELS[1] - prim.M2_WIDTH // 2 - 210 == 2370
    assert prim.pin_stack(960, 1660)[2][1][1:4:2] == (1290, 2130)
    assert prim.pin_stack(960, 2000)[2][1][1:4:2] == (1530, 2370)
    for y in (prim.LEVELS_LOW + reach - 5, prim.LEVELS_HIGH - reach + 5):
        _, (_, y0, _, y1) = prim.pin_stack(960, y)[2]
        assert y0 + y1 == 2 * y


@pytest.mark.parametrize("low, high", list(zip(frame.SLICE_TRACKS, frame.SLICE_TRACKS[1:])))
def test_jumpers_keep_to_the_band(low, high):
    _, box = router.jumper(960, low, high)
    assert not prim.outside_band(box)


def test_a_jumper_past_the_band_is_moved_into_it(monkeypatch):
    _, (_, y0, _, y1) = router.jumper(960, 640, 980)
    monkeypatch.setattr(frame, "METAL2_BAND_LOW", y0 + 20)
    _, (_, moved0, _, moved1) = router.jumper(960, 640, 980)
    assert (moved0, moved1) == (y0 + 20, y1 + 20)


@pytest.mark.parametrize("nets, fails", [
    ({"X": [("metal2", (2780, 430, 2980, 1270))], "B": [("metal2", (860, 2510, 1060, 3350))]}, None),
    ({"X": [("metal2", (2780, 425, 2980, 1265))]}, r"net X: Metal2 from \(2.780, 0.425\)"),
    ({"B": [("metal2", (860, 2515, 1060, 3355))]}, r"net B: Metal2 from \(0.860, 2.515\) to \(1.060, 3.355\)"),
    ({"X": [("metal1", (2780, 0, 2980, 640))]}, None),
])
def test_drawer_band_check(nets, fails):
    if fails is None:
        drawer.check_band("xor2_1", nets)
    else:
        with pytest.raises(prim.LayoutError, match=f"cell xor2_1: {fails}"):
            drawer.check_band("xor2_1", nets)


def test_a_pin_with_the_old_centred_stack_fails(monkeypatch):
    # the case's Y pin lies on the lowest slice track, where a pin centred on its Via1 reaches under the band
    circuit = nand2_cell.circuit()
    stack, tracks, _ = build.kept_placement(nand2_cell, circuit, nand2_cell.stages(circuit))
    nets, pins = build.signal_nets(circuit), build.pin_nets(circuit)
    _, _, shapes = build.route("nand2_case", stack, nets, pins, tracks)
    assert shapes.pins["Y"] == [("metal2", (380, 430, 580, 1270))]

    def centred(x, y):
        via, metal1, _ = prim.via_stack(x, y)
        half = frame.PIN_MIN_HEIGHT // 2
        return [via, metal1, ("metal2", (x - frame.PIN_WIDTH // 2, y - half, x + frame.PIN_WIDTH // 2, y + half))]

    monkeypatch.setattr(prim, "pin_stack", centred)
    with pytest.raises(prim.LayoutError, match=r"cell nand2_case: net Y: Metal2 from \(0.380, 0.220\) to \(0.580, "
                                               r"1.060\) um leaves the Metal2 band from 0.430 to 3.350 um"):
        build.route("nand2_case", stack, nets, pins, tracks)


def test_xor2_1_x_pin_in_the_band(built):
    text = (built / "lef" / "xor2_1.lef").read_text()
    block = re.search(r"^  PIN X$(.*?)^  END X$", text, re.S | re.M).group(1)
    assert re.findall(r"RECT ([^;]*) ;", block) == ["2.78 0.43 2.98 1.27"]
