#!/usr/bin/env python3
# Flat transistor netlist from structural Verilog
import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
RAILS = ("VGND", "VNB", "VPB", "VPWR")

NAME = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
BIT = re.compile(rf"({NAME})\s*(?:\[\s*(\d+)\s*\])?")
CONSTANT = re.compile(r"1'[bBhHdD]([01])")
DECLARATION = re.compile(r"(input|output|inout|wire)\b\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)", re.S)
MODULE = re.compile(rf"module\s+({NAME})\s*(?:\((.*)\))?", re.S)
ASSIGN = re.compile(r"assign\s+(.+?)\s*=\s*(.+)", re.S)
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\.({NAME})\s*\(\s*([^()]*?)\s*\)")


class NetlistError(Exception):
    pass


class Instance:
    def __init__(self, cell, name, pins):
        self.cell = cell
        self.name = name
        self.pins = pins


class Design:
    """One module of structural Verilog, bit by bit: ports, instances and net aliases."""

    def __init__(self, name, ports, directions, instances, aliases, origin):
        self.name = name
        self.ports = ports
        self.directions = directions
        self.instances = instances
        self.origin = origin
        self._parent = {}
        for left, right in aliases:
            self._join(left, right)

    def _find(self, net):
        while self._parent.get(net, net) != net:
            net = self._parent[net]
        return net

    def _join(self, left, right):
        # keep constants, then ports, as the name of a joined net
        roots = sorted({self._find(left), self._find(right)},
                       key=lambda net: (net not in ("0", "1"), net not in self.directions, net))
        if len(roots) == 2:
            if roots[1] in ("0", "1"):
                raise NetlistError(f"{self.origin}: constants 0 and 1 are joined by assigns")
            self._parent[roots[1]] = roots[0]

    def net(self, name):
        """The name a net goes by once the assigns are applied."""
        return self._find(name)

    def inputs(self):
        return [port for port in self.ports if self.directions[port] == "input"]

    def outputs(self):
        return [port for port in self.ports if self.directions[port] == "output"]


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)


def plain_name(name):
    return name[1:] if name.startswith("\\") else name


