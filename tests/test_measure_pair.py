import math

import numpy as np
import pytest

from macdor import measure
from macdor.measure import MeasureError

from test_measure import VDD, two_tone_record, two_wakes, write_record

LO = 5.8e9


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)}


# QUADRATURE AND IMAGE

@pytest.mark.parametrize("error", [1.5, -3.0])
def test_quadrature_error_of_a_leading_tone(error):
    lagging = 0.4 * np.exp(1j * 0.7)
    leading = 0.5 * np.exp(1j * (0.7 + math.radians(90 + error)))
    assert measure.quadrature_error(leading, lagging) == pytest.approx(error, abs=1e-9)
    # the tones swapped read as a pair near 180 degrees out, never as a small error
    assert abs(measure.quadrature_error(lagging, leading)) == pytest.approx(180 - abs(error), abs=1e-9)


def test_quadrature_error_refuses_a_dead_tone():
    with pytest.raises(MeasureError):
        measure.quadrature_error(0j, 1 + 0j)


def test_image_rejection_of_phase_and_of_gain_alone():
    # a phase error alone gives cot squared of half the error; a gain ratio alone ((1 + g) / (1 - g)) squared
    assert measure.image_rejection_db(1.0, 2.0) == pytest.approx(35.16, abs=0.01)
    ratio = 10 ** (0.3 / 20)
    assert measure.image_rejection_db(ratio, 0.0) == pytest.approx(35.26, abs=0.01)
    assert measure.image_rejection_db(1 / ratio, 0.0) == pytest.approx(35.26, abs=0.01)
    assert measure.image_rejection_db(ratio, 2.0) == pytest.approx(32.2, abs=0.1)
    assert measure.image_rejection_db(1.0, 0.0) == math.inf


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan])
def test_image_rejection_refuses_a_bad_ratio(ratio):
    with pytest.raises(MeasureError):
        measure.image_rejection_db(ratio, 1.0)


# GATE DRIVES

def gate_record(path, error, amplitudes=(0.55, 0.54, 0.53, 0.52), leaks=(2e-3, 1e-3, 4e-3, 3e-3),
                inputs=(0.282, 0.279, 0.285, 0.276), outputs=(0.29, 0.28, 0.27, 0.28)):
    time = np.linspace(0, 15e-9, 30001)
    phase_i, phase_q = 2 * np.pi * LO * time, 2 * np.pi * LO * time - math.radians(90 + error)
    columns = {"time": time,
               "lopi": 0.7 + amplitudes[0] * np.cos(phase_i), "loni": 0.7 - amplitudes[1] * np.cos(phase_i),
               "lopq": 0.7 + amplitudes[2] * np.cos(phase_q), "lonq": 0.7 - amplitudes[3] * np.cos(phase_q),
               "ringip": inputs[0] + leaks[0] * np.cos(phase_i), "ringin": inputs[1] + leaks[1] * np.cos(phase_i),
               "ringqp": inputs[2] + leaks[2] * np.cos(phase_q), "ringqn": inputs[3] + leaks[3] * np.cos(phase_q),
               "vcm": np.full_like(time, 0.28), "ifip": np.full_like(time, outputs[0]), "ifin": np.full_like(time, outputs[1]),
               "ifqp": np.full_like(time, outputs[2]) + 0.1 * np.cos(phase_q), "ifqn": np.full_like(time, outputs[3])}
    return write_record(path / "iq_lo.txt", columns)


@pytest.mark.parametrize("error", [1.2, -0.8])
def test_iq_lo_gives_the_gate_drives_figures(tmp_path, capsys, error):
    gate_record(tmp_path, error)
    assert measure.main(["--dir", str(tmp_path), "iq_lo"]) == 0
    figures = printed_figures(capsys)
    assert figures["iq_phase_err_deg"] == pytest.approx(error, abs=0.01)
    assert figures["iq_phase_deg"] == pytest.approx(abs(error), abs=0.01)
    assert figures["vgate_min_v"] == pytest.approx(0.52, abs=1e-4)
    assert figures["iq_amp_db"] == pytest.approx(20 * math.log10(1.09 / 1.05), abs=0.01)
    assert figures["iso_i_db"] == pytest.approx(20 * math.log10(0.54 / 2e-3), abs=0.01)
    assert figures["iso_q_db"] == pytest.approx(20 * math.log10(0.52 / 4e-3), abs=0.01)
    assert figures["iso_db"] == pytest.approx(figures["iso_q_db"], abs=1e-6)


def test_iq_lo_gives_the_farthest_levels_with_their_signs(tmp_path, capsys):
    for inputs, outputs, level_in, level_out in (((0.282, 0.279, 0.285, 0.276), (0.29, 0.28, 0.27, 0.285), 5.0, 5.0),
                                                   ((0.276, 0.285, 0.279, 0.282), (0.28, 0.285, 0.26, 0.28), 5.0, -10.0),
                                                   ((0.274, 0.285, 0.279, 0.282), (0.26, 0.27, 0.29, 0.28), -6.0, -15.0)):
        gate_record(tmp_path, 0.0, inputs=inputs, outputs=outputs)
        assert measure.main(["--dir", str(tmp_path), "iq_lo"]) == 0
        figures = printed_figures(capsys)
        assert figures["input_level_mv"] == pytest.approx(level_in, abs=0.01)
        assert figures["output_level_mv"] == pytest.approx(level_out, abs=0.01)


