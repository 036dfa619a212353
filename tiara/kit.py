"""SKY130 kit facts for the generators.

Every number is read from the kit's own technology files under $PDK_ROOT:

| Source | File |
|---|---|
| layer numbers | libs.tech/klayout/tech/sky130A.lyp, and the DRC deck's inputs for layers the map lacks |
| metal, via and implant rules | libs.tech/klayout/drc/sky130A_mr.drc |
| front-end rules (diff, poly, licon, li, mcon, well) | libs.tech/magic/sky130A.tech, section drc |
| implant and threshold-marker growth, grid | libs.tech/magic/sky130A.tech, style gdsii |
| device length and width floors | libs.tech/combined/continuous/models_fet.spice |
| passive unit limits | libs.tech/magic/sky130A.tcl, the device generator's defaults |
| poly resistor contact slot | libs.tech/magic/sky130A.tech, style gdsii |
| device names, fet types and inner BSIM4 devices | libs.tech/combined, every subcircuit named sky130_fd_pr__* |
"""

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130A",)

DEVICES = {
    "n": "sky130_fd_pr__nfet_01v8_lvt",
    "p": "sky130_fd_pr__pfet_01v8_lvt",
}

PASSIVES = {
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "res": "sky130_fd_pr__res_high_po_0p35",
}

LAYER_NAMES = {
    "nwell": "nwell.drawing",
    "diff": "diff.drawing",
    "tap": "tap.drawing",
    "psdm": "psdm.drawing",
    "nsdm": "nsdm.drawing",
    "lvtn": "lvtn.drawing",
    "poly": "poly.drawing",
    "licon": "licon1.drawing",
    "npc": "npc.drawing",
    "li": "li1.drawing",
    "li_label": "li1.label",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "met1_label": "met1.label",
    "met1_pin": "met1.pin",
    "via": "via.drawing",
    "met2": "met2.drawing",
    "met2_label": "met2.label",
    "met2_pin": "met2.pin",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "met3_label": "met3.label",
    "via3": "via3.drawing",
    "met4": "met4.drawing",
    "met4_label": "met4.label",
    "poly_res": "poly.res",
    "rpm": "rpm.drawing",
    "boundary": "prBoundary.boundary",
}

# layers that the layer map does not name, read from the DRC deck's inputs
DECK_LAYERS = {
    "capm": "capm",
}

