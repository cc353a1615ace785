import math

import numpy as np
import pytest

from macdor import measure, model

FEEDBACK = 1000.0
RON = 30.0


def square_law(vth=0.45, beta=0.09, body_factor=1.15, v_on=0.9, channel=20e-15, overlap=15e-15):
    """A switch of conductance beta * (vgs - vth) above a 40 mV soft knee, with body effect and gate charge."""
    vgs = np.linspace(-0.5, 1.5, 2001)
    knee = 0.04
    conductance = beta * knee * np.logaddexp(0, (vgs - vth) / knee)
    body = -body_factor * np.gradient(conductance, vgs)
    return model.Switch(vgs, conductance, body, v_on, overlap=overlap, channel=channel)


def ideal_ring(amplifier=None, switches=None, drive=None):
    switches = switches or {name: model.ideal_switch(RON, 0.0) for name in model.RING}
    amplifier = amplifier or model.Amplifier.ideal(FEEDBACK, model.all_grids())
    return model.Ring(switches, drive or model.Drive.balanced(0.0, 0.5), amplifier, source_resistance=1e-3)


def soft_ring(phase_error_deg=0.0, threshold_shift=0.0, ron_scale=1.0, amplifier=None):
    switches = {name: square_law() for name in model.RING}
    first = switches["rfp-ifqp"]
    switches["rfp-ifqp"] = first.moved(vth=first.vth + threshold_shift, ron=first.ron * ron_scale)
    drive = model.Drive.balanced(0.75, 0.55, phase_error_deg=phase_error_deg)
    return model.Ring(switches, drive, amplifier or cif_amplifier())


def cif_amplifier(capacitance=2e-12, loop_gain=50.0):
    """Two inverting stages around FEEDBACK whose inputs also hold a capacitor, so LO harmonics see it."""
    frequencies = model.all_grids()
    amplifier = model.Amplifier.from_gain(FEEDBACK, loop_gain, frequencies)
    impedances = amplifier.impedances.copy()
    transimpedances = amplifier.transimpedances.copy()
    for index, frequency in enumerate(amplifier.frequencies):
        shunt = 1j * 2 * np.pi * frequency * capacitance
        factor = 1 / (1 + shunt * impedances[index, 0, 0])
        impedances[index] *= factor
        transimpedances[index] *= factor
    return model.Amplifier(amplifier.frequencies, impedances, transimpedances)


# CONVERSION

def test_ideal_ring_converts_at_two_over_pi():
    ring = ideal_ring()
    assert abs(ring.gain()) / (FEEDBACK / RON) == pytest.approx(2 / math.pi, rel=1e-4)


def test_ideal_ring_has_no_dc_or_second_order_term():
    ring = ideal_ring()
    assert ring.dc_offset() == 0
    assert abs(ring.im2_output()) == 0


def test_balanced_soft_ring_has_no_dc_or_second_order_term():
    balanced, mismatched = soft_ring(), soft_ring(phase_error_deg=2.0, threshold_shift=0.01, ron_scale=1.1)
    assert abs(balanced.dc_offset()) < 1e-9 * abs(mismatched.dc_offset())
    assert abs(balanced.im2_output()) < 1e-9 * abs(mismatched.im2_output())


def test_on_resistance_sets_the_gain():
    doubled = ideal_ring(switches={name: model.ideal_switch(2 * RON, 0.0) for name in model.RING})
    assert model.measure.decibels(abs(doubled.gain()) / abs(ideal_ring().gain())) == pytest.approx(-6.0206, abs=1e-3)


def test_ideal_amplifier_gives_exactly_two_over_pi():
    amplifier = model.Amplifier.from_gain(FEEDBACK, 1e12, model.all_grids())
    ring = ideal_ring(amplifier=amplifier)
    assert abs(ring.gain()) / (FEEDBACK / RON) == pytest.approx(2 / math.pi, rel=1e-5)


def test_loop_gain_of_two_at_minus_ninety_degrees_costs_097_db():
    loop = 2 * np.exp(-1j * np.pi / 2)
    gain = loop * (RON + FEEDBACK) / RON
    finite = ideal_ring(amplifier=model.Amplifier.from_gain(FEEDBACK, gain, model.all_grids()))
    loss = model.measure.decibels(abs(finite.gain()) / abs(ideal_ring().gain()))
    assert loss == pytest.approx(-0.969, abs=0.002)


