"""Switching-function model of the MACDOR ring: conversion gain, DC offset, LO leakage and IIP2."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from macdor import measure
from macdor.measure import intercept_dbm

ROOT = Path(__file__).resolve().parents[1]
F_LO = 5.8e9
F_IF = 10e6
F_TONE = 20e6  # second RF tone at LO plus 20 MHz, so IM2 falls on the IF at 10 MHz
HARMONICS = 9  # conversion grid from -9 to +9 LO harmonics; the TIA bench measures the same grid
SAMPLES = 1024  # time points a LO period for the switching functions
R_SOURCE = 100.0  # floating differential RF source
R_PIN_BIAS = 500e3  # each RF pin to VCM in the core
DC_PROXY = 1e3  # the TIA bench's stand-in for DC
TWO_TONE_START = 100e-9  # the TIA's two-tone window, one IF period from here

# Each switch joins one RF pin to one IF node under one gate, as in spice/quad.spice
RING = {"rfp-ifqp": ("rfp", "ifqp", "lop"), "rfn-ifqn": ("rfn", "ifqn", "lop"),
        "rfp-ifqn": ("rfp", "ifqn", "lon"), "rfn-ifqp": ("rfn", "ifqp", "lon")}
RF_NODES = ("rfp", "rfn")
IF_NODES = ("ifqp", "ifqn")


class ModelError(Exception):
    """Bench data missing, garbled or out of range, or a simulation that failed."""


# SWITCHES

@dataclass(frozen=True)
class Switch:
    """Channel conductance of one switch against gate-to-channel voltage, with the channel at VCM.

    body is the change of conductance with channel potential at a fixed gate, which sets the switch's
    second-order current. channel is the gate-to-channel capacitance when the switch is on."""
    vgs: np.ndarray
    conductance: np.ndarray
    body: np.ndarray
    v_on: float  # gate-to-channel voltage at which ron is quoted (VDDA less VCM)
    overlap: float = 0.0  # gate to each terminal, F
    channel: float = 0.0  # gate to channel when on, F

    def __post_init__(self):
        if len(self.vgs) < 4 or np.any(np.diff(self.vgs) <= 0):
            raise ModelError("a switch law needs rising gate voltages")
        if not (len(self.conductance) == len(self.body) == len(self.vgs)):
            raise ModelError("a switch law has columns of unequal length")
        if not (self.vgs[0] <= self.v_on <= self.vgs[-1]):
            raise ModelError(f"the switch law does not reach its on voltage {self.v_on:.3f} V")

    def g(self, vgs):
        return np.interp(vgs, self.vgs, self.conductance, left=self.conductance[0], right=self.conductance[-1])

    def dg_dchannel(self, vgs):
        return np.interp(vgs, self.vgs, self.body, left=self.body[0], right=self.body[-1])

    @property
    def ron(self):
        return 1 / self.g(self.v_on)

    @property
    def vth(self):
        """Threshold by linear extrapolation from the point of steepest rise."""
        slope = np.gradient(self.conductance, self.vgs)
        peak = int(np.argmax(slope))
        return float(self.vgs[peak] - self.conductance[peak] / slope[peak])

    def moved(self, vth=None, ron=None):
        """The same switch with its threshold moved to vth and its current factor set for ron."""
        shift = 0.0 if vth is None else vth - self.vth
        vgs = self.vgs + shift
        moved = replace(self, vgs=vgs)
        if vgs[0] > self.v_on or vgs[-1] < self.v_on:
            raise ModelError(f"a threshold of {vth:.3f} V moves the switch law past its on voltage")
        scale = 1.0 if ron is None else moved.ron / ron
        return replace(moved, conductance=self.conductance * scale, body=self.body * scale)

    def charge(self, vgs):
        """Channel charge, taken proportional to conductance and equal to channel * (v_on - vth) when on."""
        return self.channel * (self.v_on - self.vth) * self.g(vgs) * self.ron


def ideal_switch(ron, vth, v_on=1.0, points=4001):
    """A switch that conducts 1/ron above its threshold and nothing below, with no body effect or charge.

    Exactly at the threshold it conducts half, so two antiphase gates sampled at their crossing still
    add up to one switch on."""
    vgs = vth + np.linspace(-2.0, 2.0, points)
    return Switch(vgs, (1 + np.sign(vgs - vth)) / (2 * ron), np.zeros(points), v_on)


# LO DRIVE

@dataclass(frozen=True)
class Drive:
    """Gate waveforms as complex peak amplitudes of their harmonics; index 0 is the DC level."""
    lop: tuple
    lon: tuple

    @classmethod
    def balanced(cls, vgb, amplitude, amplitude_error_db=0.0, phase_error_deg=0.0):
        """Antiphase sinusoids; LOP is larger by the amplitude error and leads LON's antiphase by the phase error."""
        ratio = 10 ** (amplitude_error_db / 20)
        lop = amplitude * math.sqrt(ratio) * np.exp(1j * math.radians(phase_error_deg) / 2)
        lon = -amplitude / math.sqrt(ratio) * np.exp(-1j * math.radians(phase_error_deg) / 2)
        return cls((vgb, lop), (vgb, lon))

    @property
    def phase_error_deg(self):
        return math.degrees(np.angle(-self.lop[1] / self.lon[1]))

    @property
    def amplitude_error_db(self):
        return 20 * math.log10(abs(self.lop[1]) / abs(self.lon[1]))

    def waveform(self, gate, time):
        harmonics = getattr(self, gate)
        wave = np.full_like(time, float(np.real(harmonics[0])))
        for k, amplitude in enumerate(harmonics[1:], start=1):
            wave += np.real(amplitude * np.exp(1j * k * 2 * np.pi * F_LO * time))
        return wave


