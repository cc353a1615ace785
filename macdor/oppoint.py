"""Triode margin and noise shares of the OTA's devices, found by their terminals in the run's netlist."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

MOS_TYPES = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmos"}
RESISTORS = ("rppd", "rsil", "rhigh")
CAPACITORS = ("cap_cmim", "cap_rfcmim")
KINDS = {"r": "resistor", "c": "capacitor"}
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "e": 4, "g": 4, "m": 4}
RAILS = ("vdda", "vss", "0")
GROUND = ("0", "gnd")

SWING = 0.1  # output swing each way, taken from a device whose drain is an output
SWITCH_BAND = 0.05  # a gate this close to VSS or VDDA marks a switch
OUTPUTS = ("outp", "outn")
PART_TOLERANCE = 1e-3  # parts of a device's noise must add up to its total to this share
FLICKER_PARTS = ("flicker", "1overf", "1/f")

GROUPS = ("input_pair", "sinks", "cmfb", "output_stage", "input_loop", "feedback", "ring", "bias", "other")

# ROLES
# Rows are tried in order and the first that matches names the device. A pattern lists nets of the cell
# (its ports by name), gate:ROLE or channel:ROLE for the nets of devices already named, logic:NET for NET
# and the outputs of the CMOS inverters it drives, or *. A channel is a device's drain and source in either
# order, or a resistor's two ends. Named nets never include VDDA or VSS. A row is applied until it names
# nothing new, so a chain of devices in series follows through.
ROLES = {
    "ota": [
        # role               group           kind  gate                      channel            channel
        ("enable_logic",     "other",        "*",     "logic:en",               "*",               "*"),
        ("output_driver",    "output_stage", "nmos",  "*",                      "outp outn",       "vss"),
        ("output_load",      "output_stage", "pmos",  "*",                      "outp outn",       "vdda"),
        ("input_pair",       "input_pair",   "pmos",  "inp inn",                "gate:output_driver", "*"),
        ("pullup",           "cmfb",         "pmos",  "*",                      "gate:output_driver", "vdda"),
        ("sink",             "sinks",        "nmos",  "*",                      "gate:output_driver", "vss"),
        ("tail",             "input_pair",   "pmos",  "*",                      "channel:input_pair", "vdda"),
        ("compensation",     "output_stage", "resistor",  "-",                  "gate:output_driver", "*"),
        ("cmfb_sense",       "cmfb",         "resistor",  "-",                  "sensep sensen",   "*"),
        ("cmfb_input",       "cmfb",         "pmos",  "channel:cmfb_sense",     "*",               "*"),
        ("cmfb_degeneration", "cmfb",        "resistor",  "-",                  "channel:cmfb_input", "*"),
        ("cmfb_reference",   "cmfb",         "pmos",  "channel:cmfb_input vcm",  "channel:cmfb_degeneration", "*"),
        ("cmfb_integrator",  "cmfb",         "pmos",  "vcm",                    "channel:cmfb_input", "*"),
        ("cmfb_tail",        "cmfb",         "pmos",  "*",                      "channel:cmfb_input channel:cmfb_reference", "vdda"),
        ("cmfb_load",        "cmfb",         "nmos",  "*",                      "channel:cmfb_input channel:cmfb_reference channel:cmfb_integrator", "vss"),
        ("loop_injector",    "input_loop",   "*",     "*",                      "injp injn",       "*"),
        ("loop_injector",    "input_loop",   "*",     "*",                      "channel:loop_injector", "*"),
        ("reset_logic",      "other",        "*",     "logic:rstn",             "*",               "*"),
        ("loop_amplifier",   "input_loop",   "pmos",  "inp inn vcm",            "*",               "*"),
        ("loop_amplifier",   "input_loop",   "*",     "*",                      "channel:loop_amplifier", "*"),
        ("bias",             "bias",         "*",     "*",                      "ibias",           "*"),
    ],
    "tia_feedback": [
        ("feedback_resistor", "feedback",    "resistor",  "-",                      "outp outn",       "vgp vgn"),
        ("input_resistor",   "feedback",     "resistor",  "-",                      "inp inn",         "vgp vgn"),
    ],
    "quad": [
        ("ring",             "ring",         "*",  "*",                      "*",               "*"),
    ],
    "bias": [
        ("bias",             "bias",         "*",  "*",                      "*",               "*"),
    ],
}


class OppointError(Exception):
    """The netlist or a record can't give the figure: missing, garbled or inconsistent."""


# NETLIST