# DC OFFSET AND SECOND ORDER

def test_reversed_phase_error_flips_the_dc_offset():
    # One switch 10 % weak; the phase error's share of the offset is odd in the phase error
    ahead, level, behind = (soft_ring(phase, ron_scale=1.1).dc_offset() for phase in (2.0, 0.0, -2.0))
    assert ahead * behind < 0
    assert min(abs(ahead), abs(behind)) > 1e-5
    assert (ahead - level) == pytest.approx(-(behind - level), rel=0.1)


def test_phase_error_alone_leaks_lo_but_gives_no_dc():
    ring = soft_ring(phase_error_deg=2.0)
    assert abs(ring.dc_offset()) < 1e-12
    assert ring.lo_leakage_db() < soft_ring().lo_leakage_db() - 20


def test_one_switch_body_effect_gives_its_known_second_order_output():
    # Only rfp-ifqp has a body term h0 while on, half of each LO period. With the pins driven
    # directly and the IF at virtual ground, each tone of unit EMF puts 1/2 V on RFP, so the
    # difference term of v^2 is 1/4 and the output is Rf * (1/2) * (h0/2) * (1/4).
    h0 = 0.02
    switches = {name: model.ideal_switch(RON, 0.0) for name in model.RING}
    plain = switches["rfp-ifqp"]
    switches["rfp-ifqp"] = model.Switch(plain.vgs, plain.conductance, h0 * (plain.conductance > 0), plain.v_on)
    output = ideal_ring(switches=switches).im2_output()
    assert output.real == pytest.approx(FEEDBACK * h0 / 16, rel=2e-3)
    assert abs(output.imag) < 1e-3 * abs(output.real)


def test_intercept_in_dbm():
    # 1 V of EMF from 100 ohm is 1.25 mW available
    assert measure.intercept_dbm(1.0, 1.0, 100.0) == pytest.approx(0.9691, abs=1e-4)
    assert measure.intercept_dbm(2.0, 1.0, 100.0) == pytest.approx(0.9691 + 6.0206, abs=1e-4)
    assert measure.intercept_dbm(1.0, 0.0, 100.0) == math.inf


def rotating_amplifier(h2=0j):
    """An ideal TIA whose transimpedance lags by 2 degrees a MHz, with its own second-order term h2."""
    amplifier = model.Amplifier.ideal(FEEDBACK, model.all_grids())
    lag = np.exp(-1j * np.radians(2.0) * amplifier.frequencies / 1e6)
    return model.Amplifier(amplifier.frequencies, amplifier.impedances, amplifier.transimpedances * lag[:, None],
                           second_order=h2)


def ideal_output(frequency):
    """Output of the ideal ring for a tone of unit EMF at the LO plus frequency, through rotating_amplifier."""
    return 2 / math.pi * FEEDBACK / RON * np.exp(-1j * np.radians(2.0) * frequency / 1e6)


def test_tia_second_order_sets_the_intercept():
    # The product is h2 V(20 MHz) conj(V(10 MHz)), at 40 - 2 * 20 + 2 * 10 = 20 degrees
    h2 = 2e-3 * np.exp(1j * np.radians(40.0))
    ring = ideal_ring(amplifier=rotating_amplifier(h2))
    expected = h2 * ideal_output(model.F_TONE) * np.conj(ideal_output(model.F_IF))
    assert ring.im2_output() == pytest.approx(expected, rel=1e-4)
    assert np.degrees(np.angle(ring.im2_output())) == pytest.approx(20.0, abs=0.01)
    emf = 1 / (abs(h2) * abs(ideal_output(model.F_TONE)))
    assert ring.iip2_dbm() == pytest.approx(10 * math.log10(emf ** 2 / (8 * 1e-3) / 1e-3), abs=0.01)


