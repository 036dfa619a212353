"""Kit headers for command bench runs outside signoff."""

from tiara.sizing import corners, spice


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
