"""Devices of a block found by their nets and model, in its schematic or its extracted netlist."""

import re
from dataclasses import dataclass

from measure.fit import MeasureError

GLOBAL_NETS = ("0", "gnd")


@dataclass(frozen=True)
class Device:
    path: tuple
    nodes: tuple
    model: str
    parameters: tuple

    def parameter(self, name, default=None):
        return dict(self.parameters).get(name, default)


def logical_lines(text):
    """Lines in lower case with continuations joined and comments taken out."""
    lines = []
    for line in text.lower().split("\n"):
        line = re.sub(r"\s+[$;].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing to continue: {line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, body lines)}. ngspice keeps the first definition of a name, and so does this."""
    found, inside = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if inside is not None:
                raise MeasureError(f"subcircuit {words[1]} is defined inside {inside[0]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            inside = (words[1], ports, [])
        elif words[0] == ".ends":
            if inside is None:
                raise MeasureError(".ends outside a subcircuit")
            found.setdefault(inside[0], (inside[1], inside[2]))
            inside = None
        elif inside is not None:
            inside[2].append(line)
    if inside is not None:
        raise MeasureError(f"subcircuit {inside[0]} has no .ends")
    return found


def _instance(line):
    """Name, nodes, model and parameters of an X or M line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [word for word in words if "=" not in word and word != "params:"]
    parameters = tuple(tuple(word.split("=", 1)) for word in words if "=" in word)
    if len(plain) < 3:
        raise MeasureError(f"an instance with no nodes: {line}")
    return plain[0], plain[1:-1], plain[-1], parameters


def flatten(text, cell):
    """Every X and M device of cell, with nets named as in an extraction: x1/n is x1_n."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise MeasureError(f"the netlist defines no subcircuit {cell}")
    ports, _ = cells[cell.lower()]
    return list(_expand(cells, cell.lower(), (), {port: port for port in ports}, ""))


def _expand(cells, name, path, nets, prefix):
    for line in cells[name][1]:
        if line[0] not in "xm":
            continue
        instance, nodes, model, parameters = _instance(line)
        named = tuple(node if node in GLOBAL_NETS else nets.get(node, prefix + node) for node in nodes)
        if line[0] == "x" and model in cells:
            ports = cells[model][0]
            if len(ports) != len(named):
                raise MeasureError(f"{instance} gives {len(named)} nodes to {model}, which has {len(ports)} ports")
            yield from _expand(cells, model, path + (instance,), dict(zip(ports, named)), prefix + instance + "_")
        else:
            yield Device(path + (instance,), named, model, parameters)


def whole(net):
    """The net that a piece of a resistive extraction, NET__N, belongs to."""
    return net.split("__")[0]


def mosfets(devices, model, gate, channel):
    """Devices of one model with this gate and these two channel nets, either way round, as fingers come out."""
    model, gate, channel = model.lower(), gate.lower(), sorted(net.lower() for net in channel)
    found = [device for device in devices if device.model == model and len(device.nodes) == 4
             and whole(device.nodes[1]) == gate and sorted(map(whole, (device.nodes[0], device.nodes[2]))) == channel]
    for device in found:
        if device.parameter("m", "1") not in ("1", "1.0"):
            raise MeasureError(f"{'.'.join(device.path)} has m={device.parameter('m')}, which a device probe does not count")
    return found


def listed(devices):
    return " ".join(".".join(device.path) for device in devices)


def probe(instance, device, quantity):
    """The ngspice name of a quantity of a device of the instance. A kit cell holds one MOSFET, m and its own name."""
    if device.path[-1].startswith("x"):
        inner = f".m{device.model}"
    else:
        inner = ""
    return f"@m.{instance.lower()}.{'.'.join(device.path)}{inner}[{quantity}]"


def total(instance, devices, quantity):
    """An ngspice expression that sums a quantity over devices, which must be some."""
    if not devices:
        raise MeasureError(f"no device to sum {quantity} over")
    return "(" + " + ".join(probe(instance, device, quantity) for device in devices) + ")"


def found_in(path, wanted, cell="ota_core"):
    """{placeholder: devices} of each (model, gate, channel) of wanted, in the cell of a netlist file."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    devices = flatten(text, cell)
    found = {}
    for word, (model, gate, channel) in wanted.items():
        found[word] = mosfets(devices, model, gate=gate, channel=channel)
        if not found[word]:
            raise MeasureError(f"{cell} has no {model} from {channel[0]} to {channel[1]} with its gate on {gate}")
    return found