class Device:
    """One kit device or primitive element, with its nets in its own cell and in the whole deck."""

    def __init__(self, path, kind, nets, nodes):
        self.path, self.kind, self.nets, self.nodes = path, kind, nets, nodes

    @property
    def mos(self):
        return self.kind in ("nmos", "pmos")

    @property
    def channel(self):
        if self.mos:
            return self.nets[0], self.nets[2]
        return tuple(self.nets[:2])

    @property
    def gate(self):
        return self.nets[1] if self.mos else None


def _lines(path, seen, kit, title=False):
    path = Path(path)
    if not path.is_file():
        raise OppointError(f"no netlist {path}")
    if path.resolve() in seen:
        raise OppointError(f"{path} includes itself")
    seen = seen | {path.resolve()}
    lines, control = [], False
    text = path.read_text(errors="replace").splitlines()
    for raw in text[1:] if title else text:
        line = raw.split(";")[0].strip()
        lower = line.lower()
        if control:
            control = not lower.startswith(".endc")
            continue
        if lower.startswith(".control"):
            control = True
        elif not line or line.startswith("*"):
            continue
        elif line.startswith("+"):
            if not lines:
                raise OppointError(f"{path} opens with a continuation line")
            lines[-1] += " " + line[1:].strip()
        elif lower.startswith(".include"):
            words = line.split(None, 1)
            if len(words) < 2:
                raise OppointError(f"{path}: '{line}' names no file")
            target = Path(words[1].strip("'\""))
            target = target if target.is_absolute() else path.parent / target
            # The kit's own files hold models, not the cells that the roles look at.
            if kit and str(target.resolve()).startswith(kit):
                continue
            lines.extend(_lines(target, seen, kit))
        else:
            lines.append(line)
    return lines


def read_netlist(path, kit=None):
    """Subcircuits and top-level elements of a deck, whose first line is its title, and of the files it includes."""
    kit = kit if kit is not None else os.environ.get("PDK_ROOT", "/opt/pdk")
    subcircuits, top, inside = {}, [], None
    for line in _lines(path, frozenset(), str(Path(kit).resolve()) if kit else "", title=True):
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise OppointError("a .subckt has no name")
            if inside:
                raise OppointError(f".subckt {words[1]} opens inside {inside}")
            inside = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            subcircuits[inside] = {"ports": ports, "elements": []}
        elif words[0] == ".ends":
            if not inside:
                raise OppointError(".ends without a .subckt")
            inside = None
        elif words[0].startswith("."):
            continue
        else:
            (subcircuits[inside]["elements"] if inside else top).append(words)
    if inside:
        raise OppointError(f".subckt {inside} has no .ends")
    if not top:
        raise OppointError(f"{path} holds no top-level element")
    return {"subcircuits": subcircuits, "top": top}


def _instance(words):
    """Nets and subcircuit of an x line."""
    names = [word for word in words[1:] if "=" not in word and word != "params:"]
    if len(names) < 2:
        raise OppointError(f"'{' '.join(words)}' has no subcircuit")
    return names[:-1], names[-1]


def flatten(netlist):
    """Every device of the deck, and every instance of a defined subcircuit as (path, cell)."""
    subcircuits = netlist["subcircuits"]
    devices, instances = [], []

    def walk(elements, prefix, mapping, depth):
        if depth > 20:
            raise OppointError("the subcircuits nest more than 20 deep")

        def node(net):
            if net in GROUND:
                return "0"
            if net in mapping:
                return mapping[net]
            return f"{prefix}.{net}" if prefix else net
        for words in elements:
            name = words[0]
            path = f"{prefix}.{name}" if prefix else name
            if name.startswith("x"):
                nets, model = _instance(words)
                if model in subcircuits:
                    ports = subcircuits[model]["ports"]
                    if len(ports) != len(nets):
                        raise OppointError(f"{path} gives {len(nets)} nets to {model}, which has {len(ports)} ports")
                    instances.append((path, model))
                    walk(subcircuits[model]["elements"], path, dict(zip(ports, map(node, nets))), depth + 1)
                    continue
                if model in MOS_TYPES:
                    kind = MOS_TYPES[model]
                    if len(nets) != 4:
                        raise OppointError(f"{path} is a {model} with {len(nets)} nets")
                elif model in RESISTORS:
                    kind = "resistor"
                elif model in CAPACITORS:
                    kind = "capacitor"
                else:
                    kind = "other"
            else:
                kind = KINDS.get(name[0], "other")
                count = NODE_COUNTS.get(name[0], 0)
                nets = [word for word in words[1:1 + count] if "=" not in word]
                if len(nets) != count:
                    raise OppointError(f"'{' '.join(words)}' has fewer than {count} nets")
            devices.append(Device(path, kind, nets, [node(net) for net in nets]))

    walk(netlist["top"], "", {}, 0)
    return devices, instances