def test_tia_second_order_adds_to_the_ring_product():
    # One switch with a body term, and an h2 that cancels its product exactly
    switches = {name: model.ideal_switch(RON, 0.0) for name in model.RING}
    plain = switches["rfp-ifqp"]
    switches["rfp-ifqp"] = model.Switch(plain.vgs, plain.conductance, 0.02 * (plain.conductance > 0), plain.v_on)
    body = ideal_ring(amplifier=rotating_amplifier(), switches=switches).im2_output()
    h2 = -body / (ideal_output(model.F_TONE) * np.conj(ideal_output(model.F_IF)))
    cancelled = ideal_ring(amplifier=rotating_amplifier(h2), switches=switches).im2_output()
    doubled = ideal_ring(amplifier=rotating_amplifier(-h2), switches=switches).im2_output()
    assert abs(cancelled) < 1e-3 * abs(body)
    assert doubled == pytest.approx(2 * body, rel=1e-4)


def test_ring_and_tia_parts_each_give_their_own_intercept():
    # A body term in one switch and an h2 whose product is ten times smaller or larger: the parts differ
    # by 20 dB, and the larger product sets the total within 1 dB, whichever part it is
    switches = {name: model.ideal_switch(RON, 0.0) for name in model.RING}
    plain = switches["rfp-ifqp"]
    switches["rfp-ifqp"] = model.Switch(plain.vgs, plain.conductance, 0.02 * (plain.conductance > 0), plain.v_on)
    body = ideal_ring(amplifier=rotating_amplifier(), switches=switches).im2_output()
    unit = ideal_output(model.F_TONE) * np.conj(ideal_output(model.F_IF))
    for scale, ring_larger in ((0.1, True), (10.0, False)):
        ring = ideal_ring(amplifier=rotating_amplifier(1j * scale * body / unit), switches=switches)
        ring_part, own_part = ring.iip2_parts_dbm()
        assert ring_part - own_part == pytest.approx(-20.0 if ring_larger else 20.0, abs=0.01)
        assert abs(ring.iip2_dbm() - min(ring_part, own_part)) < 1.0
        assert ring.im2_output() == pytest.approx(sum(ring.im2_parts()), rel=1e-12)


def test_zero_tia_second_order_leaves_the_ring_product():
    ring = soft_ring(threshold_shift=0.01)
    assert ring.amplifier.second_order == 0
    assert ring.iip2_dbm() == pytest.approx(70.01255398062078, abs=1e-9)
    assert ring.im2_output() == pytest.approx(-0.0021887810196076717 + 2.9784321863077506e-06j, rel=1e-9)


def test_threshold_mismatch_lowers_iip2():
    assert soft_ring(threshold_shift=0.005).iip2_dbm() > soft_ring(threshold_shift=0.02).iip2_dbm() + 6


# SWITCH LAW

def test_moved_switch_takes_its_threshold_and_on_resistance():
    switch = square_law()
    moved = switch.moved(vth=switch.vth + 0.03, ron=1.5 * switch.ron)
    assert moved.vth == pytest.approx(switch.vth + 0.03, abs=1e-9)
    assert moved.ron == pytest.approx(1.5 * switch.ron, rel=1e-9)


def test_square_law_threshold_is_found():
    assert square_law(vth=0.45).vth == pytest.approx(0.45, abs=1e-3)
    assert square_law(vth=0.30).vth == pytest.approx(0.30, abs=1e-3)


def test_drive_errors_read_back():
    drive = model.Drive.balanced(0.7, 0.5, amplitude_error_db=0.3, phase_error_deg=-1.5)
    assert drive.amplitude_error_db == pytest.approx(0.3)
    assert drive.phase_error_deg == pytest.approx(-1.5)


# BENCH DATA

