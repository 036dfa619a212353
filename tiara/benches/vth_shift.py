"""Threshold-shift method bench on fet_n and fet_p."""

import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tiara import kit as pdk
from tiara import ngspice
from tiara.netlist import reader
from tiara.ngspice import BenchError

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "vth_shift.sp.j2"

SUFFIX = "_tid"
VDS = 0.6
SWEEP = {"start": -0.4, "stop": 1.2, "step": 0.0005}
CURRENTS = np.logspace(-8, -5, 61)
TOLERANCE = 1e-3

# shifts by fet type, in V: nfet dVn, pfet magnitude increase dVp
SHIFTS = {"n": (-0.1, 0.05), "p": (0.1,)}

# the plan's sign table: gate shift and delvto change per unit of grid shift
PLAN_GATE = {"n": -1, "p": +1}
PLAN_DELVTO = {"n": +1, "p": -1}

MODEL_PARAMS = ("lmin", "lmax", "wmin", "wmax", "mobmod", "tempmod", "tnom", "toxe", "ua", "ub", "uc", "ud", "ua1", "ub1", "uc1", "ud1",
                "lua", "wua", "pua", "lub", "wub", "pub", "luc", "wuc", "puc", "lud", "wud", "pud")

# instances and nets of the deck template
CELLS = {
    "n": {"cell": "fet_n", "delvto": "xnd", "source": "xns", "gate": "vngate", "drains": ("vnd_delvto", "vnd_source"),
          "delvto_nets": ("nd_delvto", "ngate", "0", "0"), "source_nets": ("nd_source", "ngate", "0", "0")},
    "p": {"cell": "fet_p", "delvto": "xpd", "source": "xps", "gate": "vpgate", "drains": ("vpd_delvto", "vpd_source"),
          "delvto_nets": ("pd_delvto", "pgate", "psource", "psource"),
          "source_nets": ("pd_source", "pgate", "psource", "psource")},
}


@dataclass
class Case:
    name: str
    kind: str
    shift: float
    corrected: bool
    delvto: list
    sources: list
    gate: str
    drains: tuple


def case_name(kind, shift):
    sense = "m" if shift < 0 else "p"
    return f"{kind}_{sense}{round(abs(shift) * 1000)}"


def environment():
    folder, header, netlist = ngspice.command_files()
    if not os.environ.get("SIGNOFF_TEMP"):
        raise BenchError("environment lacks SIGNOFF_TEMP")
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"cannot read SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']!r}") from error
    return folder, header, netlist, temp_c


def read_cells(netlist_path):
    """Fets of both cells, the shifted netlist and its sources, with the counts checked."""
    netlist = reader.Netlist(netlist_path.read_text(), netlist_path.name)
    shifted_text = reader.shift_gates(netlist, SUFFIX)
    shifted = reader.Netlist(shifted_text, "shifted netlist")
    fets, sources = {}, {}
    for kind, cell in CELLS.items():
        fets[kind] = reader.list_fets(netlist, cell["cell"], cell["delvto"], cell["delvto_nets"])
        sources[kind] = reader.list_sources(shifted, cell["cell"] + SUFFIX, cell["source"], cell["source_nets"])
        check_counts(cell["cell"], fets[kind], sources[kind])
        if any(fet.kind != kind for fet in fets[kind]):
            raise BenchError(f"{cell['cell']} holds a fet that is not a {kind}fet")
    return fets, sources, shifted_text


def check_counts(cell, fets, sources):
    """Exactly one source on every fet, of its type."""
    if not sources:
        raise BenchError(f"{cell}: no gate-series source was inserted")
    if len(sources) != len(fets):
        raise BenchError(f"{cell}: {len(sources)} sources for {len(fets)} fets")
    for kind in PLAN_GATE:
        have = sum(source.kind == kind for source in sources)
        want = sum(fet.kind == kind for fet in fets)
        if have != want:
            raise BenchError(f"{cell}: {have} sources on {kind}fets for {want} {kind}fets, so a source is on the wrong type")


def render(folder, stage, **values):
    return ngspice.render(TEMPLATE, folder / f"vth_shift_{stage}.sp", stage=stage, **values)


def read_model_cards(text, devices):
    """Model parameters of each device from showmod, in device order."""
    cards, current = [], None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "model":
            current = {}
            cards.append(current)
        elif current is not None and len(words) == 2 and words[0] in MODEL_PARAMS:
            try:
                current[words[0]] = float(words[1])
            except ValueError as error:
                raise BenchError(f"cannot read model parameter line: {line.strip()}") from error
    if len(cards) != len(devices):
        raise BenchError(f"showmod listed {len(cards)} model cards for {len(devices)} devices")
    for device, card in zip(devices, cards):
        missing = [name for name in MODEL_PARAMS if name not in card]
        if missing:
            raise BenchError(f"{device}: model card lacks {', '.join(missing)}")
    return dict(zip(devices, cards))


