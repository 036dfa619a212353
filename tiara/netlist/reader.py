"""Netlist reader for threshold shifts."""

import re
from dataclasses import dataclass, field

from tiara import kit
from tiara.netlist.extracted import base_net

PREFIX = "tid_"
SENSOR = "sense_"

# The gate sees Vg + sign * value, where value is the grid shift of the source's
# fet type: Vg - dVn on an nfet and Vg + dVp on a pfet.
GATE_SIGN = {"n": -1, "p": +1}

DOT_CARDS = {".param", ".global", ".option", ".options", ".end"}
PASSIVE_LETTERS = {"c", "r", "l", "v", "i"}


class ReaderError(ValueError):
    """The netlist cannot be read or holds what the reader cannot shift."""


@dataclass
class Element:
    name: str
    nodes: list
    model: str | None
    params: list
    line: int
    last: int | None = None


@dataclass
class Subckt:
    name: str
    ports: list
    params: list
    line: int
    elements: list = field(default_factory=list)


@dataclass(frozen=True)
class Fet:
    """One fet of the flattened cell, named as ngspice names it under the top instance."""

    kind: str
    model: str
    element: str
    subckt: str
    path: tuple
    gate: str
    inner: str | None
    params: tuple = ()
    drain: str | None = None
    source: str | None = None
    bulk: str | None = None

    def parameter(self, name):
        """A numeric instance parameter, such as l or w in um."""
        return _parameter(self.element, self.params, name)

    def device(self):
        """The kit's inner BSIM4 device, for @...[delvto]."""
        if self.inner is None:
            raise ReaderError(f"{self.model} has no inner BSIM4 element")
        return "m." + ".".join(self.path) + "." + self.inner


@dataclass(frozen=True)
class Source:
    """One inserted gate-series source of the flattened cell."""

    kind: str
    element: str
    path: tuple
    plus: str
    minus: str
    gate: str
    shifted: str

    def device(self):
        return "v." + ".".join(self.path)


class Netlist:
    """The subcircuits and top-level elements of a SPICE netlist."""

    def __init__(self, text, source="netlist"):
        self.source = source
        self.text = text
        self.subckts = {}
        self.top = []
        self._parse(text)
        self._resolve()

    # read the cards
    def _parse(self, text):
        current = None
        for number, last, card in _cards(text, self.source):
            words = card.split()
            head = words[0].lower()
            where = f"{self.source}:{number}"
            if head == ".subckt":
                if current is not None:
                    raise ReaderError(f"{where}: .subckt inside {current.name}")
                if len(words) < 2:
                    raise ReaderError(f"{where}: .subckt without a name")
                nodes, params = _split_params(words[2:], where)
                name = words[1].lower()
                if name in self.subckts:
                    raise ReaderError(f"{where}: subcircuit {words[1]} defined twice")
                current = Subckt(words[1], nodes, params, number)
                self.subckts[name] = current
            elif head == ".ends":
                if current is None:
                    raise ReaderError(f"{where}: .ends without .subckt")
                if len(words) > 1 and words[1].lower() != current.name.lower():
                    raise ReaderError(f"{where}: .ends {words[1]} closes {current.name}")
                current = None
            elif head.startswith("."):
                if head not in DOT_CARDS:
                    raise ReaderError(f"{where}: cannot read card {words[0]}")
            else:
                element = _element(words, where, number, last)
                owner = current.elements if current is not None else self.top
                if any(other.name.lower() == element.name.lower() for other in owner):
                    raise ReaderError(f"{where}: element {element.name} appears twice")
                owner.append(element)
        if current is not None:
            raise ReaderError(f"{self.source}: subcircuit {current.name} has no .ends")

    # check every instance against the kit and the netlist
    def _resolve(self):
        devices = kit.kit_devices()
        for elements in [self.top] + [subckt.elements for subckt in self.subckts.values()]:
            for element in elements:
                where = f"{self.source}:{element.line}"
                letter = element.name[0].lower()
                if letter in PASSIVE_LETTERS:
                    continue
                if letter != "x":
                    raise ReaderError(f"{where}: unknown device {element.name}")
                model = element.model.lower()
                if model in self.subckts:
                    ports = self.subckts[model].ports
                    if len(ports) != len(element.nodes):
                        raise ReaderError(f"{where}: {element.name} has {len(element.nodes)} nodes, "
                                          f"{element.model} has {len(ports)} ports")
                elif model in devices:
                    if devices[model].kind and len(element.nodes) != 4:
                        raise ReaderError(f"{where}: fet {element.name} has {len(element.nodes)} nodes, not 4")
                else:
                    raise ReaderError(f"{where}: unknown device {element.model}")

    def subckt(self, name):
        if name.lower() not in self.subckts:
            raise ReaderError(f"{self.source}: no subcircuit {name}")
        return self.subckts[name.lower()]


