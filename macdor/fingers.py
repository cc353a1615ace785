"""Parallel MOS fingers of an extracted netlist merged into one device each."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    """The netlist can't be read or merged."""


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{text} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def joined_lines(text):
    """Netlist lines with '+' continuations folded in and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """Terminals, model and parameters of one MOS instance line, or None for any other line."""
    words = line.split()
    if not words[0].lower().startswith("x") or len(words) < 6 or words[5].lower() not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"'{word}' in '{line}' is not a parameter")
        name, text = word.split("=", 1)
        parameters[name.lower()] = text
    for name in ("w", "l"):
        if name not in parameters:
            raise NetlistError(f"'{line}' has no {name}")
    return {"name": words[0], "drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4],
            "model": words[5].lower(), "parameters": parameters}


def merge(devices):
    """One device for each set of fingers that share model, gate, bulk, length and the pair of diffusion nets.

    A finger drawn with source and drain the other way round is turned, which swaps its areas and perimeters.
    Devices with all four terminals on one net carry nothing and are dropped.
    """
    groups = {}
    for device in devices:
        if len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1:
            continue
        drain, source = device["drain"], device["source"]
        turned = drain < source
        parameters = device["parameters"]
        length = value(parameters["l"])
        key = (device["model"], device["gate"], device["bulk"], min(drain, source), max(drain, source), round(length * 1e12))
        area = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        total = groups.setdefault(key, {"name": device["name"], "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                                        "l": length, "rest": {}})
        total["w"] += value(parameters["w"])
        total["ng"] += int(value(parameters.get("ng", "1")))
        for name in ("ad", "as", "pd", "ps"):
            total[area[name] if turned else name] += value(parameters.get(name, "0"))
        for name, text in parameters.items():
            if name not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m"):
                total["rest"].setdefault(name, text)
        if value(parameters.get("m", "1")) != 1:
            raise NetlistError(f"{device['name']} has m other than 1")
    merged = []
    for (model, gate, bulk, low, high, _), total in groups.items():
        words = [total["name"], high, gate, low, bulk, model]
        words += [f"w={total['w']:.6g}", f"l={total['l']:.6g}", f"ng={total['ng']}"]
        words += [f"{name}={total[name]:.6g}" for name in ("ad", "as", "pd", "ps")]
        words += [f"{name}={text}" for name, text in total["rest"].items()]
        merged.append(" ".join(words))
    return merged


def merge_netlist(text):
    """The netlist with every subcircuit's MOS fingers merged; all other lines are kept as they are."""
    out, devices = [], []
    inside = False
    for line in joined_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise NetlistError("a .subckt opens inside another")
            inside, devices = True, []
            out.append(line)
        elif lower.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without a .subckt")
            out.extend(merge(devices))
            out.append(line)
            inside = False
        else:
            device = parse_mos(line)
            if device is None:
                out.append(line)
            elif not inside:
                raise NetlistError(f"{device['name']} stands outside a subcircuit")
            else:
                devices.append(device)
    if inside:
        raise NetlistError("the last .subckt has no .ends")
    if not any(line.lower().startswith(".subckt") for line in out):
        raise NetlistError("the netlist holds no subcircuit")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m macdor.fingers")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    source = Path(args.netlist)
    try:
        if not source.is_file():
            raise NetlistError(f"no netlist {source}")
        merged = merge_netlist(source.read_text())
    except NetlistError as error:
        print(f"merge failed: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
