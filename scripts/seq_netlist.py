#!/usr/bin/env python3
import argparse
import re
import sys

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


# KIT VIEWS
def kit_subcircuits(spice_text):
    """Pin order and device count of every subcircuit in the kit's SPICE."""
    cells = {}
    current = None
    joined = re.sub(r"\n\+", " ", spice_text)
    for line in joined.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"subcircuit without a name: {line.strip()}")
            current = fields[1]
            cells[current] = {"pins": fields[2:], "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current is not None and fields[0][0].isalpha():
            cells[current]["devices"] += 1
    return cells


def kit_directions(lef_text):
    """Direction of every pin of every macro in the kit's LEF."""
    directions = {}
    macro = pin = None
    for line in lef_text.splitlines():
        fields = line.replace(";", " ").split()
        if len(fields) >= 2 and fields[0] == "MACRO":
            macro = fields[1]
            directions[macro] = {}
        elif len(fields) >= 2 and fields[0] == "PIN" and macro:
            pin = fields[1]
        elif len(fields) >= 2 and fields[0] == "DIRECTION" and macro and pin:
            directions[macro][pin] = fields[1].upper()
        elif len(fields) >= 2 and fields[0] == "END" and fields[1] == pin:
            pin = None
        elif len(fields) >= 2 and fields[0] == "END" and fields[1] == macro:
            macro = None
    return directions


# STRUCTURAL VERILOG
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\].,;:=#{}]")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    found = []
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise NetlistError(f"unexpected text {gap.strip()[:20]!r}")
        found.append(match.group(0))
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unexpected text {text[position:].strip()[:20]!r}")
    return found


class Reader:
    def __init__(self, items):
        self.items = items
        self.index = 0

    def peek(self):
        if self.index >= len(self.items):
            raise NetlistError("netlist ends early")
        return self.items[self.index]

    def take(self, expected=None):
        item = self.peek()
        if expected is not None and item != expected:
            raise NetlistError(f"expected {expected!r}, found {item!r}")
        self.index += 1
        return item

    def name(self):
        item = self.take()
        if not (item.startswith("\\") or re.match(r"[A-Za-z_]", item)):
            raise NetlistError(f"expected a name, found {item!r}")
        return item[1:] if item.startswith("\\") else item

    def net(self):
        item = self.peek()
        if "'" in item:
            raise NetlistError(f"constant {item} in the netlist; it needs a tie cell")
        if item in ("{", "}"):
            raise NetlistError("concatenations are not supported")
        base = self.name()
        if self.peek() == "[":
            self.take("[")
            bit = self.take()
            self.take("]")
            return f"{base}[{bit}]"
        return base


def read_verilog(text, top):
    """Ports, instances and assign aliases of the module top."""
    reader = Reader(tokens(text))
    while reader.index < len(reader.items):
        if reader.take() != "module":
            continue
        name = reader.name()
        if name != top:
            while reader.take() != "endmodule":
                pass
            continue
        return read_module(reader)
    raise NetlistError(f"module {top} not found")


def read_module(reader):
    header = []
    reader.take("(")
    while reader.peek() != ")":
        header.append(reader.name())
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    directions = {}
    instances = []
    aliases = []
    while True:
        word = reader.take()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            bits = declared_range(reader)
            while True:
                name = reader.name()
                expanded = [f"{name}[{bit}]" for bit in bits] if bits else [name]
                if word != "wire":
                    for bit_name in expanded:
                        directions[bit_name] = word
                    directions.setdefault(name, word)
                if reader.peek() == ",":
                    reader.take(",")
                    continue
                reader.take(";")
                break
        elif word == "assign":
            left = reader.net()
            reader.take("=")
            right = reader.net()
            reader.take(";")
            aliases.append((left, right))
        else:
            cell = word[1:] if word.startswith("\\") else word
            if reader.peek() == "#":
                raise NetlistError(f"parameters on {cell} are not supported")
            instance = reader.name()
            pins = {}
            reader.take("(")
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                if reader.peek() != ")":
                    pins[pin] = reader.net()
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances.append({"cell": cell, "name": instance, "pins": pins})

    ports = []
    for name in header:
        if name not in directions:
            raise NetlistError(f"port {name} has no direction")
        bits = sorted((key for key in directions if key.startswith(name + "[")), key=bit_index)
        ports.extend(bits or [name])
    return ports, instances, aliases


