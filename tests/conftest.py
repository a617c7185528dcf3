# ---------------------------------------------------------------------------
# conftest.py : one sized, planned and rendered build shared by the tests
# ---------------------------------------------------------------------------

import pathlib

import pytest

from nilgai_shift import cli

DESIGN = pathlib.Path(__file__).resolve().parents[1] / "design" / "rtps60.toml"


# Sizing runs ngspice over the control sweep at every corner, so it runs once. The
# layout plan comes before the render, which models the folded lines on its paths.
@pytest.fixture(scope="session")
def sized_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized") / "build"
    assert cli.main(["size", str(DESIGN), "--build", str(folder)]) == 0
    assert cli.main(["layout", "--build", str(folder)]) == 0
    assert cli.main(["render", "--build", str(folder)]) == 0
    return folder
