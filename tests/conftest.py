import pytest

from treslice import build


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    assert build.main(["--out", str(out)]) == 0
    return out
