"""ngspice runs and their logs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

# ngspice exits 0 after each of these, so the log is read instead
FAILURES = [
    (re.compile(r"\berror\b", re.I), "ngspice error"),
    (re.compile(r"aborted", re.I), "analysis aborted"),
    (re.compile(r"\bfailed\b", re.I), "failed step or measure"),
    (re.compile(r"no convergence", re.I), "no convergence"),
    (re.compile(r"singular matrix", re.I), "singular matrix"),
    (re.compile(r"timestep too small", re.I), "time step too small"),
    (re.compile(r"not available|no such", re.I), "missing vector or device"),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
KIT_MODE = re.compile(r"Compatibility modes selected:.*\bhs\b.*\ba\b")


class BenchError(RuntimeError):
    """A run failed, or its log does not prove what the bench needs."""


def run(deck, log):
    """Run one deck in batch mode on one thread and return its checked log."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    print(f"running ngspice on {deck.name}", flush=True)
    # name the deck from its own folder, where ngspice runs
    # Notes on stderr can land inside an echoed line of stdout, so the two are kept apart.
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = (result.stdout.decode(errors="replace") + "\n* ngspice stderr\n"
            + result.stderr.decode(errors="replace"))
    log.write_text(text)
    if result.returncode:
        raise BenchError(f"ngspice exited {result.returncode} on {deck.name}, see {log}")
    check_log(text, log)
    return text


def check_log(text, where="log"):
    for number, line in enumerate(text.splitlines(), 1):
        for pattern, meaning in FAILURES:
            if pattern.search(line):
                raise BenchError(f"{where}:{number}: {meaning}: {line.strip()}")
    if "Simulation executed from .control section" not in text and "Note: Simulation executed" not in text:
        raise BenchError(f"{where}: the control section did not finish")


def echoed(text, tag):
    """Map the key of each 'tag key number' line to its number; a repeated key fails."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != tag:
            continue
        if len(words) != 3 or not re.fullmatch(NUMBER, words[2]):
            raise BenchError(f"cannot read {tag} line: {line.strip()}")
        if words[1] in found:
            raise BenchError(f"{tag} {words[1]} printed twice")
        found[words[1]] = float(words[2])
    return found


def check_kit_mode(text, where="log"):
    """Fail unless ngspice ran with the kit's compatibility mode (ngbehavior=hsa)."""
    if not KIT_MODE.search(text):
        raise BenchError(f"{where}: ngspice ran without the kit's compatibility mode (ngbehavior=hsa)")


def command_files():
    """The run folder, header and netlist that signoff gives a command bench, each checked."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist


def render(template, deck, **values):
    """Write a deck from a jinja2 template; a value the template names and is not given fails."""
    templates = jinja2.Environment(undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    deck.write_text(templates.from_string(Path(template).read_text()).render(**values))
    return deck
