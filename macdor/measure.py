"""Figures of the MACDOR benches taken from ngspice records."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

PERIOD_TOLERANCE = 1e-6  # a window must hold whole periods to this share of a period
RF_FLOOR = 10e-6  # an RF tone smaller than this at the pins means the source is not connected
RELEASE_GUARD = 5e-9  # the bias band is judged up to this long before the IF release


class MeasureError(Exception):
    """The record can't give the figure: missing, garbled, cut short, or a refused result."""


# RECORDS

def read_record(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no record {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} names a column twice")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number} has {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numbers: {' '.join(words)[:60]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    record = dict(zip(names, data.T))
    time = record.get(names[0])
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return record


def column(record, name):
    key = name.lower()
    if key not in record:
        raise MeasureError(f"the record has no column {name} (it has {', '.join(record)})")
    return record[key]


def logged_value(text, name):
    """The last 'name = number' line of a simulator log."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise MeasureError(f"the log has no line '{name} = number'")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


# TONES

def tone(time, values, frequency, start, stop):
    """Complex peak amplitude of one frequency over [start, stop], which must hold whole periods of it."""
    periods = (stop - start) * frequency
    if stop <= start or round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE * max(1, periods):
        raise MeasureError(f"{start:.4g} s to {stop:.4g} s is {periods:.6f} periods of {frequency:.6g} Hz, not a whole number")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"the record covers {time[0]:.4g} s to {time[-1]:.4g} s, not the window {start:.4g} s to {stop:.4g} s")
    # The record is taken as piecewise linear and integrated exactly, so no resampling error enters.
    inner = (time > start) & (time < stop)
    edges = np.concatenate(([start], time[inner], [stop]))
    wave = np.interp(edges, time, values)
    omega = 2 * np.pi * frequency
    turn = np.exp(-1j * omega * edges)
    step, slope = np.diff(edges), np.diff(wave) / np.diff(edges)
    jw = -1j * omega
    pieces = wave[:-1] * (turn[1:] - turn[:-1]) / jw + slope * (step * turn[1:] / jw - (turn[1:] - turn[:-1]) / jw**2)
    return 2 * np.sum(pieces) / (stop - start)


def intercept_dbm(fundamental, second, source_resistance):
    """Available power at which a fundamental of `fundamental` V a volt of EMF meets a second-order
    product of `second` V a volt squared."""
    if second == 0:
        return math.inf
    emf = fundamental / second
    return 10 * math.log10(emf ** 2 / (8 * source_resistance) / 1e-3)


def two_tone(plus, minus, first_frequency, second_frequency, if_frequency, start, periods=1, outputs=("ifp", "ifn")):
    """Fundamental (V a volt of EMF) and IF-rate second-order product (V a volt squared) from two runs
    whose second tone has opposite signs, over whole IF periods from start."""
    stop = start + periods / if_frequency
    output_pins, outputs, firsts, seconds = outputs, [], [], []
    for record in (plus, minus):
        time = column(record, "time")
        firsts.append(tone(time, column(record, "tone1"), first_frequency, start, stop))
        seconds.append(tone(time, column(record, "tone2"), second_frequency, start, stop))
        outputs.append(tone(time, column(record, output_pins[0]) - column(record, output_pins[1]), if_frequency, start, stop))
        pins = tone(time, column(record, "rfp") - column(record, "rfn"), first_frequency, start, stop)
        if abs(pins) < RF_FLOOR:
            raise MeasureError(f"no RF at the RF pins: {abs(pins) * 1e6:.3g} uV at {first_frequency:.6g} Hz")
    emf = abs(firsts[0])
    if emf < RF_FLOOR or abs(seconds[0]) < RF_FLOOR:
        raise MeasureError(f"a tone source is idle: {emf * 1e3:.4g} and {abs(seconds[0]) * 1e3:.4g} mV of EMF")
    if abs(firsts[1] - firsts[0]) > 1e-2 * emf:
        raise MeasureError(f"the first tone differs between the runs: {abs(firsts[0]) * 1e3:.4g} and {abs(firsts[1]) * 1e3:.4g} mV")
    if abs(seconds[1] + seconds[0]) > 1e-2 * abs(seconds[0]):
        raise MeasureError("the second tone is not reversed between the runs")
    fundamental = abs(outputs[0] + outputs[1]) / 2
    product = abs(outputs[0] - outputs[1]) / 2
    return {"fundamental": fundamental / emf, "second": product / (emf * abs(seconds[0])),
            "fundamental_v": fundamental, "im2_v": product, "emf_v": emf}


def decibels(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise MeasureError(f"a ratio of {ratio:g} has no decibel value")
    return 20 * math.log10(ratio)


# EDGES AND SETTLING

def first_rise(time, logic, threshold, after=-math.inf):
    """Time at which the logic signal first crosses the threshold upwards after a given time, interpolated."""
    above = logic >= threshold
    for index in np.nonzero(above[1:] & ~above[:-1])[0] + 1:
        if time[index] > after:
            low, high = logic[index - 1], logic[index]
            return time[index - 1] + (threshold - low) / (high - low) * (time[index] - time[index - 1])
    raise MeasureError(f"the signal never rises through {threshold:g} V after {after:.4g} s")


def last_exit(time, values, final, share, after):
    """Time after which the values stay within share of the final value; the output must enter the band after 'after'."""
    band = share * abs(final)
    outside = np.abs(values - final) > band
    inside_from = np.nonzero(time >= after)[0]
    if not len(inside_from) or not outside[inside_from[0]]:
        raise MeasureError("the output is already within the band when the macro wakes, so it never settled (a stuck output)")
    last = inside_from[0] + np.nonzero(outside[inside_from[0]:])[0][-1]
    if last == len(time) - 1:
        raise MeasureError("the output is outside the band at the end of the record")
    before, after_value = values[last] - final, values[last + 1] - final
    edge = band if before > 0 else -band
    return time[last] + (edge - before) / (after_value - before) * (time[last + 1] - time[last])


def falls_and_rises(time, logic, threshold):
    """Times of every fall and every rise of a logic signal through the threshold, interpolated."""
    above = logic >= threshold
    crossings = np.nonzero(above[1:] != above[:-1])[0] + 1
    falls, rises = [], []
    for index in crossings:
        low, high = logic[index - 1], logic[index]
        at = time[index - 1] + (threshold - low) / (high - low) * (time[index] - time[index - 1])
        (rises if above[index] else falls).append(at)
    return falls, rises


def wake_windows(record, vddd):
    """One window for each fall of PD, from the fall to the next rise of PD or the end of the record."""
    time = column(record, "time")
    falls, rises = falls_and_rises(time, column(record, "pd"), vddd / 2)
    if not falls:
        raise MeasureError("PD never falls in the record")
    windows = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        windows.append((fall, later[0] if later else time[-1]))
    return windows


def wake(record, vdd, vddd, pd_fall, end, pins=("ifp", "ifn")):
    """Wake-up after one fall of PD, in seconds from the fall: ready, settle, wake (the later), final (V).

    The final value is the mean of the window's last 0.5 us, and the window must reach 2 us past READY.
    """
    time = column(record, "time")
    positive, negative = column(record, pins[0]), column(record, pins[1])
    differential = positive - negative
    ready_at = first_rise(time, column(record, "ready"), vddd / 2, after=pd_fall)
    if ready_at >= end:
        raise MeasureError(f"READY rises at {ready_at * 1e6:.3f} us, after the window ends at {end * 1e6:.3f} us")
    if end < ready_at + 2e-6 * (1 - 1e-9):
        raise MeasureError(f"the window ends {(end - ready_at) * 1e6:.3f} us after READY, short of 2 us")
    tail = (time >= end - 0.5e-6) & (time <= end)
    final = float(np.mean(differential[tail]))
    if abs(final) < 50e-3:
        raise MeasureError(f"the final output is {final * 1e3:.2f} mV, under 50 mV (a gain under 5, or a dead output)")
    for name, pin in ((pins[0].upper(), positive), (pins[1].upper(), negative)):
        if np.min(pin[tail]) < 0.1 or np.max(pin[tail]) > vdd - 0.1:
            raise MeasureError(f"{name} is within 0.1 V of a rail at the end (from {np.min(pin[tail]):.3f} to {np.max(pin[tail]):.3f} V): clipped")
    inside = time <= end
    settle_at = last_exit(time[inside], differential[inside], final, 0.01, pd_fall)
    return {"ready": ready_at - pd_fall, "settle": settle_at - pd_fall, "wake": max(ready_at, settle_at) - pd_fall, "final": final}


def bias_settle(record, vddd, pd_fall, end, names=("xdut.xcore.vcm", "xdut.xcore.vgb", "idda")):
    """Seconds from bias_en rising until every named column stays within 1 % of its final value.

    The final value is the mean of the window's last 0.5 us. The band is judged up to 5 ns before the IF
    release, since the release switches start to move the supply current before their enable crosses
    mid-supply; a column still outside the band there is judged over the whole window instead.
    """
    time = column(record, "time")
    enable_at = first_rise(time, column(record, "xdut.bias_en"), vddd / 2, after=pd_fall)
    release_at = first_rise(time, column(record, "xdut.if_rst_n"), vddd / 2, after=pd_fall)
    if not enable_at < release_at < end:
        raise MeasureError(f"bias_en at {enable_at * 1e6:.3f} us and the IF release at {release_at * 1e6:.3f} us are out of order")
    tail = (time >= end - 0.5e-6) & (time <= end)
    latest = enable_at
    for name in names:
        values = column(record, name)
        final = float(np.mean(values[tail]))
        if final == 0:
            raise MeasureError(f"{name} ends at zero, so it has no 1 % band")
        before = time < release_at - RELEASE_GUARD
        if abs(values[before][-1] - final) <= 0.01 * abs(final):
            exit_at = last_exit(time[before], values[before], final, 0.01, enable_at)
        else:
            inside = time <= end
            exit_at = last_exit(time[inside], values[inside], final, 0.01, enable_at)
        latest = max(latest, exit_at)
    return latest - enable_at


def startup(record, enable, share=0.02):
    """Start-up of a reference current: seconds from the enable edge until it stays within share of final, and final (A)."""
    time, current = column(record, "time"), column(record, "iref")
    if time[-1] < enable + 1.2e-6:
        raise MeasureError(f"the record ends {(time[-1] - enable) * 1e6:.3f} us after the enable, short of 1.2 us")
    tail = time >= time[-1] - 0.4e-6
    before = (time >= time[-1] - 0.8e-6) & ~tail
    final, earlier = float(np.mean(current[tail])), float(np.mean(current[before]))
    if abs(final) < 1e-6:
        raise MeasureError(f"the final current is {final * 1e6:.3f} uA: the reference never started")
    if abs(earlier - final) > 0.002 * abs(final):
        raise MeasureError(f"the current still drifts by {abs(earlier - final) / abs(final) * 100:.2f} % over the last 0.8 us")
    return last_exit(time, current, final, share, enable) - enable, final


def worst_wake(phases):
    """The phase with the later wake; the ready margin (READY less settling) is the smallest of all phases."""
    if not phases:
        raise MeasureError("no phase was measured")
    worst = max(phases, key=lambda one: one["wake"])
    margin = min(one["ready"] - one["settle"] for one in phases)
    return worst, margin


def larger(first, second):
    return first if first >= second else second


# COMMANDS

def _record(folder, name):
    return read_record(Path(folder) / name)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def command_wake(args):
    record = _record(args.dir, args.record)
    windows = wake_windows(record, args.vddd)
    if len(windows) != args.wakes:
        raise MeasureError(f"PD falls {len(windows)} times in the record, not {args.wakes}")
    phases = [wake(record, args.vdd, args.vddd, fall, end) for fall, end in windows]
    worst, margin = worst_wake(phases)
    settle = max(bias_settle(record, args.vddd, fall, end) for fall, end in windows)
    report({"wake_us": worst["wake"] * 1e6, "ready_us": max(one["ready"] for one in phases) * 1e6,
            "settle_us": max(one["settle"] for one in phases) * 1e6, "final_mv": worst["final"] * 1e3,
            "ready_margin_ns": margin * 1e9, "bias_settle_ns": settle * 1e9})


def command_iq_wake(args):
    record = _record(args.dir, args.record)
    windows = wake_windows(record, args.vddd)
    if len(windows) != args.wakes:
        raise MeasureError(f"PD falls {len(windows)} times in the record, not {args.wakes}")
    phases = [wake(record, args.vdd, args.vddd, fall, end, pins) for fall, end in windows
              for pins in (("ifip", "ifin"), ("ifqp", "ifqn"))]
    worst, margin = worst_wake(phases)
    settle = max(bias_settle(record, args.vddd, fall, end) for fall, end in windows)
    report({"wake_us": worst["wake"] * 1e6, "ready_us": max(one["ready"] for one in phases) * 1e6,
            "settle_us": max(one["settle"] for one in phases) * 1e6,
            "final_mv": min(abs(one["final"]) for one in phases) * 1e3,
            "ready_margin_ns": margin * 1e9, "bias_settle_ns": settle * 1e9})


def command_startup(args):
    seconds, final = startup(_record(args.dir, args.record), args.enable)
    report({"start_us": seconds * 1e6, "ibias_ua": final * 1e6})


def conversion(record, rf_frequency, if_frequency, start):
    """Differential RF at the pins and differential IF over one whole IF period from start, as peak amplitudes."""
    time = column(record, "time")
    stop = start + 1 / if_frequency
    rf = tone(time, column(record, "rfp") - column(record, "rfn"), rf_frequency, start, stop)
    intermediate = tone(time, column(record, "ifp") - column(record, "ifn"), if_frequency, start, stop)
    if abs(rf) < RF_FLOOR:
        raise MeasureError(f"no RF at the RF pins: {abs(rf) * 1e6:.3g} uV at {rf_frequency:.6g} Hz")
    return abs(rf), abs(intermediate)


def command_gain(args):
    record = _record(args.dir, args.record)
    ready_at = first_rise(column(record, "time"), column(record, "ready"), args.vddd / 2)
    rf, intermediate = conversion(record, args.rf_frequency, args.if_frequency, ready_at + args.delay)
    report({"gain_db": decibels(intermediate / rf), "ready_us": (ready_at - args.pd_fall) * 1e6,
            "vrf_mv": rf * 1e3, "vif_mv": intermediate * 1e3})


def command_iq_gain(args):
    record = _record(args.dir, args.record)
    ready_at = first_rise(column(record, "time"), column(record, "ready"), args.vddd / 2)
    figures = pair_conversion(record, args.rf_frequency, args.if_frequency, ready_at + args.delay)
    report(figures | {"ready_us": (ready_at - args.pd_fall) * 1e6})


def command_iq_conversion(args):
    record = _record(args.dir, args.record)
    gates = pair_lo(gate_drives(record, args.lo_frequency, args.periods))
    outputs = pair_conversion(record, args.rf_frequency, args.if_frequency, args.start)
    report({"gate_" + name: gates[name] for name in ("iq_phase_deg", "iq_phase_err_deg", "iq_amp_db", "vgate_min_v")}
           | {"if_" + name if name.startswith("iq_") else name: value for name, value in outputs.items()})


def command_iq_lo(args):
    record = _record(args.dir, args.record)
    report(pair_lo(gate_drives(record, args.frequency, args.periods)) | pair_levels(record, args.periods, args.frequency)
           | {"gate_peak_v": gate_stress(record)})


def command_isolation(args):
    record = _record(args.dir, args.record)
    time = column(record, "time")
    stop = time[-1]
    start = stop - args.periods / args.frequency
    gates = [tone(time, column(record, name), args.frequency, start, stop) for name in ("lop", "lon")]
    nodes = [tone(time, column(record, name), args.frequency, start, stop) for name in ("ifqp", "ifqn")]
    window = time >= start
    # Without mismatch the differential leak is zero by symmetry, so its amplitude is floored at 1 fV.
    report({"iso_db": decibels(min(map(abs, gates)) / max(map(abs, nodes))),
            "iso_dm_db": decibels(abs(gates[0] - gates[1]) / max(abs(nodes[0] - nodes[1]), 1e-15)),
            "vgate_mv": min(map(abs, gates)) * 1e3, "vleak_uv": max(map(abs, nodes)) * 1e6,
            "phase_err_deg": balance(*gates)["phase_err_deg"], "lom_mv": float(np.mean(column(record, "lom")[window])) * 1e3})


def balance(positive, negative):
    """Peak amplitudes of two antiphase tones, their phase error from 180 degrees and their amplitude ratio in dB."""
    return {"vlop_v": abs(positive), "vlon_v": abs(negative), "phase_err_deg": math.degrees(np.angle(-positive / negative)),
            "amp_err_db": decibels(abs(positive) / abs(negative))}


def quadrature_error(leading, lagging):
    """Degrees by which one tone leads the other, less 90, wrapped to -180 to 180."""
    if leading == 0 or lagging == 0:
        raise MeasureError("a tone of zero amplitude has no phase")
    return (math.degrees(np.angle(leading / lagging)) - 90 + 180) % 360 - 180


def image_rejection_db(gain_ratio, phase_error_deg):
    """Image rejection of a quadrature pair with the given gain ratio and phase error from 90 degrees."""
    if not gain_ratio > 0 or not math.isfinite(gain_ratio):
        raise MeasureError(f"a gain ratio of {gain_ratio:g} has no image rejection")
    cross = 2 * gain_ratio * math.cos(math.radians(phase_error_deg))
    wanted, image = 1 + gain_ratio ** 2 + cross, 1 + gain_ratio ** 2 - cross
    if image <= 0:
        return math.inf
    return 10 * math.log10(wanted / image)


def gate_drives(record, frequency, periods):
    """Complex LO tones of the four gates and four ring IF nodes of a quadrature pair over the last whole periods."""
    time = column(record, "time")
    stop = time[-1]
    start = stop - periods / frequency
    names = ("lopi", "loni", "lopq", "lonq", "ringip", "ringin", "ringqp", "ringqn")
    return {name: tone(time, column(record, name), frequency, start, stop) for name in names}


def pair_lo(tones):
    """Gate amplitudes, I/Q phase error of the differential gate drives (Q lagging I), their amplitude
    ratio and the single-ended isolation of each ring."""
    drive_i, drive_q = tones["lopi"] - tones["loni"], tones["lopq"] - tones["lonq"]
    isolation = {}
    for ring in ("i", "q"):
        gates = [abs(tones[f"lop{ring}"]), abs(tones[f"lon{ring}"])]
        leak = max(abs(tones[f"ring{ring}p"]), abs(tones[f"ring{ring}n"]))
        isolation[ring] = decibels(min(gates) / leak)
    error = quadrature_error(drive_i, drive_q)
    return {"vgate_min_v": min(abs(tones[name]) for name in ("lopi", "loni", "lopq", "lonq")),
            "iq_phase_deg": abs(error), "iq_phase_err_deg": error, "iq_amp_db": decibels(abs(drive_i) / abs(drive_q)),
            "iso_i_db": isolation["i"], "iso_q_db": isolation["q"], "iso_db": min(isolation.values()),
            "balance_i_deg": balance(tones["lopi"], tones["loni"])["phase_err_deg"],
            "balance_q_deg": balance(tones["lopq"], tones["lonq"])["phase_err_deg"]}


def farthest(values):
    """The value farthest from zero, with its sign; a tie keeps the first."""
    if not values:
        raise MeasureError("no value to choose from")
    return max(values, key=abs)


def pair_levels(record, periods, frequency):
    """DC levels of the four TIA inputs and of both TIAs' output common mode less VCM, in mV, the farthest of each
    with its sign, as means over the last whole LO periods."""
    time = column(record, "time")
    window = time >= time[-1] - periods / frequency
    mean = {name: float(np.mean(column(record, name)[window])) for name in
            ("vcm", "ringip", "ringin", "ringqp", "ringqn", "ifip", "ifin", "ifqp", "ifqn")}
    inputs = [mean[name] - mean["vcm"] for name in ("ringip", "ringin", "ringqp", "ringqn")]
    outputs = [(mean[f"if{channel}p"] + mean[f"if{channel}n"]) / 2 - mean["vcm"] for channel in ("i", "q")]
    return {"input_level_mv": farthest(inputs) * 1e3, "output_level_mv": farthest(outputs) * 1e3}


def gate_stress(record):
    """Peak gate-to-channel voltage of the four gate nodes over the whole record, the channel at VCM."""
    vcm = column(record, "vcm")
    return max(float(np.max(column(record, name) - vcm)) for name in ("lopi", "loni", "lopq", "lonq"))


def pair_conversion(record, rf_frequency, if_frequency, start):
    """Gains of both channels, their ratio and the I/Q phase error of the IF outputs over one IF period.

    With RF above the LO and the Q gates lagging the I gates, the Q output leads the I output by 90 degrees.
    """
    time = column(record, "time")
    stop = start + 1 / if_frequency
    rf = tone(time, column(record, "rfp") - column(record, "rfn"), rf_frequency, start, stop)
    if abs(rf) < RF_FLOOR:
        raise MeasureError(f"no RF at the RF pins: {abs(rf) * 1e6:.3g} uV at {rf_frequency:.6g} Hz")
    outputs = {channel: tone(time, column(record, f"if{channel}p") - column(record, f"if{channel}n"), if_frequency, start, stop)
               for channel in ("i", "q")}
    gain_i, gain_q = (decibels(abs(outputs[channel]) / abs(rf)) for channel in ("i", "q"))
    error = quadrature_error(outputs["q"], outputs["i"])
    return {"gain_i_db": gain_i, "gain_q_db": gain_q, "gain_db": min(gain_i, gain_q), "iq_gain_db": abs(gain_i - gain_q),
            "iq_phase_deg": abs(error), "iq_phase_err_deg": error,
            "image_db": image_rejection_db(abs(outputs["q"]) / abs(outputs["i"]), error), "vrf_mv": abs(rf) * 1e3}


def command_balance(args):
    record = _record(args.dir, args.record)
    time = column(record, "time")
    stop = time[-1]
    start = stop - args.periods / args.frequency
    positive, negative = (tone(time, column(record, name), args.frequency, start, stop) for name in ("lop", "lon"))
    report(balance(positive, negative))


def command_trim_step(args):
    """Balun phase error over whole LO periods before the first TRIM step and after the return step."""
    record = _record(args.dir, args.record)
    time = column(record, "time")
    span = args.periods / args.frequency
    phases = []
    for stop in (args.before, args.after):
        gates = [tone(time, column(record, name), args.frequency, stop - span, stop) for name in ("lop", "lon")]
        phases.append(balance(*gates)["phase_err_deg"])
    report({"phase_before_deg": phases[0], "phase_after_deg": phases[1], "phase_return_deg": abs(phases[1] - phases[0])})


def command_larger(args):
    text = (Path(args.dir) / args.log).read_text(errors="replace") if (Path(args.dir) / args.log).is_file() else None
    if text is None:
        raise MeasureError(f"no log {args.log} in {args.dir}")
    first, second = (logged_value(text, name) for name in args.names)
    report({args.out: larger(first, second)})


def command_iip2(args):
    plus, minus = _record(args.dir, args.plus), _record(args.dir, args.minus)
    figures = {}
    for channel in args.channels or [""]:
        pins, name = (f"if{channel}p", f"if{channel}n"), f"_{channel}" if channel else ""
        result = two_tone(plus, minus, args.first_frequency, args.second_frequency, args.if_frequency, args.start,
                          args.periods, pins)
        if result["fundamental_v"] < RF_FLOOR:
            raise MeasureError(f"no fundamental at {pins[0]}, {pins[1]}: {result['fundamental_v'] * 1e6:.3g} uV")
        if result["im2_v"] == 0:
            raise MeasureError("the two runs give the same IF output, so the record has no second-order product")
        figures |= {f"iip2{name}_dbm": intercept_dbm(result["fundamental"], result["second"], args.source_resistance),
                    f"fund{name}_mv": result["fundamental_v"] * 1e3, f"im2{name}_uv": result["im2_v"] * 1e6}
    report(figures | {"tone_emf_mv": result["emf_v"] * 1e3})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m macdor.measure")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder")
    sub = parser.add_subparsers(dest="what", required=True)
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    digital = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "nan")))

    one = sub.add_parser("wake")
    one.add_argument("--record", default="wake.txt")
    one.add_argument("--wakes", type=int, default=2)
    one.add_argument("--vdd", type=float, default=supply)
    one.add_argument("--vddd", type=float, default=digital)
    one.set_defaults(run=command_wake)

    one = sub.add_parser("startup")
    one.add_argument("--record", default="startup.txt")
    one.add_argument("--enable", type=float, default=100e-9)
    one.set_defaults(run=command_startup)

    one = sub.add_parser("gain")
    one.add_argument("--record", default="macro.txt")
    one.add_argument("--rf-frequency", type=float, default=5.81e9)
    one.add_argument("--if-frequency", type=float, default=10e6)
    one.add_argument("--delay", type=float, default=50e-9)
    one.add_argument("--pd-fall", type=float, default=0.0)
    one.add_argument("--vddd", type=float, default=digital)
    one.set_defaults(run=command_gain)

    one = sub.add_parser("iq_wake")
    one.add_argument("--record", default="iq_wake.txt")
    one.add_argument("--wakes", type=int, default=2)
    one.add_argument("--vdd", type=float, default=supply)
    one.add_argument("--vddd", type=float, default=digital)
    one.set_defaults(run=command_iq_wake)

    one = sub.add_parser("iq_gain")
    one.add_argument("--record", default="iq_macro.txt")
    one.add_argument("--rf-frequency", type=float, default=5.81e9)
    one.add_argument("--if-frequency", type=float, default=10e6)
    one.add_argument("--delay", type=float, default=50e-9)
    one.add_argument("--pd-fall", type=float, default=0.0)
    one.add_argument("--vddd", type=float, default=digital)
    one.set_defaults(run=command_iq_gain)

    one = sub.add_parser("iq_conversion")
    one.add_argument("--record", default="iq_conversion.txt")
    one.add_argument("--lo-frequency", type=float, default=5.8e9)
    one.add_argument("--rf-frequency", type=float, default=5.81e9)
    one.add_argument("--if-frequency", type=float, default=10e6)
    one.add_argument("--periods", type=int, default=58)
    one.add_argument("--start", type=float, default=60e-9, help="start of the IF period")
    one.set_defaults(run=command_iq_conversion)

    one = sub.add_parser("iq_lo")
    one.add_argument("--record", default="iq_lo.txt")
    one.add_argument("--frequency", type=float, default=5.8e9)
    one.add_argument("--periods", type=int, default=58)
    one.set_defaults(run=command_iq_lo)

    one = sub.add_parser("isolation")
    one.add_argument("--record", default="isolation.txt")
    one.add_argument("--frequency", type=float, default=5.8e9)
    one.add_argument("--periods", type=int, default=58)
    one.set_defaults(run=command_isolation)

    one = sub.add_parser("balance")
    one.add_argument("--record", default="balun.txt")
    one.add_argument("--frequency", type=float, default=5.8e9)
    one.add_argument("--periods", type=int, default=10)
    one.set_defaults(run=command_balance)

    one = sub.add_parser("trim_step")
    one.add_argument("--record", default="trim_step.txt")
    one.add_argument("--frequency", type=float, default=5.8e9)
    one.add_argument("--periods", type=int, default=58)
    one.add_argument("--before", type=float, default=30e-9, help="end of the window before the first step")
    one.add_argument("--after", type=float, default=230e-9, help="end of the window after the return step")
    one.set_defaults(run=command_trim_step)

    one = sub.add_parser("iip2")
    one.add_argument("--plus", default="iip2_plus.txt")
    one.add_argument("--minus", default="iip2_minus.txt", help="the record with the second tone reversed")
    one.add_argument("--first-frequency", type=float, default=5.81e9)
    one.add_argument("--second-frequency", type=float, default=5.82e9)
    one.add_argument("--if-frequency", type=float, default=10e6)
    one.add_argument("--start", type=float, default=40e-9)
    one.add_argument("--periods", type=int, default=1)
    one.add_argument("--source-resistance", type=float, default=100.0)
    one.add_argument("--channels", nargs="+", choices=("i", "q"), help="the quadrature pair's channels, outputs ifXp and ifXn")
    one.set_defaults(run=command_iip2)

    one = sub.add_parser("larger")
    one.add_argument("--log", default="run.log")
    one.add_argument("--names", nargs=2, required=True)
    one.add_argument("--out", required=True)
    one.set_defaults(run=command_larger)

    args = parser.parse_args(argv)
    for name in ("vdd", "vddd"):
        if hasattr(args, name) and not math.isfinite(getattr(args, name)):
            parser.error(f"--{name} is needed (or SIGNOFF_{name.upper()})")
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
