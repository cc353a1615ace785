#!/usr/bin/env python3
import argparse
import re
import sys
import xml.etree.ElementTree as tree
from pathlib import Path

NUMBER = re.compile(r"-?[0-9]+(\.[0-9]+)?")
ROUTER_COUNT = re.compile(r"Number of violations = ([0-9]+)")
MARKER_LINES = ("violation type:", "srcs:", "comment:", "bbox = ")

# STA reports a slack of 1e30 when no path reaches an endpoint. Every slack from 1000 ns up is
# refused, because that is far beyond the clock period and no timed path can reach it.
UNTIMED_NS = 1000.0


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not a text file"
        raise FigureError(f"could not read {path}: {reason}") from None


# TIMING
def values(text, name):
    prefix = f"{name} = "
    return [line[len(prefix):] for line in text.split("\n") if line.startswith(prefix)]


def read_corner(log_path, report_path, corner):
    """Setup and hold slack of one corner as flow/timing.tcl prints them, kept as text."""
    text = read_text(log_path)
    if values(text, "constraints_clean") != ["1"]:
        raise FigureError(f"check_setup at {corner} is not clean; see {report_path}")

    slacks = {}
    for kind in ("setup", "hold"):
        found = values(text, f"{kind}_slack_ns")
        if len(found) != 1 or not NUMBER.fullmatch(found[0]):
            raise FigureError(f"no {kind} slack at {corner}")
        slacks[kind] = found[0]
    if any(float(slack) >= UNTIMED_NS for slack in slacks.values()):
        raise FigureError(f"no path was timed at {corner}")
    return slacks


def worst(slacks):
    """Smallest slack, as printed in its log. The first corner wins a tie."""
    if not slacks:
        raise FigureError("no corner was timed")
    return min(slacks, key=float)


# ROUTING
def router_violations(log_path):
    """Violation count after the router's last iteration."""
    counts = ROUTER_COUNT.findall(read_text(log_path))
    if not counts:
        raise FigureError(f"no violation count in {log_path}")
    return int(counts[-1])


def report_markers(report_path):
    if not Path(report_path).is_file():
        raise FigureError(f"the router wrote no {Path(report_path).name}")
    count = 0
    for number, line in enumerate(read_text(report_path).split("\n"), 1):
        content = line.strip()
        if content and not content.startswith(MARKER_LINES):
            raise FigureError(f"unexpected line {number} in {report_path}: {content[:40]!r}")
        count += content.startswith("violation type:")
    return count


def route_violations(log_path, report_path):
    return max(router_violations(log_path), report_markers(report_path))


# DRC
def database_items(path):
    """Items of a KLayout marker database (.lyrdb)."""
    text = read_text(path)
    try:
        root = tree.fromstring(text)
    except tree.ParseError as error:
        raise FigureError(f"could not read {path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FigureError(f"could not read {path}: not a marker database")
    return len(items.findall("item"))


def drc_database(folder):
    """The merged database that the kit's run_drc.py leaves in its run folder."""
    found = sorted(Path(folder).glob("*_full.lyrdb"))
    if not found:
        raise FigureError("the kit's DRC wrote no report")
    if len(found) > 1:
        raise FigureError(f"more than one merged DRC report in {folder}")
    return found[0]


# COMMAND LINE
def figures(corners, route_log, route_report, drc_folder):
    """Judged figures and the lines that explain them, from the logs and reports of one flow run."""
    notes = []
    setups = []
    holds = []
    for name, log_path, report_path in corners:
        slacks = read_corner(log_path, report_path, name)
        notes.append(f"{name}: setup {slacks['setup']} ns, hold {slacks['hold']} ns")
        setups.append(slacks["setup"])
        holds.append(slacks["hold"])

    route = route_violations(route_log, route_report)
    drc = database_items(drc_database(drc_folder))
    notes.append(f"detailed-route violations {route}, DRC markers {drc}")

    results = {"setup_slack_ns": worst(setups), "hold_slack_ns": worst(holds), "violations": route + drc}
    return results, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/flow_figures.py",
                                     description="judged figures of the sequencer's flow run")
    parser.add_argument("--corner", nargs=3, action="append", required=True, metavar=("NAME", "LOG", "REPORT"),
                        help="a corner's timing log and the report that check_setup messages point to")
    parser.add_argument("--route-log", required=True, help="5_2_route.log")
    parser.add_argument("--route-report", required=True, help="5_route_drc.rpt")
    parser.add_argument("--drc-dir", required=True, help="run folder of the kit's DRC")
    args = parser.parse_args(argv)

    try:
        results, notes = figures(args.corner, args.route_log, args.route_report, args.drc_dir)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note, file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
