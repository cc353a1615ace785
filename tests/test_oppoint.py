import shutil
from pathlib import Path

import pytest

from macdor import oppoint
from macdor.oppoint import OppointError

CASES = Path(__file__).parent / "cases"


def deck():
    return oppoint.flatten(oppoint.read_netlist(CASES / "oppoint_deck.sp"))


def show():
    return oppoint.read_oppoint((CASES / "oppoint_show.txt").read_text())


def nodes():
    return oppoint.read_nodes((CASES / "oppoint_nodes.txt").read_text())


def noise_values():
    return oppoint.read_values((CASES / "oppoint_noise.txt").read_text(), "noise")


def margins(record=None, voltages=None):
    devices, instances = deck()
    return oppoint.triode_margins(devices, instances, record or show(), voltages or nodes())


def run_folder(tmp_path, *names):
    for name in ("oppoint_deck.sp", "oppoint_cells.spice") + names:
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


# NETLIST AND ROLES

def test_the_netlist_resolves_ports_and_inner_nets():
    devices, instances = deck()
    by_path = {device.path: device for device in devices}
    assert ("xota", "ota") in instances
    assert by_path["xota.x5"].nodes == ["xota.stagep", "vgp", "xota.tail", "xota.tail"]
    assert by_path["xota.x1"].nodes[0] == "0"
    assert by_path["xnet.xrf1"].kind == "resistor"


def test_roles_follow_the_terminals():
    devices, instances = deck()
    _, members = oppoint.cell_devices(devices, instances, "ota")
    roles = oppoint.assign_roles(members, oppoint.ROLES["ota"])
    assert roles["xota.x1"] == ("output_driver", "output_stage")
    assert roles["xota.x5"] == ("input_pair", "input_pair")
    assert roles["xota.x7"] == ("tail", "input_pair")
    assert roles["xota.x8"] == ("sink", "sinks")
    assert roles["xota.x17"] == ("cmfb_input", "cmfb")
    assert roles["xota.x18"] == ("cmfb_tail", "cmfb")
    # The power-down switch shares its channel with a sink but is gated from EN through an inverter
    assert roles["xota.x13"] == ("enable_logic", "other")
    assert roles["xota.x12"] == ("enable_logic", "other")


def test_feedback_and_input_resistors_fall_in_the_feedback_group():
    devices, instances = deck()
    _, members = oppoint.cell_devices(devices, instances, "tia_feedback")
    roles = oppoint.assign_roles(members, oppoint.ROLES["tia_feedback"])
    assert roles["xnet.xrf1"] == ("feedback_resistor", "feedback")
    assert roles["xnet.xrf2"] == ("feedback_resistor", "feedback")
    assert roles["xnet.xrser1"] == ("input_resistor", "feedback")
    assert roles["xnet.xrser2"] == ("input_resistor", "feedback")


def test_an_input_loop_falls_in_its_own_group():
    devices, instances = oppoint.flatten(oppoint.read_netlist(CASES / "oppoint_redesign.sp"))
    _, members = oppoint.cell_devices(devices, instances, "ota")
    roles = oppoint.assign_roles(members, oppoint.ROLES["ota"])
    for index in list(range(30, 40)) + [44]:
        assert roles[f"xota.x{index}"][1] == "input_loop"
    assert roles["xota.x5"] == ("input_pair", "input_pair")
    assert roles["xota.x21"] == ("cmfb_reference", "cmfb")
    assert roles["xota.x23"] == ("cmfb_input", "cmfb")
    assert roles["xota.x24"] == ("cmfb_integrator", "cmfb")
    for index in (25, 26, 27):
        assert roles[f"xota.x{index}"][1] == "cmfb"
    assert {path for path, (role, _) in roles.items() if role == "reset_logic"} == {"xota.x28", "xota.x40", "xota.x41",
                                                                                    "xota.x42", "xota.x43"}


def test_a_row_with_an_unknown_group_is_refused():
    devices, instances = deck()
    _, members = oppoint.cell_devices(devices, instances, "ota")
    with pytest.raises(OppointError, match="unknown group"):
        oppoint.assign_roles(members, [("driver", "drivers", "nmos", "*", "outp outn", "vss")])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OppointError, match="no netlist"):
        oppoint.read_netlist(tmp_path / "run.sp")


