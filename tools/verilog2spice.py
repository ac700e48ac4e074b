#!/usr/bin/env python3
"""Turn a flat Yosys gate netlist into a SPICE subcircuit of kit cells."""

import argparse
import re
import sys

INSTANCE = re.compile(r"^\s*(\S+)\s+(\S+)\s*\((.*)\)\s*$", re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*$", re.S)
HEADER = re.compile(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*$", re.S)
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\b(.*)$", re.S)
SCALAR = re.compile(r"^\\?[A-Za-z_$][\w$.]*(\s*\[\d+\])?$")


def fail(message):
    sys.exit(f"verilog2spice: {message}")


def read_cell_pins(path):
    pins = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) > 2 and words[0].lower() == ".subckt":
                    pins[words[1]] = words[2:]
    except OSError as error:
        fail(f"cannot read cell library {path}: {error}")
    if not pins:
        fail(f"no .subckt found in {path}")
    return pins


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    for part in text.split(";"):
        part = part.strip()
        if part.startswith("endmodule"):
            part = part[len("endmodule"):].strip()
        if part:
            yield part


def net_name(raw):
    raw = raw.strip()
    if not SCALAR.match(raw):
        fail(f"unsupported net expression '{raw}' (constant or concatenation)")
    name = raw.lstrip("\\").replace(" ", "")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^\w]", "_", name)


class Nets:
    """Union of nets joined by assign statements; ports win as names."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in self.ports and second in self.ports:
            fail(f"ports {first} and {second} are shorted by an assign")
        if second in self.ports:
            first, second = second, first
        self.parent[second] = first


def parse(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read netlist {path}: {error}")

    module = None
    ports = []
    directions = {}
    instances = []
    assigns = []
    for statement in statements(text):
        header = HEADER.match(statement)
        if header:
            if module is not None:
                fail("more than one module; flatten the design first")
            module = header.group(1)
            ports = [p.strip() for p in header.group(2).split(",") if p.strip()]
            continue
        declaration = DECLARATION.match(statement)
        if declaration:
            kind, rest = declaration.groups()
            if "[" in rest and kind != "wire":
                fail(f"bus port '{rest.strip()}'; run splitnets -ports")
            if kind != "wire":
                directions[rest.split()[-1]] = kind
            continue
        assign = ASSIGN.match(statement)
        if assign:
            assigns.append(assign.groups())
            continue
        instance = INSTANCE.match(statement)
        if instance:
            cell, name, body = instance.groups()
            pins = PIN.findall(body)
            if not pins:
                fail(f"instance {name} has no named pins")
            instances.append((cell, name, pins))
            continue
        fail(f"cannot parse statement: {statement[:60]}")

    if module is None:
        fail(f"no module found in {path}")
    for port in ports:
        if port not in directions:
            fail(f"port {port} has no direction")
    return module, ports, instances, assigns


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat gate-level Verilog from Yosys")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", required=True, help="kit cell SPICE library")
    parser.add_argument("--ports", required=True,
                        help="subcircuit pins in order, supplies included")
    parser.add_argument("--power", default="VDDD", help="pin for cell VDD")
    parser.add_argument("--ground", default="VSS", help="pin for cell VSS")
    args = parser.parse_args()

    cell_pins = read_cell_pins(args.cells)
    module, ports, instances, assigns = parse(args.netlist)

    spice_ports = args.ports.split()
    for supply in (args.power, args.ground):
        if supply not in spice_ports:
            fail(f"supply {supply} is not among --ports")

    # verilog port to subcircuit pin, by name with or without underscores
    rename = {}
    for port in ports:
        candidates = [port.upper(), port.upper().replace("_", "")]
        match = next((c for c in candidates if c in spice_ports), None)
        if match is None or match in (args.power, args.ground):
            fail(f"port {port} has no pin in --ports")
        rename[net_name(port)] = match
    missing = set(spice_ports) - set(rename.values()) - {args.power, args.ground}
    if missing:
        fail(f"pins without a port: {' '.join(sorted(missing))}")

    nets = Nets(rename)
    for left, right in assigns:
        nets.join(net_name(left), net_name(right))

    def node(raw):
        root = nets.find(net_name(raw))
        return rename.get(root, "n" + root if not root[0].isalpha() else root)

    lines = [
        f"* generated by tools/verilog2spice.py from {args.netlist}, "
        "a Yosys netlist of kit cells",
        f".subckt {module} {' '.join(spice_ports)}",
    ]
    driven = set()
    for cell, name, pins in instances:
        if cell not in cell_pins:
            fail(f"cell {cell} of instance {name} is not in {args.cells}")
        connections = dict(pins)
        nodes = []
        for pin in cell_pins[cell]:
            if pin == "VDD":
                nodes.append(args.power)
            elif pin == "VSS":
                nodes.append(args.ground)
            elif pin in connections:
                nodes.append(node(connections.pop(pin)))
            else:
                fail(f"instance {name} leaves pin {pin} of {cell} open")
        if connections:
            fail(f"instance {name} names unknown pins {sorted(connections)}")
        driven.update(nodes)
        lines.append(f"X{net_name(name).strip('_')} {' '.join(nodes)} {cell}")
    for pin in rename.values():
        if pin not in driven:
            fail(f"pin {pin} connects to no cell")
    lines.append(f".ends {module}")

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