def declared_range(reader):
    if reader.peek() != "[":
        return []
    reader.take("[")
    first = int(reader.take())
    reader.take(":")
    last = int(reader.take())
    reader.take("]")
    step = 1 if last >= first else -1
    return list(range(first, last + step, step))


def bit_index(name):
    return -int(name[name.rindex("[") + 1:-1])


# SPICE
def spice_name(name):
    # A bare number could be read as node 0, so such names are prefixed
    clean = re.sub(r"[^A-Za-z0-9_]+", "_", name).strip("_")
    return clean if clean[:1].isalpha() else "n" + clean


def convert(verilog_text, spice_text, lef_text, top, subckt, port_order=None):
    cells = kit_subcircuits(spice_text)
    directions = kit_directions(lef_text)
    ports, instances, aliases = read_verilog(verilog_text, top)
    if port_order is not None:
        if sorted(port_order) != sorted(ports):
            raise NetlistError(f"ports {ports} differ from the requested {port_order}")
        ports = list(port_order)

    # Nets joined by assign take a port's name where there is one
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        left_root, right_root = root(left), root(right)
        if left_root == right_root:
            continue
        if right_root in ports and left_root not in ports:
            left_root, right_root = right_root, left_root
        if left_root in ports and right_root in ports:
            raise NetlistError(f"ports {left_root} and {right_root} are joined by an assign")
        parent[right_root] = left_root

    names = {}
    used = set()

    def node(net):
        net = root(net)
        if net not in names:
            if net in ports:
                candidate = net
            else:
                candidate = spice_name(net)
                while candidate in used or candidate in SUPPLIES:
                    candidate += "_"
            names[net] = candidate
            used.add(candidate)
        return names[net]

    for port in ports:
        if port in SUPPLIES or port != spice_name(port):
            raise NetlistError(f"port {port} cannot keep its name in SPICE")
        node(port)

    lines = [f".subckt {subckt} {' '.join(ports)} {' '.join(SUPPLIES)}"]
    instance_names = set()
    for instance in instances:
        cell, label, pins = instance["cell"], instance["name"], instance["pins"]
        if cell not in cells:
            raise NetlistError(f"{label}: {cell} has no subcircuit in the kit's SPICE")
        order = cells[cell]["pins"]
        extra = set(pins) - set(order)
        if extra:
            raise NetlistError(f"{label}: {cell} has no pins {sorted(extra)} in the kit's SPICE")
        if cells[cell]["devices"] == 0:
            # Fill cells are empty subcircuits in the kit, so they are listed but not instantiated
            lines.append(f"* {label} {cell} has no devices")
            continue

        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in pins:
                nodes.append(node(pins[pin]))
            elif directions.get(cell, {}).get(pin) == "OUTPUT":
                nodes.append(node(f"{label}_{pin}_open"))
            else:
                raise NetlistError(f"{label}: {cell} pin {pin} is not connected and is not a known output")

        name = "x" + re.sub(r"[^A-Za-z0-9_]+", "_", label).strip("_")
        while name in instance_names:
            name += "_"
        instance_names.add(name)
        lines.append(f"{name} {' '.join(nodes)} {cell}")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="routed sequencer netlist to a SPICE subcircuit of kit cells")
    parser.add_argument("verilog")
    parser.add_argument("kit_spice")
    parser.add_argument("kit_lef")
    parser.add_argument("output")
    parser.add_argument("--top", default="macdor_seq")
    parser.add_argument("--name", default="macdor_seq_cells")
    parser.add_argument("--ports", nargs="+", help="subcircuit port order; default: the module's")
    args = parser.parse_args()

    try:
        with open(args.verilog) as verilog, open(args.kit_spice) as spice, open(args.kit_lef) as lef:
            text = convert(verilog.read(), spice.read(), lef.read(), args.top, args.name, args.ports)
    except (OSError, NetlistError) as error:
        sys.exit(f"seq_netlist: {error}")
    with open(args.output, "w") as out:
        out.write(text)


if __name__ == "__main__":
    main()
