"""Circuit descriptions: the one source of a cell's devices, sizes and nets.

A description is a small netlist:

    ports A Y VDD VSS
    MN  Y A VSS nmos w=0.74
    MP  Y A VDD pmos w=1.12

Each device line gives name, drain, gate, source, type and total width in um, and
may add nf=N to split the device into N equal fingers. Bodies are VSS for nmos
and VDD for pmos. Every device has the kit's minimum length.
"""

import dataclasses
import re

from . import template

LENGTH = 0.13
MIN_WIDTH = 0.15
MAX_FINGER = {"nmos": template.NMOS_MAX_FINGER, "pmos": template.PMOS_MAX_FINGER}
BODY = {"nmos": "VSS", "pmos": "VDD"}
MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


class DescriptionError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    width: float
    fingers: int = 1

    @property
    def finger_width(self):
        return round(self.width / self.fingers, 4)

    @property
    def body(self):
        return BODY[self.kind]


@dataclasses.dataclass(frozen=True)
class Circuit:
    cell: str
    ports: tuple
    devices: tuple

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.cell} has no device {name}")

    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.body):
                if net not in found:
                    found.append(net)
        return found


def parse(cell, text):
    """Read a description; any fault raises DescriptionError naming the cell and line."""
    ports, devices = None, []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        where = f"{cell}, description line {number} ({line!r})"
        if words[0] == "ports":
            if ports is not None:
                raise DescriptionError(f"{where}: a second ports line")
            ports = tuple(words[1:])
            for port in ports:
                if not NAME.match(port):
                    raise DescriptionError(f"{where}: {port!r} is not a net name")
            if len(set(ports)) != len(ports):
                raise DescriptionError(f"{where}: a port is named twice")
            continue
        devices.append(_device(words, where))
    if ports is None:
        raise DescriptionError(f"{cell}: the description has no ports line")
    for supply in ("VDD", "VSS"):
        if supply not in ports:
            raise DescriptionError(f"{cell}: {supply} is not among the ports")
    names = [device.name for device in devices]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise DescriptionError(f"{cell}: device {doubled[0]} is named twice")
    circuit = Circuit(cell, ports, tuple(devices))
    _check_nets(circuit)
    return circuit


def _device(words, where):
    if len(words) not in (6, 7):
        raise DescriptionError(f"{where}: a device takes name, drain, gate, source, type, w= and an optional nf=")
    name, drain, gate, source, kind = words[:5]
    for net in (name, drain, gate, source):
        if not NAME.match(net):
            raise DescriptionError(f"{where}: {net!r} is not a name")
    if kind not in MODEL:
        raise DescriptionError(f"{where}: unknown device type {kind!r} (nmos or pmos)")
    options = {}
    for word in words[5:]:
        key, _, value = word.partition("=")
        if key not in ("w", "nf") or key in options or not value:
            raise DescriptionError(f"{where}: {word!r} is not w=UM or nf=N")
        options[key] = value
    if "w" not in options:
        raise DescriptionError(f"{where}: no width")
    try:
        width = float(options["w"])
        fingers = int(options.get("nf", "1"))
    except ValueError:
        raise DescriptionError(f"{where}: width or finger count is not a number") from None
    if fingers < 1:
        raise DescriptionError(f"{where}: nf must be 1 or more")
    finger = width / fingers
    steps = finger / template.GRID
    if abs(steps - round(steps)) > 1e-6:
        raise DescriptionError(f"{where}: finger width {finger:g} um is off the {template.GRID} um grid")
    if finger < MIN_WIDTH - 1e-9 or finger > MAX_FINGER[kind] + 1e-9:
        raise DescriptionError(f"{where}: finger width {finger:g} um is outside {MIN_WIDTH} to {MAX_FINGER[kind]} um")
    return Device(name, drain, gate, source, kind, width, fingers)


def _check_nets(circuit):
    uses = {}
    for device in circuit.devices:
        for net in (device.drain, device.gate, device.source, device.body):
            uses[net] = uses.get(net, 0) + 1
    for port in circuit.ports:
        if port not in uses and circuit.devices:
            raise DescriptionError(f"{circuit.cell}: port {port} is connected to no device")
    for net, count in uses.items():
        if net not in circuit.ports and count < 2:
            raise DescriptionError(f"{circuit.cell}: net {net} reaches only one terminal")
