"""Unity-gain follower runs of an op-amp schematic in ngspice."""

import re

from tiara.netlist import reader
from tiara.ngspice import echoed
from tiara.sizing import spice

DECK = """follower of {cell} at {corner}
{models}
.temp {temp}
.include {netlist}
vdd vdd 0 {vdd}
vinp inp 0 {vcm}
vprobe out inn dc 0 ac 0
iprobe 0 inn dc 0 ac 0
vgate inn gate dc 0
xdut vdd 0 inp gate out {cell}
cl out 0 {cload}
.control
op
let total = -i(vdd)
echo "value total $&total"
{probes}
alter vprobe acmag = 1
ac dec 40 1 1e9
set voltage_plot = $curplot
let tv = -v(out)/v(inn)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1e9
let ti = -i(vprobe)/i(vgate)
let tv = {{$voltage_plot}}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
meas ac gain find magnitude at=1
meas ac unity when magnitude=0 fall=1
meas ac phase_unity find phase when magnitude=0 fall=1
echo "value gain $&gain"
echo "value unity $&unity"
echo "value phase_unity $&phase_unity"
.endc
.end
"""

# A huge inductor carries the DC feedback and a huge capacitor drives INN for AC, so the loop
# is open from INN to OUT. The replica's input hangs the pair's gate back on OUT, since the
# inductor takes it off.
INDUCTOR_BREAK = """inductor break of {cell} at {corner}
{models}
.temp {temp}
.include {netlist}
vdd vdd 0 {vdd}
vinp inp 0 {vcm}
xdut vdd 0 inp inn out {cell}
cl out 0 {cload}
lbreak out inn 1e12
cbreak drive inn 1
vdrive drive 0 dc 0 ac 1
{replica}
.control
op
ac dec 40 1 1e9
let loop = -v(out)/v(inn)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
meas ac unity when magnitude=0 fall=1
meas ac phase_unity find phase when magnitude=0 fall=1
echo "value unity $&unity"
echo "value phase_unity $&phase_unity"
.endc
.end
"""

REPLICA = """xreplica vdd 0 inp replica_inn replica_out {cell}
creplica out replica_inn 1
lreplica replica_out replica_inn 1e12
clreplica replica_out 0 {cload}"""

NODES = ("tail", "n1", "out1", "bias")


def shifted_netlist(text, cell, dvn, dvp):
    """The schematic with a gate-series source on every fet, each set to its type's grid shift."""
    netlist = reader.Netlist(text, cell)
    fets = reader.list_fets(netlist, cell, "xdut", ["vdd", "0", "inp", "inn", "out"])
    kinds = {fet.element.lower(): fet.kind for fet in fets}
    lines = []
    for line in reader.shift_gates(netlist).splitlines():
        match = re.match(rf"(V{reader.PREFIX}(\S+)) (\S+) (\S+) dc 0$", line, re.I)
        if match:
            value = dvn if kinds[match.group(2).lower()] == "n" else dvp
            line = f"{match.group(1)} {match.group(3)} {match.group(4)} dc {value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def fingers(netlist_text, instance):
    """The finger instances (xm1_1, xm1_2, ...) of one device (xm1) of a schematic, in lower case."""
    found = re.findall(rf"^({re.escape(instance)}_\d+)\s", netlist_text, re.I | re.M)
    if not found:
        raise AssertionError(f"the schematic holds no finger of {instance}")
    return [name.lower() for name in found]


def run(folder, corner, netlist_text, cell="opamp_nmos", devices=()):
    """Operating point and loop figures of the follower; devices lists (instance, model, quantity) probes, each
    summed over the instance's fingers."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(netlist_text)
    probes = [f"let node = v(xdut.{node})\necho \"value v_{node} $&node\"" for node in NODES]
    probes.append("let node = v(out)\necho \"value v_out $&node\"")
    for instance, model, quantity in devices:
        terms = " + ".join(f"@m.xdut.{finger}.m{model}[{quantity}]" for finger in fingers(netlist_text, instance))
        probes.append(f"let device = {terms}\n"
                      f"echo \"value {instance}_{quantity} $&device\"")
    deck = folder / "follower.sp"
    deck.write_text(DECK.format(cell=cell, corner=corner.name, models="\n".join(spice.model_lines(corner.process, corner.passives)),
                                temp=corner.temp, netlist=netlist, vdd=corner.vdd, vcm=corner.params["vcm"],
                                cload=corner.params["cload"], probes="\n".join(probes)))
    log = spice.run(deck, folder / "follower.log")
    values = echoed(log, "value")
    missing = [name for name in ("total", "gain", "unity", "phase_unity") if name not in values]
    if missing:
        raise AssertionError(f"the follower at {corner.name} printed no {', '.join(missing)}")
    values["phase_margin"] = 180 + values["phase_unity"]
    return values


def run_inductor_break(folder, corner, netlist_text, replica=True, cell="opamp_nmos"):
    """Unity-gain frequency and phase margin of the loop opened by an inductor and a capacitor at INN."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(netlist_text)
    deck = folder / "inductor_break.sp"
    deck.write_text(INDUCTOR_BREAK.format(
        cell=cell, corner=corner.name, models="\n".join(spice.model_lines(corner.process, corner.passives)),
        temp=corner.temp, netlist=netlist, vdd=corner.vdd, vcm=corner.params["vcm"], cload=corner.params["cload"],
        replica=REPLICA.format(cell=cell, cload=corner.params["cload"]) if replica else ""))
    values = echoed(spice.run(deck, folder / "inductor_break.log"), "value")
    missing = [name for name in ("unity", "phase_unity") if name not in values]
    if missing:
        raise AssertionError(f"the inductor break at {corner.name} printed no {', '.join(missing)}")
    values["phase_margin"] = 180 + values["phase_unity"]
    return values