def read_verilog(path, top=None):
    """The one module of a structural Verilog file (or the module top)."""
    try:
        text = strip_comments(pathlib.Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None

    # split at semicolons, endmodule closes a module without one
    modules = {}
    module = None
    for statement in re.split(r";|\bendmodule\b", text):
        statement = " ".join(statement.split())
        if not statement:
            continue
        match = MODULE.fullmatch(statement)
        if match:
            name = plain_name(match.group(1))
            if name in modules:
                raise NetlistError(f"{path}: module {name} twice")
            header = [word.strip() for word in (match.group(2) or "").split(",") if word.strip()]
            if any(not re.fullmatch(NAME, word) for word in header):
                raise NetlistError(f"{path}: unparsed module header '{statement[:80]}'")
            header = [plain_name(word) for word in header]
            module = {"header": header, "widths": {}, "directions": {}, "instances": [], "aliases": []}
            modules[name] = module
            continue
        if module is None:
            raise NetlistError(f"{path}: statement outside a module: '{statement[:60]}'")
        match = DECLARATION.fullmatch(statement)
        if match:
            declare(module, match, path)
            continue
        match = ASSIGN.fullmatch(statement)
        if match:
            module["aliases"].append((statement, match.group(1), match.group(2)))
            continue
        match = INSTANCE.fullmatch(statement)
        if match and match.group(1) not in ("module", "assign", "input", "output", "wire"):
            module["instances"].append((plain_name(match.group(1)), plain_name(match.group(2)), match.group(3)))
            continue
        raise NetlistError(f"{path}: unparsed statement '{statement[:80]}'")

    if not modules:
        raise NetlistError(f"{path}: no module")
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{path}: {len(modules)} modules, name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")
    return build_design(top, modules[top], path)


def declare(module, match, path):
    kind, high, low, names = match.groups()
    width = None if high is None else (int(high), int(low))
    for word in (word.strip() for word in names.split(",")):
        if not re.fullmatch(NAME, word):
            raise NetlistError(f"{path}: unparsed declaration '{match.group(0)[:80]}'")
        name = plain_name(word)
        known = module["widths"].get(name, "none")
        if known != "none" and known != width:
            raise NetlistError(f"{path}: {name} declared with two widths")
        module["widths"][name] = width
        if kind != "wire":
            if name in module["directions"]:
                raise NetlistError(f"{path}: {name} declared as a port twice")
            module["directions"][name] = kind


def bits(name, width):
    if width is None:
        return [name]
    high, low = width
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def net_bit(text, widths, where, path):
    """One bit of a net reference: a name, a bit select or a one-bit constant."""
    text = text.strip()
    constant = CONSTANT.fullmatch(text)
    if constant:
        return constant.group(1)
    match = BIT.fullmatch(text)
    if not match:
        raise NetlistError(f"{path}: {where}: '{text}' is not one net bit")
    name, index = plain_name(match.group(1)), match.group(2)
    if name not in widths:
        raise NetlistError(f"{path}: {where}: net {name} is not declared")
    width = widths[name]
    if index is None:
        if width is not None:
            raise NetlistError(f"{path}: {where}: bus {name} where one bit belongs")
        return name
    if width is None or int(index) not in range(min(width), max(width) + 1):
        raise NetlistError(f"{path}: {where}: {name}[{index}] is outside the declaration of {name}")
    return f"{name}[{index}]"


def build_design(top, module, path):
    widths = module["widths"]

    # expand the ports bit by bit, in header order
    ports, directions = [], {}
    for name in module["header"]:
        if name not in module["directions"]:
            raise NetlistError(f"{path}: port {name} of {top} has no direction")
        for bit in bits(name, widths[name]):
            ports.append(bit)
            directions[bit] = module["directions"][name]
    unlisted = sorted(set(module["directions"]) - set(module["header"]))
    if unlisted:
        raise NetlistError(f"{path}: {' '.join(unlisted)} declared as ports but not in the header of {top}")
    if "inout" in directions.values():
        raise NetlistError(f"{path}: inout ports are not timed")

    # read the connections of every instance
    instances, names = [], set()
    for cell, name, body in module["instances"]:
        if name in names:
            raise NetlistError(f"{path}: instance {name} twice")
        names.add(name)
        pins = {}
        rest = CONNECTION.sub("", body)
        if rest.replace(",", "").strip():
            raise NetlistError(f"{path}: instance {name}: unparsed connections '{rest.strip()[:60]}'")
        for match in CONNECTION.finditer(body):
            pin = plain_name(match.group(1))
            if pin in pins:
                raise NetlistError(f"{path}: instance {name}: pin {pin} connected twice")
            pins[pin] = net_bit(match.group(2), widths, f"instance {name} pin {pin}", path) if match.group(2) else None
        instances.append(Instance(cell, name, pins))

    # join the nets of each assign, one bit a side
    aliases = []
    for statement, left, right in module["aliases"]:
        aliases.append((net_bit(left, widths, statement, path), net_bit(right, widths, statement, path)))
    return Design(top, ports, directions, instances, aliases, str(path))


# subcircuits

def subckt_blocks(path):
    """Each .subckt of a SPICE file as (port list, lines), by name."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    blocks = {}
    current = None
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: line {index + 1}: .subckt without a name")
            current = words[1]
            header = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                header += following[1:].split()
            blocks[current] = ([word for word in header if "=" not in word], [line])
        elif current is not None:
            blocks[current][1].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return blocks


def called(blocks, name):
    """name and every subcircuit of the same file that it calls, callees first."""
    order = []

    def visit(cell):
        if cell in order:
            return
        for line in blocks[cell][1][1:]:
            words = [word for word in line.split() if "=" not in word]
            if words and words[0][0] in "xX" and words[-1] in blocks and words[-1] != cell:
                visit(words[-1])
        order.append(cell)

    visit(name)
    return order


class CellSource:
    """Own cells from cells/NAME.spice, kit cells from the kit's SPICE."""

    def __init__(self, cells_folder, kit_spice):
        self.cells_folder = pathlib.Path(cells_folder)
        self.kit_spice = pathlib.Path(kit_spice) if kit_spice else None
        self._kit = None

    def kit(self):
        if self._kit is None:
            if self.kit_spice is None or not self.kit_spice.is_file():
                raise NetlistError(f"{self.kit_spice}: no such file (the kit's SPICE)")
            self._kit = subckt_blocks(self.kit_spice)
        return self._kit

    def find(self, cell):
        """(file, blocks) that define the cell, or None."""
        own = self.cells_folder / f"{cell}.spice"
        if own.is_file():
            blocks = subckt_blocks(own)
            if cell not in blocks:
                raise NetlistError(f"{own} holds no .subckt {cell}")
            return own, blocks
        if cell in self.kit():
            return self.kit_spice, self.kit()
        return None


def node_names(nets, taken):
    """A SPICE node for every net: lower case, with a suffix where two names would meet."""
    nodes = {}
    used = set(taken)
    for net in nets:
        base = re.sub(r"[^a-z0-9_]", "_", net.lower()).strip("_") or "n"
        if not base[0].isalpha():
            base = "n" + base
        node, number = base, 2
        while node in used:
            node, number = f"{base}_{number}", number + 1
        used.add(node)
        nodes[net] = node
    return nodes


def write_spice(design, source, path):
    """Write the design as a .subckt of cell instances beside the cells' own; the node of every port bit
    and of every net."""
    definitions = {}
    for instance in design.instances:
        if instance.cell not in definitions:
            found = source.find(instance.cell)
            if found is None:
                raise NetlistError(f"{design.origin}: instance {instance.name}: cell {instance.cell} is in neither "
                                   f"{source.cells_folder} nor {source.kit_spice}")
            definitions[instance.cell] = found

    # name the nodes: ports first, then inner nets, none of them a rail's name
    nets = [design.net(port) for port in design.ports]
    for instance in design.instances:
        nets += [design.net(net) for net in instance.pins.values() if net is not None]
    nets = list(dict.fromkeys(net for net in nets if net not in ("0", "1")))
    nodes = node_names(nets, {rail.lower() for rail in RAILS})
    nodes.update({"0": "vgnd", "1": "vpwr"})
    port_nodes = {}
    for port in design.ports:
        net = design.net(port)
        if net in ("0", "1") or net != port and net in design.ports:
            raise NetlistError(f"{design.origin}: port {port} is tied to {net} by an assign")
        port_nodes[port] = nodes[net]

    # write one X line a cell instance, ports in the order of the .subckt line
    lines = []
    instance_names = node_names([instance.name for instance in design.instances], set())
    for instance in design.instances:
        file, blocks = definitions[instance.cell]
        ports = blocks[instance.cell][0]
        extra = sorted(set(instance.pins) - set(ports))
        if extra:
            raise NetlistError(f"{design.origin}: instance {instance.name}: {instance.cell} in {file} has no port "
                               f"{' '.join(extra)}")
        words = [f"x{instance_names[instance.name]}"]
        for port in ports:
            if port.upper() in RAILS:
                words.append(port.lower())
                continue
            net = instance.pins.get(port)
            if net is None:
                raise NetlistError(f"{design.origin}: instance {instance.name}: port {port} of {instance.cell} "
                                   f"is not connected")
            words.append(nodes[design.net(net)])
        words.append(instance.cell)
        lines.append(" ".join(words))

    # write the cell subcircuits, each once, then the design
    text = [f"* {design.name}: flat transistor netlist",
            f"* Written by scripts/flat_netlist.py from {design.origin}.",
            "* Own cells come from cells/, kit cells from the kit's SPICE. Nets carry no capacitor.", ""]
    written = set()
    for cell, (file, blocks) in sorted(definitions.items()):
        for name in called(blocks, cell):
            if name in written:
                continue
            written.add(name)
            text.append(f"* {name} from {file}")
            text += blocks[name][1]
            text.append("")
    text.append(f".subckt {design.name} " + " ".join(port_nodes[port] for port in design.ports) + " "
                + " ".join(rail.lower() for rail in RAILS))
    text += lines
    text.append(".ends")
    pathlib.Path(path).write_text("\n".join(text) + "\n")
    return port_nodes, nodes


def arguments():
    parser = argparse.ArgumentParser(description="Write a flat transistor netlist of a structural Verilog design.")
    parser.add_argument("verilog", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path, help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the file's only module)")
    parser.add_argument("--cells", type=pathlib.Path, default=CELLS, help="folder of the own cells' netlists")
    parser.add_argument("--kit-spice", type=pathlib.Path, default=pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                        / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")
    return parser.parse_args()


def main():
    options = arguments()
    try:
        design = read_verilog(options.verilog, options.top)
        write_spice(design, CellSource(options.cells, options.kit_spice), options.out)
    except NetlistError as error:
        print(f"flat netlist: {error}", flush=True)
        return 2
    print(f"flat netlist: {options.out}: {design.name}, {len(design.instances)} instances", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
