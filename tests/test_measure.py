import math
from pathlib import Path

import numpy as np
import pytest

from macdor import measure
from macdor.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
PD_FALL = 1e-6


def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def wake_columns(final, release, tau, ready_at, stop, vcm=0.6):
    time = np.linspace(0, stop, 40001)
    differential = np.where(time > release, final * (1 - np.exp(-(time - release) / tau)), 0.0)
    ready = np.where(time >= ready_at, VDD, 0.0)
    return time, {"ifp": vcm + differential / 2, "ifn": vcm - differential / 2, "ready": ready}


def two_wakes(stop, falls, rises, settles, enables, bias_taus):
    """A record with PD falling at each of falls and rising at each of rises, the IF settling 20 ns after
    each release, READY at each fall plus 0.875 us, and the bias columns settling as exponentials."""
    time = np.linspace(0, stop, 80001)
    pd = np.full_like(time, VDD)
    differential, ready = np.zeros_like(time), np.zeros_like(time)
    bias_en, release_n = np.zeros_like(time), np.zeros_like(time)
    bias = {"xdut.xcore.vcm": np.zeros_like(time), "xdut.xcore.vgb": np.zeros_like(time), "idda": np.zeros_like(time)}
    finals = {"xdut.xcore.vcm": 0.28, "xdut.xcore.vgb": 0.73, "idda": 1.7e-3}
    for index, fall in enumerate(falls):
        rise = rises[index] if index < len(rises) else stop + 1
        awake = (time >= fall) & (time < rise)
        pd[awake] = 0.0
        release = fall + settles[index]
        release_n[awake & (time >= release)] = VDD
        differential += np.where(awake & (time > release), 0.2 * (1 - np.exp(-(time - release) / 20e-9)), 0.0)
        ready[awake & (time >= fall + 0.875e-6)] = VDD
        enable = fall + enables[index]
        bias_en[awake & (time >= enable)] = VDD
        for name, tau in bias_taus[index].items():
            bias[name] += np.where(awake & (time > enable), finals[name] * (1 - np.exp(-(time - enable) / tau)), 0.0)
    return {"time": time, "pd": pd, "ifp": 0.6 + differential / 2, "ifn": 0.6 - differential / 2, "ready": ready,
            "xdut.bias_en": bias_en, "xdut.if_rst_n": release_n} | bias


def record_of(time, *parts):
    columns = {"time": time}
    for part in parts:
        columns |= part
    return {name.lower(): value for name, value in columns.items()}


# TONES

def test_tone_gives_known_amplitude_and_phase():
    time = np.linspace(0, 200e-9, 200001)
    wave = 3e-3 * np.cos(2 * np.pi * 5.81e9 * time + 0.5)
    value = measure.tone(time, wave, 5.81e9, 50e-9, 150e-9)
    assert abs(abs(value) - 3e-3) < 3e-6
    assert abs(np.angle(value) - 0.5) < 1e-2


def test_tone_rejects_a_window_of_partial_periods():
    time = np.linspace(0, 200e-9, 20001)
    with pytest.raises(MeasureError, match="whole number"):
        measure.tone(time, np.sin(2 * np.pi * 10e6 * time), 10e6, 0, 150e-9)


def test_tone_rejects_a_window_past_the_record():
    time = np.linspace(0, 100e-9, 20001)
    with pytest.raises(MeasureError, match="covers"):
        measure.tone(time, np.sin(2 * np.pi * 10e6 * time), 10e6, 50e-9, 150e-9)


def test_decibels_refuse_zero():
    assert measure.decibels(10) == pytest.approx(20)
    with pytest.raises(MeasureError):
        measure.decibels(0)


# WAKE

@pytest.mark.parametrize("final", [0.2, -0.2])
def test_wake_of_an_exponential_after_ready(final):
    release, tau, ready_at = PD_FALL + 0.6e-6, 60e-9, PD_FALL + 0.875e-6
    time, columns = wake_columns(final, release, tau, ready_at, ready_at + 2.2e-6)
    result = measure.wake(record_of(time, columns), VDD, VDD, PD_FALL, time[-1])
    settle = release + tau * math.log(100) - PD_FALL
    assert result["settle"] == pytest.approx(settle, abs=1e-9)
    assert result["wake"] == pytest.approx(settle, abs=1e-9)
    assert result["ready"] == pytest.approx(0.875e-6, abs=1e-9)
    assert result["final"] == pytest.approx(final, rel=1e-3)