def test_iq_lo_gives_the_highest_gate_over_vcm(tmp_path, capsys):
    # gates ride at 0.7 V; the largest amplitude is lopi's 0.55 V over VCM at 0.28 V
    for amplitudes, peak in (((0.55, 0.54, 0.53, 0.52), 0.97), ((0.52, 0.53, 0.54, 0.58), 1.0)):
        gate_record(tmp_path, 0.0, amplitudes=amplitudes)
        assert measure.main(["--dir", str(tmp_path), "iq_lo"]) == 0
        assert printed_figures(capsys)["gate_peak_v"] == pytest.approx(peak, abs=1e-3)


def test_iq_lo_takes_the_worse_ring_in_both_orders(tmp_path, capsys):
    for leaks, worse in (((1e-3, 1e-3, 8e-3, 1e-3), "iso_q_db"), ((8e-3, 1e-3, 1e-3, 1e-3), "iso_i_db")):
        gate_record(tmp_path, 0.0, amplitudes=(0.5, 0.5, 0.5, 0.5), leaks=leaks)
        assert measure.main(["--dir", str(tmp_path), "iq_lo"]) == 0
        figures = printed_figures(capsys)
        assert figures["iso_db"] == pytest.approx(20 * math.log10(0.5 / 8e-3), abs=0.01)
        assert figures[worse] == pytest.approx(figures["iso_db"], abs=1e-6)


def test_iq_lo_reads_a_swapped_pair_as_far_out(tmp_path, capsys):
    gate_record(tmp_path, -180.0)
    assert measure.main(["--dir", str(tmp_path), "iq_lo"]) == 0
    assert printed_figures(capsys)["iq_phase_deg"] == pytest.approx(180, abs=0.01)


def test_iq_lo_fails_without_a_gate_column(tmp_path):
    path = gate_record(tmp_path, 0.0)
    lines = path.read_text().splitlines()
    kept = [" ".join(words[:4] + words[5:]) for words in (line.split() for line in lines)]
    path.write_text("\n".join(kept) + "\n")
    assert measure.main(["--dir", str(tmp_path), "iq_lo"]) == 2


# CONVERSION OF BOTH CHANNELS

def conversion_record(path, error, gains=(6.0, 5.8), ready_at=100e-9):
    time = np.linspace(0, 300e-9, 120001)
    rf = 2e-3 * np.cos(2 * np.pi * 5.81e9 * time)
    intermediate = 2 * np.pi * 10e6 * time
    columns = {"time": time, "rfp": 0.28 + rf / 2, "rfn": 0.28 - rf / 2,
               "ifip": 0.28 + gains[0] * 1e-3 * np.cos(intermediate), "ifin": 0.28 - gains[0] * 1e-3 * np.cos(intermediate),
               "ifqp": 0.28 + gains[1] * 1e-3 * np.cos(intermediate + math.radians(90 + error)),
               "ifqn": 0.28 - gains[1] * 1e-3 * np.cos(intermediate + math.radians(90 + error)),
               "ready": np.where(time >= ready_at, VDD, 0.0)}
    return write_record(path / "iq_macro.txt", columns)


@pytest.mark.parametrize("gains, error", [((6.0, 5.8), 1.0), ((5.8, 6.0), -1.0)])
def test_iq_gain_gives_both_gains_and_the_image(tmp_path, capsys, gains, error):
    conversion_record(tmp_path, error, gains)
    assert measure.main(["--dir", str(tmp_path), "iq_gain", "--vddd", "1.2"]) == 0
    figures = printed_figures(capsys)
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(gains[0]), abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(20 * math.log10(gains[1]), abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(5.8), abs=0.01)
    assert figures["iq_gain_db"] == pytest.approx(20 * math.log10(6.0 / 5.8), abs=0.01)
    assert figures["iq_phase_err_deg"] == pytest.approx(error, abs=0.01)
    assert figures["image_db"] == pytest.approx(measure.image_rejection_db(gains[1] / gains[0], error), abs=0.01)
    assert figures["ready_us"] == pytest.approx(0.1, abs=1e-3)


def test_iq_gain_reads_the_lower_sideband_as_far_out(tmp_path, capsys):
    conversion_record(tmp_path, -180.0)
    assert measure.main(["--dir", str(tmp_path), "iq_gain", "--vddd", "1.2"]) == 0
    figures = printed_figures(capsys)
    assert figures["iq_phase_deg"] == pytest.approx(180, abs=0.01)
    assert figures["image_db"] < 0


def test_iq_gain_fails_without_rf(tmp_path):
    path = conversion_record(tmp_path, 0.0)
    text = path.read_text().splitlines()
    names = text[0].split()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[names.index("rfp")] = row[names.index("rfn")]
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    assert measure.main(["--dir", str(tmp_path), "iq_gain", "--vddd", "1.2"]) == 2