def mobility_correction(card, vth, shift, temp_c, l_um, w_um):
    """mulu0 that holds BSIM4 mobMod 0 mobility in weak inversion when |Vth| moves by shift.

    The mobility denominator of mobMod 0 holds Vgsteff + 2 Vth, so a delvto shift also
    moves mobility. With Vgsteff = 0 and Vbs = 0 the ratio of the denominators at the
    shifted and the kit threshold is the factor on u0 that holds mobility. Binning uses
    the drawn L and W in m, as the kit's binunit selects.
    """
    length, width = l_um * 1e-6, w_um * 1e-6
    if not (card["lmin"] <= length <= card["lmax"] and card["wmin"] <= width <= card["wmax"]):
        raise BenchError(f"model card bin does not hold L {l_um:g} um and W {w_um:g} um")
    if card["mobmod"] != 0 or card["tempmod"] != 0:
        raise BenchError(f"mobility correction needs mobMod 0 and tempMod 0, model has {card['mobmod']:g} and {card['tempmod']:g}")
    if vth <= 0 or vth + shift <= 0:
        raise BenchError(f"threshold magnitude {vth:g} V and shift {shift:g} V leave no weak inversion")
    ratio = (temp_c + 273.15) / card["tnom"] - 1

    def binned(name):
        return (card[name] + card["l" + name] / length + card["w" + name] / width
                + card["p" + name] / (length * width) + card[name + "1"] * ratio)

    ua, ub, ud = binned("ua"), binned("ub"), binned("ud")

    def denominator(threshold):
        field_ = 2 * threshold / card["toxe"]
        coulomb = ud * (card["toxe"] / (2 * math.sqrt(threshold ** 2 + 1e-4))) ** 2 * threshold ** 2
        return 1 + field_ * (ua + ub * field_) + coulomb

    low, high = denominator(vth), denominator(vth + shift)
    if low <= 0.2 or high <= 0.2:
        raise BenchError("mobility denominator leaves the range of mobMod 0")
    return high / low


