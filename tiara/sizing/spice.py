"""Kit model cards and ngspice runs for the sizing tables."""

import re

from tiara import kit, ngspice
from tiara.ngspice import BenchError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "low", "high")

# the continuous models of the op-amp's devices; the bipolar, diode and legacy
# files of each section are left out, because they triple the load time
KEPT = ("continuous/parameters_", "continuous/models_global", "continuous/models_fet", "continuous/models_resistors",
        "continuous/models_capacitors", "rescap/res_")
SKIPPED_SUFFIX = "__lin.spice"

STARTUP = "set ngbehavior=hsa\nset num_threads=1\n"


def library():
    return kit.tech_dir() / "combined" / "sky130.lib.spice"


def model_lines(process, passives="typical"):
    """The .param and .include lines of a kit section, with the passive corner swapped in."""
    if process not in PROCESSES:
        raise BenchError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    if passives not in PASSIVES:
        raise BenchError(f"passive corner {passives!r} is not one of {', '.join(PASSIVES)}")
    path = library()
    if not path.is_file():
        raise BenchError(f"kit model library missing: {path}")
    match = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise BenchError(f"{path} has no section {process}")
    lines, included = [], []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".param":
            lines.append(line.strip())
        elif words[0].lower() == ".include":
            name = words[1].strip("\"'")
            if not name.startswith(KEPT) or name.endswith(SKIPPED_SUFFIX):
                continue
            if passives != "typical":
                name = name.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
                name = name.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
            target = path.parent / name
            if not target.is_file():
                raise BenchError(f"kit model file missing: {target}")
            lines.append(f".include {target}")
            included.append(name)
    if not any("models_fet" in name for name in included):
        raise BenchError(f"section {process} of {path} includes no fet models")
    return lines


def run(deck, log):
    """Run a deck in its own folder with the kit's compatibility mode, and return its checked log."""
    (deck.parent / ".spiceinit").write_text(STARTUP)
    text = ngspice.run(deck, log)
    ngspice.check_kit_mode(text, str(log))
    return text
