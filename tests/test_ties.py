import math
import os
from pathlib import Path

import gdstk
import pytest

from treslice import rules, ties

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def box(layer_name, left, bottom, right, top):
    number, datatype = rules.layer(layer_name)
    return gdstk.rectangle((left, bottom), (right, top), layer=number, datatype=datatype)


def nmos(x, y=0.48, width=0.74, length=0.74):
    """An NMOS from x to x + length with its gate in the middle."""
    middle = x + length / 2
    return [box("activ", x, y, x + length, y + width),
            box("gatpoly", middle - 0.065, y - 0.18, middle + 0.065, y + width + 0.18)]


def pmos(x, y=2.06, width=1.12, length=0.74):
    return [*nmos(x, y, width, length), box("psd", x - 0.3, y - 0.3, x + length + 0.3, y + width + 0.3)]


def substrate_tie(left, bottom, right, top, cont=True):
    shapes = [box("activ", left, bottom, right, top), box("psd", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)]
    if cont:
        x, y = (left + right) / 2, (bottom + top) / 2
        shapes.append(box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    return shapes


def nwell_tie(left, bottom, right, top):
    x, y = (left + right) / 2, (bottom + top) / 2
    return [box("activ", left, bottom, right, top), box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)]


def write(path, shapes, name="top"):
    cell = gdstk.Cell(name)
    cell.add(*shapes)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


# a device of the other kind beside its own tie, far above, since a layout must hold both kinds
PARTNERS = {
    "PMOS": [box("nwell", 0.0, 50.0, 4.0, 53.0), *nwell_tie(0.3, 51.0, 0.6, 52.0), *pmos(1.0, y=51.0)],
    "NMOS": [*substrate_tie(0.0, 60.0, 0.3, 61.1), *nmos(1.0, y=60.2)],
}


def measure(tmp_path, shapes, limit=ties.LIMIT, partner="PMOS"):
    return ties.measure(write(tmp_path / "case.gds", shapes + PARTNERS[partner]), limit=limit)


# a tie column 0.30 um wide beside the devices, so that the distance runs along x
COLUMN = (0.0, 0.30, 0.30, 1.40)


@pytest.mark.parametrize("gap, over", [(18.0, False), (18.005, True)])
def test_nmos_at_the_limit(tmp_path, gap, over):
    report = measure(tmp_path, [*substrate_tie(*COLUMN), *nmos(0.30 + gap - 0.74)])
    worst = report.kinds["NMOS"].worst
    assert worst.distance == pytest.approx(gap, abs=1e-9)
    assert worst.farthest == pytest.approx((0.30 + gap, 0.48))
    assert worst.tie == pytest.approx((0.30, 0.48))
    assert report.passed is not over


@pytest.mark.parametrize("gap, distance, over", [(14.4, 18.0, False), (14.405, 18.004, True)])
def test_nmos_across_the_diagonal(tmp_path, gap, distance, over):
    # 14.4 um along x and 10.8 um along y make exactly 18 um in a straight line
    tie = substrate_tie(0.0, -0.15, 0.48, 0.15)
    report = measure(tmp_path, [*tie, *nmos(0.48 + gap - 0.74, y=0.15 + 10.8 - 0.74)])
    worst = report.kinds["NMOS"].worst
    assert worst.distance == pytest.approx(distance, abs=1e-9)
    assert worst.farthest == pytest.approx((0.48 + gap, 10.95))
    assert report.passed is not over


@pytest.mark.parametrize("gap, over", [(18.0, False), (18.005, True)])
def test_pmos_at_the_limit(tmp_path, gap, over):
    shapes = [box("nwell", -1.0, 1.75, 21.0, 4.17), *nwell_tie(0.0, 2.0, 0.30, 3.40), *pmos(0.30 + gap - 0.74)]
    report = measure(tmp_path, shapes, partner="NMOS")
    worst = report.kinds["PMOS"].worst
    assert worst.distance == pytest.approx(gap, abs=1e-9)
    assert worst.tie == pytest.approx((0.30, 2.06))
    assert report.passed is not over


@pytest.mark.parametrize("order", [1, -1])
def test_nearer_of_two_ties(tmp_path, order):
    near = substrate_tie(0.0, 0.30, 0.30, 1.40)
    far = substrate_tie(20.0, 0.30, 20.30, 1.40)
    # the device from 4.0 to 4.74 um lies 4.44 um from the near tie at its far end
    shapes = [*near, *far][::order] + nmos(4.0)
    worst = measure(tmp_path, shapes).kinds["NMOS"].worst
    assert worst.distance == pytest.approx(4.44, abs=1e-9)
    assert worst.tie == pytest.approx((0.30, 0.48))


