"""Shared fixtures: one build of every cell and one set of sizing tables for the whole session."""

import os
from pathlib import Path

import pytest

from tiara import build
from tiara.sizing import gmid

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert build.main(["--out", str(out)]) == 0
    return out


@pytest.fixture(scope="session")
def sizing_tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    gmid.characterise(out, jobs=len(os.sched_getaffinity(0)))
    gmid.write_summary(out)
    return out


@pytest.fixture(scope="session")
def parts_folder(tmp_path_factory):
    """The op-amp's primitives drawn at the committed sizes and extracted by signoff extract."""
    from tiara.sizing import parts, sizes
    out = tmp_path_factory.mktemp("parts")
    parts.characterise(sizes.read(ROOT / "cells" / "opamp_nmos.toml"), out)
    return out
