# ----------------------------------------------------------------------------
# tests/conftest.py
# Reference corner, kit header, result cache and fitted model
# ----------------------------------------------------------------------------

import os
import subprocess

import pytest

from dacorner import ROOT
from dacorner.fit.playback import OSDI
from dacorner.kit import stdcell_file
from dacorner.kit.corners import corner
from dacorner.kit.liberty import read_header

CORNER = "typ_1p20V_25C"


# A session's runs share a cache of their own, never the build's, so that the
# CI sample after the tests simulates every deck. A run of the tests in a
# patched copy is handed this session's cache through the environment.
@pytest.fixture(scope="session", autouse=True)
def result_cache(tmp_path_factory):
    os.environ.setdefault("DACORNER_CACHE", str(tmp_path_factory.mktemp("cache")))
    return os.environ["DACORNER_CACHE"]


@pytest.fixture(scope="session")
def reference():
    return corner(CORNER)


@pytest.fixture(scope="session")
def header():
    return read_header(stdcell_file("lib", f"sg13g2_stdcell_{CORNER}.lib"))


# A build copy missing or older than the source misses the last edit of the
# model, so a fresh one is compiled for the session.
@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    source = ROOT / "models" / "ekv_fit.va"
    if OSDI.is_file() and OSDI.stat().st_mtime >= source.stat().st_mtime:
        return OSDI
    path = tmp_path_factory.mktemp("osdi") / "ekv_fit.osdi"
    subprocess.run(["openvaf", str(source), "-o", str(path)], check=True)
    return path
