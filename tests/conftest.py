import os
from pathlib import Path

import pytest

from treslice import build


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
