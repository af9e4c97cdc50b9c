import os
import re
from pathlib import Path

import gdstk
import pytest

from treslice import template as frame

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def margin(name, values=None):
    return dict(frame.check(values))[name]


# each row moves one constant one grid step past the entry's limit
LIMITS = [
    ("row height, 9 tracks", "ROW_HEIGHT", 5),
    ("NW.c pmos in nwell", "NWELL_BOTTOM", 5),
    ("NW.d nmos to nwell", "NWELL_BOTTOM", -5),
    ("NW.e nwell over the VDD tie", "NWELL_TOP", -5),
    ("NW.e nwell beyond the side edge", "NWELL_OVERHANG", -5),
    ("pSD.i psd below the pmos", "PSD_BOTTOM", 5),
    ("pSD.i psd above the pmos", "PSD_TOP", -5),
    ("pSD.d1 psd to the VDD tie", "PSD_TOP", 5),
    ("pSD.j psd to the nmos", "PSD_BOTTOM", -25),
    ("pSD.j VSS tie psd to the nmos", "PSD_TIE_COVER", 5),
    ("pSD.c1 psd over the VSS tie", "PSD_TIE_COVER", -5),
    ("Gat.c poly below the nmos", "POLY_LOW", 5),
    ("Gat.c poly above the pmos", "POLY_HIGH", -5),
    ("Gat.d poly to the VSS tie", "POLY_LOW", -85),
    ("Gat.d poly to the VDD tie", "POLY_HIGH", 85),
    ("Cnt.c tie contact in its activ", "TIE_HALF_HEIGHT", -5),
    ("nmos within its region", "NMOS_TOP", -5),
    ("pmos within its region", "PMOS_BOTTOM", 5),
    ("M1.b slice track pitch", "M1_PITCH", -5),
    ("Cnt.b contact sites at the track pitch", "M1_PITCH", -5),
    ("Cnt.c lowest slice track in the NMOS region", "PAD_Y", -15),
    ("Cnt.c highest slice track in the PMOS region", "PAD_Y", 135),
    ("Cnt.e gate pad above the nmos region", "PAD_Y", -5),
    ("Cnt.e gate pad below the pmos region", "PAD_Y", 185),
    ("M1.e lowest slice track off the VSS rail", "PAD_Y", -125),
    ("M1.e highest slice track off the VDD rail", "PAD_Y", 245),
    ("M2.a pin width", "PIN_WIDTH", -5),
    # margin in nm2, so the step ends at the first height under 144000 nm2
    ("M2.d pin area", "PIN_MIN_HEIGHT", -125),
    ("M2.b metal2 band off the VSS power pad", "METAL2_BAND_LOW", -5),
    ("M2.b metal2 band off the VDD power pad", "METAL2_BAND_HIGH", 5),
    ("a pin fits in the metal2 band", "PIN_MIN_HEIGHT", 2085),
    ("M2.c1 via1 on the lowest slice track in the metal2 band", "METAL2_BAND_LOW", 70),
    ("M2.c1 via1 on the highest slice track in the metal2 band", "METAL2_BAND_HIGH", -190),
    ("Act.b activ off the side edge", "EDGE_ACTIV", -5),
    ("Gat.b poly off the side edge", "EDGE_POLY", -5),
    ("M1.b metal1 off the side edge", "EDGE_METAL1", -5),
    ("LU.a tie distance", "TIE_DISTANCE", 2005),
    ("LU.b tie distance", "TIE_DISTANCE", 2005),
    ("tapless slice within the tie distance", "TIE_DISTANCE", -2005),
]


def limit_name(entry):
    return entry.values[0] if hasattr(entry, "values") else entry[0]


def test_frame_keeps_every_rule():
    broken = [(name, value) for name, value in frame.check() if value < 0]
    assert broken == []


def test_every_limit_has_a_case():
    assert sorted(limit_name(entry) for entry in LIMITS) == sorted(name for name, _ in frame.check())


@pytest.mark.parametrize("name, constant, step", LIMITS)
def test_one_step_past_the_limit(name, constant, step):
    value = frame.constants()[constant]
    back = 5 if step < 0 else -5
    assert margin(name, {constant: value + step + back}) >= 0
    assert margin(name, {constant: value + step}) < 0


# kit
@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / KIT_CELLS
    assert path.is_dir(), f"{path}: missing"
    return path


@pytest.fixture(scope="module")
def kit_lef(kit):
    return (kit / "lef" / "sg13g2_stdcell.lef").read_text()


@pytest.fixture(scope="module")
def kit_fill(kit):
    path = kit / "gds" / "sg13g2_stdcell.gds"
    assert path.is_file(), f"{path}: missing"
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    return cells["sg13g2_fill_1"]


def nm(text):
    return round(float(text) * 1000)


def test_site_is_the_kit_site(kit_lef):
    block = re.search(r"^SITE\s+CoreSite\b(.*?)^END\s+CoreSite", kit_lef, re.S | re.M)
    assert block, "no SITE CoreSite in the kit LEF"
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1))
    assert (nm(size.group(1)), nm(size.group(2))) == (frame.SITE_WIDTH, frame.ROW_HEIGHT)


def test_rails_are_the_kit_rails(kit_lef):
    macro = re.search(r"^MACRO sg13g2_fill_1\b(.*?)^END sg13g2_fill_1", kit_lef, re.S | re.M).group(1)
    port = re.search(r"PIN VDD\b.*?RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", macro, re.S)
    x0, y0, x1, y1 = (nm(value) for value in port.groups())
    assert (x0, x1) == (0, frame.SITE_WIDTH)
    assert y1 - y0 == frame.RAIL_WIDTH
    assert (y0 + y1) // 2 == frame.VDD_Y


def boxes(cell, number):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, 0):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((nm(x0), nm(y0), nm(x1), nm(y1)))
    return found


def test_nwell_is_the_kit_nwell(kit_fill):
    assert boxes(kit_fill, 31) == [(-frame.NWELL_OVERHANG, frame.NWELL_BOTTOM,
                                    frame.SITE_WIDTH + frame.NWELL_OVERHANG, frame.NWELL_TOP)]


def test_psd_is_the_kit_psd(kit_fill):
    upper = [box for box in boxes(kit_fill, 14) if box[1] > 0]
    assert upper == [(-frame.PSD_OVERHANG, frame.PSD_BOTTOM, frame.SITE_WIDTH + frame.PSD_OVERHANG, frame.PSD_TOP)]


# slice tracks
def test_slice_tracks():
    assert frame.SLICE_TRACKS == (640, 980, 1320, 1660, 2000, 2340, 2680, 3020)
    assert frame.PAD_Y in frame.SLICE_TRACKS
    assert set(frame.M2_LEVELS) <= set(frame.SLICE_TRACKS)