def write_columns(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


H2 = 5e-4 * np.exp(-1j * np.radians(165.0))  # the TIA's own second-order term in the synthetic records


def write_two_tone(folder, h2=H2, signs=(1, -1), names=("tia_two_plus.txt", "tia_two_minus.txt")):
    """The TIA's two-tone records: 30 mV at -100 degrees and 28 mV at -130 degrees at the output, and h2's product."""
    time = np.arange(0, 200e-9 + 1e-13, 0.1e-9)
    first = 0.030 * np.exp(-1j * np.radians(100.0))
    for sign, name in zip(signs, names):
        second = sign * 0.028 * np.exp(-1j * np.radians(130.0))
        output = sum(np.real(phasor * np.exp(2j * np.pi * frequency * time)) for phasor, frequency in
                     ((first, model.F_IF), (second, model.F_TONE), (h2 * second * np.conj(first), model.F_IF)))
        write_columns(folder / name, ["time", "v(tone1)", "v(tone2)", "v(outp)", "v(outn)"],
                      np.column_stack([time, np.sin(2 * np.pi * model.F_IF * time),
                                       sign * np.sin(2 * np.pi * model.F_TONE * time),
                                       0.27 + output / 2, 0.27 - output / 2]))


def write_bench_folder(folder, rfp_lop=0.03, rfp_lon=0.031, rfn_lop=0.032, rfn_lon=0.033):
    """Synthetic records of the three block benches: square-law switches, a sinusoidal LO, a flat TIA."""
    (folder / "model_switch.log").write_text("vdda_v = 1.2\nvcm_v = 0.28\nvgb_v = 0.73\ncgate_on = 1.0e-13\ncgate_off = 7.0e-14\n")
    gate = np.arange(0, 1.501, 0.01)
    for side, (lop, lon) in {"rfp": (rfp_lop, rfp_lon), "rfn": (rfn_lop, rfn_lon)}.items():
        for shift_name, shift in (("low", -0.02), ("mid", 0.0), ("high", 0.02)):
            vgs = gate - 0.28 - shift
            shape = np.maximum(vgs - 0.5, 0) / 0.42  # one at the on voltage of 0.92 V
            write_columns(folder / f"switch_{side}_{shift_name}.txt", ["v-sweep", "vgs", "g_lop", "g_lon"],
                          np.column_stack([gate, vgs, lop * shape, lon * shape]))
    time = np.arange(0, 20 / model.F_LO, 1 / (model.F_LO * 64))
    write_columns(folder / "balun.txt", ["time", "lop", "lon", "vcm", "vgb"],
                  np.column_stack([time, 0.73 + 0.55 * np.cos(2 * np.pi * model.F_LO * time),
                                   0.73 - 0.55 * np.cos(2 * np.pi * model.F_LO * time),
                                   np.full_like(time, 0.28), np.full_like(time, 0.73)]))
    (folder / "model_tia.log").write_text("vcm_v = 0.28\nvin_v = 0.29\nvout_v = 0.265\n")
    for side, sign in (("p", 1), ("n", -1)):
        for grid_name, offset in (("dc", model.DC_PROXY), ("if", model.F_IF), ("tone", model.F_TONE)):
            for half, frequencies in (("above", offset + model.F_LO * np.arange(10)),
                                      ("below", model.F_LO * np.arange(1, 10) - offset)):
                rows = []
                for frequency in frequencies:
                    own, other = (5.0, 0.0) if side == "p" else (0.0, 5.0)
                    rows.append([frequency, own, 0.0, other, 0.0, sign * FEEDBACK, 0.0])
                names = ["frequency", "v(ifqp)", "v(ifqp)", "v(ifqn)", "v(ifqn)", "v(outp,outn)", "v(outp,outn)"]
                write_columns(folder / f"tia_{side}_{grid_name}_{half}.txt", names, rows)
    write_two_tone(folder)


def test_bench_folder_gives_each_switch_its_own_record(tmp_path):
    write_bench_folder(tmp_path)
    switches = model.read_switches(tmp_path)
    ons = {name: 1 / switch.ron for name, switch in switches.items()}
    assert ons == pytest.approx({"rfp-ifqp": 0.03, "rfp-ifqn": 0.031, "rfn-ifqn": 0.032, "rfn-ifqp": 0.033}, rel=1e-6)
    assert switches["rfp-ifqp"].vth == pytest.approx(0.5, abs=0.011)
    assert switches["rfp-ifqp"].channel == pytest.approx(15e-15)
    assert switches["rfp-ifqp"].overlap == pytest.approx(17.5e-15)
    # the channel 20 mV high is 20 mV less gate drive, so the body term is the negative slope
    assert switches["rfp-ifqp"].dg_dchannel(0.7) == pytest.approx(-0.03 / 0.42, rel=1e-3)


def test_bench_folder_reads_drive_and_amplifier(tmp_path):
    write_bench_folder(tmp_path)
    ring = model.ring_from_folder(tmp_path)
    assert abs(ring.drive.lop[1]) == pytest.approx(0.55, rel=1e-3)
    assert ring.drive.phase_error_deg == pytest.approx(0.0, abs=1e-3)
    assert ring.drive.lop[0] == pytest.approx(0.73, abs=1e-4)
    assert ring.amplifier.input_level == pytest.approx(0.29)
    assert ring.amplifier.transimpedance(model.F_IF) == pytest.approx([FEEDBACK, -FEEDBACK])
    assert ring.amplifier.impedance(-model.F_LO + model.F_IF)[0, 0] == pytest.approx(5.0)
    assert math.isfinite(ring.gain_db())


@pytest.mark.parametrize("missing", ["switch_rfn_high.txt", "balun.txt", "tia_n_if_below.txt", "model_switch.log",
                                     "model_tia.log", "tia_two_plus.txt", "tia_two_minus.txt"])
def test_missing_bench_data_fails(tmp_path, missing):
    write_bench_folder(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(model.ModelError):
        model.ring_from_folder(tmp_path)


@pytest.mark.parametrize("name, text", [
    ("switch_rfp_mid.txt", "v-sweep vgs g_lop g_lon\n0 -0.28 0 nan\n"),
    ("tia_p_if_above.txt", "frequency v(ifqp) v(ifqp) v(ifqn)\n1e7 1 0 1\n"),
    ("balun.txt", "time lop lon vcm vgb\n0 0.7 0.7 0.28 oops\n"),
    ("model_switch.log", "vdda_v = 1.2\nvcm_v = 0.28\ncgate_on = 1e-13\n"),
    ("tia_two_plus.txt", "time v(tone1) v(tone2) v(outp) v(outn)\n0 0 0 0.27 0.27\n1e-10 0 0 0.27 oops\n"),
    ("tia_two_minus.txt", "time v(tone1) v(tone2) v(outp)\n0 0 0 0.27\n1e-10 0 0 0.27\n"),
])
def test_garbled_bench_data_fails(tmp_path, name, text):
    write_bench_folder(tmp_path)
    (tmp_path / name).write_text(text)
    with pytest.raises(model.ModelError):
        model.ring_from_folder(tmp_path)


def test_tia_second_order_from_the_records_in_both_orders(tmp_path):
    write_bench_folder(tmp_path)
    assert model.read_tia_second_order(tmp_path) == pytest.approx(H2, rel=1e-4)
    swapped = model.read_tia_second_order(tmp_path, records=("tia_two_minus.txt", "tia_two_plus.txt"))
    assert swapped == pytest.approx(H2, rel=1e-4)
    assert model.ring_from_folder(tmp_path).amplifier.second_order == pytest.approx(H2, rel=1e-4)


def test_tia_offset_from_the_records(tmp_path):
    write_two_tone(tmp_path)
    assert model.read_tia_offset(tmp_path) == pytest.approx(0.0, abs=1e-9)
    for name in ("tia_two_plus.txt", "tia_two_minus.txt"):
        path = tmp_path / name
        rows = [line.split() for line in path.read_text().splitlines()]
        rows[1:] = [[t, a, b, f"{float(p) + 0.0125:.12g}", f"{float(n) - 0.0125:.12g}"] for t, a, b, p, n in rows[1:]]
        path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    assert model.read_tia_offset(tmp_path) == pytest.approx(0.025, rel=1e-6)


def test_tia_offset_cut_short_fails(tmp_path):
    write_two_tone(tmp_path)
    path = tmp_path / "tia_two_plus.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:1500]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_tia_offset(tmp_path)


def test_second_order_command_prints_h2_and_offset(tmp_path, capsys):
    write_two_tone(tmp_path)
    assert model.main(["--dir", str(tmp_path), "second-order"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["h2_per_v"]) == pytest.approx(abs(H2), rel=1e-4)
    assert float(printed["offset_mv"]) == pytest.approx(0.0, abs=1e-6)


def test_second_order_command_without_records_fails(tmp_path):
    assert model.main(["--dir", str(tmp_path), "second-order"]) == 2


def test_tia_records_without_a_product_give_zero(tmp_path):
    write_two_tone(tmp_path, h2=0)
    assert abs(model.read_tia_second_order(tmp_path)) < 1e-9


@pytest.mark.parametrize("signs", [(1, 1), (1, 0)])
def test_tia_records_without_a_reversed_tone_fail(tmp_path, signs):
    write_two_tone(tmp_path, signs=signs)
    with pytest.raises(model.ModelError):
        model.read_tia_second_order(tmp_path)


def test_tia_records_cut_short_fail(tmp_path):
    write_two_tone(tmp_path)
    path = tmp_path / "tia_two_minus.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:1500]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_tia_second_order(tmp_path)


def test_amplifier_without_a_grid_point_fails(tmp_path):
    write_bench_folder(tmp_path)
    path = tmp_path / "tia_p_tone_below.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(model.ModelError):
        model.ring_from_folder(tmp_path)


def test_idle_lo_fails(tmp_path):
    write_bench_folder(tmp_path)
    time = np.arange(0, 20 / model.F_LO, 1 / (model.F_LO * 64))
    write_columns(tmp_path / "balun.txt", ["time", "lop", "lon", "vcm", "vgb"],
                  np.column_stack([time] + [np.full_like(time, 0.73)] * 2 + [np.full_like(time, 0.28)] * 2))
    with pytest.raises(model.ModelError):
        model.read_drive(tmp_path)


def test_transistor_gain_from_known_tones(tmp_path):
    time = np.linspace(0, 150e-9, 150001)
    rf = 5e-3 * np.cos(2 * np.pi * (model.F_LO + model.F_IF) * time)
    intermediate = 80e-3 * np.sin(2 * np.pi * model.F_IF * time)
    write_columns(tmp_path / "core.txt", ["time", "rfp", "rfn", "ifp", "ifn"],
                  np.column_stack([time, rf / 2, -rf / 2, intermediate / 2, -intermediate / 2]))
    assert model.transistor_gain_db(tmp_path) == pytest.approx(20 * math.log10(16), abs=0.01)


def test_transistor_gain_without_rf_fails(tmp_path):
    time = np.linspace(0, 150e-9, 1501)
    zero = np.zeros_like(time)
    write_columns(tmp_path / "core.txt", ["time", "rfp", "rfn", "ifp", "ifn"],
                  np.column_stack([time, zero, zero, zero + 0.1, zero]))
    with pytest.raises(model.ModelError):
        model.transistor_gain_db(tmp_path)


def test_failed_deck_stops_the_model(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "ROOT", tmp_path)
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "model_broken.sp").write_text("title\nr1 a 0 1\n.control\nop\nbogus_command\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(model.ModelError):
        model.run_deck("model_broken", tmp_path, header, header)


def test_amplifier_common_mode_figures():
    frequencies = [model.F_IF, model.F_TONE]
    impedances = np.zeros((2, 2, 2), complex)
    # 100 ohm to ground on INP alone, 300 ohm on INN alone, 40 ohm shared
    impedances[:, 0, 0], impedances[:, 1, 1] = 140.0, 340.0
    impedances[:, 0, 1] = impedances[:, 1, 0] = 40.0
    amplifier = model.Amplifier(np.array(frequencies), impedances, np.zeros((2, 2), complex),
                                input_level=0.29, reference_level=0.28, output_level=0.265)
    figures = amplifier.figures()
    assert figures["z_cm_10_ohm"] == pytest.approx((140 + 340 + 80) / 2)
    assert figures["dm_to_cm_ohm"] == pytest.approx((340 - 140) / 2)
    assert figures["input_level_mv"] == pytest.approx(10.0)
    assert figures["output_level_mv"] == pytest.approx(-15.0)
    swapped = impedances.copy()
    swapped[:, 0, 0], swapped[:, 1, 1] = 340.0, 140.0
    assert model.Amplifier(np.array(frequencies), swapped, np.zeros((2, 2), complex)).figures()["dm_to_cm_ohm"] == \
        pytest.approx(100.0)


def test_amplifier_conversion_takes_the_worse_frequency():
    impedances = np.zeros((2, 2, 2), complex)
    impedances[0, 0, 0], impedances[1, 0, 0] = 2.0, 6.0
    for order in ([model.F_IF, model.F_TONE], [model.F_TONE, model.F_IF]):
        values = impedances if order[0] == model.F_IF else impedances[::-1]
        amplifier = model.Amplifier(np.array(order), values, np.zeros((2, 2), complex))
        assert amplifier.figures()["dm_to_cm_ohm"] == pytest.approx(3.0)


def test_tia_log_without_output_level_fails(tmp_path):
    write_bench_folder(tmp_path)
    (tmp_path / "model_tia.log").write_text("vcm_v = 0.28\nvin_v = 0.29\n")
    with pytest.raises(model.ModelError):
        model.ring_from_folder(tmp_path)