def _cards(text, source):
    """Join continuation lines and drop comments, keeping the first and last line numbers."""
    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ReaderError(f"{source}:{number}: continuation line with nothing to continue")
            cards[-1][2] += " " + line[1:]
            cards[-1][1] = number
            continue
        cards.append([number, number, line])
    return [(number, last, re.sub(r"\s*=\s*", "=", card)) for number, last, card in cards]


def _split_params(words, where):
    words = [word for word in words if word.lower() != "params:"]
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    nodes, params = words[:split], words[split:]
    for word in params:
        if not re.fullmatch(r"[A-Za-z_][\w]*=\S+", word):
            raise ReaderError(f"{where}: cannot read parameter {word!r}")
    return nodes, params


def _element(words, where, number, last):
    name = words[0]
    if not re.fullmatch(r"[A-Za-z][\w.]*", name):
        raise ReaderError(f"{where}: cannot read element name {name!r}")
    if name[0].lower() == "x":
        nodes, params = _split_params(words[1:], where)
        if len(nodes) < 2:
            raise ReaderError(f"{where}: instance {name} lacks nodes or a subcircuit")
        return Element(name, nodes[:-1], nodes[-1], params, number, last)
    if len(words) < 4 and name[0].lower() in PASSIVE_LETTERS:
        raise ReaderError(f"{where}: element {name} lacks nodes or a value")
    return Element(name, words[1:3], None, words[3:], number, last)


def _node(path, node, ports):
    if node == "0" or node.lower() == "gnd":
        return "0"
    if node.lower() in ports:
        return ports[node.lower()]
    return ".".join(path + (node.lower(),))


def _walk(netlist, cell, instance, connections):
    """Yield (element, owner, path, port map) for every leaf of the flattened cell, in netlist order."""
    subckt = netlist.subckt(cell)
    if len(connections) != len(subckt.ports):
        raise ReaderError(f"{cell} has {len(subckt.ports)} ports, {len(connections)} connections given")
    ports = {p.lower(): c.lower() for p, c in zip(subckt.ports, connections)}
    yield from _leaves(netlist, subckt, (instance.lower(),), ports, (subckt.name.lower(),))


def _leaves(netlist, owner, path, ports, chain):
    for element in owner.elements:
        model = (element.model or "").lower()
        if model in netlist.subckts:
            if model in chain:
                raise ReaderError(f"{netlist.source}: {element.model} instantiates itself through {' '.join(chain)}")
            child = netlist.subckts[model]
            nodes = [_node(path, node, ports) for node in element.nodes]
            yield from _leaves(netlist, child, path + (element.name.lower(),),
                               dict(zip((p.lower() for p in child.ports), nodes)), chain + (model,))
        else:
            yield element, owner, path, ports


def list_fets(netlist, cell, instance, connections):
    """Every fet of the cell instantiated as instance, in netlist order."""
    devices = kit.kit_devices()
    fets = []
    for element, owner, path, ports in _walk(netlist, cell, instance, connections):
        device = devices.get((element.model or "").lower())
        if device is None or device.kind is None:
            continue
        drain, gate, source, bulk = (_node(path, node, ports) for node in element.nodes)
        fets.append(Fet(device.kind, device.name, element.name, owner.name, path + (element.name.lower(),),
                        gate, device.inner, tuple(element.params), drain, source, bulk))
    if not fets:
        raise ReaderError(f"{netlist.source}: {cell} holds no fet")
    return fets


