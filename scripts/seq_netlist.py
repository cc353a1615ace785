#!/usr/bin/env python3
import argparse
import json
import re
import sys


# Pin order comes from the kit's SPICE subcircuits because Liberty lists the pins differently.
def kit_port_orders(spice_path):
    orders = {}
    with open(spice_path) as spice:
        for line in spice:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def net_names(module):
    names = {}
    # Ports first, then the shortest public name, so outputs keep their own names.
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, name if len(port["bits"]) == 1 else f"{name}_{index}")
    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), len(item[0]))):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
                names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"
    return names


def main():
    parser = argparse.ArgumentParser(description="mapped sequencer to a SPICE subcircuit of kit cells")
    parser.add_argument("netlist_json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="macdor_seq")
    parser.add_argument("--name", default="macdor_seq_cells")
    args = parser.parse_args()

    with open(args.netlist_json) as handle:
        module = json.load(handle)["modules"][args.top]
    orders = kit_port_orders(args.kit_spice)
    names = net_names(module)
    supplies = {"VDD": "VDD", "VSS": "VSS"}

    def net(bit):
        if bit in ("0", "1", "x", "z"):
            sys.exit(f"constant {bit} left in the netlist; map it to a tie cell")
        return names[bit]

    ports = [names[bit] for port in module["ports"].values() for bit in port["bits"]]
    lines = [f".subckt {args.name} {' '.join(ports)} VDD VSS"]
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"{kind} is not a kit subcircuit")
        nodes = []
        for pin in orders[kind]:
            if pin in supplies:
                nodes.append(supplies[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                sys.exit(f"{kind} pin {pin} is not connected in {cell_name}")
        unused = set(cell["connections"]) - set(orders[kind])
        if unused:
            sys.exit(f"{kind} has pins {sorted(unused)} that the kit subcircuit lacks")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {args.name}")

    with open(args.output, "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