def cell_devices(devices, instances, cell):
    """Devices of the one instance of a cell, by path."""
    paths = [path for path, model in instances if model == cell]
    if len(paths) != 1:
        raise OppointError(f"the netlist holds {len(paths)} instances of {cell}, not one")
    found = [device for device in devices if device.path.rsplit(".", 1)[0] == paths[0]]
    if not found:
        raise OppointError(f"{paths[0]} holds no device")
    return paths[0], found


# ROLES

def _nets(pattern, named, devices):
    """The set of nets that a pattern names, or None for any net."""
    if pattern == "*":
        return None
    nets, derived = set(), set()
    for term in pattern.split():
        if ":" not in term:
            nets.add(term)
            continue
        side, role = term.split(":", 1)
        if side == "logic":
            derived.update(_logic(role, devices))
            continue
        if side not in ("gate", "channel"):
            raise OppointError(f"'{term}' is not gate:, channel: or logic:")
        for device in devices:
            if named.get(device.path, (None,))[0] == role:
                derived.update([device.gate] if side == "gate" else device.channel)
    return nets | (derived - set(RAILS) - {None})


def _logic(net, devices):
    """A logic net and every net that an inverter driven from it, or from such a net, drives."""
    nets = {net}
    while True:
        driven = {}
        for device in devices:
            if device.mos and device.gate in nets:
                one, two = device.channel
                for inner, outer in ((one, two), (two, one)):
                    if outer in RAILS and inner not in RAILS:
                        driven.setdefault(inner, set()).add(device.kind)
        added = {inner for inner, kinds in driven.items() if kinds == {"nmos", "pmos"}} - nets
        if not added:
            return nets
        nets |= added


def _fits(net, nets):
    return nets is None or net in nets


def assign_roles(devices, rows):
    """Role and group of each device of one cell instance, by path; a device no row names is 'other'."""
    named = {}
    for role, group, kind, gate, first, second in rows:
        if group not in GROUPS:
            raise OppointError(f"role {role} has an unknown group {group}")
        while True:
            gates = None if gate in ("*", "-") else _nets(gate, named, devices)
            firsts, seconds = _nets(first, named, devices), _nets(second, named, devices)
            added = False
            for device in devices:
                if device.path in named or device.kind == "capacitor" or (kind != "*" and device.kind != kind):
                    continue
                if len(device.channel) != 2:
                    continue
                if gate != "*" and (gate == "-") != (device.gate is None):
                    continue
                if gate not in ("*", "-") and device.gate not in gates:
                    continue
                one, two = device.channel
                if (_fits(one, firsts) and _fits(two, seconds)) or (_fits(two, firsts) and _fits(one, seconds)):
                    named[device.path] = (role, group)
                    added = True
            if not added:
                break
    return {device.path: named.get(device.path, ("other", "other")) for device in devices}


# RECORDS

def read_oppoint(text):
    """Device parameters from ngspice 'show' with altshow set, by device name; a '?' value is None."""
    devices, current = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        header = re.fullmatch(r"(\S+):", line.strip())
        if header and not line.startswith(" "):
            current = header.group(1).lower()
            if current in devices:
                raise OppointError(f"line {number} names {current} a second time")
            devices[current] = {}
            continue
        words = line.split()
        if current is None:
            raise OppointError(f"line {number} stands before any device: {line.strip()[:60]}")
        if len(words) >= 2 and words[0] == "model" and words[1] == "=":
            continue
        if len(words) != 2:
            raise OppointError(f"line {number} is not a parameter and a value: {line.strip()[:60]}")
        name, text_value = words
        if set(text_value) == {"?"}:
            devices[current][name.lower()] = None
            continue
        try:
            devices[current][name.lower()] = float(text_value)
        except ValueError:
            raise OppointError(f"line {number}: {name} = {text_value} is not a number") from None
    if not devices:
        raise OppointError("the operating-point record holds no device")
    return devices