def list_sources(netlist, cell, instance, connections):
    """Every inserted gate-series source of a shifted cell, with its flattened nodes."""
    devices = kit.kit_devices()
    sources = []
    for element, owner, path, ports in _walk(netlist, cell, instance, connections):
        if element.name[0].lower() != "v" or not element.name[1:].lower().startswith(PREFIX):
            continue
        plus, minus = (_node(path, node, ports) for node in element.nodes)
        target = element.name[1 + len(PREFIX):].lower()
        fet = next((other for other in owner.elements if other.name.lower() == target), None)
        device = fet and devices.get((fet.model or "").lower())
        if device is None or device.kind is None:
            raise ReaderError(f"{netlist.source}: source {element.name} in {owner.name} drives no fet")
        shifted = _node(path, fet.nodes[1], ports)
        gate = minus if shifted == plus else plus
        if shifted not in (plus, minus) or gate == shifted:
            raise ReaderError(f"{netlist.source}: source {element.name} is not in series with the gate of {fet.name}")
        sources.append(Source(device.kind, element.name, path + (element.name.lower(),), plus, minus, gate, shifted))
    return sources


def shift_gates(netlist, suffix=""):
    """Netlist text with each fet gate behind its own source, and subcircuits renamed with suffix."""
    devices = kit.kit_devices()
    lines = [f"* {netlist.source} with a gate-series source on every fet, written by tiara.netlist.reader"]
    for subckt in netlist.subckts.values():
        nets = {node.lower() for element in subckt.elements for node in element.nodes} | {p.lower() for p in subckt.ports}
        names = {element.name.lower() for element in subckt.elements}
        lines.append(" ".join([".subckt", subckt.name + suffix, *subckt.ports, *subckt.params]))
        for element in subckt.elements:
            device = devices.get((element.model or "").lower())
            if device is None or device.kind is None:
                lines.append(_card(element, netlist, suffix))
                continue
            gate = element.nodes[1]
            shifted = f"{gate}__{PREFIX}{element.name}"
            source = f"V{PREFIX}{element.name}"
            if shifted.lower() in nets or source.lower() in names:
                raise ReaderError(f"{netlist.source}: {shifted} or {source} already exists in {subckt.name}")
            nodes = list(element.nodes)
            nodes[1] = shifted
            lines.append(_card(element, netlist, suffix, nodes))
            plus, minus = (shifted, gate) if GATE_SIGN[device.kind] > 0 else (gate, shifted)
            lines.append(f"{source} {plus} {minus} dc 0")
        lines.append(f".ends {subckt.name}{suffix}")
        lines.append("")
    return "\n".join(lines) + "\n"


def _card(element, netlist, suffix, nodes=None):
    nodes = element.nodes if nodes is None else nodes
    if element.model is None:
        return " ".join([element.name, *nodes, *element.params])
    model = element.model + suffix if element.model.lower() in netlist.subckts else element.model
    return " ".join([element.name, *nodes, model, *element.params])


@dataclass(frozen=True)
class Finger:
    """One fet of a device found by its nets, with the card's own nodes on the wanted drain and source."""

    kind: str
    model: str
    element: str
    subckt: str
    path: tuple
    flipped: bool
    drain: str
    source: str
    params: tuple = ()
    inner: str | None = None

    def parameter(self, name):
        return _parameter(self.element, self.params, name)

    def device(self, instance):
        """The kit's inner BSIM4 device under the top instance, for @...[gm]."""
        if self.inner is None:
            raise ReaderError(f"{self.model} has no inner BSIM4 element")
        return "m." + ".".join((instance.lower(),) + self.path + (self.inner,))

    def sensor(self, instance):
        """The ngspice name of the finger's series sensor under the top instance."""
        return "v." + ".".join((instance.lower(),) + self.path[:-1] + (f"v{SENSOR}{self.element}".lower(),))


def _parameter(element, params, name):
    for word in params:
        key, _, value = word.partition("=")
        if key.lower() == name:
            try:
                return float(value)
            except ValueError as error:
                raise ReaderError(f"{element}: cannot read {word}") from error
    raise ReaderError(f"{element} has no parameter {name}")


def base_name(net):
    """The net an extracted piece belongs to: the part before __, lower case; None stays None."""
    if net is None:
        return None
    return base_net(net).lower()


def _cell_net(node, ports, path):
    """A node named as the cell sees it: a port or a net of the top cell, None inside a sub-instance."""
    if node == "0" or node.lower() == "gnd":
        return "0"
    if node.lower() in ports:
        return ports[node.lower()]
    return None if path else node.lower()


