import importlib.util
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("datasheet", Path(__file__).parents[1] / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError

PROJECT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


def case_rows(table=CASES / "datasheet_table.md", values=CASES / "datasheet_values.csv"):
    config = datasheet.load_config(CASES, "datasheet_config.toml")
    rows = datasheet.spec_rows("macdor", "signoff/macdor.toml", config, datasheet.parse_table(table),
                               datasheet.parse_values(values))
    return {row["name"]: row for row in rows}


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# MARGINS AND WORST

def test_margin_of_a_lower_limit_row():
    row = case_rows()["gain"]
    assert row["worst"] == ("ss", None, 12.5)
    assert row["margin"] == pytest.approx(2.5)


def test_margin_of_an_upper_limit_row():
    row = case_rows()["wake"]
    assert row["worst"] == ("ff", None, 0.75)
    assert row["margin"] == pytest.approx(0.25)


def test_missed_rows_have_negative_margins():
    rows = case_rows()
    assert rows["isolation"]["worst"] == ("ss", 2, 30.0)
    assert rows["isolation"]["margin"] == pytest.approx(-5.0)
    assert rows["bias_startup"]["margin"] == pytest.approx(-0.15)


@pytest.mark.parametrize("sense, expected", [("min", ("ss", None, 12.5)), ("max", ("tt", None, 31.25))])
def test_worst_is_found_in_both_orders(sense, expected):
    values = [("tt", None, 31.25, "dB"), ("ss", None, 12.5, "dB"), ("ff", None, 20.0, "dB")]
    assert datasheet.worst_of(values, [(sense, 20.0)])[:3] == expected
    assert datasheet.worst_of(values[::-1], [(sense, 20.0)])[:3] == expected


@pytest.mark.parametrize("values, expected", [
    ([("tt", 1, 4.9, "mV"), ("ff", 5, -11.0, "mV"), ("ss", 2, 6.6, "mV")], ("ff", 5, -11.0)),
    ([("tt", 1, -4.9, "mV"), ("ff", 5, 11.0, "mV"), ("ss", 2, -6.6, "mV")], ("ff", 5, 11.0)),
])
def test_a_two_sided_limit_takes_the_value_nearest_either_bound(values, expected):
    bounds = datasheet.parse_limit("at least -20, at most 20", "case")
    assert bounds == [("min", -20.0), ("max", 20.0)]
    assert datasheet.worst_of(values, bounds)[:3] == expected
    assert datasheet.worst_of(values[::-1], bounds)[:3] == expected
    assert datasheet.least_margin(bounds, expected[2]) == pytest.approx(9.0)
    assert datasheet.least_margin(bounds, 25.0) == pytest.approx(-5.0)


@pytest.mark.parametrize("text", ["at most 20, at least -20", "at least 20, at most -20", "between -20 and 20",
                                  "at least -20, at most"])
def test_garbled_limits_fail(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_limit(text, "case")


def test_worst_corner_does_not_follow_the_file_order(tmp_path):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    flipped = write_lines(tmp_path / "values.csv", [lines[0], *reversed(lines[1:])])
    rows = case_rows(values=flipped)
    assert rows["gain"]["worst"] == ("ss", None, 12.5)
    assert rows["wake"]["worst"] == ("ff", None, 0.75)
    assert rows["isolation"]["worst"] == ("ss", 2, 30.0)


def test_numbers_are_plain_decimals():
    assert datasheet.number(0.470362) == "0.4704"
    assert datasheet.number(3.9999999996e-05) == "0.00004"
    assert datasheet.number(-8.9207) == "-8.921"
    assert datasheet.number(2.0) == "2"


# NOT MEASURED

def test_not_measured_row_is_printed_as_not_measured():
    config = {"name": "macdor", "relative": "signoff/macdor.toml", "rows": list(case_rows().values())}
    text = "\n".join(datasheet.spec_table([config]))
    block = text.split("``iip2``")[1].split("   * -")[0]
    cells = [line.strip()[2:].strip() for line in block.splitlines()[1:] if line.strip().startswith("-")]
    assert cells[1] == "not measured"
    assert cells[-1] == "not measured"
    assert "met" not in cells[-1].replace("measured", "")
    assert cells[3] == ""


def test_stretch_status_is_kept():
    rows = case_rows()
    assert rows["iip2_stretch"]["status"] == "not measured, stretch"
    assert rows["supply_current_corners"]["status"] == "met, stretch"
    assert rows["isolation"]["status"] == "missed"


def test_source_follows_the_drawn_blocks():
    rows = case_rows()
    assert rows["gain"]["source"] == "extracted quad"
    assert rows["bias_startup"]["source"] == "schematic"
    assert rows["iip2"]["source"] == "model, from extracted blocks"


# MISSING OR GARBLED INPUT

def test_missing_table_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no table"):
        datasheet.parse_table(tmp_path / "table.md")


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no values"):
        datasheet.parse_values(tmp_path / "values.csv")


@pytest.mark.parametrize("old, new", [
    ("| wake-up time | at most 1 | 0.75 | us | ff |", "| wake-up time | at most 1 | 0.75 | us |"),
    ("at most 1 | 0.75", "at most one | 0.75"),
    ("| 0.75 | us | ff | 0.25", "| 0.75x | us | ff | 0.25"),
    ("met on the schematic |\n| LO", "passed |\n| LO"),
    ("| at least 10 | 12.5 |", "| at most 10 | 12.5 |"),
])
def test_garbled_table_fails(tmp_path, old, new):
    text = (CASES / "datasheet_table.md").read_text()
    assert old in text
    garbled = tmp_path / "table.md"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(DatasheetError):
        case_rows(table=garbled)


@pytest.mark.parametrize("old, new", [("gain,ss,12.5,dB", "gain,ss,12.5.1,dB"),
                                      ("wake,ff,0.75,us,schematic", "wake,ff,0.75"),
                                      ("gain,ff,20,dB", "gain,tt,20,dB"),
                                      ("isolation,ss sample 2", "isolation,ss seed 2")])
def test_garbled_values_fail(tmp_path, old, new):
    text = (CASES / "datasheet_values.csv").read_text()
    assert old in text
    garbled = tmp_path / "values.csv"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(DatasheetError):
        case_rows(values=garbled)


def test_row_absent_from_the_table_fails(tmp_path):
    lines = (CASES / "datasheet_table.md").read_text().splitlines()
    shorter = write_lines(tmp_path / "table.md", [line for line in lines if "bias start-up" not in line])
    with pytest.raises(DatasheetError, match="bias_startup"):
        case_rows(table=shorter)


def test_table_and_values_from_different_runs_fail(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text()
    other = tmp_path / "values.csv"
    other.write_text(text.replace("gain,ss,12.5,", "gain,ss,13.5,"))
    with pytest.raises(DatasheetError, match="different runs"):
        case_rows(values=other)


def test_missing_iip2_seeds_fail(tmp_path):
    with pytest.raises(DatasheetError, match="model_iip2"):
        datasheet.read_iip2_seeds(tmp_path / "iip2_seeds.csv")


def test_iip2_seeds_are_read(tmp_path):
    seeds = datasheet.read_iip2_seeds(CASES / "datasheet_iip2_seeds.csv")
    assert len(seeds) == 40
    assert seeds[1] == pytest.approx(61.0)
    assert min(seeds.values()) == pytest.approx(48.2)
    garbled = tmp_path / "iip2_seeds.csv"
    garbled.write_text("seed,iip2_dbm\n1,55.0\n2,fifty\n")
    with pytest.raises(DatasheetError):
        datasheet.read_iip2_seeds(garbled)


# WAKE RECORD

def wake_record(path, ready_at=0.47e-6, settle_at=0.39e-6, fall=1e-6, vdd=1.08):
    """One wake-up: the IF steps to 100 mV at settle_at after PD falls, READY rises at ready_at."""
    time = np.linspace(0, fall + 3e-6, 30001)
    after = time - fall
    pd = np.where(after < 0, vdd, 0.0)
    differential = np.where(after >= settle_at, 0.1, 0.0)
    ready = np.where(after >= ready_at, vdd, 0.0)
    rows = np.column_stack([time, pd, 0.3 + differential / 2, 0.3 - differential / 2, ready])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" time v(pd) v(ifp) v(ifn) v(ready)\n" + "\n".join(" ".join(f"{value:.10e}" for value in row)
                                                                 for row in rows) + "\n")


def test_wake_record_gives_the_later_of_ready_and_settling(tmp_path):
    config = datasheet.load_config(CASES, "datasheet_config.toml")
    wake_record(tmp_path / "macdor" / "spec" / "wake" / "ss" / "wake.txt")
    wake = datasheet.read_wake(tmp_path, config, {"worst": ("ss", None, 0.47)})
    assert wake["wake"] == pytest.approx(0.47e-6, rel=1e-3)
    assert wake["settle"] == pytest.approx(0.39e-6, rel=1e-3)
    assert wake["final"] == pytest.approx(0.1)
    assert wake["time"][0] < 0 < wake["time"][-1]


def test_wake_record_of_another_run_fails(tmp_path):
    config = datasheet.load_config(CASES, "datasheet_config.toml")
    wake_record(tmp_path / "macdor" / "spec" / "wake" / "ss" / "wake.txt")
    with pytest.raises(DatasheetError, match="different runs"):
        datasheet.read_wake(tmp_path, config, {"worst": ("ss", None, 0.52)})


def test_missing_wake_record_fails(tmp_path):
    config = datasheet.load_config(CASES, "datasheet_config.toml")
    with pytest.raises(DatasheetError, match="no record"):
        datasheet.read_wake(tmp_path, config, {"worst": ("ss", None, 0.47)})


# WHOLE DATASHEET

def project_tree(root):
    (root / "signoff").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_config.toml", root / "signoff" / "macdor.toml")
    spec = root / "build" / "signoff" / "macdor" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_table.md", spec / "table.md")
    shutil.copy(CASES / "datasheet_values.csv", spec / "values.csv")
    (root / "doc").mkdir()
    write_lines(root / "doc" / "trim_sweep.csv", ["code,iso_db", *(f"{code},{60 + code}" for code in range(16))])
    shutil.copy(CASES / "datasheet_iip2_seeds.csv", root / "doc" / "iip2_seeds.csv")
    (root / "bench").mkdir()
    write_lines(root / "bench" / "trim_code.sp", [".param trim_code=8"])
    for block in datasheet.LAYOUTS:
        (root / "doc" / f"layout_{block}.png").write_bytes(b"")
        report = root / "build" / "signoff" / block / "report.json"
        report.parent.mkdir(parents=True)
        report.write_text(json.dumps({"figures": {f"{block}.area_um2": 100.0}}))
    wake_record(spec / "wake" / "ff" / "wake.txt", ready_at=0.75e-6, vdd=1.32)


def test_datasheet_is_written(tmp_path):
    project_tree(tmp_path)
    assert datasheet.main(["--root", str(tmp_path), "--out", str(tmp_path / "doc")]) == 0
    text = (tmp_path / "doc" / "datasheet.rst").read_text()
    assert text.startswith(".. Generated by scripts/datasheet.py (make datasheet)")
    assert re.search(r"``iip2``\n\s+- >= 40 dBm\n\s+- not measured\n", text)
    assert "the largest current is 2 mA at ff" in " ".join(text.split())
    for name in ("gain", "isolation", "trim", "wake", "iip2"):
        assert (tmp_path / "doc" / f"datasheet_{name}.png").stat().st_size > 1000
    assert "Quadrature pair" not in text
    assert not (tmp_path / "doc" / "datasheet_iq_gain.png").exists()


@pytest.mark.parametrize("missing", ["doc/iip2_seeds.csv", "build/signoff/macdor/spec/wake/ff/wake.txt",
                                     "build/signoff/macdor/spec/values.csv", "doc/trim_sweep.csv",
                                     "doc/layout_ota.png"])
def test_missing_input_writes_nothing(tmp_path, missing):
    project_tree(tmp_path)
    (tmp_path / missing).unlink()
    assert datasheet.main(["--root", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()


# BENCH TABLE

def instances(path, seen):
    """Subcircuits that a deck or netlist instantiates, through its project includes."""
    found = set()
    if path in seen or not path.is_file():
        return found
    seen.add(path)
    for line in path.read_text().splitlines():
        include = re.match(r"(?i)^\.include\s+(\S+)", line)
        if include and "$ROOT" not in include.group(1):
            found |= instances((path.parent / include.group(1)).resolve(), seen)
        elif re.match(r"(?i)^x", line):
            words = [word for word in line.split() if "=" not in word]
            found.add(words[-1].lower())
    return found


def blocks_of(deck):
    leaves = {"balun", "trim_bank", "quad", "lo_bias", "ota", "bias", "quadrature"}
    parents = {"core": None, "tia": None, "macdor": None, "seq": None, "tia_feedback": None, "core_iq": None,
               "macdor_iq": None}
    found, expanded = instances(deck, set()), set()
    spice = {path.stem: path for path in (PROJECT / "spice").glob("*.spice")}
    while found - expanded:
        name = (found - expanded).pop()
        expanded.add(name)
        if name in parents and name in spice:
            found |= instances(spice[name], set())
    held = found & leaves
    if "bias_pair" in found:
        held.add("bias")
    if found & {"tia", "tia_feedback"}:
        held.add("tia")
    if found & {"seq", "macdor_seq_cells"}:
        held.add("sequencer")
    return held


@pytest.mark.parametrize("bench", sorted(datasheet.BENCH_BLOCKS))
def test_bench_table_matches_the_decks(bench):
    assert blocks_of(PROJECT / "bench" / f"{bench}.sp") == set(datasheet.BENCH_BLOCKS[bench])


# QUADRATURE PAIR

def pair_run(root, gain_i=(16.0, 12.5, 17.0), gain_q=(15.5, 13.0, 16.5)):
    """The pair's configuration from the project and a run of it in which every row but two is met."""
    (root / "signoff").mkdir(exist_ok=True)
    (root / "bench").mkdir(exist_ok=True)
    shutil.copy(PROJECT / "signoff" / "macdor_iq.toml", root / "signoff" / "macdor_iq.toml")
    shutil.copy(PROJECT / "bench" / "iq_benches.toml", root / "bench" / "iq_benches.toml")
    config = datasheet.load_config(root, "signoff/macdor_iq.toml")
    given = {"iq_gain_i": dict(zip(datasheet.CORNERS, gain_i)), "iq_gain_q": dict(zip(datasheet.CORNERS, gain_q)),
             "image_rejection": {"tt": 28.0, "ss": 31.0, "ff": 33.0},
             "iq_noise_stretch": {"tt": 15.0, "ss": 14.0, "ff": 16.0}}
    table = ["| " + " | ".join(datasheet.TABLE_HEADER) + " |", "|---" * len(datasheet.TABLE_HEADER) + "|"]
    values = [",".join(datasheet.VALUES_HEADER)]
    for spec in config["spec"]:
        if spec["name"] in given:
            figures = given[spec["name"]]
        else:
            if "min" in spec and "max" in spec:
                middle = (spec["min"] + spec["max"]) / 2
            else:
                middle = spec["min"] + 1 if "min" in spec else spec["max"] / 2
            figures = {corner: middle for corner in spec.get("corners", datasheet.CORNERS)}
        bounds = [(sense, spec[sense]) for sense in ("min", "max") if sense in spec]
        corner = min(figures, key=lambda place: datasheet.least_margin(bounds, figures[place]))
        met = datasheet.least_margin(bounds, figures[corner]) >= 0
        limit = ", ".join(f"at {'least' if sense == 'min' else 'most'} {value}" for sense, value in bounds)
        status = ("met" if met else "missed") + " on the schematic" + (" (stretch)" if spec.get("stretch") else "")
        table.append(f"| {spec['about']} | {limit} | {figures[corner]} | {spec['unit']} | {corner} | "
                     f"{min(figures.values())} | {max(figures.values())} | {status} |")
        values += [f"{spec['name']},{place},{value},{spec['unit']},schematic" for place, value in figures.items()]
    spec_folder = root / "build" / "signoff" / "macdor_iq" / "spec"
    spec_folder.mkdir(parents=True)
    write_lines(spec_folder / "table.md", table)
    write_lines(spec_folder / "values.csv", values)


def iq_sweep_lines(best=6):
    """A sweep whose IF I/Q phase error is least at code best."""
    rows = []
    for code in range(16):
        error = (code - best) * 0.5
        rows.append(f"{code},{error + 0.3:.4g},{error:.4g},0.1,0.05,{15 - abs(error):.4g},{15.2 - abs(error):.4g},"
                    f"{40 - abs(error) * 3:.4g}")
    return ["# Generated by scripts/iq_trim_sweep.py (make iq-trim-sweep): iq_conversion bench, tt, no mismatch",
            "code," + ",".join(datasheet.IQ_SWEEP), *rows]


def pair_tree(root):
    project_tree(root)
    pair_run(root)
    write_lines(root / "doc" / "iq_trim_sweep.csv", iq_sweep_lines())
    write_lines(root / "bench" / "iq_trim_code.sp", ["* Generated by scripts/iq_trim_sweep.py", ".param iqtrim_code=6",
                                                     "viqtrim3 iqtrim3 0 {vdd*floor(iqtrim_code/8)}"])


def pair_datasheet(root):
    assert datasheet.main(["--root", str(root), "--out", str(root / "doc")]) == 0
    return (root / "doc" / "datasheet.rst").read_text()


def test_pair_section_is_written(tmp_path):
    pair_tree(tmp_path)
    (tmp_path / "signoff" / "pending").write_text("macdor_iq:spec:image_rejection   the image is rejected by 28 dB "
                                                  "at tt\n")
    text = pair_datasheet(tmp_path)
    flat = " ".join(text.split())
    assert flat.index("IIP2 over") < flat.index("Quadrature pair ---------------") < flat.index("Layout ------")
    assert "I/Q phase trim, binary, static, tied to code 6" in flat
    assert "The chosen code 6 (bench/iq_trim_code.sp) is marked" in flat
    assert "``signoff run signoff/macdor_iq.toml`` (iq_macro bench, extracted quad, trim bank and OTA)" in flat
    assert "The lowest is 12.5 dB on the I channel at ss." in flat
    assert "- ``image_rejection`` (missed): the image is rejected by 28 dB at tt." in text
    assert "- ``iq_noise_stretch`` (missed, stretch): a stretch row, which gates nothing." in text
    assert re.search(r"``iq_gain_q``\n\s+- >= 10 dB\n\s+- 13 dB\n\s+- ss\n\s+- \+3 dB\n", text)
    for name in ("iq_trim", "iq_gain"):
        assert (tmp_path / "doc" / f"datasheet_{name}.png").stat().st_size > 1000


@pytest.mark.parametrize("gain_i, gain_q, worst", [((16.0, 12.5, 17.0), (15.5, 13.0, 16.5), ("I", "ss", 12.5)),
                                                   ((16.0, 13.0, 17.0), (15.5, 12.5, 16.5), ("Q", "ss", 12.5)),
                                                   ((16.0, 14.0, 11.0), (15.5, 14.5, 16.5), ("I", "ff", 11.0))])
def test_worst_channel_is_found_in_both_orders(gain_i, gain_q, worst):
    def row(name, gains):
        return {"name": name, "bounds": [("min", 10.0)],
                "values": [(corner, None, value, "dB") for corner, value in zip(datasheet.CORNERS, gains)]}
    channels = {"I": row("iq_gain_i", gain_i), "Q": row("iq_gain_q", gain_q)}
    gains, found = datasheet.channel_gains(channels)
    assert gains == {"I": list(gain_i), "Q": list(gain_q)}
    assert found == worst
    assert datasheet.channel_gains(dict(reversed(channels.items())))[1] == worst


def test_pair_section_names_the_worst_channel():
    channels = {channel: {"name": f"iq_gain_{channel.lower()}", "bounds": [("min", 10.0)],
                          "values": [(corner, None, value, "dB") for corner, value in zip(datasheet.CORNERS, gains)]}
                for channel, gains in (("I", (16.0, 13.0, 17.0)), ("Q", (15.5, 12.5, 16.5)))}
    gains, worst = datasheet.channel_gains(channels)
    pair = {"relative": "signoff/macdor_iq.toml", "gains": gains, "worst": worst, "source": "extracted quad",
            "chosen": 9, "phase_limit": 2.0}
    text = " ".join(datasheet.pair_section(pair, {"iq_trim": "a.png", "iq_gain": "b.png"}))
    assert "The lowest is 12.5 dB on the Q channel at ss." in text
    assert "tied to code 9" in text


def test_pair_gain_needs_every_corner():
    row = {"name": "iq_gain_q", "bounds": [("min", 10.0)],
           "values": [("tt", None, 15.0, "dB"), ("ff", None, 16.0, "dB")]}
    with pytest.raises(DatasheetError, match="iq_gain_q has no value at ss"):
        datasheet.channel_gains({"Q": row})


def test_iq_trim_sweep_is_read(tmp_path):
    pair_tree(tmp_path)
    sweep, chosen = datasheet.read_iq_trim(tmp_path)
    assert chosen == 6
    assert sorted(sweep) == list(range(16))
    assert sweep[2]["if_iq_phase_err_deg"] == pytest.approx(-2.0)
    assert sweep[2]["gate_iq_phase_err_deg"] == pytest.approx(-1.7)
    assert sweep[9]["image_db"] == pytest.approx(35.5)


@pytest.mark.parametrize("old, new", [("\n5,", "\n4,"), ("\n5,", "\n5.5,"), (",0.05,", ",n/a,"), (",0.05,", ",,"),
                                      ("code,gate_iq", "code,gate_phase"), ("\n15,", "\n16,"),
                                      ("\n7,0.8,0.5,0.1,0.05,14.5,", "\n7,0.8,0.5,0.1,0.05,14.5,1,")])
def test_garbled_iq_trim_sweep_fails(tmp_path, old, new):
    pair_tree(tmp_path)
    path = tmp_path / "doc" / "iq_trim_sweep.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DatasheetError):
        datasheet.read_iq_trim(tmp_path)
    assert datasheet.main(["--root", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()


def test_iq_trim_code_of_another_sweep_fails(tmp_path):
    pair_tree(tmp_path)
    write_lines(tmp_path / "bench" / "iq_trim_code.sp", [".param iqtrim_code=8"])
    with pytest.raises(DatasheetError, match="different sweeps"):
        datasheet.read_iq_trim(tmp_path)


@pytest.mark.parametrize("lines", [[".param trim_code=6"], [".param iqtrim_code=6", ".param iqtrim_code=7"],
                                   [".param iqtrim_code=16"], [".param iqtrim_code=six"]])
def test_garbled_iq_trim_code_fails(tmp_path, lines):
    path = write_lines(tmp_path / "iq_trim_code.sp", lines)
    with pytest.raises(DatasheetError, match="iqtrim_code"):
        datasheet.read_trim_code(path, "iqtrim_code")


@pytest.mark.parametrize("missing", ["doc/iq_trim_sweep.csv", "bench/iq_trim_code.sp",
                                     "build/signoff/macdor_iq/spec/table.md", "build/signoff/macdor_iq/spec/values.csv",
                                     "bench/iq_benches.toml"])
def test_missing_pair_input_writes_nothing(tmp_path, missing):
    pair_tree(tmp_path)
    (tmp_path / missing).unlink()
    assert datasheet.main(["--root", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()


def test_configurations_put_both_top_levels_first(tmp_path):
    (tmp_path / "signoff").mkdir()
    for name in ("trim_bank", "ota", "macdor_iq", "quad", "balun", "macdor"):
        write_lines(tmp_path / "signoff" / f"{name}.toml", ['kind = "analog"'])
    write_lines(tmp_path / "signoff" / "macdor.limits.toml", ['kind = "analog"'])
    names = [name for name, _, _ in datasheet.configurations(tmp_path)]
    assert names == ["macdor", "macdor_iq", "balun", "ota", "quad", "trim_bank"]


def test_pair_rows_name_what_their_benches_hold():
    config = datasheet.load_config(PROJECT, "signoff/macdor_iq.toml")
    assert config["drawn"] == {"quad", "trim_bank", "ota"}
    sources = {spec["name"]: datasheet.source(spec["figure"].split(".")[0], config["drawn"]) for spec in config["spec"]}
    assert sources["iq_gain_i"] == "extracted quad, trim bank and OTA"
    assert sources["iq_phase_gates"] == "extracted quad, trim bank and OTA"
    assert sources["iq_network_loss"] == "extracted quad and trim bank"
    assert sources["iq_noise_stretch"] == "extracted quad and OTA"