def read_values(text, what):
    """'name = number' lines of an ngspice print, in order, with lower-case names."""
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(.+?)\s+=\s+(\S+)\s*", line)
        if not match:
            raise OppointError(f"{what} line {number} is not 'name = number': {line.strip()[:60]}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise OppointError(f"{what} line {number}: {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise OppointError(f"{what} line {number}: {match.group(1)} is not finite")
        values.append((match.group(1).lower(), value))
    if not values:
        raise OppointError(f"the {what} record is empty")
    return values


def read_nodes(text):
    nodes = {}
    for name, value in read_values(text, "node"):
        if name in nodes:
            raise OppointError(f"the node record names {name} twice")
        nodes[name] = value
    return nodes


def _simulator_names(name):
    """Device paths that an ngspice element name can stand for: a primitive, or the kit device around it."""
    words = name.split(".")
    if len(words) == 1:
        return [name]
    return [".".join(words[1:]), ".".join(words[1:-1])]


# TRIODE MARGIN

def triode_margins(devices, instances, oppoint, nodes, cell="ota", rows=None):
    """Margin |vds| - |vdss| of each MOSFET of the cell, less the swing where its drain is an output, worst first.

    Diodes are left out, and so are switches. A device whose gate sits within SWITCH_BAND of VSS or VDDA is
    driven by logic fully on or off, so its vds is not a headroom. Vds near zero is not used to find
    switches, because a current source pushed deep into triode is the very fault the margin must show.
    """
    path, members = cell_devices(devices, instances, cell)
    roles = assign_roles(members, ROLES.get(cell, []) if rows is None else rows)
    by_path = {}
    for name, parameters in oppoint.items():
        for candidate in _simulator_names(name):
            by_path.setdefault(candidate, parameters)

    def voltage(node):
        if node == "0":
            return 0.0
        if node not in nodes:
            raise OppointError(f"the node record has no voltage for {node}")
        return nodes[node]

    ports = {device.nets[index]: device.nodes[index] for device in members for index in range(len(device.nets))}
    for rail in ("vdda", "vss"):
        if rail not in ports:
            raise OppointError(f"no device of {path} touches {rail}")
    rails = [voltage(ports["vdda"]), voltage(ports["vss"])]
    margins = []
    for device in members:
        if not device.mos:
            continue
        drain, gate, source, _ = device.nets
        if gate in (drain, source):
            continue
        if min(abs(voltage(device.nodes[1]) - rail) for rail in rails) < SWITCH_BAND:
            continue
        parameters = by_path.get(device.path)
        if parameters is None:
            raise OppointError(f"the operating-point record has no entry for {device.path}")
        values = [parameters.get(name) for name in ("vds", "vdss", "sdint")]
        if any(value is None for value in values):
            raise OppointError(f"{device.path} lacks vds, vdss or sdint in the operating-point record")
        vds, vdss, orientation = values
        if orientation not in (1, -1):
            raise OppointError(f"{device.path} has sdint {orientation:g}, neither 1 nor -1")
        if orientation < 0:
            drain, source = source, drain
        swing = SWING if drain in OUTPUTS else 0.0
        margins.append({"path": device.path, "role": roles[device.path][0], "drain": drain, "vds": abs(vds),
                        "vdss": abs(vdss), "margin": abs(vds) - abs(vdss) - swing})
    if not margins:
        raise OppointError(f"{path} holds no MOSFET that is neither a diode nor a switch")
    return sorted(margins, key=lambda one: one["margin"])


# NOISE SHARES

def noise_totals(values):
    """Output noise power of each device at the one frequency, V^2/Hz, with its flicker part and the total."""
    if [name for name, _ in values].count("frequency") != 1:
        raise OppointError("the noise record must hold exactly one frequency")
    amplitudes, spectrum = {}, None
    for name, value in values:
        if name == "onoise_spectrum":
            spectrum = value
        elif name.startswith("onoise_") and name != "onoise_total":
            amplitudes.setdefault(name[len("onoise_"):], []).append(value)
    if spectrum is None or not amplitudes:
        raise OppointError("the noise record has no onoise_spectrum or no device summary")
    totals = {}
    for name, found in amplitudes.items():
        owners = [name[:index] for index, letter in enumerate(name) if letter == "_" and name[:index] in amplitudes]
        if not owners:
            if len(found) != 1:
                raise OppointError(f"the noise record names {name} {len(found)} times")
            totals[name] = {"power": found[0] ** 2, "parts": 0.0, "flicker": 0.0, "counted": False}
    for name, found in amplitudes.items():
        owners = [name[:index] for index, letter in enumerate(name) if letter == "_" and name[:index] in totals]
        if not owners or name in totals:
            continue
        total = totals[owners[0]]
        power = sum(value ** 2 for value in found)
        total["parts"] += power
        total["counted"] = True
        if any(mark in name[len(owners[0]) + 1:] for mark in FLICKER_PARTS):
            total["flicker"] += power
    for name, total in totals.items():
        if total["counted"] and abs(total["parts"] - total["power"]) > PART_TOLERANCE * total["power"] + 1e-40:
            raise OppointError(f"the parts of {name} add up to {total['parts']:.4g} V^2/Hz, not its {total['power']:.4g}")
    power = sum(total["power"] for total in totals.values())
    if abs(power - spectrum ** 2) > PART_TOLERANCE * spectrum ** 2:
        raise OppointError(f"the devices add up to {math.sqrt(power):.4g} V/rtHz, not the {spectrum:.4g} of onoise_spectrum")
    return totals, power


def noise_shares(devices, instances, values, cell="ota"):
    """Share of the output noise power of each group in percent, and the flicker share of the cell's own noise."""
    totals, power = noise_totals(values)
    if power <= 0:
        raise OppointError("the output noise is zero")
    group_of = {device.path: "other" for device in devices}
    cells = {}
    for path, model in instances:
        cells.setdefault(model, []).append(path)
    for model, rows in ROLES.items():
        for path in cells.get(model, []):
            members = [device for device in devices if device.path.rsplit(".", 1)[0] == path]
            group_of.update({name: group for name, (_, group) in assign_roles(members, rows).items()})
    path_of = {}
    for name in totals:
        found = [candidate for candidate in _simulator_names(name) if candidate in group_of]
        if not found:
            raise OppointError(f"the noise record holds {name}, which the netlist does not")
        path_of[name] = found[0]
    own_path, own = cell_devices(devices, instances, cell)
    missing = {device.path for device in own if device.mos} - set(path_of.values())
    if missing:
        raise OppointError(f"the noise record has no summary for {', '.join(sorted(missing))}")
    shares = dict.fromkeys(GROUPS, 0.0)
    own_power = own_flicker = 0.0
    for name, total in totals.items():
        shares[group_of[path_of[name]]] += 100 * total["power"] / power
        if path_of[name].rsplit(".", 1)[0] == own_path:
            own_power += total["power"]
            own_flicker += total["flicker"]
    if own_power <= 0:
        raise OppointError(f"the devices of {own_path} give no noise")
    return shares, 100 * own_flicker / own_power


# COMMANDS

def _text(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise OppointError(f"no record {path}")
    return path.read_text(errors="replace")


def command_triode(args):
    devices, instances = flatten(read_netlist(Path(args.dir) / args.netlist))
    margins = triode_margins(devices, instances, read_oppoint(_text(args.dir, args.oppoint)),
                             read_nodes(_text(args.dir, args.nodes)), args.cell)
    path, members = cell_devices(devices, instances, args.cell)
    print(f"{len(margins)} of the {sum(device.mos for device in members)} MOSFETs of {path} measured, diodes and switches left out")
    # Fingers of an unmerged extraction are many devices, so each role shows its worst alone
    shown = {}
    for one in margins:
        shown.setdefault(one["role"], [one, 0])[1] += 1
    for one, count in shown.values():
        print(f"  {one['role']:<16} {count:3d} devices, worst {one['path']:<18} drain {one['drain']:<12}"
              f" vds {one['vds'] * 1e3:6.1f} mV  vdss {one['vdss'] * 1e3:6.1f} mV  margin {one['margin'] * 1e3:6.1f} mV")
    worst = margins[0]
    print(f"triode margin binds at {worst['role']} ({worst['path']})")
    print(f"triode_margin_mv = {worst['margin'] * 1e3:.6g}")


def command_noise(args):
    devices, instances = flatten(read_netlist(Path(args.dir) / args.netlist))
    shares, flicker = noise_shares(devices, instances, read_values(_text(args.dir, args.record), "noise"), args.cell)
    for group, share in shares.items():
        print(f"share_{group}_pct = {share:.6g}")
    print(f"flicker_ota_pct = {flicker:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m macdor.oppoint")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder")
    parser.add_argument("--netlist", default="run.sp")
    parser.add_argument("--cell", default="ota")
    sub = parser.add_subparsers(dest="what", required=True)

    one = sub.add_parser("triode")
    one.add_argument("--oppoint", default="oppoint.txt")
    one.add_argument("--nodes", default="nodes.txt")
    one.set_defaults(run=command_triode)

    one = sub.add_parser("noise")
    one.add_argument("--record", default="noise.txt")
    one.set_defaults(run=command_noise)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except OppointError as error:
        print(f"oppoint failed: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
