#!/usr/bin/env python3

import argparse
import csv
import io
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from macdor import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(met|missed|not measured)(?: on the (?:schematic|layout))?( \(stretch\))?$")
WHERE = re.compile(r"^(\w+)(?: sample (\d+))?$")
LAYOUTS = ("quad", "trim_bank", "ota")
LEADING = ("macdor", "macdor_iq")
CORNERS = ("tt", "ss", "ff")
IQ_SWEEP = ("gate_iq_phase_err_deg", "if_iq_phase_err_deg", "gate_iq_amp_db", "if_iq_gain_db", "gain_i_db",
            "gain_q_db", "image_db")


class DatasheetError(Exception):
    """An input of the datasheet is missing, garbled or disagrees with another."""


# BENCHES
# Blocks that each bench deck holds, read from bench/*.sp. A bench whose circuit holds a drawn block is
# simulated from that block's extraction wherever its configuration gives one.
CORE = ("balun", "trim_bank", "lo_bias", "quad", "ota", "tia", "bias")
PAIR_CORE = ("quadrature",) + CORE
BENCH_BLOCKS = {
    "macro": CORE + ("sequencer",),
    "wake": CORE + ("sequencer",),
    "powerdown": CORE + ("sequencer",),
    "supply": CORE + ("sequencer",),
    "isolation": CORE,
    "loop": ("bias", "quad", "ota", "tia"),
    "noise": ("bias", "quad", "ota", "tia"),
    "startup": ("bias",),
    "lobias": ("bias", "balun", "trim_bank", "lo_bias", "quad"),
    "trim_step": ("bias", "balun", "trim_bank", "lo_bias", "quad"),
    "balun": ("bias", "balun", "trim_bank", "lo_bias", "quad"),
    "quad": ("quad",),
    "trim_bank": ("trim_bank",),
    "seq_cosim": ("sequencer",),
    "iq_macro": PAIR_CORE + ("sequencer",),
    "iq_wake": PAIR_CORE + ("sequencer",),
    "iq_supply": PAIR_CORE + ("sequencer",),
    "iq_lo": PAIR_CORE,
    "quadrature": ("quadrature", "bias", "balun", "trim_bank", "lo_bias", "quad"),
    "iq_noise": ("bias", "quad", "ota", "tia"),
    "iq_loop": ("bias", "quad", "ota", "tia"),
}
OTHER_SOURCES = {
    "seq_bench": "digital simulation (Icarus)",
    "seq_flow": "stock flow",
    "model_gain": "model, against the extracted core",
    "model_iip2": "model, from extracted blocks",
}
BLOCK_NAMES = {"quad": "quad", "trim_bank": "trim bank", "ota": "OTA"}
# A row whose open item in signoff/pending has a key of its own
PENDING_KEYS = {"supply_current_corners": "ota_current_ff", "iip2_stretch": "iip2_stretch", "noise_stretch": "noise_stretch"}

# PINS AND MODES
DESIGN = """\
MACDOR is a duty-cycled 5.8 GHz direct-conversion downconverter macro for the
receiver of a Doppler motion-sensing radar on IHP SG13G2. It wakes from
power-down to a settled IF output in under 1 us, so the radar can sleep between
chirps. A lumped Marchand balun turns the single-ended LO into two antiphase
gate drives for a passive nMOS ring, and a 4-bit MOS-varactor bank on the
balun's mid node trims its phase balance, which sets the LO leaking to the
ring's IF nodes. The ring commutates the RF current into a two-stage fully
differential transimpedance amplifier. A constant-gm reference biases the
macro, and a sequencer brings it up and asserts READY at most 15 clocks
(469 ns at 32 MHz) after PD falls.
"""

PINS = [
    ("RFP, RFN", "in", "RF input from a 100 ohm differential source, held at VCM by about 500 kohm each"),
    ("LO", "in", "LO from a 50 ohm source, 0 dBm at 5.8 GHz"),
    ("IFP, IFN", "out", "differential IF, common mode at VCM. The figures hold with 0.5 pF from each pin to VSS "
                        "and 20 kohm between them. A larger load capacitance lowers the margins of the differential "
                        "and output common-mode loops."),
    ("TRIM[3:0]", "in", "balun phase trim, static, tied to code 8"),
    ("HOLD", "in", "test mode that holds the quad in one phase; change it only while PD is high"),
    ("PD", "in", "power-down, high is off; keep it high while VDDD ramps"),
    ("CLK", "in", "32 MHz sequencer clock"),
    ("READY", "out", "high once the IF output is valid"),
    ("VDDA, VDDD", "supply", "1.08 to 1.32 V each"),
    ("VSS", "ground", ""),
]

PAIR_PINS = [
    ("LO", "in", "LO from a 50 ohm source, +3.7 dBm at 5.8 GHz, which covers 3 dB for the split and the "
                 "largest loss of the quadrature network"),
    ("IFIP, IFIN", "out", "differential IF of the I channel, common mode at VCM, loaded as IFP, IFN"),
    ("IFQP, IFQN", "out", "differential IF of the Q channel, common mode at VCM, loaded as IFP, IFN"),
    ("IQTRIM[3:0]", "in", "I/Q phase trim, binary, static, tied to code {code}"),
]

