"""Command bench runs outside signoff."""

import os
import subprocess

from tiara.sizing import corners, spice
from conftest import ROOT


def locked_corner(name):
    found = [item for item in corners.locked() if item.name == name]
    if len(found) != 1:
        raise AssertionError(f"{len(found)} locked corners named {name}")
    return found[0]


def header_text(corner, models=True):
    """A header as signoff writes one: models, temperature and the corner's parameters."""
    lines = [f"* {corner.name}"]
    if models:
        lines += spice.model_lines(corner.process, corner.passives)
    lines.append(f".temp {corner.temp}")
    lines += [f".param {name}={value}" for name, value in (("vdd", corner.vdd), *corner.params.items())]
    return "\n".join(lines) + "\n"


def write_kit_files(corner, folder):
    """The header and a startup file with the kit's compatibility mode, in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner))
    (folder / ".spiceinit").write_text(spice.STARTUP)
    return {"header": header, "init": folder}


def run_command(command, kit_files, folder, netlist, root=ROOT, variables=None, changes=None, timeout=600):
    """Run a command bench as signoff would; changes override variables or, when None, drop them."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder / "run"), SIGNOFF_HEADER=str(kit_files["header"]),
               SIGNOFF_NETLIST=str(netlist), SPICE_USERINIT_DIR=str(kit_files["init"]), OMP_NUM_THREADS="1",
               PYTHONPATH=str(root), **(variables or {}))
    for name, value in (changes or {}).items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = str(value)
    print("running", command, "on", netlist.name)
    result = subprocess.run(command.split(), cwd=root, capture_output=True, text=True, env=env, timeout=timeout)
    print(result.stdout.strip())
    print(result.stderr.strip())
    return result
