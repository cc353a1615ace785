import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "scripts" / "flow_figures.py"

SPEC = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_figures)
FigureError = flow_figures.FigureError


def corner(name, case):
    return flow_figures.read_corner(CASES / case, "timing.rpt", name)


def drc_folder(tmp_path, case):
    folder = tmp_path / "drc"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "6_final_macdor_seq_full.lyrdb")
    return folder


def run(tmp_path, corners, route_log="flow_route_3.log", route_report="flow_route_drc_5.rpt",
        database="flow_drc_two.lyrdb"):
    command = [sys.executable, str(SCRIPT)]
    for name, case in corners:
        command += ["--corner", name, str(CASES / case), f"timing_{name}.rpt"]
    command += ["--route-log", str(CASES / route_log), "--route-report", str(CASES / route_report),
                "--drc-dir", str(drc_folder(tmp_path, database))]
    return subprocess.run(command, capture_output=True, text=True)


# TIMING
def test_corner_slacks_are_read_as_printed():
    assert corner("slow", "flow_timing_slow.log") == {"setup": "4.1903", "hold": "0.3807"}
    assert corner("fast", "flow_timing_fast.log") == {"setup": "4.6663", "hold": "0.1005"}


@pytest.mark.parametrize("slacks, expected", [
    (["4.1903", "4.6663"], "4.1903"),
    (["0.3807", "0.1005"], "0.1005"),
    (["-0.2350", "0.1005"], "-0.2350"),
    (["-0.2350", "-0.0100"], "-0.2350"),
])
def test_worst_is_the_smaller_slack_in_either_order(slacks, expected):
    assert flow_figures.worst(slacks) == expected
    assert flow_figures.worst(list(reversed(slacks))) == expected


@pytest.mark.parametrize("case, message", [
    ("flow_timing_missing.log", "could not read"),
    ("flow_timing_no_hold.log", "no hold slack at slow"),
    ("flow_timing_garbled.log", "no setup slack at slow"),
    ("flow_timing_unclean.log", "check_setup at slow is not clean; see timing.rpt"),
    ("flow_timing_untimed.log", "no path was timed at slow"),
    ("flow_timing_untimed_hold.log", "no path was timed at slow"),
])
def test_bad_timing_log_fails(case, message):
    with pytest.raises(FigureError, match=message):
        corner("slow", case)


# ROUTING
def test_router_count_is_the_last_iteration():
    assert flow_figures.router_violations(CASES / "flow_route_3.log") == 3
    assert flow_figures.report_markers(CASES / "flow_route_drc_5.rpt") == 5


@pytest.mark.parametrize("log, report", [("flow_route_3.log", "flow_route_drc_5.rpt"),
                                         ("flow_route_5.log", "flow_route_drc_3.rpt")])
def test_route_violations_take_the_larger_count(log, report):
    assert flow_figures.route_violations(CASES / log, CASES / report) == 5


def test_empty_route_report_has_no_markers(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow_figures.route_violations(CASES / "flow_route_3.log", report) == 3


@pytest.mark.parametrize("log, report, message", [
    ("flow_route_unfinished.log", "flow_route_drc_3.rpt", "no violation count"),
    ("flow_route_missing.log", "flow_route_drc_3.rpt", "could not read"),
    ("flow_route_3.log", "flow_route_drc_missing.rpt", "the router wrote no flow_route_drc_missing.rpt"),
    ("flow_route_3.log", "flow_route_drc_garbled.rpt", "unexpected line 4"),
])
def test_bad_route_input_fails(log, report, message):
    with pytest.raises(FigureError, match=message):
        flow_figures.route_violations(CASES / log, CASES / report)


# DRC
@pytest.mark.parametrize("case, count", [("flow_drc_two.lyrdb", 2), ("flow_drc_none.lyrdb", 0)])
def test_database_items_are_counted(case, count):
    assert flow_figures.database_items(CASES / case) == count


@pytest.mark.parametrize("case, message", [
    ("flow_drc_truncated.lyrdb", "could not read"),
    ("flow_drc_other_xml.lyrdb", "not a marker database"),
    ("flow_drc_missing.lyrdb", "could not read"),
])
def test_bad_database_fails(case, message):
    with pytest.raises(FigureError, match=message):
        flow_figures.database_items(CASES / case)


def test_drc_folder_without_report_fails(tmp_path):
    with pytest.raises(FigureError, match="the kit's DRC wrote no report"):
        flow_figures.drc_database(tmp_path)


# COMMAND LINE
@pytest.mark.parametrize("corners", [
    [("slow", "flow_timing_slow.log"), ("fast", "flow_timing_fast.log")],
    [("fast", "flow_timing_fast.log"), ("slow", "flow_timing_slow.log")],
])
def test_command_line_prints_the_worst_corner_and_all_violations(tmp_path, corners):
    result = run(tmp_path, corners)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "setup_slack_ns = 4.1903\nhold_slack_ns = 0.1005\nviolations = 7\n"
    assert "slow: setup 4.1903 ns, hold 0.3807 ns" in result.stderr
    assert "detailed-route violations 5, DRC markers 2" in result.stderr


def test_command_line_keeps_a_negative_slack(tmp_path):
    result = run(tmp_path, [("slow", "flow_timing_negative.log"), ("fast", "flow_timing_fast.log")],
                 database="flow_drc_none.lyrdb")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "setup_slack_ns = -0.2350\nhold_slack_ns = 0.1005\nviolations = 5\n"


def test_command_line_fails_without_figures_on_bad_input(tmp_path):
    result = run(tmp_path, [("slow", "flow_timing_slow.log"), ("fast", "flow_timing_unclean.log")])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow_figures: check_setup at fast is not clean; see timing_fast.rpt" in result.stderr