def _cell_leaves(netlist, owner, path, ports, chain):
    for element in owner.elements:
        nets = [_cell_net(node, ports, path) for node in element.nodes]
        model = (element.model or "").lower()
        if model in netlist.subckts:
            if model in chain:
                raise ReaderError(f"{netlist.source}: {element.model} instantiates itself through {' '.join(chain)}")
            child = netlist.subckts[model]
            yield from _cell_leaves(netlist, child, path + (element.name.lower(),),
                                    dict(zip((p.lower() for p in child.ports), nets)), chain + (model,))
        else:
            yield element, owner, path, nets


def find_fingers(netlist, cell, kind, gate, drain, source):
    """Every fet of one type in cell with its gate on gate and its channel between drain and source.

    Nets are compared by base name, so the pieces of an rc extraction count as their
    net. Drain and source may be listed in either order, and each finger records which.
    """
    if kind not in GATE_SIGN:
        raise ReaderError(f"fet type {kind!r} is not one of {', '.join(GATE_SIGN)}")
    gate, drain, source = (net.lower() for net in (gate, drain, source))
    if drain == source:
        raise ReaderError(f"drain and source are both {drain}, so a finger's orientation is unknown")
    devices = kit.kit_devices()
    subckt = netlist.subckt(cell)
    ports = {port.lower(): port.lower() for port in subckt.ports}
    fingers = []
    for element, owner, path, nets in _cell_leaves(netlist, subckt, (), ports, (subckt.name.lower(),)):
        device = devices.get((element.model or "").lower())
        if device is None or device.kind != kind:
            continue
        listed_drain, listed_gate, listed_source, _ = (base_name(net) for net in nets)
        if listed_gate != gate:
            continue
        if (listed_drain, listed_source) == (drain, source):
            flipped = False
        elif (listed_drain, listed_source) == (source, drain):
            flipped = True
        else:
            continue
        nodes = (element.nodes[2], element.nodes[0]) if flipped else (element.nodes[0], element.nodes[2])
        fingers.append(Finger(device.kind, device.name, element.name, owner.name, path + (element.name.lower(),),
                              flipped, *nodes, tuple(element.params), device.inner))
    return fingers


def insert_sensors(netlist, fingers, side="drain"):
    """Netlist text with a zero-volt source in series with one side of every finger.

    The source runs from the net to the finger, so its current is the current into
    the finger from that side, whatever order the card lists drain and source in.
    Every other line of the netlist is kept as it was.
    """
    if side not in ("drain", "source"):
        raise ReaderError(f"sensor side {side!r} is neither drain nor source")
    cards = {}
    for finger in fingers:
        owner = netlist.subckt(finger.subckt)
        element = next((item for item in owner.elements if item.name.lower() == finger.element.lower()), None)
        if element is None:
            raise ReaderError(f"{netlist.source}: {finger.subckt} holds no {finger.element}")
        index = 2 if finger.flipped == (side == "drain") else 0
        key = (owner.name.lower(), element.name.lower())
        if cards.setdefault(key, (owner, element, index))[2] != index:
            raise ReaderError(f"{netlist.source}: {element.name} in {owner.name} is a finger in both orders, "
                              "so one sensor cannot serve every instance")

    # rewrite each sensed card in place
    lines = [[line] for line in netlist.text.splitlines()]
    for owner, element, index in cards.values():
        nets = {node.lower() for item in owner.elements for node in item.nodes} | {p.lower() for p in owner.ports}
        names = {item.name.lower() for item in owner.elements}
        node = element.nodes[index]
        sensed = f"{node}__{SENSOR}{element.name}"
        sensor = f"V{SENSOR}{element.name}"
        if sensed.lower() in nets or sensor.lower() in names:
            raise ReaderError(f"{netlist.source}: {sensed} or {sensor} already exists in {owner.name}")
        nodes = list(element.nodes)
        nodes[index] = sensed
        for number in range(element.line, element.last):
            if lines[number][0].lstrip().startswith("+"):
                lines[number] = []
        lines[element.line - 1] = [_card(element, netlist, "", nodes), f"{sensor} {node} {sensed} dc 0"]
    return "\n".join(line for group in lines for line in group) + "\n"