@pytest.mark.parametrize("order", [1, -1])
def test_nearer_of_two_far_ties(tmp_path, order):
    # both ties lie beyond the window that the candidate search tries first
    shapes = [*substrate_tie(*COLUMN), *substrate_tie(100.0, 0.30, 100.30, 1.40)][::order] + nmos(40.0)
    report = measure(tmp_path, shapes)
    assert report.kinds["NMOS"].worst.distance == pytest.approx(40.44, abs=1e-9)
    assert not report.passed


def test_between_two_ties_the_farthest_point_is_inside(tmp_path):
    # 10 um from each tie at its middle, 9.63 um at either end
    shapes = [*substrate_tie(*COLUMN), *substrate_tie(20.30, 0.30, 20.60, 1.40), *nmos(10.30 - 0.37)]
    worst = measure(tmp_path, shapes).kinds["NMOS"].worst
    assert worst.distance == pytest.approx(10.0, abs=1e-9)
    assert worst.farthest[0] == pytest.approx(10.30)


def test_slanted_tie(tmp_path):
    # a triangle below the line x + y = 2 um, and the device's far corner (4.0, 2.74) 4.74 / sqrt(2) um off it
    number, datatype = rules.layer("activ")
    tie = [gdstk.Polygon([(0, 0), (2, 0), (0, 2)], layer=number, datatype=datatype),
           box("psd", -0.03, -0.03, 2.03, 2.03), box("cont", 0.2, 0.2, 0.36, 0.36)]
    worst = measure(tmp_path, [*tie, *nmos(3.26, y=2.0)]).kinds["NMOS"].worst
    assert worst.distance == pytest.approx(round(4.74 / math.sqrt(2), 3), abs=1e-9)
    assert worst.farthest == pytest.approx((4.0, 2.74))
    assert worst.tie == pytest.approx((1.63, 0.37))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_devices(tmp_path, order):
    devices = [nmos(5.0), nmos(12.0)][::order]
    report = measure(tmp_path, [*substrate_tie(*COLUMN), *devices[0], *devices[1]])
    assert report.kinds["NMOS"].devices == 2
    assert report.kinds["NMOS"].worst.distance == pytest.approx(12.44, abs=1e-9)


def test_nwell_tie_does_not_serve_an_nmos(tmp_path):
    shapes = [box("nwell", 16.0, 0.0, 17.5, 2.0), *nwell_tie(16.5, 0.5, 17.0, 1.5),
              *substrate_tie(*COLUMN), *nmos(18.0)]
    worst = measure(tmp_path, shapes).kinds["NMOS"].worst
    assert worst.distance == pytest.approx(18.44, abs=1e-9)
    assert worst.tie == pytest.approx((0.30, 0.48))


def test_substrate_tie_does_not_serve_a_pmos(tmp_path):
    shapes = [box("nwell", 1.0, 1.75, 6.0, 4.17), *substrate_tie(0.0, 2.0, 0.30, 3.40), *pmos(4.0)]
    report = measure(tmp_path, shapes, partner="NMOS")
    worst = report.kinds["PMOS"].worst
    assert worst.distance == math.inf and worst.tie is None
    assert report.kinds["PMOS"].over == (worst,)


def test_tie_in_another_nwell(tmp_path):
    shapes = [box("nwell", -1.0, 1.75, 1.0, 4.17), *nwell_tie(0.0, 2.0, 0.30, 3.40),
              box("nwell", 1.5, 1.75, 6.0, 4.17), *pmos(3.0)]
    report = measure(tmp_path, shapes, partner="NMOS")
    assert report.kinds["PMOS"].worst.distance == math.inf
    assert not report.passed


def test_tie_without_cont_does_not_count(tmp_path):
    shapes = [*substrate_tie(*COLUMN), *substrate_tie(10.0, 0.30, 10.30, 1.40, cont=False), *nmos(14.0)]
    worst = measure(tmp_path, shapes).kinds["NMOS"].worst
    assert worst.distance == pytest.approx(14.44, abs=1e-9)


def test_device_with_no_tie_is_over(tmp_path, capsys):
    path = write(tmp_path / "untied.gds", nmos(2.0) + PARTNERS["PMOS"])
    assert ties.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "NMOS: 1 device, worst no substrate tie for the device at (2.370, 0.850) um in top"
    assert lines[2].startswith("PMOS: 1 device, worst 1.146 um for the device at (1.370, 51.560) um in top")
    assert lines[3:] == [
        "over: NMOS no substrate tie for the device at (2.370, 0.850) um in top",
        "fail: 1 device over 18.000 um",
    ]


