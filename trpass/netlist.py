import re
from pathlib import Path

from trpass.cells import SUPPLIES

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class NetlistError(ValueError):
    pass


class Device:
    def __init__(self, fields):
        if len(fields) < 6:
            raise NetlistError(f"device line too short: {' '.join(fields)}")
        self.name, self.d, self.g, self.s, self.b, self.model = fields[:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        if self.model not in MODELS:
            raise NetlistError(f"{self.name}: unknown model {self.model}")
        self.kind = MODELS[self.model]
        self.w = to_um(params["w"])
        self.l = to_um(params["l"])
        self.m = int(params.get("m", "1"))
        self.ng = int(params.get("ng", "1"))

    def channel(self):
        return (self.d, self.s)

    def other(self, node):
        return self.s if node == self.d else self.d

    def conducts(self, gate_level):
        return gate_level == (1 if self.kind == "n" else 0)

    def __repr__(self):
        return f"Device({self.name})"


def to_um(text):
    scale = {"u": 1.0, "n": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def read_cdl(path):
    """Ports, pin directions and M devices of the one subcircuit in a CDL file."""
    ports, pininfo, devices = [], {}, []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].upper() == ".SUBCKT":
            if ports:
                raise NetlistError(f"{path}: more than one subcircuit")
            ports = fields[2:]
        elif fields[0] == "*.PININFO":
            pininfo = dict(field.split(":") for field in fields[1:])
        elif fields[0][0] in "Mm":
            devices.append(Device(fields))
    if not ports or not devices:
        raise NetlistError(f"{path}: no .SUBCKT line or no M device lines")
    return ports, pininfo, devices


# STRUCTURE

class Network:
    """The pass network of a cell and the devices around it.

    A pass device has no channel terminal on a supply. Its channel nodes that are
    not input pins are pass nodes, outputs included. A holder pulls a pass node to
    a supply with its gate on another pass node: a pMOS holds it high (a restorer,
    a latch or a cross-coupled load), an nMOS holds it low (a latch).
    """

    def __init__(self, ports, devices, inputs, outputs):
        self.ports = list(ports)
        self.devices = list(devices)
        self.inputs = list(inputs)
        self.outputs = list(outputs)
        missing = [pin for pin in [*self.inputs, *self.outputs, *SUPPLIES] if pin not in self.ports]
        if missing:
            raise NetlistError(f"the netlist has no port {', '.join(missing)}")
        self.pass_devices = [dev for dev in self.devices if not set(dev.channel()) & set(SUPPLIES)]
        self.pass_nodes = sorted({node for dev in self.pass_devices for node in dev.channel()
                                  if node not in self.inputs})
        self.holders = {}
        for dev in self.devices:
            supply = "VDD" if dev.kind == "p" else "VSS"
            node = self.from_supply(dev, supply)
            if node in self.pass_nodes and dev.g in self.pass_nodes:
                self.holders.setdefault(node, {})["up" if dev.kind == "p" else "down"] = dev
        self.inverters = {}
        self.inverter_devices = set()
        for dev in self.devices:
            node = self.from_supply(dev, "VSS")
            if dev.kind != "n" or node is None or dev.g not in self.pass_nodes:
                continue
            pull_up = [other for other in self.devices if other.kind == "p" and other.g == dev.g
                       and self.from_supply(other, "VDD") == node]
            if pull_up:
                self.inverters.setdefault(dev.g, (dev, pull_up[0]))
                self.inverter_devices.update((dev, pull_up[0]))
        self.holder_devices = {dev for pair in self.holders.values() for dev in pair.values()}

    @staticmethod
    def from_supply(dev, supply):
        """The channel node of a device whose other channel node is the supply, else None."""
        if dev.s == supply and dev.d != supply:
            return dev.d
        if dev.d == supply and dev.s != supply:
            return dev.s
        return None

    @classmethod
    def from_cell(cls, cell, schematic=None):
        ports, pininfo, devices = read_cdl(schematic or cell.schematic)
        if ports != cell.ports:
            raise NetlistError(f"{cell.name}: the CDL's ports {' '.join(ports)} are not the "
                               f"description's {' '.join(cell.ports)}")
        return cls(ports, devices, cell.inputs, cell.outputs)

    @property
    def pass_fed_pins(self):
        return [pin for pin in self.inputs
                if any(pin in dev.channel() for dev in self.pass_devices)]

    def restored_nodes(self):
        return sorted(node for node, pair in self.holders.items() if "up" in pair)

    def gate_loads(self, node):
        loads = []
        for dev in self.devices:
            if dev.g != node:
                continue
            driven = self.from_supply(dev, "VDD" if dev.kind == "p" else "VSS") or dev.d
            if dev in self.inverter_devices:
                role = f"inverter to {driven}"
            elif dev in self.holder_devices:
                role = f"holder of {driven}"
            elif dev in self.pass_devices:
                role = "PASS GATE"
            else:
                role = "other gate"
            loads.append((dev.name, role))
        return loads

    def pass_gate_faults(self):
        """Devices that break the rule that every pass gate is an input pin."""
        bad = [name for node in self.pass_nodes for name, role in self.gate_loads(node)
               if role in ("PASS GATE", "other gate")]
        bad += [dev.name for dev in self.pass_devices if dev.g not in self.inputs]
        return list(dict.fromkeys(bad))

    def evaluate(self, levels):
        """Switch-level value of every pass node that a conducting path reaches.

        Returns node -> (level, device, node it came from). Values spread from the
        input pins through every conducting pass device, over as many levels as the
        network has. Two paths that bring different levels to one node raise.
        """
        known = {pin: (levels[pin], None, None) for pin in self.inputs}
        changed = True
        while changed:
            changed = False
            for dev in self.pass_devices:
                gate = known.get(dev.g)
                if gate is None or not dev.conducts(gate[0]):
                    continue
                for node in dev.channel():
                    other = dev.other(node)
                    if other not in known:
                        continue
                    level = known[other][0]
                    if node in known:
                        if known[node][0] != level:
                            raise NetlistError(f"{node} is driven to both levels "
                                               f"(through {dev.name} and another path)")
                        continue
                    known[node] = (level, dev, other)
                    changed = True
        return {node: value for node, value in known.items() if node in self.pass_nodes}

    def path(self, values, node):
        """The pass devices from an input pin to node, pin first, and that pin."""
        devices = []
        while node in values:
            level, dev, source = values[node]
            devices.insert(0, dev)
            node = source
        return devices, node

    def fights(self, start, end):
        """Each pass node that changes between two input vectors against a holder.

        A falling node fights its pMOS holder, a rising one its nMOS holder.
        Returns (node, direction, pass devices, source pin, holder) tuples.
        """
        before, after = self.evaluate(start), self.evaluate(end)
        found = []
        for node in self.pass_nodes:
            if node not in before or node not in after or before[node][0] == after[node][0]:
                continue
            direction = "fall" if after[node][0] == 0 else "rise"
            holder = self.holders.get(node, {}).get("up" if direction == "fall" else "down")
            if holder is None:
                continue
            devices, source = self.path(after, node)
            found.append((node, direction, devices, source, holder))
        return found


# EXTRACTED NETLISTS

def base_net(name):
    """Magic names the pieces of a net NET__SUFFIX."""
    return name.split("__", 1)[0].upper()


def subcircuit(path, name):
    """The lines of subcircuit name in a netlist, from .subckt to .ends, as
    (line number, fields, line), without blank and comment lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    lines, inside, seen = [], False, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == name
            seen |= inside
        if inside:
            lines.append((number, fields, line))
            if fields[0].lower() == ".ends":
                inside = False
    if not seen:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return lines


def extracted_devices(path, name, network):
    """Lines of subcircuit name in an extracted netlist, each MOS line with its schematic device.

    A device is matched by its kind, its gate net and the set of its channel nets.
    Returns (lines, matches) where matches[index] is the schematic device of line index.
    """
    lines, matches, found = [], {}, set()
    for _, fields, line in subcircuit(path, name):
        model = fields[5] if len(fields) > 5 else ""
        if fields[0][0] in "Xx" and model in MODELS:
            drain, gate, source = fields[1:4]
            kind = MODELS[model]
            candidates = [dev for dev in network.devices if dev.kind == kind
                          and dev.g.upper() == base_net(gate)
                          and {dev.d.upper(), dev.s.upper()} == {base_net(drain), base_net(source)}]
            if len(candidates) != 1:
                raise NetlistError(f"{path}: {fields[0]} matches {len(candidates)} schematic devices")
            matches[len(lines)] = candidates[0]
            found.add(candidates[0].name)
        lines.append(line)
    missing = sorted(dev.name for dev in network.devices if dev.name not in found)
    if missing:
        raise NetlistError(f"{path}: no extracted device for {', '.join(missing)}")
    return lines, matches


# WIRING

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    try:
        if text[-1].lower() in SCALE:
            return float(text[:-1]) * SCALE[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise NetlistError(f"not a capacitance: {text!r}") from None


def wiring_capacitance(path, name):
    """Wiring capacitance of each net of subcircuit name in an extracted netlist, in F,
    and the total. A capacitor between two nets counts for both of them."""
    nets, total = {}, 0.0
    for number, fields, line in subcircuit(path, name):
        if fields[0].startswith("+"):
            raise NetlistError(f"{path}:{number}: continuation lines are not read")
        if fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise NetlistError(f"{path}:{number}: capacitor line is not NAME NODE NODE VALUE: {line}")
        value = farads(fields[3])
        if value < 0:
            raise NetlistError(f"{path}:{number}: negative capacitance {fields[3]}")
        total += value
        for net in {base_net(fields[1]), base_net(fields[2])}:
            nets[net] = nets.get(net, 0.0) + value
    return nets, total


# BOOLEAN FUNCTIONS

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def evaluate_function(text, levels):
    """Value of a Liberty function (! ^ & | and parentheses) at the given pin levels."""
    tokens = []
    for name, constant, symbol in TOKEN.findall(text):
        if name:
            if name not in levels:
                raise NetlistError(f"unknown pin {name} in '{text}'")
            tokens.append(levels[name])
        elif constant:
            tokens.append(int(constant))
        elif symbol.strip():
            tokens.append(symbol)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def operand():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - operand()
        if token == "(":
            value = either()
            if peek() != ")":
                raise NetlistError(f"unbalanced parentheses in '{text}'")
            take()
            return value
        if isinstance(token, int):
            return token
        raise NetlistError(f"cannot read '{text}'")

    # Liberty's order: ! first, then ^, then &, then |
    def exclusive():
        value = operand()
        while peek() == "^":
            take()
            value ^= operand()
        return value

    def both():
        value = exclusive()
        while peek() == "&":
            take()
            value &= exclusive()
        return value

    def either():
        value = both()
        while peek() == "|":
            take()
            value |= both()
        return value

    value = either()
    if position != len(tokens):
        raise NetlistError(f"cannot read '{text}'")
    return value
