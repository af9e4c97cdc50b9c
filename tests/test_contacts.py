import random

import gdstk
import pytest

from treslice import contacts, rules

GATE = ("gatpoly", -0.065, -0.18, 0.065, 1.30)
ACTIV = ("activ", -0.405, 0.0, 0.405, 1.12)
COLUMN = (0.22, 0.56, 0.90)


def column(x, heights):
    shapes = [("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08) for y in heights]
    shapes.append(("metal1", x - 0.08, min(heights) - 0.13, x + 0.08, max(heights) + 0.13))
    return shapes


def write(tmp_path, shapes, name="inv_1"):
    cell = gdstk.Cell(name)
    for layer_name, *corners in shapes:
        number, datatype = rules.layer(layer_name)
        cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=number, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    return path


def run(capsys, *paths):
    status = contacts.main([str(path) for path in paths])
    output = capsys.readouterr()
    return status, output.out, output.err


def device(drain):
    return [GATE, ACTIV, *column(-0.255, COLUMN), *column(0.255, drain)]


def test_full_column(tmp_path, capsys):
    status, out, _ = run(capsys, write(tmp_path, device(COLUMN)))
    assert status == 0
    assert out.startswith("inv_1: 2 terminals checked")


def test_one_cont_short(tmp_path, capsys):
    status, out, _ = run(capsys, write(tmp_path, device((0.22, 0.90))))
    assert status == 1
    assert out.splitlines() == [
        "inv_1: a Cont fits at (0.255, 0.560) um under the Metal1 of the terminal "
        "from (0.065, 0.000) to (0.405, 1.120) um, and there is none"
    ]


@pytest.mark.parametrize("top, status", [(0.90, 1), (0.895, 0)])
def test_window_at_the_limit(tmp_path, capsys, top, status):
    # the room between the two Conts is 160 nm, then 155 nm
    assert run(capsys, write(tmp_path, device((0.22, top))))[0] == status


def test_metal_of_another_net(tmp_path, capsys):
    shapes = [GATE, ("activ", -0.405, 0.0, 1.0, 1.12), *column(-0.255, COLUMN), *column(0.255, COLUMN)]
    shapes.append(("metal1", 0.6, 0.0, 0.76, 1.12))
    status, _, _ = run(capsys, write(tmp_path, shapes))
    assert status == 0


def test_inner_node(tmp_path, capsys):
    shapes = [GATE, ("gatpoly", 0.535, -0.18, 0.665, 1.30), ("activ", -0.405, 0.0, 1.005, 1.12)]
    shapes += [*column(-0.255, COLUMN), *column(0.855, COLUMN), ("metal1", 0.22, 0.0, 0.38, 1.12)]
    status, out, _ = run(capsys, write(tmp_path, shapes, "nand2_1"))
    assert status == 0
    assert out.startswith("nand2_1: 2 terminals checked, 1 without a Cont skipped")


def test_missing_gds(tmp_path, capsys):
    status, _, err = run(capsys, tmp_path / "absent.gds")
    assert status == 2
    assert "absent.gds: missing" in err


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(2000))
    status, _, err = run(capsys, path)
    assert status == 2
    assert "garbled.gds" in err


def test_truncated_gds(tmp_path, capsys):
    path = write(tmp_path, device(COLUMN))
    path.write_bytes(path.read_bytes()[:200])
    status, _, err = run(capsys, path)
    assert status == 2
    assert "cannot be read" in err


def test_no_files(capsys):
    status, _, err = run(capsys)
    assert status == 2
    assert "no GDS files" in err
