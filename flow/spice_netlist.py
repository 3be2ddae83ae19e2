"""Turn the routed sequencer into a SPICE subcircuit of the kit's standard cells."""

import argparse
import re
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bhdo][0-9a-fA-FxXzZ_]+|\d+|[()\[\]:;,.=]")


class NetlistError(Exception):
    pass


def cell_pins(path):
    """Port order of every subcircuit in a SPICE library, continuation lines joined."""
    pins = {}
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"{path}: no subcircuits")
    return pins


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    result = []
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise NetlistError(f"unexpected text {gap.strip()[:20]!r}")
        result.append(match.group(0))
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unexpected text {text[position:].strip()[:20]!r}")
    return result


class Parser:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            raise NetlistError("netlist ends early")
        return self.tokens[self.index]

    def take(self, expected=None):
        token = self.peek()
        if expected is not None and token != expected:
            raise NetlistError(f"expected {expected!r}, found {token!r}")
        self.index += 1
        return token

    def name(self):
        token = self.take()
        if token.startswith("\\"):
            return token[1:]
        if not re.match(r"[A-Za-z_]", token):
            raise NetlistError(f"expected a name, found {token!r}")
        return token

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = int(self.take())
        self.take(":")
        low = int(self.take())
        self.take("]")
        return high, low

    def reference(self):
        """A net bit: name, name[index] or a constant."""
        token = self.peek()
        if re.match(r"\d+'", token):
            raise NetlistError(f"constant {token} on a net; the flow should tie it with a cell")
        name = self.name()
        if self.peek() == "[":
            self.take("[")
            index = int(self.take())
            self.take("]")
            return f"{name}[{index}]"
        return name


def parse(text):
    """Ports, instances and aliases of a flat structural Verilog module."""
    parser = Parser(text)
    parser.take("module")
    module = parser.name()
    parser.take("(")
    order = []
    while parser.peek() != ")":
        order.append(parser.name())
        if parser.peek() == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    widths = {}
    directions = {}
    instances = []
    aliases = []
    while parser.peek() != "endmodule":
        keyword = parser.peek()
        if keyword in ("input", "output", "inout", "wire"):
            parser.take()
            bits = parser.range()
            while True:
                name = parser.name()
                if keyword != "wire":
                    directions[name] = keyword
                    widths[name] = bits
                if parser.peek() != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif keyword == "assign":
            parser.take()
            left = parser.reference()
            parser.take("=")
            right = parser.reference()
            parser.take(";")
            aliases.append((left, right))
        else:
            cell = parser.name()
            instance = parser.name()
            parser.take("(")
            connections = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.name()
                parser.take("(")
                if parser.peek() == ")":
                    raise NetlistError(f"{instance}: pin {pin} left open")
                connections[pin] = parser.reference()
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, instance, connections))
    parser.take("endmodule")

    missing = [name for name in order if name not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {missing}")
    ports = []
    for name in order:
        bits = widths[name]
        if bits is None:
            ports.append(name)
        else:
            high, low = bits
            step = -1 if high >= low else 1
            ports += [f"{name}[{index}]" for index in range(high, low + step, step)]
    return module, ports, instances, aliases


def node_name(net):
    """SPICE node for a Verilog net bit: sel[2] becomes sel2, other marks become underscores."""
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]", net)
    if match:
        return match.group(1) + match.group(2)
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def spice(text, library, subckt, order=None):
    module, ports, instances, aliases = parse(text)

    # the flow writes its ports in its own order, and the benches connect by position
    if order is not None:
        if sorted(order) != sorted(ports):
            raise NetlistError(f"ports {ports} do not match the order {order}")
        ports = list(order)

    # merge assigned nets, keeping a port as the name of each group
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    port_set = set(ports)
    for left, right in aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in port_set and right in port_set:
            raise NetlistError(f"ports {left} and {right} joined by an assign")
        if right in port_set:
            left, right = right, left
        parent[right] = left

    nodes = {}
    used = {}
    for net in ports + [find(net) for _, _, pins in instances for net in pins.values()]:
        net = find(net)
        if net in nodes:
            continue
        node = node_name(net)
        if node in used or node in ("vdd", "vss"):
            raise NetlistError(f"nets {used.get(node, node)} and {net} both map to node {node}")
        used[node] = net
        nodes[net] = node

    lines = [f"* generated by flow/spice_netlist.py from the netlist of {module}, not edited by hand",
             f".subckt {subckt} " + " ".join(nodes[port] for port in ports) + " vdd vss"]
    names = set()
    for cell, instance, connections in instances:
        if cell not in library:
            raise NetlistError(f"{instance}: cell {cell} not in the SPICE library")
        name = "x" + node_name(instance)
        if name in names:
            raise NetlistError(f"two instances map to {name}")
        names.add(name)
        unknown = set(connections) - set(library[cell])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pins {sorted(unknown)}")
        pins = []
        for pin in library[cell]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in connections:
                pins.append(nodes[find(connections[pin])])
            elif pin in OUTPUTS:
                pins.append(f"{name[1:]}_{pin.lower()}_open")
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} not connected")
        lines.append(f"{name} " + " ".join(pins) + f" {cell}")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--subckt", default="bruinputmux_sequencer")
    parser.add_argument("--ports", help="the subcircuit's ports in order, separated by spaces")
    args = parser.parse_args(argv)
    with open(args.netlist) as handle:
        text = handle.read()
    order = args.ports.split() if args.ports else None
    result = spice(text, cell_pins(args.library), args.subckt, order)
    with open(args.output, "w") as handle:
        handle.write(result)


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError, ValueError) as error:
        sys.exit(f"spice_netlist: {error}")