MODES = [
    ("power-down", "1", "any", "Nothing runs. The analog current is leakage, VGB and VCM sit at VSS "
                               "and the switches are off."),
    ("wake-up", "falls", "as set", "The sequencer counts, the bias, OTA and CMFB start with the IF in reset, "
                                    "then the IF is released and READY rises."),
    ("active", "0", "0", "The LO drives the ring and the IF is valid while READY is high."),
    ("hold", "0", "1", "The LO input is idle and one switch pair of the quad is held on once the bias is up, "
                       "so a DC input passes to the IF."),
]


# NUMBERS

def number(value, digits=4):
    """A value to the given significant digits in plain decimal notation."""
    if value == 0:
        return "0"
    places = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    text = f"{value:.{places}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def with_unit(value, unit):
    return f"{value} {unit}".strip()


def parse_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def parse_where(text, where):
    match = WHERE.match(text.strip())
    if not match:
        raise DatasheetError(f"{where}: '{text}' is not a corner or a corner and sample")
    return match.group(1), int(match.group(2)) if match.group(2) else None


def where_text(corner, sample):
    return corner if sample is None else f"{corner}, sample {sample}"


# CONFIGURATIONS

def read_toml(root, relative):
    path = root / relative
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(root, relative):
    """Specs, benches, corners and drawn blocks of one configuration with its includes, in signoff's order."""
    data = read_toml(root, relative)
    merged = {"spec": [], "bench": [], "corner": [], "drawn": set()}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        inner = load_config(root, included)
        for key in ("spec", "bench", "corner"):
            merged[key] += inner[key]
        merged["drawn"] |= inner["drawn"]
    for key in ("spec", "bench", "corner"):
        merged[key] += data.get(key, [])
    merged["drawn"] |= {cell["name"] for cell in data.get("cell", []) if "extracted" in cell}
    library = data.get("library", {})
    if "layout" in library:
        merged["drawn"] |= set(library.get("cells", []))
    return merged


def configurations(root):
    found = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not found:
        raise DatasheetError(f"no configuration in {root / 'signoff'}")
    # The single macro leads, then the pair, then the drawn blocks
    found.sort(key=lambda path: (LEADING.index(path.stem) if path.stem in LEADING else len(LEADING), path.stem))
    return [(path.stem, path.relative_to(root).as_posix(), load_config(root, path.relative_to(root))) for path in found]


# SIGN-OFF TABLES

def parse_table(path):
    """Rows of a spec/table.md, each a dict keyed by the table's own column names."""
    if not path.is_file():
        raise DatasheetError(f"no table {path}: run signoff first")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    rows = []
    for line_number, line in enumerate(lines, start=1):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path} line {line_number} is not a table row: {line[:60]}")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if line_number == 1:
            if cells != TABLE_HEADER:
                raise DatasheetError(f"{path}: the header is {cells}, not {TABLE_HEADER}")
            continue
        if line_number == 2:
            if not all(re.fullmatch(r":?-+:?", cell) for cell in cells) or len(cells) != len(TABLE_HEADER):
                raise DatasheetError(f"{path} line 2 is not the header rule")
            continue
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {line_number} has {len(cells)} cells, not {len(TABLE_HEADER)}")
        row = dict(zip(TABLE_HEADER, cells))
        row["line"] = f"{path} line {line_number}"
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def parse_values(path):
    """Values of a spec/values.csv by row name: a list of (corner, sample, value, unit)."""
    if not path.is_file():
        raise DatasheetError(f"no values {path}: run signoff first")
    reader = csv.reader(io.StringIO(path.read_text()))
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is {header}, not {VALUES_HEADER}")
    values = {}
    for line_number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        where = f"{path} line {line_number}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, place, text, unit, _ = fields
        corner, sample = parse_where(place, where)
        if any((corner, sample) == (seen[0], seen[1]) for seen in values.get(name, [])):
            raise DatasheetError(f"{where}: {name} at {place} is given twice")
        values.setdefault(name, []).append((corner, sample, parse_float(text, where), unit))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def parse_limit(text, where):
    """The bounds of a limit, [(sense, value)]: 'at least X', 'at most X', or 'at least X, at most Y'."""
    match = re.fullmatch(r"at (least|most) (\S+?)(?:, at most (\S+))?", text)
    if not match or (match.group(3) is not None and match.group(1) != "least"):
        raise DatasheetError(f"{where}: the limit '{text}' is not 'at least X', 'at most X' or 'at least X, at most Y'")
    bounds = [("min" if match.group(1) == "least" else "max", parse_float(match.group(2), where))]
    if match.group(3) is not None:
        bounds.append(("max", parse_float(match.group(3), where)))
        if bounds[1][1] < bounds[0][1]:
            raise DatasheetError(f"{where}: the limit '{text}' has its upper bound under its lower one")
    return bounds


# ROWS

