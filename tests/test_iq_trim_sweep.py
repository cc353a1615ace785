import importlib.util
from pathlib import Path

import pytest

from macdor.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("iq_trim_sweep", Path(__file__).parents[1] / "scripts" / "iq_trim_sweep.py")
iq_trim_sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(iq_trim_sweep)


def rows_with(zero_code, slope=-0.5):
    return [{"code": code, "if_iq_phase_err_deg": slope * (code - zero_code) + 0.1} for code in range(16)]


@pytest.mark.parametrize("zero_code", [2, 13])
def test_best_code_is_the_least_output_error_in_both_orders(zero_code):
    assert iq_trim_sweep.best_code(rows_with(zero_code)) == zero_code
    assert iq_trim_sweep.best_code(list(reversed(rows_with(zero_code)))) == zero_code


def test_best_code_takes_the_magnitude_not_the_signed_error():
    rows = [{"code": code, "if_iq_phase_err_deg": 3.0 - 0.5 * code} for code in range(16)]
    assert iq_trim_sweep.best_code(rows) == 6


def test_best_code_breaks_a_tie_to_the_lower_code():
    rows = [{"code": code, "if_iq_phase_err_deg": 0.5 * (code - 7.5)} for code in range(16)]
    assert iq_trim_sweep.best_code(list(reversed(rows))) == 7


@pytest.mark.parametrize("rows", [rows_with(8)[:15], rows_with(8)[:15] + [{"code": 3, "if_iq_phase_err_deg": 0.0}]])
def test_best_code_refuses_a_sweep_without_every_code(rows):
    with pytest.raises(MeasureError):
        iq_trim_sweep.best_code(rows)


def test_code_deck_ties_the_code_and_makes_includes_absolute(tmp_path):
    text = "TITLE\n.include ../spice/tia.spice\n.include iq_trim_code.sp\n.include $ROOT/x.sp\n.end\n"
    deck = iq_trim_sweep.code_deck(text, 11, tmp_path / "bench")
    assert ".param iqtrim_code=11" in deck
    assert f".include {(tmp_path / 'spice' / 'tia.spice').resolve()}" in deck
    assert ".include $ROOT/x.sp" in deck
    assert sum(line.startswith("viqtrim") for line in deck.splitlines()) == 4


def test_code_deck_refuses_a_deck_without_the_code_file(tmp_path):
    with pytest.raises(MeasureError):
        iq_trim_sweep.code_deck("TITLE\n.include ../spice/tia.spice\n.end\n", 3, tmp_path)


def test_figures_of_reads_every_figure_and_refuses_a_missing_one():
    text = "\n".join(f"{name} = {index + 0.5}" for index, name in enumerate(iq_trim_sweep.FIGURES))
    figures = iq_trim_sweep.figures_of(text)
    assert figures["if_iq_phase_err_deg"] == pytest.approx(iq_trim_sweep.FIGURES.index("if_iq_phase_err_deg") + 0.5)
    with pytest.raises(MeasureError):
        iq_trim_sweep.figures_of("\n".join(line for line in text.splitlines() if not line.startswith("image_db")))