# IF AMPLIFIER

@dataclass(frozen=True)
class Amplifier:
    """The TIA seen from the ring: input impedance matrix and transimpedance to the differential output.

    impedance(f) is 2x2 (IFQP, IFQN), transimpedance(f) a row of 2, both for unit current into each input."""
    frequencies: np.ndarray
    impedances: np.ndarray  # (frequencies, 2, 2)
    transimpedances: np.ndarray  # (frequencies, 2)
    input_level: float = 0.0  # DC level of the inputs, which the ring's channels take
    reference_level: float = 0.0  # VCM
    output_level: float = 0.0  # output common mode
    second_order: complex = 0j  # output at f2 - f1 per V(f2) conj(V(f1)) of the output, 1/V

    def _index(self, frequency):
        index = int(np.argmin(np.abs(self.frequencies - abs(frequency))))
        if abs(self.frequencies[index] - abs(frequency)) > 1e-6 * max(abs(frequency), 1e6):
            raise ModelError(f"the TIA data hold no point at {abs(frequency):.6g} Hz")
        return index

    def impedance(self, frequency):
        value = self.impedances[self._index(frequency)]
        return np.conj(value) if frequency < 0 else value

    def transimpedance(self, frequency):
        value = self.transimpedances[self._index(frequency)]
        return np.conj(value) if frequency < 0 else value

    def common_mode_impedance(self, frequency):
        """Common-mode voltage of the inputs for a unit current into each."""
        z = self.impedance(frequency)
        return abs(z[0, 0] + z[0, 1] + z[1, 0] + z[1, 1]) / 2

    def conversion_to_common_mode(self, frequency):
        """Common-mode voltage of the inputs for a unit current into INP and out of INN."""
        z = self.impedance(frequency)
        return abs(z[0, 0] - z[0, 1] + z[1, 0] - z[1, 1]) / 2

    def figures(self):
        return {"z_cm_10_ohm": self.common_mode_impedance(F_IF), "z_cm_20_ohm": self.common_mode_impedance(F_TONE),
                "dm_to_cm_ohm": max(self.conversion_to_common_mode(F_IF), self.conversion_to_common_mode(F_TONE)),
                "input_level_mv": 1e3 * (self.input_level - self.reference_level),
                "output_level_mv": 1e3 * (self.output_level - self.reference_level)}

    @classmethod
    def from_gain(cls, feedback, gain, frequencies):
        """Two single-ended inverting stages of open-loop gain `gain` around `feedback` ohms, at every frequency."""
        frequencies = np.asarray(sorted(set(abs(f) for f in frequencies)))
        count = len(frequencies)
        impedances = np.zeros((count, 2, 2), complex)
        impedances[:, 0, 0] = impedances[:, 1, 1] = feedback / (1 + gain)
        transimpedances = np.zeros((count, 2), complex)
        transimpedances[:, 0] = feedback * gain / (1 + gain)
        transimpedances[:, 1] = -feedback * gain / (1 + gain)
        return cls(frequencies, impedances, transimpedances)

    @classmethod
    def ideal(cls, feedback, frequencies):
        frequencies = np.asarray(sorted(set(abs(f) for f in frequencies)))
        transimpedances = np.tile([feedback, -feedback], (len(frequencies), 1)).astype(complex)
        return cls(frequencies, np.zeros((len(frequencies), 2, 2), complex), transimpedances)