def margin(sense, limit, value):
    """Signed distance from the limit, positive where the value meets it."""
    return value - limit if sense == "min" else limit - value


def least_margin(bounds, value):
    return min(margin(sense, limit, value) for sense, limit in bounds)


def worst_of(values, bounds):
    """The worst (corner, sample, value): the one nearest to or furthest past any of the bounds."""
    return min(values, key=lambda entry: least_margin(bounds, entry[2]))


def source(bench, drawn):
    if bench in OTHER_SOURCES:
        return OTHER_SOURCES[bench]
    if bench not in BENCH_BLOCKS:
        raise DatasheetError(f"bench {bench} has no entry in the datasheet's bench table")
    held = [block for block in LAYOUTS if block in BENCH_BLOCKS[bench] and block in drawn]
    if not held:
        return "schematic"
    names = [BLOCK_NAMES[block] for block in held]
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f"extracted {listed}"


def spec_rows(name, relative, config, table, values):
    """One datasheet row for each spec of a configuration, matched to its line of table.md by its words."""
    lines = {}
    for row in table:
        lines.setdefault(row["Row"], []).append(row)
    rows = []
    for spec in config["spec"]:
        label = spec.get("about", spec["name"])
        if not lines.get(label):
            raise DatasheetError(f"row {spec['name']} of {relative} is not in the table of {name}")
        line = lines[label].pop(0)
        bench = spec["figure"].split(".")[0]
        bounds = parse_limit(line["Limit"], line["line"])
        if sorted(bounds) != sorted((sense, spec[sense]) for sense in ("min", "max") if sense in spec):
            raise DatasheetError(f"{line['line']}: the limit '{line['Limit']}' is not the one {relative} sets")
        sense, limit = bounds[0]
        status = STATUS.match(line["Status"])
        if not status:
            raise DatasheetError(f"{line['line']}: unknown status '{line['Status']}'")
        row = {"name": spec["name"], "about": spec.get("about", ""), "config": relative, "bench": bench,
               "sense": sense, "limit": limit, "bounds": bounds, "unit": line["Unit"], "stretch": bool(status.group(2)),
               "status": status.group(1) + (", stretch" if status.group(2) else ""),
               "source": source(bench, config["drawn"]), "values": values.get(spec["name"], [])}
        if status.group(1) == "not measured":
            if row["values"] or line["Worst"]:
                raise DatasheetError(f"{line['line']}: {spec['name']} is not measured but has values")
            row["worst"] = None
        else:
            if not row["values"]:
                raise DatasheetError(f"{spec['name']} of {relative} is measured in table.md but has no values")
            corner, sample, value, _ = worst_of(row["values"], bounds)
            printed = parse_float(line["Worst"], line["line"])
            if abs(printed - value) > 5e-4 * max(abs(value), abs(printed)) + 1e-12:
                raise DatasheetError(f"{spec['name']}: table.md gives {printed} as the worst, values.csv {value}; "
                                     "they come from different runs")
            row["worst"] = (corner, sample, value)
            row["margin"] = least_margin(bounds, value)
        rows.append(row)
    left = [row["Row"] for rest in lines.values() for row in rest]
    if left:
        raise DatasheetError(f"the table of {name} has rows that {relative} does not define: {left[0][:60]}")
    return rows


def collect(root, runs):
    """Every configuration's rows, with its corners, from the run folders under runs."""
    result = []
    for name, relative, config in configurations(root):
        spec = runs / name / "spec"
        table, values = parse_table(spec / "table.md"), parse_values(spec / "values.csv")
        result.append({"name": name, "relative": relative, "config": config,
                       "rows": spec_rows(name, relative, config, table, values)})
    return result


def find_row(configs, config_name, row_name):
    for config in configs:
        if config["name"] == config_name:
            for row in config["rows"]:
                if row["name"] == row_name:
                    return row
    raise DatasheetError(f"no row {row_name} in configuration {config_name}")


def measured(row):
    if row["worst"] is None:
        raise DatasheetError(f"row {row['name']} is not measured, and a curve needs it")
    return row


# CURVE INPUTS