def read_sweep(path, points):
    """Gate voltage and both drain currents of one sweep."""
    if not path.is_file():
        raise BenchError(f"sweep data {path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"cannot read sweep data {path.name}: {error}") from error
    if data.shape != (points, 3):
        raise BenchError(f"sweep data {path.name} has shape {data.shape}, expected ({points}, 3)")
    return data[:, 0], data[:, 1], data[:, 2]


def gate_at(gate, current, targets):
    """Gate voltage at each target current, interpolated in log current."""
    if current[0] >= targets.min() or current[-1] <= targets.max():
        raise BenchError(f"sweep spans {current[0]:.3g} to {current[-1]:.3g} A, not {targets.min():.3g} to {targets.max():.3g} A")
    inside = (current > targets.min() / 10) & (current < targets.max() * 10)
    first, last = np.argmax(inside), len(inside) - np.argmax(inside[::-1])
    window = current[max(first - 1, 0): last + 1]
    if np.any(np.diff(window) <= 0):
        raise BenchError("drain current does not rise steadily with the gate voltage")
    return np.interp(np.log(targets), np.log(window), gate[max(first - 1, 0): last + 1])


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite differences to judge")
    return float(values[np.argmax(np.abs(values))])


def check_near(what, read, expected):
    if read is None:
        raise BenchError(f"{what} was not read back")
    if not abs(read - expected) <= TOLERANCE:
        raise BenchError(f"{what} reads {read:.6g}, expected {expected:.6g}")


def build_cases(fets, sources, kit, corrections):
    """One case a shift, and each pfet shift once more without its mobility correction (mulu0 by shift and device)."""
    cases = []
    for kind, shifts in SHIFTS.items():
        for shift in shifts:
            for corrected in (True, False) if kind == "p" else (True,):
                delvto = [{"device": fet.device(), "value": kit[fet.device()] + PLAN_DELVTO[kind] * shift,
                           "mulu0": corrections.get(shift, {}).get(fet.device(), 1.0) if corrected and kind == "p" else 1.0}
                          for fet in fets[kind]]
                values = [{"device": source.device(), "value": shift, "shifted": source.shifted, "gate": source.gate,
                           "kind": source.kind} for source in sources[kind]]
                cell = CELLS[kind]
                name = case_name(kind, shift) + ("" if corrected else "_uncorrected")
                cases.append(Case(name, kind, shift, corrected, delvto, values, cell["gate"], cell["drains"]))
    return cases


READINGS = ("source_value", "gate_shift", "delvto", "mulu0", "vth")


def check_case(case, readings, kit_vth):
    """Every source, delvto, mulu0 and threshold of one case read back as programmed; returns its readings."""
    for tag in ("source_value", "gate_shift"):
        keys = [key for key in readings[tag] if key.startswith(case.name + ":")]
        if len(keys) != len(case.sources):
            raise BenchError(f"{case.name}: {len(keys)} {tag} read-backs for {len(case.sources)} sources")
    for item in case.sources:
        key = f"{case.name}:{item['device']}"
        check_near(f"{key} source value", readings["source_value"].get(key), item["value"])
        check_near(f"{key} gate shift", readings["gate_shift"].get(key), PLAN_GATE[item["kind"]] * item["value"])
    for item in case.delvto:
        key = f"{case.name}:{item['device']}"
        check_near(f"{key} delvto", readings["delvto"].get(key), item["value"])
        check_near(f"{key} mulu0", readings["mulu0"].get(key), item["mulu0"])
        read = readings["vth"].get(key)
        check_near(f"{key} threshold change", None if read is None else read - kit_vth[item["device"]], case.shift)
    return {tag: {key: value for key, value in values.items() if key.startswith(case.name + ":")}
            for tag, values in readings.items()}


def main():
    folder, header, netlist_path, temp_c = environment()
    fets, sources, shifted_text = read_cells(netlist_path)
    shifted_path = folder / "shifted.spice"
    shifted_path.write_text(shifted_text)
    print(f"gate-series sources: {len(sources['n'])} on fet_n, {len(sources['p'])} on fet_p", flush=True)
    common = {"header": header, "netlist": netlist_path, "shifted": shifted_path, "suffix": SUFFIX, "vds": VDS}

    # read the kit's values
    devices = [fet.device() for kind in CELLS for fet in fets[kind]]
    probe_log = ngspice.run(render(folder, "probe", fets=[fet for kind in CELLS for fet in fets[kind]],
                                   model_params=" ".join(MODEL_PARAMS), **common), folder / "probe.log")
    ngspice.check_kit_mode(probe_log, "probe.log")
    kit = ngspice.echoed(probe_log, "kit_delvto")
    kit_vth = ngspice.echoed(probe_log, "kit_vth")
    for name, values in (("delvto", kit), ("threshold", kit_vth)):
        if sorted(values) != sorted(devices):
            raise BenchError(f"kit {name} read for {len(values)} of {len(devices)} devices")
    cards = read_model_cards(probe_log, devices)

    # correct pfet mobility
    corrections = {shift: {fet.device(): mobility_correction(cards[fet.device()], kit_vth[fet.device()], shift, temp_c,
                                                            fet.parameter("l"), fet.parameter("w"))
                           for fet in fets["p"]} for shift in SHIFTS["p"]}

    # sweep each shift
    cases = build_cases(fets, sources, kit, corrections)
    points = round((SWEEP["stop"] - SWEEP["start"]) / SWEEP["step"]) + 1
    sweep_log = ngspice.run(render(folder, "sweep", cases=cases, sweep=SWEEP, **common), folder / "sweep.log")
    report = {"temp": temp_c, "kit_delvto": kit, "kit_vth": kit_vth, "cases": {},
              "mulu0": {case_name("p", shift): values for shift, values in corrections.items()}}
    errors = {"n": [], "p": []}
    readings = {tag: ngspice.echoed(sweep_log, tag) for tag in READINGS}
    for case in cases:
        case_readings = check_case(case, readings, kit_vth)
        gate, delvto_current, source_current = read_sweep(folder / f"{case.name}.txt", points)
        difference = (gate_at(gate, delvto_current, CURRENTS) - gate_at(gate, source_current, CURRENTS)) * 1000
        largest = worst(difference)
        if case.corrected:
            errors[case.kind].append(largest)
        report["cases"][case.name] = {"shift": case.shift, "corrected": case.corrected, "worst_mv": largest,
                                      "difference_mv": dict(zip((f"{i:.4g}" for i in CURRENTS), difference.tolist())),
                                      "readings": case_readings}
        print(f"{case.name}: largest difference {largest:+.3f} mV", flush=True)

    (folder / "vth_shift.json").write_text(json.dumps(report, indent=1))
    print(f"error_n = {worst(errors['n']):.4f}")
    print(f"error_p = {worst(errors['p']):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, reader.ReaderError, pdk.KitError) as error:
        print(f"vth_shift: {error}", file=sys.stderr)
        sys.exit(1)