# WAKE OF BOTH CHANNELS

def pair_wakes(q_delay):
    """Two wake-ups of the single macro's test record with the Q output a copy of the I output, later by q_delay."""
    record = two_wakes(8e-6, [1e-6, 5e-6], [4e-6], [0.3e-6, 0.3e-6], [0.1e-6, 0.1e-6],
                       [{"xdut.xcore.vcm": 20e-9, "xdut.xcore.vgb": 20e-9, "idda": 20e-9}] * 2)
    time = record["time"]
    columns = {name: value for name, value in record.items() if name not in ("ifp", "ifn")}
    columns["ifip"], columns["ifin"] = record["ifp"], record["ifn"]
    steps = int(round(q_delay / (time[1] - time[0])))
    shift = (lambda wave: np.concatenate((np.full(steps, wave[0]), wave[:len(wave) - steps]))) if steps else (lambda wave: wave)
    columns["ifqp"], columns["ifqn"] = shift(record["ifp"]), shift(record["ifn"])
    return columns


def test_iq_wake_takes_the_later_channel(tmp_path, capsys):
    write_record(tmp_path / "iq_wake.txt", pair_wakes(0.0))
    assert measure.main(["--dir", str(tmp_path), "iq_wake", "--vdd", "1.2", "--vddd", "1.2"]) == 0
    same = printed_figures(capsys)
    write_record(tmp_path / "iq_wake.txt", pair_wakes(0.7e-6))
    assert measure.main(["--dir", str(tmp_path), "iq_wake", "--vdd", "1.2", "--vddd", "1.2"]) == 0
    later = printed_figures(capsys)
    assert same["wake_us"] == pytest.approx(0.875, abs=2e-3)
    assert later["wake_us"] == pytest.approx(same["settle_us"] + 0.7, abs=2e-3)
    assert later["ready_margin_ns"] == pytest.approx(same["ready_margin_ns"] - 700, abs=2)


def test_iq_wake_takes_the_later_channel_in_the_other_order(tmp_path, capsys):
    columns = pair_wakes(0.7e-6)
    columns["ifip"], columns["ifqp"] = columns["ifqp"], columns["ifip"]
    columns["ifin"], columns["ifqn"] = columns["ifqn"], columns["ifin"]
    write_record(tmp_path / "iq_wake.txt", columns)
    assert measure.main(["--dir", str(tmp_path), "iq_wake", "--vdd", "1.2", "--vddd", "1.2"]) == 0
    figures = printed_figures(capsys)
    assert figures["wake_us"] > 1.0


def test_iq_wake_fails_without_the_q_output(tmp_path):
    columns = pair_wakes(0.0)
    del columns["ifqn"]
    write_record(tmp_path / "iq_wake.txt", columns)
    assert measure.main(["--dir", str(tmp_path), "iq_wake", "--vdd", "1.2", "--vddd", "1.2"]) == 2


# TWO-TONE IIP2 OF BOTH CHANNELS

def pair_two_tone(path, sign, products=(0.05, 0.2)):
    """The single macro's two-tone record with its output as the I channel, and a Q channel of another product."""
    two_tone_record(path, 17.8e-3, 35.6e-3, 15.0, products[0], sign)
    single = path.read_text().splitlines()
    two_tone_record(path, 17.8e-3, 35.6e-3, 15.0, products[1], sign)
    other = path.read_text().splitlines()
    names = single[0].split()
    index = [names.index("ifp"), names.index("ifn")]
    lines = [" ".join(names[:index[0]] + ["ifip", "ifin", "ifqp", "ifqn"])]
    for first, second in zip(single[1:], other[1:]):
        words, more = first.split(), second.split()
        lines.append(" ".join(words[:index[0]] + words[index[0]:] + more[index[0]:]))
    path.write_text("\n".join(lines) + "\n")


def test_iip2_of_each_channel(tmp_path, capsys):
    pair_two_tone(tmp_path / "iip2_plus.txt", 1)
    pair_two_tone(tmp_path / "iip2_minus.txt", -1)
    assert measure.main(["--dir", str(tmp_path), "iip2", "--channels", "i", "q"]) == 0
    figures = printed_figures(capsys)
    assert figures["iip2_i_dbm"] == pytest.approx(10 * math.log10(300 ** 2 / 800 / 1e-3), abs=0.02)
    assert figures["iip2_q_dbm"] == pytest.approx(10 * math.log10(75 ** 2 / 800 / 1e-3), abs=0.02)


def test_iip2_of_the_pair_fails_without_its_channels(tmp_path):
    two_tone_record(tmp_path / "iip2_plus.txt", 17.8e-3, 35.6e-3, 15.0, 0.05, 1)
    two_tone_record(tmp_path / "iip2_minus.txt", 17.8e-3, 35.6e-3, 15.0, 0.05, -1)
    assert measure.main(["--dir", str(tmp_path), "iip2", "--channels", "i", "q"]) == 2