def read_sweep(path, columns, target):
    """The figures of a trim sweep by code, each code from 0 to 15 exactly once."""
    if not path.is_file():
        raise DatasheetError(f"no trim sweep {path}: run make {target}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [column for column in ("code", *columns) if column not in (reader.fieldnames or [])]
    if missing:
        raise DatasheetError(f"{path} has no column {missing[0]}")
    sweep = {}
    for line_number, entry in enumerate(reader, start=2):
        where = f"{path} row {line_number}"
        if None in entry:
            raise DatasheetError(f"{where} has more fields than the header")
        code = parse_float(entry["code"] or "", where)
        if code != int(code) or not 0 <= code <= 15 or int(code) in sweep:
            raise DatasheetError(f"{where}: code {entry['code']} is not a new code from 0 to 15")
        sweep[int(code)] = {column: parse_float(entry[column] or "", where) for column in columns}
    if sorted(sweep) != list(range(16)):
        raise DatasheetError(f"{path} does not hold each of the 16 codes once")
    return sweep


def read_trim_sweep(path):
    return {code: figures["iso_db"] for code, figures in read_sweep(path, ["iso_db"], "trim-sweep").items()}


def read_trim_code(path, name="trim_code"):
    if not path.is_file():
        raise DatasheetError(f"no trim code file {path}")
    found = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*(\d+)\s*$", path.read_text())
    if len(found) != 1 or not 0 <= int(found[0]) <= 15:
        raise DatasheetError(f"{path} does not set one {name} from 0 to 15")
    return int(found[0])


def read_iq_trim(root):
    """The IQTRIM sweep and its chosen code, which must be a code of least IF I/Q phase error."""
    path = root / "doc" / "iq_trim_sweep.csv"
    sweep = read_sweep(path, IQ_SWEEP, "iq-trim-sweep")
    chosen = read_trim_code(root / "bench" / "iq_trim_code.sp", "iqtrim_code")
    # The csv holds four digits, so a code tied with the chosen one after rounding is accepted
    best = min(sweep, key=lambda code: abs(sweep[code]["if_iq_phase_err_deg"]))
    if abs(sweep[best]["if_iq_phase_err_deg"]) < abs(sweep[chosen]["if_iq_phase_err_deg"]):
        raise DatasheetError(f"bench/iq_trim_code.sp sets code {chosen}, but code {best} has the least IF I/Q "
                             f"phase error in {path}; they come from different sweeps")
    return sweep, chosen


def read_iip2_seeds(path):
    if not path.is_file():
        raise DatasheetError(f"no IIP2 seeds {path}: it is written by the 300-seed run of model_iip2 at tt, "
                             "which waits for the model")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.reader(io.StringIO("\n".join(lines)))
    header = next(reader, None)
    if header != ["seed", "iip2_dbm"]:
        raise DatasheetError(f"{path}: the header is {header}, not ['seed', 'iip2_dbm']")
    seeds = {}
    for line_number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != 2:
            raise DatasheetError(f"{path} line {line_number} has {len(fields)} fields, not 2")
        seed = parse_float(fields[0], f"{path} line {line_number}")
        if seed != int(seed) or int(seed) in seeds:
            raise DatasheetError(f"{path} line {line_number}: seed {fields[0]} is not a new whole number")
        seeds[int(seed)] = parse_float(fields[1], f"{path} line {line_number}")
    if len(seeds) < 2:
        raise DatasheetError(f"{path} holds fewer than two seeds")
    return seeds


def corner_supplies(config, corner):
    for entry in config["corner"]:
        if entry["name"] == corner:
            return entry["vdd"], entry.get("params", {}).get("vddd", entry["vdd"])
    raise DatasheetError(f"no corner {corner} in the configuration")


def read_wake(runs, config, row):
    """The wake record at the row's worst corner, cut at its later wake-up, in time from that PD fall."""
    corner, sample, expected = row["worst"]
    folder = runs / "macdor" / "spec" / "wake" / (corner if sample is None else f"{corner}_sample_{sample}")
    vdd, vddd = corner_supplies(config, corner)
    try:
        record = measure.read_record(folder / "wake.txt")
        windows = measure.wake_windows(record, vddd)
        phases = [(measure.wake(record, vdd, vddd, fall, end), fall, end) for fall, end in windows]
    except measure.MeasureError as error:
        raise DatasheetError(f"wake record at {corner}: {error}") from None
    result, fall, end = max(phases, key=lambda phase: phase[0]["wake"])
    if abs(result["wake"] * 1e6 - expected) > 1e-4 * expected:
        raise DatasheetError(f"the wake record at {corner} gives {result['wake'] * 1e6:.6g} us, "
                             f"values.csv {expected:.6g} us; they come from different runs")
    time = measure.column(record, "time")
    inside = (time >= fall - 50e-9) & (time <= min(end, fall + 1.3e-6))
    return {"corner": corner, "time": time[inside] - fall,
            "differential": (measure.column(record, "ifp") - measure.column(record, "ifn"))[inside],
            "ready_v": measure.column(record, "ready")[inside], "vddd": vddd} | result


def read_areas(runs, name, cells):
    path = runs / name / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no report {path}")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{path} has no figures") from None
    areas = {}
    for cell in cells:
        key = f"{cell}.area_um2"
        if not isinstance(figures.get(key), (int, float)):
            raise DatasheetError(f"{path} has no figure {key}")
        areas[cell] = figures[key]
    return areas


def channel_gains(channels):
    """Gain of each channel at tt, ss and ff, and the worst of them as (channel, corner, value)."""
    gains = {}
    for channel, row in channels.items():
        found = {corner: value for corner, sample, value, _ in row["values"] if sample is None}
        missing = [corner for corner in CORNERS if corner not in found]
        if missing:
            raise DatasheetError(f"row {row['name']} has no value at {missing[0]}")
        gains[channel] = [found[corner] for corner in CORNERS]
    entries = [(channel, corner, value) for channel, values in gains.items() for corner, value in zip(CORNERS, values)]
    worst = min(entries, key=lambda entry: least_margin(channels[entry[0]]["bounds"], entry[2]))
    return gains, worst