# rule name -> (deck, rule tag, leading layer fields or None)
RULE_SOURCES = {
    "poly_width": ("magic", "poly.1a", None),
    "poly_space": ("magic", "poly.2", "allpoly,polyfill"),
    "poly_overhang": ("magic", "poly.8", "*poly allfetsstd,allfetsspecial"),
    "diff_overhang": ("magic", "poly.7", "*ndiff,rndiff"),
    "poly_diff_space": ("magic", "poly.4", None),
    "poly_tap_space": ("magic", "poly.5", "allpolynonfet,polyfill *psd"),
    "licon": ("magic", "licon.1", "ndc/li"),
    "licon_space": ("magic", "licon.2", "pc pc"),
    "licon_gate": ("magic", "licon.11", "ndc,pdc nfet,nfetlvt,pfet,pfethvt,pfetlvt,pfetmvt"),
    "diff_licon": ("magic", "licon.5a", "ndc/a"),
    "diff_licon_end": ("magic", "licon.5c", "ndc/a"),
    "tap_licon_end": ("magic", "licon.7", "nsc/a *nsd,pdiff,corenvar"),
    "poly_licon": ("magic", "licon.8", "pc/a"),
    "poly_licon_end": ("magic", "licon.8a", "pc/a"),
    "pc_diff_space": ("magic", "licon.14", "pc"),
    "li_width": ("magic", "li.1", "*li"),
    "li_space": ("klayout", "li.3", None),
    "li_licon_end": ("magic", "li.5", "pc/li"),
    "mcon": ("magic", "mcon.1", "mcon/m1"),
    "mcon_space": ("magic", "mcon.2", "mcon/m1"),
    "met1_mcon": ("magic", "met1.4", "mcon/m1"),
    "met1_mcon_end": ("magic", "met1.5", "mcon/m1"),
    "met1_width": ("klayout", "m1.1", None),
    "met1_space": ("klayout", "m1.2", None),
    "via": ("klayout", "via.1a_a", None),
    "via_space": ("klayout", "via.2", None),
    "met1_via": ("klayout", "via.4a", None),
    "met1_via_end": ("klayout", "via.5a", None),
    "met2_width": ("klayout", "m2.1", None),
    "met2_space": ("klayout", "m2.2", None),
    "met2_via": ("klayout", "m2.4", None),
    "met2_via_end": ("klayout", "m2.5", None),
    "difftap_space": ("klayout", "difftap.3", None),
    "implant_width": ("klayout", "nsdm.2", None),
    "implant_space": ("klayout", "nsdm.1", None),
    "lvtn_width": ("klayout", "lvtn.1a", None),
    "npc_width": ("klayout", "npc.1", None),
    "nwell_width": ("magic", "nwell.1", None),
    "nwell_pdiff": ("magic", "diff/tap.8", "*pdiff,*pdiode,pfet,scpfet,ppu"),
    "nwell_ndiff_space": ("magic", "diff/tap.9", "*ndiff,*ndiode,nfet"),
    "nwell_ntap": ("magic", "diff/tap.10", "*nsd"),
    "nwell_ptap_space": ("magic", "diff/tap.11", "*psd"),
    "via2": ("klayout", "via2.1a_a", None),
    "via2_space": ("klayout", "via2.2", None),
    "met2_via2": ("klayout", "via2.4", None),
    "met3_via2": ("klayout", "m3.4", None),
    "met3_width": ("klayout", "m3.1", None),
    "met3_space": ("klayout", "m3.2", None),
    "met3_via3": ("klayout", "via3.4", None),
    "met4_space": ("klayout", "m4.2", None),
    "met4_width": ("klayout", "m4.1", None),
    "via3": ("klayout", "via3.1_a", None),
    "via3_space": ("klayout", "via3.2", None),
    "met4_via3": ("klayout", "m4.3", None),
    "capm_width": ("klayout", "capm.1", None),
    "capm_space": ("klayout", "capm.2a", None),
    "capm_plate_space": ("klayout", "capm.2b", None),
    "met3_capm": ("klayout", "capm.3", None),
    "capm_via3": ("klayout", "capm.4", None),
    "rpm_width": ("klayout", "rpm.1a", None),
    "res_width": ("magic", "P+ poly.1a", "xhrpoly"),
    "res_space": ("magic", "poly.9", None),
    "res_head": ("magic", "licon.1c + li.5", None),
}

# growth of a generated layer around its base, from style gdsii
GROWTH_SOURCES = {
    "implant_diff": "baseNSDM",
    "lvtn_gate": "LVTN",
    "npc_licon": "NPC",
    "npc_res": "NPC xpc,xhrpoly,uhrpoly",
    "rpm_res": "RPM",
}


class KitError(ValueError):
    """The kit or one of its files cannot give what is asked."""


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def kit_name():
    return os.environ.get("PDK", "sky130A")


def tech_dir(kit=None):
    """The kit's libs.tech folder; the readers below are cached on this path."""
    kit = kit or kit_name()
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not supported; expected one of {', '.join(KITS)}")
    folder = pdk_root() / kit / "libs.tech"
    if not folder.is_dir():
        raise KitError(f"kit {kit!r} has no folder {folder}")
    return folder


def _read(path):
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path.read_text(errors="replace")


def layers(kit=None):
    """Map each layer name of LAYER_NAMES to its (layer, datatype)."""
    return _layers(tech_dir(kit))


@functools.lru_cache(maxsize=None)
def _layers(folder):
    text = _read(folder / "klayout" / "tech" / f"{folder.parent.name}.lyp")
    found = {}
    for name, layer, datatype in re.findall(r"<name>\s*(\S+)\s+-\s+(\d+)/(\d+)\s*</name>", text):
        found.setdefault(name, (int(layer), int(datatype)))
    missing = [lyp for lyp in LAYER_NAMES.values() if lyp not in found]
    if missing:
        raise KitError(f"layer map lacks {', '.join(missing)}")
    layers = {key: found[lyp] for key, lyp in LAYER_NAMES.items()}

    # read the rest from the deck's polygons() inputs
    deck = _klayout_deck(folder)
    for key, name in DECK_LAYERS.items():
        match = re.search(rf"^{re.escape(name)}\s*=\s*polygons\((\d+),\s*(\d+)\)", deck, re.M)
        if not match:
            raise KitError(f"DRC deck has no input layer {name}")
        layers[key] = (int(match.group(1)), int(match.group(2)))
    return layers


def _statements(text):
    """Join continued lines of a Magic tech section into statements."""
    statements, current = [], ""
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("#"):
            continue
        if stripped.endswith("\\"):
            current += stripped[:-1] + " "
            continue
        current += stripped
        if current:
            statements.append(current)
        current = ""
    return statements


