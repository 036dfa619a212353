"""Layout and netlist files of one cell."""

import gdstk


def write_cell(cell, subcircuit, out):
    """Write out/gds/NAME.gds and out/cells/NAME.spice of a generator's cell and subcircuit."""
    gds = out / "gds" / f"{cell.name}.gds"
    spice = out / "cells" / f"{cell.name}.spice"
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(gds)
    spice.write_text(subcircuit.render())
    return gds, spice