# CURVES

def plotting():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return plt


def save(plt, figure, image):
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    image.append(buffer.getvalue())


def plot_gain(plt, row, image):
    order = {corner: index for index, corner in enumerate(("tt", "ss", "ff"))}
    entries = sorted(row["values"], key=lambda entry: order.get(entry[0], 9))
    figure, axes = plt.subplots(figsize=(4.2, 2.8))
    axes.plot([entry[0] for entry in entries], [entry[2] for entry in entries], "o-")
    for corner, _, value, _ in entries:
        axes.annotate(f"{value:.2f}", (corner, value), textcoords="offset points", xytext=(6, 4))
    axes.axhline(row["limit"], color="red", linestyle="--", label=f"limit {number(row['limit'])} dB")
    axes.set_ylim(0, max(entry[2] for entry in entries) * 1.2)
    axes.set_xlabel("corner")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"macro bench, {row['source']}")
    axes.legend(loc="lower right")
    save(plt, figure, image)


def plot_isolation(plt, row, image):
    corners = ["tt", "ss", "ff"]
    figure, axes = plt.subplots(figsize=(4.2, 2.8))
    for index, corner in enumerate(corners):
        seeds = sorted((sample, value) for found, sample, value, _ in row["values"] if found == corner)
        if not seeds:
            raise DatasheetError(f"isolation has no values at {corner}")
        spread = [index + (position - (len(seeds) - 1) / 2) * 0.03 for position in range(len(seeds))]
        axes.plot(spread, [value for _, value in seeds], "o", markersize=3, color="C0")
        lowest = min(value for _, value in seeds)
        axes.annotate(f"worst {lowest:.1f}", (index, lowest), textcoords="offset points", xytext=(-20, -14))
    axes.axhline(row["limit"], color="red", linestyle="--", label=f"limit {number(row['limit'])} dB")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylim(0, 90)
    axes.set_xlabel("corner (each point one mismatch sample)")
    axes.set_ylabel("LO-to-IF isolation (dB)")
    axes.set_title(f"isolation bench, {row['source']}")
    axes.legend(loc="lower right")
    save(plt, figure, image)


def plot_trim(plt, sweep, chosen, limit, image):
    codes = sorted(sweep)
    figure, axes = plt.subplots(figsize=(4.2, 2.8))
    axes.plot(codes, [sweep[code] for code in codes], "o-", markersize=3, label="iso_db, single-ended")
    axes.plot([chosen], [sweep[chosen]], "s", color="black", markersize=7, fillstyle="none",
              label=f"chosen code {chosen}")
    axes.axhline(limit, color="red", linestyle="--", label=f"limit {number(limit)} dB")
    axes.set_ylim(0, 90)
    axes.set_xlabel("trim code")
    axes.set_ylabel("LO-to-IF isolation (dB)")
    axes.set_title("trim sweep, isolation bench, tt, no mismatch, extracted core")
    axes.legend(loc="lower right")
    save(plt, figure, image)


def plot_iq_trim(plt, sweep, chosen, limit, image):
    codes = sorted(sweep)
    figure, axes = plt.subplots(figsize=(4.2, 2.8))
    for column, style, label in (("gate_iq_phase_err_deg", "o-", "gate drives"),
                                 ("if_iq_phase_err_deg", "s-", "IF outputs")):
        axes.plot(codes, [sweep[code][column] for code in codes], style, markersize=3, label=label)
    axes.plot([chosen], [sweep[chosen]["if_iq_phase_err_deg"]], "s", color="black", markersize=7, fillstyle="none",
              label=f"chosen code {chosen}")
    axes.axhline(limit, color="red", linestyle="--", label=f"limit \u00b1{number(limit)} deg")
    axes.axhline(-limit, color="red", linestyle="--")
    spread = max([limit] + [abs(sweep[code][column]) for code in codes
                            for column in ("gate_iq_phase_err_deg", "if_iq_phase_err_deg")])
    axes.set_ylim(-spread * 1.3, spread * 1.3)
    axes.set_xlabel("IQTRIM code")
    axes.set_ylabel("I/Q phase error (deg)")
    axes.set_title("IQTRIM sweep, tt, no mismatch, extracted core")
    axes.legend(loc="best")
    save(plt, figure, image)


def plot_iq_gain(plt, gains, limit, source_text, image):
    figure, axes = plt.subplots(figsize=(4.2, 2.8))
    for channel, values in gains.items():
        axes.plot(CORNERS, values, "o-", label=f"{channel} channel")
        for index, (corner, value) in enumerate(zip(CORNERS, values)):
            above = value >= max(other[index] for other in gains.values())
            axes.annotate(f"{value:.2f}", (corner, value), textcoords="offset points", xytext=(6, 4 if above else -10))
    axes.axhline(limit, color="red", linestyle="--", label=f"limit {number(limit)} dB")
    axes.set_ylim(0, max(max(values) for values in gains.values()) * 1.2)
    axes.set_xlabel("corner")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"iq_macro bench, {source_text}")
    axes.legend(loc="lower right")
    save(plt, figure, image)