@functools.lru_cache(maxsize=None)
def _magic_tech(folder):
    return _read(folder / "magic" / f"{folder.parent.name}.tech")


def _magic_section(folder, start, stop):
    text = _magic_tech(folder)
    match = re.search(rf"^{start}\s*$(.*?)^{stop}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"Magic tech file has no section {start!r}")
    return match.group(1)


def _magic_rule(folder, tag, first):
    section = _magic_section(folder, "drc", "end")
    values = set()
    for statement in _statements(section):
        message = re.search(r'"([^"]*)"', statement)
        if not message or not re.search(rf"\({re.escape(tag)}\)", message.group(1)):
            continue
        words = statement[: message.start()].split()
        if len(words) < 3 or (first is not None and words[1:1 + len(first.split())] != first.split()):
            continue
        numbers = [word for word in words[2:] if re.fullmatch(r"\d+", word)]
        if not numbers:
            raise KitError(f"Magic rule {tag} has no number: {statement}")
        values.add(int(numbers[-1] if words[0] != "area" else numbers[0]))
    if len(values) != 1:
        raise KitError(f"Magic rule {tag} (first field {first}) gives {sorted(values) or 'nothing'}")
    return values.pop() / 1000.0


@functools.lru_cache(maxsize=None)
def _klayout_deck(folder):
    return _read(folder / "klayout" / "drc" / f"{folder.parent.name}_mr.drc")


def _klayout_rule(folder, tag):
    values = set()
    for line in _klayout_deck(folder).splitlines():
        if line.lstrip().startswith("#") or f'.output("{tag}"' not in line:
            continue
        match = re.search(r':\s*([0-9.]+)\s*um\s*"\)', line)
        if not match:
            raise KitError(f"KLayout rule {tag} has no number: {line.strip()}")
        values.add(float(match.group(1)))
    if len(values) != 1:
        raise KitError(f"KLayout rule {tag} gives {sorted(values) or 'nothing'}")
    return values.pop()


def _growth(folder, layer):
    section = _magic_section(folder, "style gdsii", "style drc")
    match = re.search(rf"^\s*(?:templayer|layer)\s+{re.escape(layer)}(?=\s)(.*?)(?=^\s*(?:templayer|layer)\s)", section, re.M | re.S)
    if not match:
        raise KitError(f"Magic style gdsii has no layer {layer}")
    grow = re.search(r"^\s*(?:grow|bloat-or\s+\S+\s+\*)\s+(\d+)", match.group(1), re.M)
    if not grow:
        raise KitError(f"Magic layer {layer} has no growth")
    return int(grow.group(1)) / 1000.0


def rules(kit=None):
    """Every rule of RULE_SOURCES and GROWTH_SOURCES, in um."""
    return _rules(tech_dir(kit))


@functools.lru_cache(maxsize=None)
def _rules(folder):
    found = {}
    for name, (deck, tag, first) in RULE_SOURCES.items():
        found[name] = _magic_rule(folder, tag, first) if deck == "magic" else _klayout_rule(folder, tag)
    for name, layer in GROWTH_SOURCES.items():
        found[name] = _growth(folder, layer)
    return found


def grid(kit=None):
    """Manufacturing grid in um, from style gdsii's gridlimit."""
    return _grid(tech_dir(kit))


@functools.lru_cache(maxsize=None)
def _grid(folder):
    section = _magic_section(folder, "style gdsii", "style drc")
    match = re.search(r"^\s*gridlimit\s+(\d+)", section, re.M)
    if not match:
        raise KitError("Magic style gdsii has no gridlimit")
    return int(match.group(1)) / 1000.0


def size_floor(kind, kit=None):
    """Smallest (L, W) in um that the model bins of a device type cover."""
    if kind not in DEVICES:
        raise KitError(f"device type {kind!r} is not one of {', '.join(DEVICES)}")
    return _size_floor(tech_dir(kit), kind)


@functools.lru_cache(maxsize=None)
def _size_floor(folder, kind):
    text = _read(folder / "combined" / "continuous" / "models_fet.spice")
    start = re.search(rf"^\.subckt\s+{DEVICES[kind]}\s", text, re.M)
    if not start:
        raise KitError(f"model file has no subcircuit {DEVICES[kind]}")
    end = re.search(r"^\.subckt\s", text[start.end():], re.M)
    body = text[start.end(): start.end() + end.start() if end else len(text)]
    lmin = [float(x) for x in re.findall(r"\blmin\s*=\s*([0-9.eE+-]+)", body)]
    wmin = [float(x) for x in re.findall(r"\bwmin\s*=\s*([0-9.eE+-]+)", body)]
    if not lmin or not wmin:
        raise KitError(f"model {DEVICES[kind]} has no bins")
    return round(min(lmin) * 1e6, 4), round(min(wmin) * 1e6, 4)


def floors(kit=None):
    """Length and width floors shared by both lvt types, so that a dual keeps its sizes."""
    sizes = [size_floor(kind, kit) for kind in DEVICES]
    return max(l for l, _ in sizes), max(w for _, w in sizes)


def res_contact(kit=None):
    """Poly resistor head contact as (enclosure, width, length) in um, from Magic's slots."""
    return _res_contact(tech_dir(kit))


@functools.lru_cache(maxsize=None)
def _res_contact(folder):
    section = _magic_section(folder, "style gdsii", "style drc")
    match = re.search(r"^\s*layer\s+CONT\s+xpc\b(.*?)calma", section, re.M | re.S)
    slots = match and re.search(r"^\s*slots\s+(\d+)\s+(\d+)\s+\d+\s+(\d+)\s+(\d+)\s+\d+", match.group(1), re.M)
    if not slots:
        raise KitError("Magic style gdsii has no slot rule for the poly resistor contact")
    border_x, width, border_y, length = (int(value) / 1000.0 for value in slots.groups())
    if border_x != border_y:
        raise KitError(f"poly resistor contact borders differ: {border_x} and {border_y} um")
    return border_x, width, length


UNIT_LIMITS = {
    "mim": ("w", "l", "wmin", "lmin", "wmax", "lmax"),
    "res": ("w", "l", "wmin", "lmin"),
}


def unit_limits(device, kit=None):
    """The kit's device generator defaults for a passive: w, l and their limits in um."""
    if device not in PASSIVES:
        raise KitError(f"passive {device!r} is not one of {', '.join(PASSIVES)}")
    found = _unit_limits(tech_dir(kit), PASSIVES[device])
    missing = [key for key in UNIT_LIMITS[device] if key not in found]
    if missing:
        raise KitError(f"device generator defaults for {PASSIVES[device]} lack {', '.join(missing)}")
    return {key: found[key] for key in UNIT_LIMITS[device]}


@functools.lru_cache(maxsize=None)
def _unit_limits(folder, model):
    text = _read(folder / "magic" / f"{folder.parent.name}.tcl")
    match = re.search(rf"^proc\s+sky130::{re.escape(model)}_defaults\s*\{{\s*\}}\s*\{{\s*return\s*\{{(.*?)\}}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"device generator has no defaults for {model}")
    # drop nested lists, such as the compatible models, so that keys and values stay paired
    words = re.sub(r"\{[^{}]*\}", "{}", match.group(1).replace("\\\n", " ")).split()
    return {key: float(value) for key, value in zip(words[0::2], words[1::2]) if re.fullmatch(r"[0-9.]+", value)}


@dataclass(frozen=True)
class KitDevice:
    """A device subcircuit of the kit: fet type ("n", "p" or None) and inner BSIM4 element."""

    name: str
    kind: str | None
    inner: str | None


def kit_devices(kit=None):
    """Every sky130_fd_pr__ subcircuit of the combined models, by lower-case name."""
    return _kit_devices(tech_dir(kit))


@functools.lru_cache(maxsize=None)
def _kit_devices(folder):
    combined = folder / "combined"
    files = sorted(combined.rglob("*.spice"))
    if not files:
        raise KitError(f"kit has no model files under {combined}")
    found = {}
    for path in files:
        text = path.read_text(errors="replace")
        for match in re.finditer(r"^\.subckt\s+(sky130_fd_pr__\S+)(.*?)^\.ends", text, re.M | re.S | re.I):
            name = match.group(1).lower()
            if name in found:
                continue
            found[name] = KitDevice(name, _fet_kind(name), _inner_element(match.group(2)))
    if not any(device.kind for device in found.values()):
        raise KitError(f"kit model files under {combined} hold no fet")
    return found


def _fet_kind(name):
    if "nfet" in name:
        return "n"
    if "pfet" in name:
        return "p"
    return None


def _inner_element(body):
    # the kit's wrappers name their BSIM4 element after the subcircuit
    match = re.search(r"^(msky130_fd_pr__\S+)\s", body, re.M | re.I)
    return match.group(1).lower() if match else None