def test_wake_is_ready_when_the_output_settled_first():
    release, tau, ready_at = PD_FALL + 0.6e-6, 10e-9, PD_FALL + 0.875e-6
    time, columns = wake_columns(0.2, release, tau, ready_at, ready_at + 2.2e-6)
    result = measure.wake(record_of(time, columns), VDD, VDD, PD_FALL, time[-1])
    assert result["wake"] == pytest.approx(0.875e-6, abs=1e-9)
    assert result["ready"] - result["settle"] == pytest.approx(0.875e-6 - 0.6e-6 - 10e-9 * math.log(100), abs=1e-9)


def test_wake_refuses_a_record_cut_before_settling():
    time, columns = wake_columns(0.2, PD_FALL + 0.6e-6, 60e-9, PD_FALL + 0.875e-6, PD_FALL + 1.2e-6)
    with pytest.raises(MeasureError, match="short of 2 us"):
        measure.wake(record_of(time, columns), VDD, VDD, PD_FALL, time[-1])


def test_wake_refuses_a_window_that_ends_early():
    time, columns = wake_columns(0.2, PD_FALL + 0.6e-6, 60e-9, PD_FALL + 0.875e-6, 4e-6)
    with pytest.raises(MeasureError, match="short of 2 us"):
        measure.wake(record_of(time, columns), VDD, VDD, PD_FALL, 2.5e-6)


@pytest.mark.parametrize("level", [0.0, 0.2])
def test_wake_refuses_a_flat_output(level):
    time, columns = wake_columns(0.2, PD_FALL + 0.6e-6, 60e-9, PD_FALL + 0.875e-6, 4e-6)
    columns["ifp"] = np.full_like(time, 0.6 + level / 2)
    columns["ifn"] = np.full_like(time, 0.6 - level / 2)
    with pytest.raises(MeasureError):
        measure.wake(record_of(time, columns), VDD, VDD, PD_FALL, time[-1])


def test_wake_refuses_a_small_final():
    time, columns = wake_columns(0.04, PD_FALL + 0.6e-6, 60e-9, PD_FALL + 0.875e-6, 4e-6)
    with pytest.raises(MeasureError, match="under 50 mV"):
        measure.wake(record_of(time, columns), VDD, VDD, PD_FALL, time[-1])


def test_wake_refuses_a_pin_at_a_rail():
    time, columns = wake_columns(0.2, PD_FALL + 0.6e-6, 60e-9, PD_FALL + 0.875e-6, 4e-6, vcm=0.15)
    with pytest.raises(MeasureError, match="rail"):
        measure.wake(record_of(time, columns), VDD, VDD, PD_FALL, time[-1])


def test_wake_refuses_a_ready_that_never_rises():
    time, columns = wake_columns(0.2, PD_FALL + 0.6e-6, 60e-9, 10.0, 4e-6)
    with pytest.raises(MeasureError, match="never rises"):
        measure.wake(record_of(time, columns), VDD, VDD, PD_FALL, time[-1])


def test_worst_wake_in_both_orders():
    early = {"wake": 0.88e-6, "ready": 0.88e-6, "settle": 0.7e-6, "final": 0.2}
    late = {"wake": 0.98e-6, "ready": 0.9e-6, "settle": 0.98e-6, "final": 0.2}
    for phases in ([early, late], [late, early]):
        worst, margin = measure.worst_wake(phases)
        assert worst is late
        assert margin == pytest.approx(-80e-9)


def test_wake_windows_follow_pd():
    columns = two_wakes(7e-6, [1e-6, 4.5e-6], [3.5e-6], [0.6e-6, 0.6e-6], [0.1e-6, 0.1e-6], [{}, {}])
    windows = measure.wake_windows(record_of(columns.pop("time"), columns), VDD)
    assert [fall for fall, _ in windows] == pytest.approx([1e-6, 4.5e-6], abs=1e-9)
    assert [end for _, end in windows] == pytest.approx([3.5e-6, 7e-6], abs=1e-9)


def test_bias_settle_of_known_exponentials():
    taus = {"xdut.xcore.vcm": 10e-9, "xdut.xcore.vgb": 30e-9, "idda": 20e-9}
    columns = two_wakes(4e-6, [1e-6], [], [0.6e-6], [0.1e-6], [taus])
    record = record_of(columns.pop("time"), columns)
    assert measure.bias_settle(record, VDD, 1e-6, 4e-6) == pytest.approx(30e-9 * math.log(100), abs=1e-9)