def plot_wake(plt, wake, limit_us, source_text, image):
    figure, axes = plt.subplots(figsize=(5.6, 3.0))
    final = wake["final"] * 1e3
    axes.plot(wake["time"] * 1e9, wake["differential"] * 1e3, color="C0", label="IFP - IFN")
    axes.axhspan(final * 0.99, final * 1.01, color="C0", alpha=0.25, label="1 % of final")
    axes.axvline(wake["settle"] * 1e9, color="C0", linestyle=":", label="IF within 1 % for good")
    axes.axvline(limit_us * 1e3, color="red", linestyle="--", label=f"limit {number(limit_us)} us")
    axes.set_xlabel("time from PD falling (ns)")
    axes.set_ylabel("differential IF (mV)")
    ready = axes.twinx()
    ready.plot(wake["time"] * 1e9, wake["ready_v"], color="C2", label="READY")
    ready.set_ylabel("READY (V)")
    ready.set_ylim(-0.1, wake["vddd"] * 2.2)
    axes.set_ylim(min(0, float(wake["differential"].min()) * 1e3) - 5, final * 1.6)
    lines = axes.get_legend_handles_labels()
    more = ready.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], loc="upper left")
    axes.set_title(f"wake bench, {wake['corner']}, {source_text}, wake-up {wake['wake'] * 1e6:.3f} us")
    save(plt, figure, image)


