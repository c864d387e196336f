"""Gate-level Verilog of a block, written from a description in Python and
checked against the library's cells.

    python -m afkeep.block.netlist tree4 --out build/block/tree4.v

Tap and fill cells have no logic pins and are placed by the flow, so a
description may not name them. A bias pin (a port of the cell's circuit that is
neither a logic pin nor a supply, such as VPW) is routed as its own net from a
bias port of the block and reaches nothing else.
"""

import argparse
import dataclasses
import re
import sys

from .. import cells as library
from .. import circuit as circuits
from ..files import write_atomic

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
SUPPLIES = ("VDD", "VSS")


class NetlistError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict  # cell pin: net


@dataclasses.dataclass(frozen=True)
class Block:
    name: str
    inputs: tuple
    outputs: tuple
    instances: tuple
    biases: tuple = ()


def dual_rail_and(name, left, right, out):
    """An afkeep_and2dr_1 on the pairs (left, left_n) and (right, right_n), driving (out, out_n)."""
    return Instance(name, "afkeep_and2dr_1", {"A": left, "A_N": f"{left}_n", "B": right, "B_N": f"{right}_n",
                                              "Y": out, "Y_N": f"{out}_n"})


def tree4():
    """A two-level dual-rail AND of a0..a3, each input's false rail from an inverter, and a pulse generator
    on req whose width is set by the bias port vpw."""
    inputs = tuple(f"a{k}" for k in range(4))
    instances = [Instance(f"inv{k}", "afkeep_inv_1", {"A": port, "Y": f"{port}_n"}) for k, port in enumerate(inputs)]
    instances += [dual_rail_and("and0", "a0", "a1", "s0"), dual_rail_and("and1", "a2", "a3", "s1"),
                  dual_rail_and("and2", "s0", "s1", "y")]
    instances.append(Instance("pulse0", "afkeep_pulse_1", {"A": "req", "VPW": "vpw", "Y": "pulse"}))
    return Block("tree4", (*inputs, "req"), ("y", "y_n", "pulse"), tuple(instances), biases=("vpw",))


BLOCKS = {"tree4": tree4}


def bias_pins(cell):
    """The ports of the cell's circuit that no output function names and that are neither outputs nor supplies,
    such as VPW, which the cell may list among its inputs."""
    try:
        ports = circuits.parse(cell.name, cell.description).ports
    except circuits.DescriptionError as error:
        raise NetlistError(f"bad circuit description: {error}") from None
    named = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", " ".join(cell.outputs.values())))
    return tuple(port for port in ports if port not in named and port not in cell.outputs
                 and port not in SUPPLIES)


def logic_pins(cell):
    return tuple(pin for pin in cell.inputs if pin not in bias_pins(cell))


def ports_of(block):
    return [*block.inputs, *block.biases, *block.outputs]


def check(block, cells=None):
    """The block's nets in order of first use, {net: (driver, [readers])}; any fault raises NetlistError."""
    cells = library.CELLS if cells is None else cells
    where = block.name
    ports = ports_of(block)
    for name in [block.name, *ports, *(instance.name for instance in block.instances)]:
        if not NAME.match(name):
            raise NetlistError(f"{where}: {name!r} is not a plain Verilog name")
    for kind, names in (("port", ports), ("instance", [instance.name for instance in block.instances])):
        doubled = sorted({name for name in names if names.count(name) > 1})
        if doubled:
            raise NetlistError(f"{where}: {kind} {doubled[0]} is named twice")

    nets = {port: [f"input {port}", []] for port in block.inputs}
    nets.update({port: [f"bias {port}", []] for port in block.biases})
    for instance in block.instances:
        label = f"instance {instance.name}"
        if instance.cell not in cells:
            raise NetlistError(f"{where}: {label} has the unknown cell {instance.cell!r}; "
                               f"the library has {', '.join(sorted(cells))}")
        cell = cells[instance.cell]
        if not cell.inputs and not cell.outputs:
            raise NetlistError(f"{where}: {label} is a {instance.cell}, which has no logic pins; "
                               "tap and fill cells are placed by the flow")
        label = f"{label} ({instance.cell})"
        biases = bias_pins(cell)
        for pin in instance.pins:
            if pin not in logic_pins(cell) and pin not in cell.outputs and pin not in biases:
                raise NetlistError(f"{where}: {label} has no pin {pin}")
        for pin in [*logic_pins(cell), *biases, *cell.outputs]:
            net = instance.pins.get(pin)
            if not net:
                raise NetlistError(f"{where}: {label} leaves pin {pin} unconnected")
            if not NAME.match(net):
                raise NetlistError(f"{where}: {label} pin {pin}: {net!r} is not a plain Verilog name")

            # a bias is its own net from a block port, so that the flow routes it apart and buffers nothing on it
            if (pin in biases) != (net in block.biases):
                if pin in biases:
                    raise NetlistError(f"{where}: {label} bias pin {pin} is on {net}, which is no bias port")
                raise NetlistError(f"{where}: {label} pin {pin} is on the bias port {net}, which reaches "
                                   "bias pins only")
            record = nets.setdefault(net, [None, []])
            terminal = f"{instance.name}/{pin}"
            if pin in cell.outputs:
                if record[0] is not None:
                    raise NetlistError(f"{where}: net {net} is driven by {record[0]} and {terminal}")
                record[0] = terminal
            else:
                record[1].append(terminal)

    for kind, group in (("input", block.inputs), ("bias", block.biases)):
        for port in group:
            if port in block.outputs:
                raise NetlistError(f"{where}: port {port} is both an {kind} and an output")
            if not nets[port][1]:
                raise NetlistError(f"{where}: {kind} {port} is left unconnected")
    for port in block.outputs:
        if port not in nets:
            raise NetlistError(f"{where}: output {port} is left unconnected")
    for net, (driver, readers) in nets.items():
        if driver is None:
            raise NetlistError(f"{where}: net {net} has no driver (read by {', '.join(readers)})")
        if not readers and net not in block.outputs:
            raise NetlistError(f"{where}: net {net} from {driver} is read by nothing")
    return {net: (driver, readers) for net, (driver, readers) in nets.items()}


def verilog(block, cells=None):
    cells = library.CELLS if cells is None else cells
    nets = check(block, cells)
    ports = ports_of(block)
    lines = [f"// generated by afkeep.block.netlist from the description {block.name} in afkeep.block.netlist",
             f"module {block.name} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in [*block.inputs, *block.biases]]
    lines += [f"  output {port};" for port in block.outputs]
    lines += [f"  wire {net};" for net in nets if net not in ports]
    lines.append("")
    for instance in block.instances:
        cell = cells[instance.cell]
        pins = ", ".join(f".{pin}({instance.pins[pin]})" for pin in [*logic_pins(cell), *bias_pins(cell), *cell.outputs])
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m afkeep.block.netlist",
                                     description="Write the gate-level Verilog of a block.")
    parser.add_argument("block", help=f"one of {', '.join(BLOCKS)}")
    parser.add_argument("--out", required=True, help="the Verilog file to write")
    arguments = parser.parse_args(argv)
    try:
        if arguments.block not in BLOCKS:
            raise NetlistError(f"unknown block {arguments.block!r}; the blocks are {', '.join(BLOCKS)}")
        text = verilog(BLOCKS[arguments.block]())
    except NetlistError as error:
        print(f"afkeep.block.netlist: {error}", file=sys.stderr)
        return 2
    write_atomic(arguments.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