def grid(offset):
    return offset + F_LO * np.arange(-HARMONICS, HARMONICS + 1)


def all_grids():
    return np.concatenate([grid(offset) for offset in (DC_PROXY, F_IF, F_TONE)])


# RING

@dataclass
class Ring:
    switches: dict  # name in RING to Switch
    drive: Drive
    amplifier: Amplifier
    source_resistance: float = R_SOURCE
    pin_capacitance: float = 0.0
    samples: int = SAMPLES
    _time: np.ndarray = field(init=False, repr=False)

    def __post_init__(self):
        missing = set(RING) - set(self.switches)
        if missing:
            raise ModelError(f"no data for switch {', '.join(sorted(missing))}")
        self._time = np.arange(self.samples) / (self.samples * F_LO)

    # SWITCHING FUNCTIONS
    def _fourier(self, wave):
        """Two-sided Fourier coefficients of one LO period, indices -2N to 2N."""
        spectrum = np.fft.fft(wave) / self.samples
        indices = np.arange(-2 * HARMONICS, 2 * HARMONICS + 1)
        return spectrum[indices % self.samples]

    def _gate(self, name):
        """Gate-to-channel voltage of one switch over a LO period."""
        return self.drive.waveform(RING[name][2], self._time) - self.amplifier.input_level

    def conductance(self, name):
        """g(t) of one switch over a LO period, as Fourier coefficients; the channel sits at VCM."""
        return self._fourier(self.switches[name].g(self._gate(name)))

    def body(self, name):
        return self._fourier(self.switches[name].dg_dchannel(self._gate(name)))

    def charge_current(self, name):
        """Displacement current that the gate drives into each terminal of a switch, on the DC grid."""
        switch = self.switches[name]
        gate = self._gate(name)
        charge = self._fourier(switch.overlap * gate + switch.charge(gate) / 2)
        harmonic = np.arange(-2 * HARMONICS, 2 * HARMONICS + 1)
        return 1j * 2 * np.pi * F_LO * harmonic * charge

    # CONVERSION MATRICES
    @staticmethod
    def _toeplitz(coefficients):
        size = 2 * HARMONICS + 1
        n, m = np.meshgrid(np.arange(size), np.arange(size), indexing="ij")
        return coefficients[n - m + 2 * HARMONICS]

    def solve(self, offset, emf=None, injected=None):
        """Node voltages and TIA currents on the grid offset + n LO.

        Unknowns per harmonic: V(rfp), V(rfn), I(ifqp), I(ifqn), the currents flowing into the TIA.
        emf is the source's differential EMF per harmonic; injected maps a node to currents flowing into it."""
        size = 2 * HARMONICS + 1
        frequencies = grid(offset)
        impedance = np.array([self.amplifier.impedance(f) for f in frequencies])
        block = {node: slice(index * size, (index + 1) * size)
                 for index, node in enumerate(RF_NODES + IF_NODES)}
        matrix = np.zeros((4 * size, 4 * size), complex)
        rhs = np.zeros(4 * size, complex)

        # IF node voltage as a map from the TIA currents
        def if_voltage(node):
            row = IF_NODES.index(node)
            maps = {}
            for column, other in enumerate(IF_NODES):
                maps[other] = np.diag(impedance[:, row, column])
            return maps

        for name, (rf, intermediate, _) in RING.items():
            g = self._toeplitz(self.conductance(name))
            drop = if_voltage(intermediate)
            # current from the RF pin into the IF node
            for row_node, sign in ((rf, 1), (intermediate, -1)):
                matrix[block[row_node], block[rf]] += sign * g
                for other, z in drop.items():
                    matrix[block[row_node], block[other]] -= sign * g @ z

        # RF source and pin bias
        admittance = 1 / self.source_resistance
        for node, sign in (("rfp", 1), ("rfn", -1)):
            matrix[block[node], block[node]] += np.eye(size) * (admittance + 1 / R_PIN_BIAS)
            matrix[block[node], block["rfn" if node == "rfp" else "rfp"]] -= np.eye(size) * admittance
            matrix[block[node], block[node]] += np.diag(1j * 2 * np.pi * frequencies * self.pin_capacitance)
            if emf is not None:
                rhs[block[node]] += sign * np.asarray(emf) * admittance

        # TIA takes the IF node currents
        for node in IF_NODES:
            matrix[block[node], block[node]] += np.eye(size)

        # each row: current leaving the node equals current injected into it
        for node, current in (injected or {}).items():
            rhs[block[node]] += np.asarray(current)

        solution = np.linalg.solve(matrix, rhs)
        result = {node: solution[block[node]] for node in RF_NODES}
        currents = np.stack([solution[block[node]] for node in IF_NODES])
        for row, node in enumerate(IF_NODES):
            result[node] = np.einsum("fj,jf->f", impedance[:, row, :], currents)
        result["current"] = currents
        center = HARMONICS
        result["output"] = self.amplifier.transimpedance(frequencies[center]) @ currents[:, center]
        return result

    def _tone(self, offset):
        emf = np.zeros(2 * HARMONICS + 1, complex)
        emf[HARMONICS + 1] = 1.0
        return self.solve(offset, emf=emf)

    # FIGURES
    def gain(self):
        """Complex voltage gain from the differential RF pins at LO plus IF to the differential IF output."""
        solved = self._tone(F_IF)
        pins = solved["rfp"][HARMONICS + 1] - solved["rfn"][HARMONICS + 1]
        return solved["output"] / pins

    def gain_db(self):
        return measure.decibels(abs(self.gain()))

    def _feedthrough(self):
        """The ring solved on the DC grid with the gate feedthrough of every switch as its sources."""
        injected = {node: 0 for node in RF_NODES + IF_NODES}
        for name, (rf, intermediate, _) in RING.items():
            current = self.charge_current(name)[HARMONICS:3 * HARMONICS + 1]
            injected[rf] = injected[rf] + current
            injected[intermediate] = injected[intermediate] + current
        return self.solve(DC_PROXY, injected=injected)

    def dc_offset(self):
        """Differential output at DC from the gate feedthrough mixed down by the ring, V."""
        return float(np.real(self._feedthrough()["output"]))

    def lo_leakage_db(self):
        """Smaller gate amplitude over larger IF-node amplitude at the LO, as the isolation bench takes it."""
        solved = self._feedthrough()
        leak = max(abs(solved[node][HARMONICS + 1]) for node in IF_NODES)
        gate = min(abs(self.drive.lop[1]), abs(self.drive.lon[1]))
        return measure.decibels(gate / max(leak, 1e-18))

    def im2_parts(self):
        """The ring's and the TIA's parts of the differential IF output at f2 - f1, for two tones of unit
        EMF at LO + 10 MHz and LO + 20 MHz."""
        first, second = self._tone(F_IF), self._tone(F_TONE)
        size = 2 * HARMONICS + 1

        def square(node):
            # the f2 - f1 part of v(t)^2 on the IF grid: sum over q of V2[q + m] conj(V1[q])
            product = np.zeros(size, complex)
            for m in range(-HARMONICS, HARMONICS + 1):
                for q in range(-HARMONICS, HARMONICS + 1):
                    if -HARMONICS <= q + m <= HARMONICS:
                        product[m + HARMONICS] += second[node][q + m + HARMONICS] * np.conj(first[node][q + HARMONICS])
            return product

        squares = {node: square(node) for node in RF_NODES + IF_NODES}
        injected = {node: np.zeros(size, complex) for node in RF_NODES + IF_NODES}
        for name, (rf, intermediate, _) in RING.items():
            body = self._toeplitz(self.body(name))
            current = 0.5 * body @ (squares[rf] - squares[intermediate])
            injected[rf] = injected[rf] - current
            injected[intermediate] = injected[intermediate] + current
        ring = self.solve(F_IF, injected=injected)["output"]

        # the TIA's own product of its two output tones
        own = self.amplifier.second_order * second["output"] * np.conj(first["output"])
        return ring, own

    def im2_output(self):
        """Differential IF output at f2 - f1 for two tones of unit EMF at LO + 10 MHz and LO + 20 MHz."""
        return sum(self.im2_parts())

    def iip2_dbm(self, product=None):
        """Input second-order intercept as available power of the RF source, dBm."""
        product = self.im2_output() if product is None else product
        return intercept_dbm(abs(self._tone(F_IF)["output"]), abs(product), self.source_resistance)

    def iip2_parts_dbm(self):
        """The intercepts of the ring's own product and of the TIA's alone, dBm."""
        ring, own = self.im2_parts()
        return self.iip2_dbm(ring), self.iip2_dbm(own)

    def table(self):
        return {"gain_db": self.gain_db(), "dc_offset_mv": self.dc_offset() * 1e3, "lo_leakage_db": self.lo_leakage_db(),
                "iip2_dbm": self.iip2_dbm(), "iip2_ring_dbm": self.iip2_parts_dbm()[0],
                "iip2_tia_dbm": self.iip2_parts_dbm()[1], "phase_error_deg": self.drive.phase_error_deg,
                "amplitude_error_db": self.drive.amplitude_error_db,
                **{f"ron_{name.replace('-', '_')}": switch.ron for name, switch in self.switches.items()},
                **{f"vth_{name.replace('-', '_')}": switch.vth for name, switch in self.switches.items()}}