def plot_iip2(plt, seeds, limits, label, image):
    values = list(seeds.values())
    figure, axes = plt.subplots(figsize=(4.2, 2.8))
    axes.hist(values, bins=min(30, max(5, len(values) // 10)), color="C0")
    for value, style, name in limits:
        axes.axvline(value, color="red", linestyle=style, label=f"{name} {number(value)} dBm")
    axes.set_xlabel("IIP2 (dBm)")
    axes.set_ylabel("seeds")
    axes.set_title(f"model_iip2, {len(values)} seeds at tt, model ({Path(label).name})")
    axes.legend(loc="upper right")
    save(plt, figure, image)


# DOCUMENT

def pair_section(pair, pictures):
    run = f"``signoff run {pair['relative']}``"
    channel, corner, value = pair["worst"]
    pins = [(pin, direction, function.format(code=pair["chosen"])) for pin, direction, function in PAIR_PINS]
    text = ["Quadrature pair", "---------------", "",
            "The quadrature pair (macdor_iq) is a second top level. Two rings with their TIAs share one RF "
            "input, a lumped quadrature coupler splits the LO between the rings' baluns, and a second trim bank "
            f"on IQTRIM[3:0] trims the I/Q phase. The pair is judged by its own configuration, {pair['relative']}, "
            "whose own rows stand in the table above. As in the single macro, the quad, the trim banks and "
            "the OTA are simulated from their extracted layouts, and the coupler, baluns, lo_bias and bias are "
            "schematics.", "",
            "The pair has the pins of the single macro, with IFP and IFN replaced by one output pair for each "
            "channel. The pins that differ are listed below.", ""]
    text += list_table(["Pin", "Direction", "Function"], pins, [16, 12, 72])
    text += ["I/Q phase error of the gate drives and of the IF outputs against IQTRIM code, from "
             "``make iq-trim-sweep`` (doc/iq_trim_sweep.csv), at tt without mismatch on the extracted quad, "
             f"trim bank and OTA. The chosen code {pair['chosen']} (bench/iq_trim_code.sp) is marked, and the "
             f"limit of ``iq_phase_outputs`` is drawn at {number(pair['phase_limit'])} deg either way.", "",
             f".. image:: {pictures['iq_trim']}", "",
             f"Conversion gain of both channels against corner, from {run} (iq_macro bench, {pair['source']}). "
             f"The lowest is {number(value)} dB on the {channel} channel at {corner}.", "",
             f".. image:: {pictures['iq_gain']}", ""]
    return text


def wrap(line):
    if line.startswith((" ", ".", "-", "*")) or len(line) <= 100:
        return line
    return textwrap.fill(line, 100, break_long_words=False, break_on_hyphens=False)


def list_table(header, rows, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            out.append(f"   {'*' if index == 0 else ' '} - {cell}" if cell else f"   {'*' if index == 0 else ' '} -")
    return out + [""]


def limit_text(row):
    return with_unit(", ".join(f"{'>=' if sense == 'min' else '<='} {number(limit)}" for sense, limit in row["bounds"]),
                     row["unit"])


def spec_table(configs):
    lines = []
    for config in configs:
        for row in config["rows"]:
            run = f"``signoff run {config['relative']}``, bench {row['bench']}"
            if row["worst"] is None:
                worst, where, spare = "not measured", "", ""
            else:
                corner, sample, value = row["worst"]
                worst = with_unit(number(value), row["unit"])
                where = where_text(corner, sample)
                spare = with_unit(("+" if row["margin"] > 0 else "") + number(row["margin"]), row["unit"])
            lines.append([f"``{row['name']}``", limit_text(row), worst, where, spare, run, row["source"],
                          row["status"]])
    return list_table(["Row", "Limit", "Worst", "Corner", "Margin", "Run", "From", "Status"], lines)


def pending_reasons(root):
    path = root / "signoff" / "pending"
    reasons = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            words = line.split(None, 1)
            if len(words) == 2 and not line.startswith("#"):
                reasons[words[0]] = words[1].strip()
    return reasons


def provenance(runs):
    """The commit of the tree whose build/signoff holds the runs."""
    root = runs.parent.parent
    try:
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "the sign-off run in build/signoff"
    return f"the sign-off run of commit {commit}" + (" with uncommitted changes" if changed else "")


def document(root, configs, pictures, wake, supply, areas, iip2, runs, pair=None):
    macro = configs[0]["relative"]
    text = [".. Generated by scripts/datasheet.py (make datasheet) from the sign-off run; do not edit.", "",
            "MACDOR datasheet", "================", "", DESIGN.strip(), "",
            f"Every figure below comes from {provenance(runs)} (``make signoff``, which runs ``signoff run`` on each "
            "configuration in signoff/), at tt (1.2 V, 27 C), ss (1.08 V, -40 C, wcs passives) and ff (1.32 V, "
            "85 C, bcs passives). The quad, the trim bank and the OTA with its CMFB are simulated from their "
            "extracted layouts (capacitance only, parallel fingers merged). The balun, lo_bias, bias, the TIA's "
            "passives and the kit buffers are schematics with estimated wire loads.", "",
            "Pins", "----", ""]
    text += list_table(["Pin", "Direction", "Function"], PINS, [16, 12, 72])
    text += ["Modes", "-----", "",
             "HOLD must change only while PD is high, so the gate returns never relax after READY. "
             "READY rises at most 15 clocks after PD falls and falls with PD at once.", ""]
    text += list_table(["Mode", "PD", "HOLD", "Operation"], MODES, [14, 8, 10, 68])

    text += ["Specification", "-------------", "",
             "Each row gives the worst figure over the corners and mismatch samples that the row runs. The margin "
             "is the distance from the limit in the row's unit, positive where the limit is met. A row marked "
             "stretch is printed and gates nothing. signoff's own table calls a run that mixes extracted and "
             "schematic blocks a schematic run, so the From column names what each bench actually holds.", ""]
    text += spec_table(configs)
    reasons = pending_reasons(root)
    open_rows = [(config, row) for config in configs for row in config["rows"] if row["status"] != "met"]
    if open_rows:
        text += ["Rows not met:", ""]
        for config, row in open_rows:
            key = f"{config['name']}:spec:{row['name']}"
            reason = reasons.get(key) or reasons.get(PENDING_KEYS.get(row["name"], ""))
            if not reason and row["stretch"]:
                reason = "a stretch row, which gates nothing"
            text.append(f"- ``{row['name']}`` ({row['status']})" + (f": {reason}." if reason else "."))
        text.append("")

    worst = max(supply["values"], key=lambda entry: entry[2])
    text += ["Supply current", "--------------", "",
             f"The specification sets the active supply current at tt only. The supply bench "
             f"(``signoff run {macro}``, {supply['source']}) also runs at ss and ff, and the largest current "
             f"is {number(worst[2])} {supply['unit']} at {worst[0]}, against the {number(supply['limit'])} "
             f"{supply['unit']} of the row at tt.", ""]
    text += list_table(["Corner", f"Active supply current ({supply['unit']})"],
                       [[corner, number(value)] for corner, _, value, _ in supply["values"]])

    text += ["Curves", "------", "",
             f"Gain and isolation against corner, from ``signoff run {macro}``. Isolation has one point "
             "for each mismatch sample, with the trim code held.", "",
             f".. image:: {pictures['gain']}", "", f".. image:: {pictures['isolation']}", "",
             "Isolation against trim code, from ``make trim-sweep`` (doc/trim_sweep.csv), at tt without "
             "mismatch on the extracted core. The chosen code is marked.", "",
             f".. image:: {pictures['trim']}", "",
             f"Wake-up at {wake['corner']}, the worst corner of the wake row, from the wake bench's record "
             f"(``signoff run {macro}``, {wake['source']}). The later of the record's two wake-ups is shown, "
             f"from PD falling. READY rises at {wake['ready'] * 1e6:.3f} us and the IF enters 1 % of its final "
             f"{wake['final'] * 1e3:.1f} mV for good at {wake['settle'] * 1e6:.3f} us.", "",
             f".. image:: {pictures['wake']}", "",
             f"IIP2 over {len(iip2['seeds'])} mismatch seeds of the model at tt ({iip2['label']}), against the "
             "40 dBm row and the 50 dBm stretch row.", "",
             f".. image:: {pictures['iip2']}", ""]
    if pair:
        text += pair_section(pair, pictures)
    text += ["Layout", "------", "",
             "The drawn core, each block from its own configuration of kind analog (DRC, LVS and extraction).", ""]
    text += list_table(["Block", "Configuration", "Area (um2)"],
                       [[block, f"signoff/{block}.toml", number(areas[block], 5)] for block in LAYOUTS])
    for block in LAYOUTS:
        text += [f".. image:: {pictures['layout_' + block]}", ""]
    return "\n".join(wrap(line) for line in text)


# MAIN

def relative_to(path, folder):
    return Path(os.path.relpath(path, folder)).as_posix()


def build(root, runs, out, iip2_path):
    """Reads every input first, so that a missing or garbled one writes nothing."""
    configs = collect(root, runs)
    if configs[0]["name"] != "macdor":
        raise DatasheetError("no configuration signoff/macdor.toml")
    macro = configs[0]["config"]
    gain = measured(find_row(configs, "macdor", "gain"))
    isolation = measured(find_row(configs, "macdor", "isolation"))
    wake_row = measured(find_row(configs, "macdor", "wake"))
    supply = measured(find_row(configs, "macdor", "supply_current_corners"))
    iip2_limits = [(find_row(configs, "macdor", name)["limit"], style, label)
                   for name, style, label in (("iip2", "--", "limit"), ("iip2_stretch", ":", "stretch"))]
    sweep = read_trim_sweep(root / "doc" / "trim_sweep.csv")
    chosen = read_trim_code(root / "bench" / "trim_code.sp")
    wake = read_wake(runs, macro, wake_row) | {"source": wake_row["source"]}
    seeds = read_iip2_seeds(iip2_path)
    areas = {}
    for block in LAYOUTS:
        areas |= read_areas(runs, block, [block])
    pair = None
    if any(config["name"] == "macdor_iq" for config in configs):
        channels = {channel: measured(find_row(configs, "macdor_iq", f"iq_gain_{channel.lower()}"))
                    for channel in ("I", "Q")}
        if channels["I"]["bounds"] != channels["Q"]["bounds"]:
            raise DatasheetError("iq_gain_i and iq_gain_q have different limits, and the gain curve draws one")
        gains, worst = channel_gains(channels)
        iq_sweep, iq_chosen = read_iq_trim(root)
        pair = {"relative": next(config["relative"] for config in configs if config["name"] == "macdor_iq"),
                "gains": gains, "worst": worst, "gain_limit": channels["I"]["limit"],
                "source": channels["I"]["source"], "sweep": iq_sweep, "chosen": iq_chosen,
                "phase_limit": find_row(configs, "macdor_iq", "iq_phase_outputs")["limit"]}
    layouts = {block: root / "doc" / f"layout_{block}.png" for block in LAYOUTS}
    for block, path in layouts.items():
        if not path.is_file():
            raise DatasheetError(f"no layout picture {path}")

    plt = plotting()
    names = {"gain": "datasheet_gain.png", "isolation": "datasheet_isolation.png", "trim": "datasheet_trim.png",
             "wake": "datasheet_wake.png", "iip2": "datasheet_iip2.png"}
    if pair:
        names |= {"iq_trim": "datasheet_iq_trim.png", "iq_gain": "datasheet_iq_gain.png"}
    images = {key: [] for key in names}
    plot_gain(plt, gain, images["gain"])
    plot_isolation(plt, isolation, images["isolation"])
    plot_trim(plt, sweep, chosen, isolation["limit"], images["trim"])
    plot_wake(plt, wake, wake_row["limit"], wake_row["source"], images["wake"])
    label = relative_to(iip2_path, root)
    plot_iip2(plt, seeds, iip2_limits, label, images["iip2"])
    if pair:
        plot_iq_trim(plt, pair["sweep"], pair["chosen"], pair["phase_limit"], images["iq_trim"])
        plot_iq_gain(plt, pair["gains"], pair["gain_limit"], pair["source"], images["iq_gain"])
    pictures = dict(names) | {f"layout_{block}": relative_to(path, out) for block, path in layouts.items()}
    text = document(root, configs, pictures, wake, supply, areas, {"seeds": seeds, "label": label}, runs, pair)

    out.mkdir(parents=True, exist_ok=True)
    for key, name in names.items():
        (out / name).write_bytes(images[key][0])
    (out / "datasheet.rst").write_text(text + "\n")
    return out / "datasheet.rst"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/datasheet.py")
    parser.add_argument("--root", type=Path, default=ROOT, help="project tree that holds the sign-off run")
    parser.add_argument("--runs", type=Path, help="sign-off run folders (default ROOT/build/signoff)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for datasheet.rst and its pictures")
    parser.add_argument("--iip2-seeds", type=Path, help="seed,iip2_dbm file (default ROOT/doc/iip2_seeds.csv)")
    args = parser.parse_args(argv)
    root = args.root.resolve()
    runs = (args.runs or root / "build" / "signoff").resolve()
    iip2 = (args.iip2_seeds or root / "doc" / "iip2_seeds.csv").resolve()
    try:
        written = build(root, runs, args.out.resolve(), iip2)
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 2
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