def test_device_takes_its_own_source_and_drain(tmp_path):
    # one strip from 1.0 to 9.0 um with gates at 2.0 and 8.0 um: the left device ends at the right gate
    shapes = [*substrate_tie(*COLUMN), box("activ", 1.0, 0.48, 9.0, 1.22)]
    shapes += [box("gatpoly", x - 0.065, 0.30, x + 0.065, 1.40) for x in (2.0, 8.0)]
    report = measure(tmp_path, shapes, limit=7.0)
    over = report.kinds["NMOS"].over
    assert [device.gate[0] for device in over] == pytest.approx([8.0, 2.0])
    assert [device.distance for device in over] == pytest.approx([8.70, 7.635], abs=1e-9)


def test_hierarchy_matches_the_flat_copy(tmp_path):
    inner = gdstk.Cell("inner")
    inner.add(*nmos(1.0), *pmos(2.5), box("nwell", 0.0, 1.75, 4.0, 4.17))
    ties_cell = gdstk.Cell("ties")
    ties_cell.add(*substrate_tie(0.0, -0.15, 20.0, 0.15), box("nwell", -5.0, 3.0, 30.0, 6.0),
                  *nwell_tie(0.0, 3.63, 20.0, 3.93))
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(ties_cell))
    # flipped about x and moved up one row, so the PMOS lies next to the NWell tie
    top.add(gdstk.Reference(inner, origin=(7.0, 7.56), x_reflection=True))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, inner, ties_cell)
    library.write_gds(tmp_path / "hierarchy.gds")

    flat = top.copy("top").flatten()
    flat_library = gdstk.Library(unit=1e-6, precision=1e-9)
    flat_library.add(flat)
    flat_library.write_gds(tmp_path / "flat.gds")

    deep = ties.measure(tmp_path / "hierarchy.gds")
    plain = ties.measure(tmp_path / "flat.gds")
    for kind in ties.KINDS:
        assert deep.kinds[kind].devices == plain.kinds[kind].devices == 1
        one, other = deep.kinds[kind].worst, plain.kinds[kind].worst
        assert (one.distance, one.gate, one.farthest, one.tie) == \
            (other.distance, other.gate, other.farthest, other.tie)
    assert deep.kinds["NMOS"].worst.cell == "inner"
    assert deep.kinds["NMOS"].worst.distance == pytest.approx(math.hypot(0.0, 7.56 - 0.48 - 0.15), abs=1e-9)


def test_missing_gds(tmp_path, capsys):
    assert ties.main([str(tmp_path / "absent.gds")]) == 1
    assert "absent.gds: missing" in capsys.readouterr().err