# BENCH DATA

SWITCH_COLUMNS = {"rfp-ifqp": ("rfp", "g_lop"), "rfp-ifqn": ("rfp", "g_lon"),
                  "rfn-ifqn": ("rfn", "g_lop"), "rfn-ifqp": ("rfn", "g_lon")}


def _record(folder, name):
    try:
        return measure.read_record(Path(folder) / name)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def _logged(folder, log, name):
    path = Path(folder) / log
    if not path.is_file():
        raise ModelError(f"no log {path}")
    try:
        return measure.logged_value(path.read_text(errors="replace"), name)
    except measure.MeasureError as error:
        raise ModelError(f"{path}: {error}") from None


def read_switches(folder, log="model_switch.log"):
    """The four switch laws from the gate sweeps at the channel 20 mV low, at VCM and 20 mV high."""
    vdd, vcm = _logged(folder, log, "vdda_v"), _logged(folder, log, "vcm_v")
    cgate_on, cgate_off = _logged(folder, log, "cgate_on"), _logged(folder, log, "cgate_off")
    if not 0 < cgate_off < cgate_on:
        raise ModelError(f"gate capacitance {cgate_off:.3g} F off and {cgate_on:.3g} F on is not a switch")
    switches = {}
    for name, (side, column) in SWITCH_COLUMNS.items():
        low, mid, high = (_record(folder, f"switch_{side}_{shift}.txt") for shift in ("low", "mid", "high"))
        if not len(low["vgs"]) == len(mid["vgs"]) == len(high["vgs"]):
            raise ModelError(f"the {side} sweeps have unequal lengths")
        span = low["vgs"] - high["vgs"]
        if np.any(np.abs(span - span[0]) > 1e-6) or not 0.01 < span[0] < 0.1:
            raise ModelError(f"the {side} sweeps do not move the channel by one fixed step")
        body = (measure.column(high, column) - measure.column(low, column)) / span
        switches[name] = Switch(mid["vgs"], measure.column(mid, column), body, vdd - vcm,
                                overlap=cgate_off / 4, channel=(cgate_on - cgate_off) / 2)
    for name, switch in switches.items():
        if not 1 < switch.ron < 1e3:
            raise ModelError(f"switch {name} has an on-resistance of {switch.ron:.4g} ohm")
    return switches


