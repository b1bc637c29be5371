"""Wiring and device capacitance of nets, from a flat extracted netlist and the schematic"""
import re
from collections import defaultdict
from dataclasses import dataclass

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")


class NetlistError(ValueError):
    """A netlist that cannot be read."""


def value(text):
    """A SPICE number with an optional scale suffix (1.5f, 2e-15, 0.34p)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing to continue")
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def wiring(text):
    """Capacitance (F) that the extraction puts on every net. A capacitor between two nets counts on both."""
    totals = defaultdict(float)
    for line in lines(text):
        fields = line.split()
        if fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise NetlistError(f"capacitor without a value: {line}")
        for net in set(fields[1:3]):
            totals[net] += value(fields[3])
    return dict(totals)


@dataclass
class Device:
    name: str
    model: str
    terminals: list
    params: dict
    path: tuple = ()


def subcircuits(text):
    """Every .subckt of a netlist as name: (ports, body lines)."""
    found, current = {}, None
    for line in lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            found[current] = ([port.lower() for port in fields[2:] if "=" not in port], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def flatten(library, top):
    """The devices of subcircuit top, with nets named as the extraction names them: a port takes the
    net of the level above, an inner net of instance x1 becomes x1_net. Subcircuits missing from
    library (the kit's models and cells) are the leaves."""
    if top.lower() not in library:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(name, nets, prefix, path):
        ports, body = library[name]
        for line in body:
            fields = line.split()
            if fields[0][0] not in "Xx":
                continue
            words = [field for field in fields[1:] if "=" not in field]
            params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
            model, pins = words[-1].lower(), [pin.lower() for pin in words[:-1]]
            mapped = [nets.get(pin, f"{prefix}{pin}") for pin in pins]
            instance = f"{prefix}{fields[0].lower()}"
            here = path + (fields[0].lower(),)
            if model in library:
                inner = dict(zip(library[model][0], mapped))
                walk(model, inner, f"{instance}_", here)
            else:
                devices.append(Device(instance, model, mapped, params, here))

    walk(top.lower(), {port: port for port in library[top.lower()][0]}, "", ())
    return devices


def junctions(devices, net):
    """Drain and source area (m2) and perimeter (m) of the MOS devices on a net."""
    area = perimeter = 0.0
    for device in devices:
        if not device.model.startswith("sg13_"):
            continue
        for terminal, side in ((0, "d"), (2, "s")):
            if device.terminals[terminal] == net:
                area += value(device.params.get(f"a{side}", "0"))
                perimeter += value(device.params.get(f"p{side}", "0"))
    return area, perimeter


def device_terms(devices, net):
    """(device, terminal) pairs on a net, terminal being "g", "d" or "s" for a MOS and "c" for a capacitor."""
    found = []
    for device in devices:
        if device.model.startswith("sg13_"):
            for index, terminal in ((0, "d"), (1, "g"), (2, "s")):
                if device.terminals[index] == net:
                    found.append((device, terminal))
        elif device.model == "cap_cmim" and net in device.terminals[:2]:
            found.append((device, "c"))
    return found


# Operating-point capacitances of a PSP device that load each of its terminals. PSP's cgg, cdd and css
# are the intrinsic parts alone, so the overlap and fringe (cgdol, cgsol) are added on both sides.
TERMINAL_CAPS = {"g": ("cgg", "cgdol", "cgsol"), "d": ("cdd", "cgdol", "cjd"), "s": ("css", "cgsol", "cjs")}


def device_capacitance(terms, readings):
    """Sum of the operating-point capacitances (F) of the devices on a net. readings maps a device name
    to its values ({"cgg": ..., "cjd": ...} for a MOS, {"c": ...} for a capacitor)."""
    # refuse a gate tied to its own drain or source, whose overlap loads nothing but would count twice
    sides = defaultdict(set)
    for device, terminal in terms:
        sides[device.name].add(terminal)
    for name, found in sides.items():
        if "g" in found and found & {"d", "s"}:
            raise NetlistError(f"{name} has its gate and its drain or source on one net")

    total = 0.0
    for device, terminal in terms:
        if device.name not in readings:
            raise NetlistError(f"no operating point for {device.name}")
        values = readings[device.name]
        names = ("c",) if terminal == "c" else TERMINAL_CAPS[terminal]
        for name in names:
            if name not in values:
                raise NetlistError(f"{device.name} has no {name}")
            total += abs(values[name])
    return total
