"""Copies of the project for deliberate-bug patches."""

import shutil
import subprocess

from conftest import ROOT


def patched_copy(tmp_path, patch=None):
    """A copy of the project's code, benches and cells, with a deliberate-bug patch applied if one is given."""
    copy = tmp_path / "copy"
    for folder in ("tiara", "benches", "cells"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        print("applying", patch.name)
        subprocess.run(["git", "apply", "--unidiff-zero", str(patch)], cwd=copy, check=True)
    return copy
