"""The flow's final netlist against the generated one: the same ports, instances,
cells and pin connections, apart from the tap and fill cells that the flow places.

    python -m afkeep.block.compare build/block/tree4.v FINAL.v

Only flat gate-level Verilog is read: one module of scalar ports, wires and cell
instances with named connections. Anything else fails with its line.
"""

import dataclasses
import re
import sys

from .. import cells as library

TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|\\\S+|[A-Za-z0-9_$']+|[().,;\[\]:]|.", re.S)
NAME = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*$")
CONSTANT = re.compile(r"\d*'[bhdo][0-9a-fA-FxXzZ_]+$")
DECLARATIONS = ("input", "output", "inout", "wire")


class VerilogError(ValueError):
    pass


@dataclasses.dataclass
class Netlist:
    module: str
    ports: dict  # port: direction
    instances: dict  # instance: (cell, {pin: net})


def physical_cells(cells=None):
    """The library's cells with no logic pins: taps and fills."""
    cells = library.CELLS if cells is None else cells
    return {name for name, cell in cells.items() if not cell.inputs and not cell.outputs}


def plain(name):
    """An escaped identifier without its backslash, so that \\a and a compare equal."""
    return name[1:] if name.startswith("\\") else name


def tokens(text, source):
    """[(token, line)] without blanks and comments."""
    found, line = [], 1
    for match in TOKEN.finditer(text):
        word = match.group()
        if not word.isspace() and not word.startswith(("//", "/*")):
            if word == "/" and text.startswith("/*", match.start()):
                raise VerilogError(f"{source} line {line}: a comment is not closed")
            found.append((word, line))
        line += word.count("\n")
    return found


def read(text, source="Verilog"):
    words = tokens(text, source)
    position = 0

    def where():
        line = words[min(position, len(words) - 1)][1] if words else 1
        return f"{source} line {line}"

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise VerilogError(f"{source}: cut off, {expected or 'more'} expected at the end")
        word = words[position][0]
        if expected is not None and word != expected:
            raise VerilogError(f"{where()}: {expected!r} expected, found {word!r}")
        position += 1
        return word

    def back():
        nonlocal position
        position -= 1

    def name(what):
        word = take()
        if not NAME.match(word) or word in ("module", "endmodule", *DECLARATIONS):
            back()
            raise VerilogError(f"{where()}: {what} expected, found {word!r}")
        return plain(word)

    def peek():
        return words[position][0] if position < len(words) else None

    if not words:
        raise VerilogError(f"{source}: no module")
    take("module")
    module = name("a module name")
    order = []
    if peek() == "(":
        take("(")
        while peek() != ")":
            order.append(name("a port name"))
            if peek() != ")":
                take(",")
        take(")")
    take(";")

    ports, wires, instances = {}, set(), {}
    while peek() != "endmodule":
        word = peek()
        if word is None:
            raise VerilogError(f"{source}: cut off, no endmodule")
        if word in DECLARATIONS:
            take()
            if peek() == "[":
                raise VerilogError(f"{where()}: a bus declaration, which this reader does not take")
            while True:
                declared = name(f"a name after {word}")
                if word == "wire":
                    wires.add(declared)
                else:
                    if declared not in order:
                        raise VerilogError(f"{where()}: {word} {declared} is not in the module's port list")
                    ports[declared] = word
                if peek() != ",":
                    break
                take(",")
            take(";")
            continue
        if word == "assign":
            raise VerilogError(f"{where()}: an assign statement, which a gate-level netlist of the cells does not have")
        cell = name("a declaration or a cell instance")
        instance = name(f"an instance name after {cell}")
        if instance in instances:
            raise VerilogError(f"{where()}: instance {instance} is declared twice")
        pins = {}
        take("(")
        while peek() != ")":
            take(".")
            pin = name(f"a pin name of {instance}")
            take("(")
            net = None
            if peek() != ")":
                net = take()
                if not NAME.match(net) and not CONSTANT.match(net):
                    back()
                    raise VerilogError(f"{where()}: {instance}/{pin} connects to {net!r}, which is no net")
                net = plain(net)
            take(")")
            if pin in pins:
                raise VerilogError(f"{where()}: {instance} connects pin {pin} twice")
            pins[pin] = net
            if peek() != ")":
                take(",")
        take(")")
        take(";")
        instances[instance] = (cell, pins)
    take("endmodule")
    if position != len(words):
        raise VerilogError(f"{where()}: text after endmodule")
    missing = [port for port in order if port not in ports]
    if missing:
        raise VerilogError(f"{source}: port {missing[0]} has no direction")
    return Netlist(module, {port: ports[port] for port in order}, instances)


def compare(generated, final, physical=None):
    """(differences, {tap or fill cell: instances of it left out of the final netlist})."""
    physical = physical_cells() if physical is None else set(physical)
    differences = []
    if generated.module != final.module:
        differences.append(f"the final netlist is module {final.module}, the generated one {generated.module}")
    for port, direction in generated.ports.items():
        if port not in final.ports:
            differences.append(f"port {port} is missing from the final netlist")
        elif final.ports[port] != direction:
            differences.append(f"port {port} is an {final.ports[port]} in the final netlist, an {direction} in the generated one")
    differences += [f"the final netlist adds port {port}" for port in final.ports if port not in generated.ports]

    kept, left_out = {}, {}
    for name, entry in final.instances.items():
        if entry[0] in physical:
            left_out[entry[0]] = left_out.get(entry[0], 0) + 1
        else:
            kept[name] = entry
    for name, (cell, pins) in generated.instances.items():
        if name not in kept:
            differences.append(f"instance {name} ({cell}) is missing from the final netlist")
            continue
        now, connected = kept[name]
        if now != cell:
            differences.append(f"instance {name} is a {now} in the final netlist, a {cell} in the generated one")
            continue
        for pin, net in pins.items():
            final_net = connected.get(pin)
            if final_net == net:
                continue
            if final_net is None:
                found = f"is unconnected in the final netlist, on {net} in the generated one"
            elif net is None:
                found = f"is on {final_net} in the final netlist and unconnected in the generated one"
            else:
                found = f"is on {final_net} in the final netlist, on {net} in the generated one"
            differences.append(f"{name}/{pin} {found}")
        for pin, net in connected.items():
            if pin not in pins and net is not None:
                differences.append(f"{name}/{pin} is on {net} in the final netlist and unconnected in the generated one")
    for name, (cell, _) in kept.items():
        if name not in generated.instances:
            differences.append(f"the final netlist adds instance {name} ({cell})")
    return differences, dict(sorted(left_out.items()))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) != 2:
        print("usage: python -m afkeep.block.compare GENERATED.v FINAL.v", file=sys.stderr)
        return 2
    netlists = []
    try:
        for path in argv:
            with open(path) as handle:
                netlists.append(read(handle.read(), path))
    except OSError as error:
        print(f"compare: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    except UnicodeDecodeError:
        print(f"compare: {path}: not a text file", file=sys.stderr)
        return 2
    except VerilogError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    differences, left_out = compare(*netlists)
    for line in differences:
        print(line)
    generated = netlists[0]
    connections = sum(len(pins) for _, pins in generated.instances.values())
    counts = ", ".join(f"{count} {cell}" for cell, count in left_out.items()) or "none"
    print(f"{len(generated.instances)} instances and {connections} connections of {argv[0]} against {argv[1]}; "
          f"tap and fill instances left out: {counts}")
    print("netlist check: " + ("FAIL" if differences else "pass"))
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