def test_bias_settle_ignores_a_step_at_the_release_but_not_a_late_settling():
    taus = {"xdut.xcore.vcm": 10e-9, "xdut.xcore.vgb": 30e-9, "idda": 20e-9}
    columns = two_wakes(4e-6, [1e-6], [], [0.6e-6], [0.1e-6], [taus])
    record = record_of(columns.pop("time"), columns)
    spike = (record["time"] > 1.598e-6) & (record["time"] < 1.61e-6)
    record["idda"] = np.where(spike, 2 * record["idda"], record["idda"])
    assert measure.bias_settle(record, VDD, 1e-6, 4e-6) == pytest.approx(30e-9 * math.log(100), abs=1e-9)
    slow = {"xdut.xcore.vcm": 10e-9, "xdut.xcore.vgb": 300e-9, "idda": 20e-9}
    columns = two_wakes(4e-6, [1e-6], [], [0.6e-6], [0.1e-6], [slow])
    record = record_of(columns.pop("time"), columns)
    assert measure.bias_settle(record, VDD, 1e-6, 4e-6) == pytest.approx(300e-9 * math.log(100), abs=10e-9)


def test_bias_settle_refuses_a_missing_column():
    taus = {"xdut.xcore.vcm": 10e-9, "xdut.xcore.vgb": 30e-9, "idda": 20e-9}
    columns = two_wakes(4e-6, [1e-6], [], [0.6e-6], [0.1e-6], [taus])
    del columns["idda"]
    with pytest.raises(MeasureError, match="idda"):
        measure.bias_settle(record_of(columns.pop("time"), columns), VDD, 1e-6, 4e-6)


