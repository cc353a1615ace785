import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "scripts" / "seq_netlist.py"

SPEC = importlib.util.spec_from_file_location("seq_netlist", SCRIPT)
seq_netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(seq_netlist)
NetlistError = seq_netlist.NetlistError

KIT_SPICE = (CASES / "seq_kit_cells.spice").read_text()
KIT_LEF = (CASES / "seq_kit_cells.lef").read_text()


def convert(verilog, top, spice=KIT_SPICE, ports=None):
    return seq_netlist.convert(verilog, spice, KIT_LEF, top, top + "_cells", ports)


def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("x")]


def test_two_cells_give_the_expected_subcircuit():
    text = convert((CASES / "seq_two_cells.v").read_text(), "pair")
    assert text == (CASES / "seq_two_cells.spice").read_text()


def test_command_line_writes_the_same_file(tmp_path):
    output = tmp_path / "pair.spice"
    subprocess.run([sys.executable, str(SCRIPT), str(CASES / "seq_two_cells.v"), str(CASES / "seq_kit_cells.spice"),
                    str(CASES / "seq_kit_cells.lef"), str(output), "--top", "pair", "--name", "pair_cells"],
                   check=True)
    assert output.read_text() == (CASES / "seq_two_cells.spice").read_text()


def test_pin_order_follows_the_kit_spice_not_the_netlist_or_liberty():
    # Liberty lists lgcp_1 as int_GATE GCLK CLK GATE, the netlist names GATE first, the SPICE has GCLK CLK GATE
    verilog = (CASES / "seq_clock_gate.v").read_text()
    assert instance_lines(convert(verilog, "gate")) == ["xicg gated clk enable VDD VSS sg13g2_lgcp_1"]
    reordered = KIT_SPICE.replace(".subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS",
                                  ".subckt sg13g2_lgcp_1 GATE GCLK CLK VDD VSS")
    assert instance_lines(convert(verilog, "gate", reordered)) == ["xicg enable gated clk VDD VSS sg13g2_lgcp_1"]


def test_cell_missing_from_the_kit_fails():
    with pytest.raises(NetlistError, match="sg13g2_inv_3"):
        convert((CASES / "seq_unknown_cell.v").read_text(), "pair")


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        convert((CASES / "seq_garbled.v").read_text(), "pair")


def test_garbled_netlist_fails_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "seq_garbled.v"),
                             str(CASES / "seq_kit_cells.spice"), str(CASES / "seq_kit_cells.lef"),
                             str(tmp_path / "out.spice"), "--top", "pair"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_missing_top_module_fails():
    with pytest.raises(NetlistError, match="not found"):
        convert((CASES / "seq_two_cells.v").read_text(), "nothere")


def test_constant_needs_a_tie_cell():
    verilog = "module pair (y);\n output y;\n sg13g2_inv_1 _1_ (.A(1'b0), .Y(y));\nendmodule\n"
    with pytest.raises(NetlistError, match="tie cell"):
        convert(verilog, "pair")


def test_open_output_gets_a_node_and_open_input_fails():
    verilog = "module pair (a);\n input a;\n sg13g2_inv_1 load (.A(a));\nendmodule\n"
    assert instance_lines(convert(verilog, "pair")) == ["xload load_Y_open a VDD VSS sg13g2_inv_1"]
    verilog = "module pair (y);\n output y;\n sg13g2_inv_1 _1_ (.Y(y));\nendmodule\n"
    with pytest.raises(NetlistError, match="pin A"):
        convert(verilog, "pair")


def test_numbered_nets_never_become_ground():
    verilog = ("module pair (a, y);\n input a;\n output y;\n wire _0_;\n wire \\0 ;\n"
               " sg13g2_inv_1 _1_ (.A(a), .Y(_0_));\n sg13g2_inv_1 _2_ (.A(_0_), .Y(\\0 ));\n"
               " sg13g2_inv_1 _3_ (.A(\\0 ), .Y(y));\nendmodule\n")
    lines = instance_lines(convert(verilog, "pair"))
    nodes = {node for line in lines for node in line.split()[1:-1]}
    assert "0" not in nodes
    assert lines[0].split()[1] != lines[1].split()[1]


def test_assign_joins_a_net_to_its_port():
    verilog = ("module pair (a, y);\n input a;\n output y;\n wire inner;\n"
               " sg13g2_inv_1 _1_ (.A(a), .Y(inner));\n assign y = inner;\nendmodule\n")
    assert instance_lines(convert(verilog, "pair")) == ["x1 y a VDD VSS sg13g2_inv_1"]


@pytest.mark.parametrize("order", [["y", "b", "a"], ["a", "y", "b"]])
def test_requested_port_order_is_kept(order):
    text = convert((CASES / "seq_two_cells.v").read_text(), "pair", ports=order)
    assert text.splitlines()[0] == f".subckt pair_cells {' '.join(order)} VDD VSS"


def test_requested_ports_must_match_the_module():
    with pytest.raises(NetlistError, match="differ"):
        convert((CASES / "seq_two_cells.v").read_text(), "pair", ports=["a", "y"])
