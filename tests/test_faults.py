import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def patched_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "treslice", copy / "treslice", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True,
                   capture_output=True)
    return copy


def build(root, out, cell):
    return subprocess.run([sys.executable, "-m", "treslice.build", "--out", str(out), cell], cwd=root,
                          capture_output=True, text=True)


@pytest.mark.parametrize("patch", ["m1_space.patch", "fa_cont.patch", "c53_pins.patch"])
def test_patch_says_it_is_a_test_bug(patch):
    first = (ROOT / "tests" / "faults" / patch).read_text().splitlines()[0]
    assert first.startswith("This is a deliberate test bug")


def test_fa_cont_patch_applies(tmp_path):
    copy = patched_copy(tmp_path, "fa_cont.patch")
    assert 'carry = drawing.nets["CO"]' in (copy / "treslice" / "drawer.py").read_text()


def test_m1_space_is_refused_by_the_generator(tmp_path, built):
    # the views step built xor2_1 from the clean source, and only the damaged copy is built here
    copy = patched_copy(tmp_path, "m1_space.patch")
    assert 'Rule("M1.b", 175,' in (copy / "treslice" / "rules.py").read_text()
    assert (built / "gds" / "xor2_1.gds").is_file()
    damaged = build(copy, tmp_path / "damaged", "xor2_1")
    assert damaged.returncode != 0
    assert "cont space under the rule" in damaged.stderr


def test_c53_pins_exchanges_the_labels(tmp_path, built):
    # the damaged copy draws the X1 label where the clean build has X3 and the other way round
    import gdstk

    copy = patched_copy(tmp_path, "c53_pins.patch")
    damaged = build(copy, tmp_path / "damaged", "c53_1")
    assert damaged.returncode == 0, damaged.stderr

    def labels(path):
        cell = gdstk.read_gds(str(path)).top_level()[0]
        return {label.text: label.origin for label in cell.labels if label.text in ("X1", "X2", "X3")}

    clean, swapped = labels(built / "gds" / "c53_1.gds"), labels(tmp_path / "damaged" / "gds" / "c53_1.gds")
    assert swapped == {"X1": clean["X3"], "X2": clean["X2"], "X3": clean["X1"]}