def _mean(time, values, start, stop):
    inner = (time > start) & (time < stop)
    edges = np.concatenate(([start], time[inner], [stop]))
    wave = np.interp(edges, time, values)
    return float(np.sum((wave[1:] + wave[:-1]) / 2 * np.diff(edges)) / (stop - start))


def read_drive(folder, record="balun.txt", periods=10, harmonics=3):
    """Gate waveforms at the quad over the record's last whole LO periods."""
    data = _record(folder, record)
    time = data["time"]
    stop = time[-1]
    start = stop - periods / F_LO
    waves = {}
    for gate in ("lop", "lon"):
        values = measure.column(data, gate)
        try:
            waves[gate] = (_mean(time, values, start, stop),
                           *(measure.tone(time, values, k * F_LO, start, stop) for k in range(1, harmonics + 1)))
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None
    drive = Drive(waves["lop"], waves["lon"])
    if min(abs(drive.lop[1]), abs(drive.lon[1])) < 0.1:
        raise ModelError(f"the gate swing is {min(abs(drive.lop[1]), abs(drive.lon[1])):.3g} V, the LO is not driving the quad")
    return drive


def complex_record(path, names):
    """An ngspice wrdata file of complex vectors: a scale, then a real and an imaginary column for each name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no record {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    expected = [lines[0][0]] + [name for name in names for _ in range(2)] if lines else None
    if not lines or [word.lower() for word in lines[0]] != expected:
        raise ModelError(f"{path} does not hold the columns {', '.join(names)}")
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise ModelError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 1 or data.shape[1] != 1 + 2 * len(names) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds no complete rows")
    return data[:, 0], {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}


def read_amplifier(folder, log="model_tia.log"):
    """Input impedance matrix and transimpedance from unit currents into each input on the three grids."""
    names = ("v(ifqp)", "v(ifqn)", "v(outp,outn)")
    columns = {}
    for side in ("p", "n"):
        frequencies, values = [], {name: [] for name in names}
        for grid_name in ("dc", "if", "tone"):
            for half in ("above", "below"):
                scale, data = complex_record(Path(folder) / f"tia_{side}_{grid_name}_{half}.txt", names)
                frequencies.append(scale)
                for name in names:
                    values[name].append(data[name])
        columns[side] = (np.concatenate(frequencies), {name: np.concatenate(parts) for name, parts in values.items()})
    frequencies = columns["p"][0]
    if len(frequencies) != len(columns["n"][0]) or np.any(np.abs(frequencies - columns["n"][0]) > 1):
        raise ModelError("the TIA records of the two inputs are not at the same frequencies")
    order = np.argsort(frequencies)
    impedances = np.zeros((len(frequencies), 2, 2), complex)
    transimpedances = np.zeros((len(frequencies), 2), complex)
    for column, side in enumerate(("p", "n")):
        values = columns[side][1]
        impedances[:, 0, column] = values["v(ifqp)"]
        impedances[:, 1, column] = values["v(ifqn)"]
        transimpedances[:, column] = values["v(outp,outn)"]
    amplifier = Amplifier(frequencies[order], impedances[order], transimpedances[order],
                          input_level=_logged(folder, log, "vin_v"), reference_level=_logged(folder, log, "vcm_v"),
                          output_level=_logged(folder, log, "vout_v"))
    for frequency in all_grids():
        amplifier.impedance(frequency)
    return amplifier


def read_tia_second_order(folder, records=("tia_two_plus.txt", "tia_two_minus.txt"), start=TWO_TONE_START):
    """The TIA's own product at 10 MHz per V(20 MHz) conj(V(10 MHz)) of its differential output, from two
    runs whose 20 MHz tone has opposite signs, over one IF period from start."""
    stop = start + 1 / F_IF
    firsts, seconds, outputs = [], [], []
    for name in records:
        data = _record(folder, name)
        time = data["time"]
        try:
            firsts.append(measure.tone(time, measure.column(data, "tone1"), F_IF, start, stop))
            seconds.append(measure.tone(time, measure.column(data, "tone2"), F_TONE, start, stop))
            output = measure.column(data, "outp") - measure.column(data, "outn")
            outputs.append({frequency: measure.tone(time, output, frequency, start, stop) for frequency in (F_IF, F_TONE)})
        except measure.MeasureError as error:
            raise ModelError(f"{name}: {error}") from None
    if min(abs(firsts[0]), abs(seconds[0])) < 0.1:
        raise ModelError(f"a TIA tone source is idle: {abs(firsts[0]):.3g} and {abs(seconds[0]):.3g} V")
    if abs(firsts[1] - firsts[0]) > 1e-2 * abs(firsts[0]):
        raise ModelError("the TIA's 10 MHz tone differs between the runs")
    if abs(seconds[1] + seconds[0]) > 1e-2 * abs(seconds[0]):
        raise ModelError("the TIA's 20 MHz tone is not reversed between the runs")

    # the sum of the runs holds the fundamental, the difference the 20 MHz tone and the product
    fundamental = (outputs[0][F_IF] + outputs[1][F_IF]) / 2
    tone = (outputs[0][F_TONE] - outputs[1][F_TONE]) / 2
    product = (outputs[0][F_IF] - outputs[1][F_IF]) / 2
    if min(abs(fundamental), abs(tone)) < 1e-3:
        raise ModelError(f"the TIA gives {abs(fundamental) * 1e3:.3g} and {abs(tone) * 1e3:.3g} mV for its two tones")
    return complex(product / (tone * np.conj(fundamental)))


def read_tia_offset(folder, record="tia_two_plus.txt", start=TWO_TONE_START):
    """Differential DC level of the TIA's output over one IF period from start, V."""
    data = _record(folder, record)
    time = data["time"]
    stop = start + 1 / F_IF
    if time[-1] < stop:
        raise ModelError(f"{record} ends at {time[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    try:
        output = measure.column(data, "outp") - measure.column(data, "outn")
    except measure.MeasureError as error:
        raise ModelError(f"{record}: {error}") from None
    return _mean(time, output, start, stop)


def transistor_gain_db(folder, record="core.txt", start=40e-9):
    """Gain of the core's own transient, RF pins at LO plus IF to the IF output, over one whole IF period."""
    data = _record(folder, record)
    try:
        rf, intermediate = measure.conversion(data, F_LO + F_IF, F_IF, start)
        return measure.decibels(intermediate / rf)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


# BLOCK BENCHES

LOG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                       r"Timestep too small|no such command|Unable to open input file|is not a valid .* line|"
                       r"^Undefined parameter|Unknown model type|Unable to find definition of model", re.M)


