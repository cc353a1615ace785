import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "tia_groups.py"
spec = importlib.util.spec_from_file_location("tia_groups", SCRIPT)
tia_groups = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tia_groups)

NETLIST = """.subckt ota INP INN OUTP OUTN VSS
xminput1 stagep INP tail tail sg13_lv_pmos w=400u l=0.5u ng=80  ; pair
xmsink1 stagep gate VSS VSS sg13_lv_nmos w=73.5u l=0.7u
xmicm_sink1 injp icm_x VSS VSS sg13_lv_nmos w=15u l=0.13u
xrzero1 stagep zerop VSS rppd w=2u l=2.4u b=0
cload OUTP VSS 10f
xsub a b c ota
.ends ota
"""


def mismatch_off(text):
    return {line.split()[0] for line in text.splitlines() if "mm_ok=0" in line}


def test_one_group_keeps_its_own_mismatch_only():
    text = tia_groups.without_mismatch(NETLIST, tia_groups.keeper("sinks"))
    assert mismatch_off(text) == {"xminput1", "xmicm_sink1", "xrzero1"}
    assert "mm_ok=0  ; pair" in text


def test_all_and_none_are_the_two_ends():
    assert mismatch_off(tia_groups.without_mismatch(NETLIST, tia_groups.keeper("all"))) == set()
    assert mismatch_off(tia_groups.without_mismatch(NETLIST, tia_groups.keeper("none"))) == {
        "xminput1", "xmsink1", "xmicm_sink1", "xrzero1"}


def test_devices_of_no_group_fall_in_rest():
    assert tia_groups.group_of("xmicm_sink2") == "injector_sinks"
    assert tia_groups.group_of("xmicm_source1") == "injector_sources"
    assert tia_groups.group_of("xrser1") == "feedback"
    assert tia_groups.group_of("xmoff_bias") == "rest"


def test_an_unknown_group_fails():
    with pytest.raises(ValueError):
        tia_groups.keeper("drivers")


def test_rms_of_known_values():
    assert tia_groups.rms([3.0, 4.0]) == pytest.approx(12.5 ** 0.5)
    assert tia_groups.rms([4.0, 3.0]) == pytest.approx(12.5 ** 0.5)


def test_the_deck_copy_includes_the_group_netlist(tmp_path):
    tia_groups.write_group("pair", tmp_path)
    deck = (tmp_path / "model_tia.sp").read_text()
    assert f".include {(tmp_path / 'tia.spice').resolve()}" in deck
    assert "mm_ok=0" in (tmp_path / "ota.spice").read_text()
    assert "xminput1" in (tmp_path / "ota.spice").read_text()