# TRIODE MARGIN

def test_the_driver_binds_with_the_output_swing():
    found = margins()
    assert found[0]["path"] == "xota.x1"
    assert found[0]["role"] == "output_driver"
    assert found[0]["drain"] == "outp"
    assert found[0]["margin"] == pytest.approx(0.080, abs=1e-9)


def test_the_swing_is_taken_from_output_devices_alone():
    by_path = {one["path"]: one["margin"] for one in margins()}
    assert by_path["xota.x2"] == pytest.approx(0.310 - 0.120 - 0.1, abs=1e-9)
    assert by_path["xota.x3"] == pytest.approx(0.900 - 0.200 - 0.1, abs=1e-9)
    assert by_path["xota.x8"] == pytest.approx(0.270 - 0.160, abs=1e-9)
    assert by_path["xota.x7"] == pytest.approx(0.490 - 0.200, abs=1e-9)


def test_the_drain_follows_the_simulator_orientation():
    record = show()
    record["n.xota.x1.nsg13_lv_nmos"]["sdint"] = 1.0
    found = margins(record)
    assert found[0]["path"] == "xota.x2"
    assert {one["path"]: one["margin"] for one in found}["xota.x1"] == pytest.approx(0.180, abs=1e-9)


def test_diodes_and_switches_are_left_out():
    measured = {one["path"] for one in margins()}
    assert measured == {"xota.x1", "xota.x2", "xota.x3", "xota.x4", "xota.x5", "xota.x6", "xota.x7", "xota.x8", "xota.x9",
                        "xota.x17", "xota.x18"}


@pytest.mark.parametrize("gate, included", [(0.04, False), (0.06, True), (1.16, False), (1.14, True)])
def test_a_gate_near_a_rail_marks_a_switch(gate, included):
    voltages = nodes()
    voltages["xota.disable"] = gate
    found = margins(voltages=voltages)
    assert ("xota.x13" in {one["path"] for one in found}) == included
    if included:
        assert found[0]["path"] == "xota.x13"
        assert found[0]["margin"] == pytest.approx(0.3135 - 0.350, abs=1e-9)


@pytest.mark.parametrize("sink_vds, worst, margin", [(0.270, "xota.x1", 0.080), (0.190, "xota.x8", 0.030)])
def test_the_worst_device_is_picked_in_either_order(sink_vds, worst, margin):
    record = show()
    record["n.xota.x8.nsg13_lv_nmos"]["vds"] = sink_vds
    found = margins(record)
    assert found[0]["path"] == worst
    assert found[0]["margin"] == pytest.approx(margin, abs=1e-9)


def test_a_device_without_an_operating_point_fails():
    record = show()
    del record["n.xota.x5.nsg13_lv_pmos"]
    with pytest.raises(OppointError, match="xota.x5"):
        margins(record)


def test_an_unknown_vdsat_fails():
    text = (CASES / "oppoint_show.txt").read_text().replace("0.13\n", "?????????\n", 1)
    with pytest.raises(OppointError, match="lacks"):
        margins(oppoint.read_oppoint(text))


def test_a_gate_without_a_voltage_fails():
    voltages = nodes()
    del voltages["xota.stagep"]
    with pytest.raises(OppointError, match="xota.stagep"):
        margins(voltages=voltages)


@pytest.mark.parametrize("line", ["        vds              0.3x", "        vds    0.3    0.4", "stray words here"])
def test_a_garbled_operating_point_fails(line):
    text = (CASES / "oppoint_show.txt").read_text()
    with pytest.raises(OppointError):
        oppoint.read_oppoint(text + line + "\n")


def test_a_garbled_node_record_fails():
    with pytest.raises(OppointError, match="not a number"):
        oppoint.read_nodes("vdda = 1.2\nxota.tail = 0.7v1\n")
    with pytest.raises(OppointError, match="empty"):
        oppoint.read_nodes("\n")


def test_the_command_prints_the_margin(tmp_path, capsys):
    folder = run_folder(tmp_path, "oppoint_show.txt", "oppoint_nodes.txt")
    status = oppoint.main(["--dir", str(folder), "--netlist", "oppoint_deck.sp", "triode", "--oppoint", "oppoint_show.txt",
                           "--nodes", "oppoint_nodes.txt"])
    out = capsys.readouterr().out
    assert status == 0
    assert "triode_margin_mv = 80\n" in out
    assert "binds at output_driver" in out