def deck_text(name, header, netlist, title):
    """A block deck of bench/ with the sign-off header and cells in place of its own, includes made absolute."""
    source = ROOT / "bench" / f"{name}.sp"
    if not source.is_file():
        raise ModelError(f"no deck {source}")
    lines = source.read_text().splitlines()[1:]
    body = [re.sub(r"^(\.include\s+)(\S+)", lambda match: match[1] + str((source.parent / match[2]).resolve()), line)
            for line in lines]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


def run_deck(name, folder, header, netlist):
    """Runs one block deck in the run folder; any ngspice error or a non-zero exit stops the model."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(name, header, netlist, f"MACDOR {name} for the ring model"))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    found = LOG_ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise ModelError(f"ngspice failed on {name}: {reason}; see {folder / (name + '.log')}")


def ring_from_folder(folder):
    amplifier = replace(read_amplifier(folder), second_order=read_tia_second_order(folder))
    return Ring(read_switches(folder), read_drive(folder), amplifier)


def figures(ring):
    table = {**ring.table(), **ring.amplifier.figures()}
    return {name: float(value) for name, value in table.items()}


def command_bench(args):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the sign-off header and cells")
    decks = ["model_switch", "model_balun", "model_tia"] + (["model_core"] if args.what == "gain" else [])
    for name in decks:
        run_deck(name, args.dir, header, netlist)
    ring = ring_from_folder(args.dir)
    result = figures(ring)
    if args.what == "gain":
        transistors = transistor_gain_db(args.dir)
        result = {"error_db": abs(result["gain_db"] - transistors), "model_gain_db": result["gain_db"],
                  "transistor_gain_db": transistors}
    measure.report(result)


def command_second_order(args):
    """The TIA's own product alone, from the two-tone records of model_tia already run."""
    measure.report({"h2_per_v": abs(read_tia_second_order(args.dir)), "offset_mv": read_tia_offset(args.dir) * 1e3})


def command_table(args):
    ring = ring_from_folder(args.dir)
    result = figures(ring)
    width = max(map(len, result))
    print(f"ring model from the block benches in {args.dir}")
    for name, value in result.items():
        print(f"  {name:<{width}}  {value:10.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m macdor.model")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder")
    sub = parser.add_subparsers(dest="command", required=True)
    bench = sub.add_parser("bench", help="run the block benches in the run folder, then the model")
    bench.add_argument("what", choices=["gain", "iip2"])
    bench.set_defaults(run=command_bench)
    table = sub.add_parser("table", help="the model's figures from block benches already run")
    table.set_defaults(run=command_table)
    second = sub.add_parser("second-order", help="the TIA's own product and output offset from its two-tone records")
    second.set_defaults(run=command_second_order)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
