"""Views of every cell, built once for the whole run."""

import pytest

import designs
from louver import cli


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    for name in designs.CELLS:
        cli.build(name, out)
    return out
