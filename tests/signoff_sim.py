"""signoff sim runs at tt_room on edited copies of a configuration."""

import os
import shutil
import subprocess

import pytest

from conftest import ROOT


def simulate(config, benches, out, *options, check=True, schematic=True, corners="tt_room"):
    """Run signoff sim at tt_room, or the corners given, on two cores; a failed run fails the test unless check is off."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", str(config), *benches, "--corner", corners, *(["--schematic"] if schematic else []),
               "-j", "2", "--out", str(out), *options]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    print(result.stdout.strip())
    if check and result.returncode:
        pytest.fail(f"signoff sim exited {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result


def edited(text, edits, where="text"):
    """Text with each old part, found exactly once, replaced."""
    for old, new in edits.items():
        if text.count(old) != 1:
            pytest.fail(f"{where}: {old!r} is not found exactly once")
        text = text.replace(old, new)
    return text


def edited_deck(source, target, edits):
    """A copy of a deck with each old text, found exactly once, replaced."""
    target.write_text(edited(source.read_text(), edits, source.name))
    return target


def config_with(config, folder, benches):
    """A copy of a configuration in folder with more benches."""
    text = config.read_text()
    for name, deck in benches.items():
        text += f'\n[[bench]]\nname = "{name}"\ndeck = "{deck}"\n'
    copy = folder / config.name
    copy.write_text(text)
    return copy
