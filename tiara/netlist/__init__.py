"""SPICE subcircuits written from the generators' parameters."""

from dataclasses import dataclass, field
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def format_um(value):
    """Print a size in um without float noise."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


@dataclass
class Device:
    """One kit device; a resistor has no W and a passive no nf."""

    name: str
    model: str
    nets: list
    w: float | None
    l: float
    nf: int | None = 1


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    generator: str = ""
    parameters: dict = field(default_factory=dict)

    def render(self):
        environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                         keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
        environment.filters["um"] = format_um
        return environment.get_template("subcircuit.spice.j2").render(subckt=self)
