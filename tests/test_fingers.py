import pytest

from macdor import fingers
from macdor.fingers import NetlistError

NETLIST = """* quad piece
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=3u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u
+ l=0.5u
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.13u
X4 A B B VSS sg13_lv_nmos w=1u l=0.13u
C0 A VSS 1.5f
.ends pair
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def parameters(words):
    return dict(word.split("=") for word in words[6:])


def test_turned_finger_merges_with_swapped_areas():
    merged = devices(fingers.merge_netlist(NETLIST))
    words = merged["X0"]
    assert words[1:6] == ["B", "G", "A", "VSS", "sg13_lv_nmos"]
    values = {name: float(text) for name, text in parameters(words).items() if name != "pre_layout"}
    assert values["w"] == pytest.approx(5e-6)
    assert values["ng"] == 2
    assert values["ad"] == pytest.approx(0.68e-12 + 0.1e-12)
    assert values["as"] == pytest.approx(0.38e-12 + 0.2e-12)
    assert values["pd"] == pytest.approx(4.68e-6 + 1e-6)
    assert values["ps"] == pytest.approx(2.38e-6 + 2e-6)


def test_other_length_gate_or_nets_stay_apart_and_dummies_go():
    merged = devices(fingers.merge_netlist(NETLIST))
    assert sorted(merged) == ["X0", "X2", "X4"]
    assert float(parameters(merged["X2"])["l"]) == pytest.approx(0.5e-6)


def test_other_lines_are_kept():
    text = fingers.merge_netlist(NETLIST)
    assert "C0 A VSS 1.5f" in text
    assert text.splitlines()[0] == ".subckt pair A B G VSS"


@pytest.mark.parametrize("bad", [
    ".subckt pair A\nX0 A G B VSS sg13_lv_nmos w=2u\n.ends\n",
    ".subckt pair A\nX0 A G B VSS sg13_lv_nmos w=two l=0.13u\n.ends\n",
    ".subckt pair A\nX0 A G B VSS sg13_lv_nmos w=2u l=0.13u\n",
    "X0 A G B VSS sg13_lv_nmos w=2u l=0.13u\n",
    ".subckt pair A\nX0 A G B VSS sg13_lv_nmos w=2u l=0.13u m=2\n.ends\n",
])
def test_garbled_netlists_fail(bad):
    with pytest.raises(NetlistError):
        fingers.merge_netlist(bad)


def test_missing_netlist_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 2
    assert not (tmp_path / "out.spice").exists()
