import os
from pathlib import Path

import gdstk
import pytest

from treslice import build, rules

# the cells of the views step, before any test adds a case of its own to LOGIC_CELLS
DRAWN = tuple(build.LOGIC_CELLS)


class DrawnCellBuilt(pytest.fail.Exception):
    """A test failure that a build worker can send back, because pytest's own cannot be pickled."""


def refuse_drawn_builds(patch):
    """Make building a drawn logic cell fail the test that asks for it."""
    logic_cell = build.logic_cell

    def refused(module):
        if module.NAME in DRAWN:
            raise DrawnCellBuilt(f"this test builds {module.NAME}, which the views step has built already "
                                 "(TRESLICE_BUILT); take its views from the built fixture or use a case of "
                                 "tests/cases")
        return logic_cell(module)

    patch.setattr(build, "logic_cell", refused)


@pytest.fixture(scope="session", autouse=True)
def drawn_cells_built_once():
    # under make test the views step has built every cell, and no test builds a drawn one again
    if not os.environ.get("TRESLICE_BUILT"):
        yield
        return
    with pytest.MonkeyPatch.context() as patch:
        refuse_drawn_builds(patch)
        yield


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    # make test hands over the views step's folder, so that no cell is built twice in one run
    given = os.environ.get("TRESLICE_BUILT")
    if given:
        missing = build.missing_views(given)
        if missing:
            pytest.fail(f"TRESLICE_BUILT={given} lacks {', '.join(missing)}")
        return Path(given)
    out = tmp_path_factory.mktemp("views")
    assert build.main(["--out", str(out)]) == 0
    return out


def gds_boxes(path, name):
    """Bounding boxes in nm of the polygons of one layer in the top cell of a GDS file."""
    number, datatype = rules.layer(name)
    [cell] = gdstk.read_gds(str(path)).top_level()
    boxes = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == (number, datatype)]
    return [tuple(round(value * 1000) for value in (*low, *high)) for low, high in boxes]