@pytest.mark.parametrize("content, message", [
    (b"not a layout at all", "not a GDS file"),
    (b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02", "cannot be read"),
])
def test_garbled_gds(tmp_path, capsys, content, message):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert ties.main([str(path)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("shapes, message", [
    (substrate_tie(*COLUMN), "cell top holds no NMOS and no PMOS"),
    (substrate_tie(*COLUMN) + nmos(2.0), "cell top holds no PMOS"),
    (PARTNERS["PMOS"], "cell top holds no NMOS"),
])
def test_without_both_kinds(tmp_path, capsys, shapes, message):
    path = write(tmp_path / "one_kind.gds", shapes)
    assert ties.main([str(path)]) == 1
    assert capsys.readouterr().err.strip().endswith(message)


def test_no_such_top_cell(tmp_path, capsys):
    path = write(tmp_path / "case.gds", [*substrate_tie(*COLUMN), *nmos(2.0)])
    assert ties.main([str(path), "--top", "mult8"]) == 1
    assert "no cell mult8" in capsys.readouterr().err


def test_several_top_cells(tmp_path, capsys):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("first", "second"):
        library.add(gdstk.Cell(name).add(*nmos(2.0)))
    library.write_gds(tmp_path / "two.gds")
    assert ties.main([str(tmp_path / "two.gds")]) == 1
    assert "2 top cells (first, second)" in capsys.readouterr().err
    assert ties.main([str(tmp_path / "two.gds"), "--top", "second"]) == 1
    assert "cell second holds no PMOS" in capsys.readouterr().err


@pytest.mark.parametrize("limit", ["0", "-1", "nan"])
def test_limit_must_be_a_distance(tmp_path, capsys, limit):
    path = write(tmp_path / "case.gds", [*substrate_tie(*COLUMN), *nmos(2.0)])
    assert ties.main([str(path), "--limit", limit]) == 1
    assert "is not a positive distance" in capsys.readouterr().err


def test_command_output(tmp_path, capsys):
    shapes = [*substrate_tie(*COLUMN), *nmos(5.0), box("nwell", -1.0, 1.75, 21.0, 4.17),
              *nwell_tie(0.0, 2.0, 0.30, 3.40), *pmos(9.0)]
    path = write(tmp_path / "case.gds", shapes)
    assert ties.main([str(path), "--limit", "9.4"]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "top: limit 9.400 um",
        "NMOS: 1 device, worst 5.440 um for the device at (5.370, 0.850) um in top, "
        "from (5.740, 0.480) um to the substrate tie at (0.300, 0.480) um",
        "PMOS: 1 device, worst 9.440 um for the device at (9.370, 2.620) um in top, "
        "from (9.740, 2.060) um to the NWell tie at (0.300, 2.060) um",
        "over: PMOS 9.440 um for the device at (9.370, 2.620) um in top, "
        "from (9.740, 2.060) um to the NWell tie at (0.300, 2.060) um",
        "fail: 1 device over 9.400 um",
    ]
    assert ties.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "pass: every device within 18.000 um of a tie of its kind"


# the kit's own cells carry ties under both rails
def test_kit_and2():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    report = ties.measure(Path(root) / KIT_CELLS, top="sg13g2_and2_1")
    # NMOS Activ up to 1.44 um over the substrate tie to 0.15 um, and PMOS Activ from 2.06 um under the NWell tie
    # from 3.63 um
    assert report.kinds["NMOS"].devices == report.kinds["PMOS"].devices == 3
    assert report.kinds["NMOS"].worst.distance == pytest.approx(1.29, abs=1e-9)
    assert report.kinds["PMOS"].worst.distance == pytest.approx(1.57, abs=1e-9)
    assert report.passed


# a row of the project's own cells: a tap, then xor2_1 abutted to its right
XOR_WIDTH = 3.84
TAP_WIDTH = 0.48


@pytest.fixture(scope="module")
def cells(built):
    return {cell.name: cell for name in ("xor2_1", "tap")
            for cell in gdstk.read_gds(str(built / "gds" / f"{name}.gds")).cells}


def extent(cell, layer_name):
    number, datatype = rules.layer(layer_name)
    return [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == (number, datatype)]


def test_cell_geometry_for_the_hand_calculation(cells):
    # the far NMOS diffusion ends at x = 3.72 um with its top at 1.22 um, the far PMOS one at its bottom 2.18 um
    activ = [tuple(round(v, 3) for v in (*low, *high)) for low, high in extent(cells["xor2_1"], "activ")]
    assert max(right for _, _, right, _ in activ) == 3.72
    assert max(top for _, bottom, _, top in activ if top < 1.75) == 1.22
    assert min(bottom for _, bottom, right, _ in activ if bottom > 1.75 and right == 3.72) == 2.18
    tap = sorted(tuple(round(v, 3) for v in (*low, *high)) for low, high in extent(cells["tap"], "activ"))
    assert tap == [(0.0, -0.15, 0.48, 0.15), (0.0, 3.63, 0.48, 3.93)]


@pytest.mark.parametrize("count, nmos_distance, pmos_distance", [
    (4, math.hypot(3 * XOR_WIDTH + 3.72, 1.22 - 0.15), math.hypot(3 * XOR_WIDTH + 3.72, 3.63 - 2.18)),
    (5, math.hypot(4 * XOR_WIDTH + 3.72, 1.22 - 0.15), math.hypot(4 * XOR_WIDTH + 3.72, 3.63 - 2.18)),
])
def test_tap_and_xor2_row(tmp_path, cells, count, nmos_distance, pmos_distance):
    row = gdstk.Cell("row")
    row.add(gdstk.Reference(cells["tap"]))
    for k in range(count):
        row.add(gdstk.Reference(cells["xor2_1"], origin=(TAP_WIDTH + k * XOR_WIDTH, 0)))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(row, cells["tap"], cells["xor2_1"])
    library.write_gds(tmp_path / "row.gds")

    report = ties.measure(tmp_path / "row.gds")
    # 15.278 and 15.309 um with four, 19.110 and 19.135 um with five
    for kind, expected in (("NMOS", nmos_distance), ("PMOS", pmos_distance)):
        worst = report.kinds[kind].worst
        assert worst.distance == pytest.approx(expected, abs=0.0005)
        assert worst.cell == "xor2_1"
        assert worst.farthest[0] == pytest.approx(TAP_WIDTH + (count - 1) * XOR_WIDTH + 3.72)
        assert report.kinds[kind].devices == 5 * count
    assert report.passed is (count == 4)