@pytest.mark.parametrize("slow_first", [True, False])
def test_wake_command_takes_the_worse_of_two_wakes(tmp_path, capsys, slow_first):
    fast = {"xdut.xcore.vcm": 10e-9, "xdut.xcore.vgb": 10e-9, "idda": 10e-9}
    slow = {"xdut.xcore.vcm": 10e-9, "xdut.xcore.vgb": 40e-9, "idda": 10e-9}
    settles, taus = ([0.7e-6, 0.6e-6], [slow, fast]) if slow_first else ([0.6e-6, 0.7e-6], [fast, slow])
    write_record(tmp_path / "wake.txt", two_wakes(8e-6, [1e-6, 5e-6], [4e-6], settles, [0.1e-6, 0.1e-6], taus))
    assert measure.main(["--dir", str(tmp_path), "wake", "--vdd", "1.2", "--vddd", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["ready_us"]) == pytest.approx(0.875, abs=1e-3)
    assert float(printed["settle_us"]) == pytest.approx(0.7 + 0.02 * math.log(100), abs=1e-3)
    assert float(printed["ready_margin_ns"]) == pytest.approx(875 - 700 - 20 * math.log(100), abs=1)
    assert float(printed["bias_settle_ns"]) == pytest.approx(40 * math.log(100), abs=1)


def test_wake_command_refuses_a_missing_second_wake(tmp_path):
    write_record(tmp_path / "wake.txt", two_wakes(4e-6, [1e-6], [], [0.6e-6], [0.1e-6], [{}]))
    assert measure.main(["--dir", str(tmp_path), "wake", "--vdd", "1.2", "--vddd", "1.2"]) == 2


# START-UP

def startup_record(final, delay, tau, stop):
    time = np.linspace(0, stop, 25001)
    current = np.where(time > delay, final * (1 - np.exp(-(time - delay) / tau)), 0.0)
    return {"time": time, "iref": current}


def test_startup_of_an_exponential():
    seconds, final = measure.startup(startup_record(10e-6, 130e-9, 20e-9, 2.5e-6), 100e-9)
    assert seconds == pytest.approx(30e-9 + 20e-9 * math.log(50), abs=1e-9)
    assert final == pytest.approx(10e-6, rel=1e-4)


def test_startup_refuses_a_current_that_never_starts():
    with pytest.raises(MeasureError, match="never started"):
        measure.startup(startup_record(0.0, 130e-9, 20e-9, 2.5e-6), 100e-9)


def test_startup_refuses_a_drifting_record():
    with pytest.raises(MeasureError, match="drifts"):
        measure.startup(startup_record(10e-6, 130e-9, 600e-9, 2.5e-6), 100e-9)


def test_startup_refuses_a_short_record():
    with pytest.raises(MeasureError, match="short of"):
        measure.startup(startup_record(10e-6, 130e-9, 20e-9, 1.0e-6), 100e-9)


def test_startup_command_fails_on_a_missing_record():
    assert measure.main(["--dir", str(CASES), "startup", "--record", "no_such_record.txt"]) == 2


# GAIN AND ISOLATION

def test_gain_of_known_tones(tmp_path, capsys):
    time = np.linspace(0, 1.2e-6, 300001)
    ready = np.where(time >= 0.9e-6, VDD, 0.0)
    rf = 4e-3 * np.sin(2 * np.pi * 5.81e9 * time)
    intermediate = 40e-3 * np.sin(2 * np.pi * 10e6 * time)
    columns = {"time": time, "rfp": 0.3 + rf / 2, "rfn": 0.3 - rf / 2, "ifp": 0.3 + intermediate / 2, "ifn": 0.3 - intermediate / 2, "ready": ready}
    write_record(tmp_path / "macro.txt", columns)
    assert measure.main(["--dir", str(tmp_path), "gain", "--vddd", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["gain_db"]) == pytest.approx(20, abs=0.03)
    columns["rfp"], columns["ifp"] = columns["ifp"], columns["rfp"]
    columns["rfn"], columns["ifn"] = columns["ifn"], columns["rfn"]
    write_record(tmp_path / "macro.txt", columns)
    assert measure.main(["--dir", str(tmp_path), "gain", "--vddd", "1.2"]) == 2
    assert "no RF" in capsys.readouterr().err


def test_isolation_takes_smaller_gate_over_larger_node_in_both_orders(tmp_path, capsys):
    time = np.linspace(0, 20e-9, 40001)
    wave = np.sin(2 * np.pi * 5.8e9 * time)
    for gates, nodes in (((0.5, 0.45), (5e-3, 8e-3)), ((0.45, 0.5), (8e-3, 5e-3))):
        columns = {"time": time, "lop": 0.7 + gates[0] * wave, "lon": 0.7 - gates[1] * wave, "ifqp": 0.28 + nodes[0] * wave,
                   "ifqn": 0.28 + nodes[1] * wave, "lom": np.full_like(time, 1.5e-3)}
        write_record(tmp_path / "isolation.txt", columns)
        assert measure.main(["--dir", str(tmp_path), "isolation"]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
        assert float(printed["iso_db"]) == pytest.approx(20 * math.log10(0.45 / 8e-3), abs=0.01)
        assert float(printed["iso_dm_db"]) == pytest.approx(20 * math.log10(0.95 / 3e-3), abs=0.01)
        assert float(printed["lom_mv"]) == pytest.approx(1.5, abs=1e-6)


def test_isolation_prints_the_gate_phase_error_with_its_sign(tmp_path, capsys):
    time = np.linspace(0, 20e-9, 40001)
    for lag in (2.0, -2.0):
        lop = 0.7 + 0.5 * np.sin(2 * np.pi * 5.8e9 * time)
        lon = 0.7 - 0.5 * np.sin(2 * np.pi * 5.8e9 * time - math.radians(lag))
        leak = 1e-3 * np.sin(2 * np.pi * 5.8e9 * time)
        write_record(tmp_path / "isolation.txt", {"time": time, "lop": lop, "lon": lon, "ifqp": 0.28 + leak, "ifqn": 0.28 - leak,
                                                   "lom": np.zeros_like(time)})
        assert measure.main(["--dir", str(tmp_path), "isolation"]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
        assert float(printed["phase_err_deg"]) == pytest.approx(lag, abs=0.01)


# TRIM STEP

@pytest.mark.parametrize("drift", [0.3, -0.3])
def test_trim_step_gives_the_phase_change_between_windows(tmp_path, capsys, drift):
    time = np.linspace(0, 230e-9, 230001)
    shift = np.where(time > 130e-9, math.radians(drift), 0.0)
    lop = 0.7 + 0.5 * np.sin(2 * np.pi * 5.8e9 * time)
    lon = 0.7 - 0.5 * np.sin(2 * np.pi * 5.8e9 * time - math.radians(1.0) - shift)
    write_record(tmp_path / "trim_step.txt", {"time": time, "lop": lop, "lon": lon, "lom": np.zeros_like(time)})
    assert measure.main(["--dir", str(tmp_path), "trim_step"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["phase_before_deg"]) == pytest.approx(1.0, abs=0.01)
    assert float(printed["phase_after_deg"]) == pytest.approx(1.0 + drift, abs=0.01)
    assert float(printed["phase_return_deg"]) == pytest.approx(0.3, abs=0.01)


def test_trim_step_refuses_a_short_record(tmp_path):
    time = np.linspace(0, 200e-9, 20001)
    wave = np.sin(2 * np.pi * 5.8e9 * time)
    write_record(tmp_path / "trim_step.txt", {"time": time, "lop": wave, "lon": -wave, "lom": np.zeros_like(time)})
    assert measure.main(["--dir", str(tmp_path), "trim_step"]) == 2


# BALUN BALANCE

def test_balance_of_known_gate_tones(tmp_path, capsys):
    time = np.linspace(0, 8e-9, 40001)
    phase = 2 * np.pi * 5.8e9 * time
    for first, second, sign in (("lop", "lon", 1), ("lon", "lop", -1)):
        columns = {"time": time, first: 0.73 + 0.6 * np.cos(phase), second: 0.73 + 0.5 * np.cos(phase + np.radians(178))}
        write_record(tmp_path / "balun.txt", columns)
        assert measure.main(["--dir", str(tmp_path), "balance"]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
        assert float(printed["phase_err_deg"]) == pytest.approx(2 * sign, abs=0.01)
        assert float(printed["amp_err_db"]) == pytest.approx(sign * 20 * math.log10(0.6 / 0.5), abs=0.01)


def test_balance_fails_on_a_missing_record():
    assert measure.main(["--dir", str(CASES), "balance", "--record", "no_such_record.txt"]) == 2


# LARGER OF TWO

def test_larger_in_both_orders():
    assert measure.larger(0.4, 1.3) == 1.3
    assert measure.larger(1.3, 0.4) == 1.3


def test_larger_command_reads_the_log(tmp_path, capsys):
    for low, high in (("0.41", "1.27"), ("1.27", "0.41")):
        (tmp_path / "run.log").write_text(f"idd_hold_low_ua = {low}\nidd_hold_high_ua = {high}\n")
        assert measure.main(["--dir", str(tmp_path), "larger", "--names", "idd_hold_low_ua", "idd_hold_high_ua", "--out", "idd_ua"]) == 0
        assert "idd_ua = 1.27" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["log_without_figure.txt", "log_garbled_figure.txt", "no_such_log.txt"])
def test_larger_command_fails_on_a_bad_log(case):
    assert measure.main(["--dir", str(CASES), "larger", "--log", case, "--names", "idd_hold_low_ua", "idd_hold_high_ua", "--out", "idd_ua"]) == 2


# RECORDS

@pytest.mark.parametrize("case", ["garbled_record.txt", "short_row_record.txt", "no_such_record.txt"])
def test_bad_records_fail(case):
    with pytest.raises(MeasureError):
        measure.read_record(CASES / case)


def test_missing_record_fails_the_command():
    assert measure.main(["--dir", str(CASES), "isolation", "--record", "no_such_record.txt"]) == 2


# TWO-TONE IIP2

F_FIRST, F_SECOND, F_IF = 5.81e9, 5.82e9, 10e6


def two_tone_record(path, first_emf, second_emf, gain, product, sign):
    """Tones of the given EMF, the first at the pins with half its EMF, and an output of gain times the
    first tone plus product times both tones' EMF at f2 - f1, in another phase."""
    time = np.arange(0, 140e-9 + 0.5e-12, 1e-12)
    tone1 = first_emf * np.sin(2 * np.pi * F_FIRST * time)
    tone2 = sign * second_emf * np.sin(2 * np.pi * F_SECOND * time)
    output = (gain * first_emf * np.cos(2 * np.pi * F_IF * time + 0.4)
              + sign * product * first_emf * second_emf * np.cos(2 * np.pi * F_IF * time - 1.1))
    return write_record(path, {"time": time, "tone1": tone1, "tone2": tone2, "rfp": 0.28 + tone1 / 4, "rfn": 0.28 - tone1 / 4,
                               "ifp": 0.6 + output / 2, "ifn": 0.6 - output / 2})


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)}


@pytest.mark.parametrize("plus, minus", [("iip2_plus.txt", "iip2_minus.txt"), ("iip2_minus.txt", "iip2_plus.txt")])
def test_iip2_of_a_known_product(tmp_path, capsys, plus, minus):
    # 15 V/V against 0.05 V/V^2 meet at 300 V of EMF, 10 log10(300^2 / 800 / 1 mW) = 50.51 dBm
    two_tone_record(tmp_path / "iip2_plus.txt", 17.8e-3, 35.6e-3, 15.0, 0.05, 1)
    two_tone_record(tmp_path / "iip2_minus.txt", 17.8e-3, 35.6e-3, 15.0, 0.05, -1)
    assert measure.main(["--dir", str(tmp_path), "iip2", "--plus", plus, "--minus", minus]) == 0
    printed = printed_figures(capsys)
    assert printed["iip2_dbm"] == pytest.approx(10 * math.log10(300 ** 2 / 800 / 1e-3), abs=0.02)
    assert printed["fund_mv"] == pytest.approx(15.0 * 17.8, rel=1e-3)
    assert printed["im2_uv"] == pytest.approx(0.05 * 17.8e-3 * 35.6e-3 * 1e6, rel=1e-3)
    assert printed["tone_emf_mv"] == pytest.approx(17.8, rel=1e-3)


def test_iip2_follows_the_product():
    time = np.arange(0, 140e-9 + 0.5e-12, 1e-12)
    results = []
    for product in (0.05, 0.1):
        records = []
        for sign in (1, -1):
            tone1 = 17.8e-3 * np.sin(2 * np.pi * F_FIRST * time)
            tone2 = sign * 17.8e-3 * np.sin(2 * np.pi * F_SECOND * time)
            output = 15.0 * 17.8e-3 * np.cos(2 * np.pi * F_IF * time) + sign * product * 17.8e-3 ** 2 * np.sin(2 * np.pi * F_IF * time)
            records.append(record_of(time, {"tone1": tone1, "tone2": tone2, "rfp": tone1 / 4, "rfn": -tone1 / 4,
                                             "ifp": output / 2, "ifn": -output / 2}))
        results.append(measure.two_tone(*records, F_FIRST, F_SECOND, F_IF, 40e-9))
    assert results[0]["fundamental"] == pytest.approx(15.0, rel=1e-3)
    assert results[0]["second"] == pytest.approx(0.05, rel=1e-3)
    assert results[1]["second"] == pytest.approx(0.1, rel=1e-3)


def test_iip2_refuses_a_second_tone_of_one_sign(tmp_path):
    two_tone_record(tmp_path / "iip2_plus.txt", 17.8e-3, 17.8e-3, 15.0, 0.05, 1)
    two_tone_record(tmp_path / "iip2_minus.txt", 17.8e-3, 17.8e-3, 15.0, 0.05, 1)
    assert measure.main(["--dir", str(tmp_path), "iip2"]) == 2


def test_iip2_refuses_a_first_tone_that_changed(tmp_path):
    two_tone_record(tmp_path / "iip2_plus.txt", 17.8e-3, 17.8e-3, 15.0, 0.05, 1)
    two_tone_record(tmp_path / "iip2_minus.txt", 35.6e-3, 17.8e-3, 15.0, 0.05, -1)
    assert measure.main(["--dir", str(tmp_path), "iip2"]) == 2


def test_iip2_refuses_runs_without_a_product(tmp_path):
    two_tone_record(tmp_path / "iip2_plus.txt", 17.8e-3, 17.8e-3, 15.0, 0.0, 1)
    two_tone_record(tmp_path / "iip2_minus.txt", 17.8e-3, 17.8e-3, 15.0, 0.0, -1)
    assert measure.main(["--dir", str(tmp_path), "iip2"]) == 2


@pytest.mark.parametrize("minus", [str(CASES / "iip2_garbled_record.txt"), "no_such_record.txt"])
def test_iip2_fails_on_a_bad_record(tmp_path, minus):
    two_tone_record(tmp_path / "iip2_plus.txt", 17.8e-3, 17.8e-3, 15.0, 0.05, 1)
    assert measure.main(["--dir", str(tmp_path), "iip2", "--minus", minus]) == 2


def test_iip2_refuses_a_dead_output(tmp_path):
    two_tone_record(tmp_path / "iip2_plus.txt", 17.8e-3, 17.8e-3, 0.0, 0.05, 1)
    two_tone_record(tmp_path / "iip2_minus.txt", 17.8e-3, 17.8e-3, 0.0, 0.05, -1)
    assert measure.main(["--dir", str(tmp_path), "iip2"]) == 2
