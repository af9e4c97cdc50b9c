from pathlib import Path

import pytest

from treslice import area, build

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "treslice.limits.toml"


def lef(folder, cell, width, height=3.78):
    path = folder / f"{cell}.lef"
    path.write_text(f"MACRO {cell}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\nEND {cell}\n")
    return path


def test_committed_lef_meets_every_area_row():
    results = area.check(ROOT / "lef", LIMITS, build.CELLS)
    assert [row for row, *_ in results] == ["xor2_1_area"]
    for _, _, measured, limit in results:
        assert measured <= limit


def test_one_grid_step_wider_fails(tmp_path):
    lef(tmp_path, "xor2_1", 3.845)
    [(_, _, measured, limit)] = area.check(tmp_path, LIMITS, ["xor2_1"])
    assert measured > limit


def test_kit_size_passes(tmp_path):
    lef(tmp_path, "xor2_1", 3.84)
    [(_, _, measured, limit)] = area.check(tmp_path, LIMITS, ["xor2_1"])
    assert measured == pytest.approx(14.5152) and measured <= limit


def test_missing_lef_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no such LEF"):
        area.check(tmp_path, LIMITS, ["xor2_1"])


def test_garbled_size_fails(tmp_path):
    (tmp_path / "xor2_1.lef").write_text("MACRO xor2_1\n  SIZE 3.84 BY three ;\nEND xor2_1\n")
    with pytest.raises(area.AreaError, match="cannot read the SIZE"):
        area.check(tmp_path, LIMITS, ["xor2_1"])


def test_main_fails_past_the_limit(tmp_path):
    lef(tmp_path, "xor2_1", 3.845)
    for cell in ("tap", "fill_1"):
        lef(tmp_path, cell, 0.48)
    assert area.main([str(tmp_path), str(LIMITS)]) == 1


def test_boundary_equals_lef_size():
    views = build.build("xor2_1")
    [(x0, y0, x1, y1)] = views["shapes"].rects["boundary"]
    width, height = area.lef_size(ROOT / "lef" / "xor2_1.lef")
    assert (x1 - x0, y1 - y0) == (round(width * 1000), round(height * 1000))