def test_the_command_fails_without_a_record(tmp_path):
    folder = run_folder(tmp_path, "oppoint_nodes.txt")
    assert oppoint.main(["--dir", str(folder), "--netlist", "oppoint_deck.sp", "triode", "--nodes", "oppoint_nodes.txt"]) == 2


# NOISE SHARES

def test_the_groups_share_the_output_noise_power():
    devices, instances = deck()
    shares, flicker = oppoint.noise_shares(devices, instances, noise_values())
    assert shares["input_pair"] == pytest.approx(100 * 18 / 42, abs=1e-6)
    assert shares["sinks"] == pytest.approx(100 * 8 / 42, abs=1e-6)
    assert shares["cmfb"] == pytest.approx(100 * 1 / 42, abs=1e-6)
    assert shares["output_stage"] == pytest.approx(100 * 2 / 42, abs=1e-6)
    assert shares["feedback"] == pytest.approx(100 * 8 / 42, abs=1e-6)
    assert shares["ring"] == pytest.approx(100 * 1 / 42, abs=1e-6)
    assert shares["other"] == pytest.approx(100 * 4 / 42, abs=1e-6)
    assert shares["input_loop"] == 0 and shares["bias"] == 0
    assert sum(shares.values()) == pytest.approx(100, abs=1e-9)
    assert flicker == pytest.approx(100 * (0.8 * 18 + 0.5 * 8) / 29, abs=1e-6)


def test_the_noise_command_prints_every_group(tmp_path, capsys):
    folder = run_folder(tmp_path, "oppoint_noise.txt")
    status = oppoint.main(["--dir", str(folder), "--netlist", "oppoint_deck.sp", "noise", "--record", "oppoint_noise.txt"])
    out = capsys.readouterr().out
    assert status == 0
    for group in oppoint.GROUPS:
        assert f"share_{group}_pct = " in out
    assert "share_input_pair_pct = 42.8571\n" in out


def replaced(old, new):
    text = (CASES / "oppoint_noise.txt").read_text()
    assert old in text
    return oppoint.read_values(text.replace(old, new), "noise")


def test_a_device_left_out_of_the_noise_record_fails():
    devices, instances = deck()
    values = [(name, value) for name, value in noise_values() if not name.startswith("onoise_n.xota.x8.")]
    with pytest.raises(OppointError, match="not the"):
        oppoint.noise_shares(devices, instances, values)


def test_parts_that_do_not_add_up_fail():
    devices, instances = deck()
    values = replaced("onoise_rl_thermal = 2.0000000000e-09", "onoise_rl_thermal = 1.0000000000e-09")
    with pytest.raises(OppointError, match="parts of rl"):
        oppoint.noise_shares(devices, instances, values)


def test_a_noise_source_outside_the_netlist_fails():
    devices, instances = deck()
    values = replaced("onoise_rl", "onoise_rload")
    with pytest.raises(OppointError, match="rload"):
        oppoint.noise_shares(devices, instances, values)


def test_an_ota_device_without_a_summary_fails():
    devices, instances = deck()
    values = [(name, value) for name, value in noise_values() if not name.startswith("onoise_n.xota.x11.")]
    with pytest.raises(OppointError, match="xota.x11"):
        oppoint.noise_shares(devices, instances, values)


def test_a_noise_record_over_two_frequencies_fails():
    devices, instances = deck()
    with pytest.raises(OppointError, match="one frequency"):
        oppoint.noise_shares(devices, instances, noise_values() + [("frequency", 2e5)])


@pytest.mark.parametrize("text", ["", "frequency = 1e5\nonoise_rl = 2e-9 3e-9\n", "frequency = 1e5\nonoise_rl = nan\n",
                                  "frequency = 1e5\nonoise_rl 2e-9\n"])
def test_a_garbled_noise_record_fails(text):
    with pytest.raises(OppointError):
        oppoint.read_values(text, "noise")


def test_the_noise_command_fails_without_a_record(tmp_path):
    folder = run_folder(tmp_path)
    assert oppoint.main(["--dir", str(folder), "--netlist", "oppoint_deck.sp", "noise"]) == 2
