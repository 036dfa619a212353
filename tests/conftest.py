"""Shared fixtures: one build of every cell and one set of sizing tables for the whole session."""

import os
import subprocess
from pathlib import Path

import pytest

from tiara import build
from tiara.netlist import supplies
from tiara.sizing import gmid

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def make_dry_run(target, *arguments):
    """The commands that make would run for a target, none of them run.

    The variables of an enclosing make (make test) are dropped, because a sub-make prints its directory and
    inherits the caller's flags.
    """
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    done = subprocess.run(["make", "-n", "--no-print-directory", target, "JOBS=3", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stderr
    return done.stdout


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


@pytest.fixture(scope="session")
def dual_parts_folder(tmp_path_factory):
    """The dual's primitives drawn at its committed sizes and extracted by signoff extract."""
    from tiara.sizing import parts, sizes
    out = tmp_path_factory.mktemp("dual_parts")
    parts.characterise(sizes.read(ROOT / "cells" / "opamp_pmos.toml"), out, "opamp_pmos")
    return out


def signoff_config(folder, gds, schematic_path, extracted=None, cell="opamp_nmos"):
    text = (f'kind = "analog"\nkit = "sky130"\nname = "test_{folder.name}"\n\n[library]\ncells = ["{cell}"]\n'
            f'layout = "{gds}"\nschematic = "{schematic_path}"\nparasitics = "rc"\n')
    if extracted:
        text += f'extracted = "{extracted}"\n'
    config = folder / "config.toml"
    config.write_text(text)
    return config


def signoff(*arguments):
    result = subprocess.run(["signoff", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def extract_opamp(built, folder, block):
    """Magic's rc netlist of a built op-amp, and the same with its supply meshes joined."""
    config = signoff_config(folder, built / "gds" / f"{block}.gds", ROOT / "cells" / f"{block}.spice", cell=block)
    assert signoff("extract", config, block, "--to", folder / "magic").returncode == 0
    full = folder / "magic" / f"{block}.spice"
    joined = folder / "joined" / f"{block}.spice"
    assert supplies.main([str(full), str(joined)]) == 0
    return full, joined


@pytest.fixture(scope="session")
def extracted(built, tmp_path_factory):
    """Magic's rc netlist of the built op-amp, and the same with its supply meshes joined."""
    return extract_opamp(built, tmp_path_factory.mktemp("opamp_extracted"), "opamp_nmos")


@pytest.fixture(scope="session")
def dual_extracted(built, tmp_path_factory):
    """Magic's rc netlist of the built dual, and the same with its supply meshes joined."""
    return extract_opamp(built, tmp_path_factory.mktemp("dual_extracted"), "opamp_pmos")
