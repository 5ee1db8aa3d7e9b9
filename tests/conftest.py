# ----------------------------------------------------------------------------
# tests/conftest.py
# Reference corner and its kit header
# ----------------------------------------------------------------------------

import pytest

from dacorner.kit import stdcell_file
from dacorner.kit.corners import corner
from dacorner.kit.liberty import read_header

CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="session")
def reference():
    return corner(CORNER)


@pytest.fixture(scope="session")
def header():
    return read_header(stdcell_file("lib", f"sg13g2_stdcell_{CORNER}.lib"))
