import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import ramp  # noqa: E402

VDD = 1.8


def fake_log(codes, valid=None, branch=None, period=ramp.ROW, drop=None):
    rows = len(ramp.RESET_LEVELS)
    valid = valid or [0] + [1] * (rows - 1)
    branch = branch or [row % 2 for row in range(rows)]
    lines = []
    for row in range(rows):
        lines.append(f"samp_fall{row} = {ramp.row_start(row) + 10 * ramp.CLOCK + row * (period - ramp.ROW):.6e} targ=")
        lines.append(f"branch_r{row} = {branch[row] * VDD:.4e} at= 1e-6")
        lines.append(f"valid_r{row} = {valid[row] * VDD:.4e} at= 1e-6")
        lines.append(f"vn_r{row} = {1.0 + 0.9 * (1.40 - ramp.RESET_LEVELS[row]):.6e} at= 1e-6")
        lines.append(f"vn_zero_r{row} = 1.0 at= 1e-6")
        for bit, name in zip(range(9, -1, -1), ramp.CODE_BITS):
            lines.append(f"{name}_r{row} = {VDD * ((codes[row] >> bit) & 1):.4e} at= 1e-6")
    lines.append("q_avdd = -5.72e-10 from= 0 to= 1")
    lines.append("q_bias = 0 from= 0 to= 1")
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


def ideal_codes():
    resets, signals = ramp.levels()
    return [0] + [round((resets[row] - signals[row]) / ramp.LSB) for row in range(1, len(resets))]


def test_levels_span_and_boundaries():
    resets, signals = ramp.levels()
    inputs = sorted((r - s) / ramp.LSB for r, s in zip(resets[1:], signals[1:]))
    assert len(inputs) == 8
    for boundary in (256, 512, 768):
        assert sum(abs(code - boundary) < 8 for code in inputs) == 2
    assert min(signals) >= 0.40 and max(signals) <= 1.42
    assert max(abs(level - 1.40) for level in resets) <= 0.020 + 1e-9


def test_figures_known_answer():
    codes = ideal_codes()
    found_codes, result = ramp.figures(fake_log(codes), len(codes), VDD)
    assert found_codes == codes
    assert result["code_err_lsb"] <= 0.5
    assert result["row_period_us"] == pytest.approx(1.1)
    assert result["idd_ua"] == pytest.approx(572e-12 / (8 * ramp.ROW) * 1e6)
    assert result["first_row_flagged"] == 1
    assert result["rows_flagged"] == 0
    assert result["branch_swaps"] == 8
    assert result["vn_fit_mv"] == pytest.approx(0.0, abs=1e-9)


def test_figures_catch_an_offset_and_a_swapped_bit():
    codes = ideal_codes()
    shifted = [code + 5 for code in codes]
    assert ramp.figures(fake_log(shifted), len(codes), VDD)[1]["code_err_lsb"] == pytest.approx(5, abs=0.5)
    assert ramp.figures(fake_log(shifted), len(codes), VDD)[1]["code_offset_lsb"] == pytest.approx(5, abs=0.5)
    lowered = [code - 3 for code in codes]
    assert ramp.figures(fake_log(lowered), len(codes), VDD)[1]["code_offset_lsb"] == pytest.approx(-3, abs=0.5)
    swapped = [int(f"{code:010b}"[::-1], 2) for code in codes]
    assert ramp.figures(fake_log(swapped), len(codes), VDD)[1]["code_err_lsb"] > 100


def test_figures_slow_row():
    codes = ideal_codes()
    assert ramp.figures(fake_log(codes, period=1.3e-6), len(codes), VDD)[1]["row_period_us"] == pytest.approx(1.3)


def test_figures_missing_measure_fails():
    codes = ideal_codes()
    with pytest.raises(measure.MeasureError):
        ramp.figures(fake_log(codes, drop="code5_r3"), len(codes), VDD)
    with pytest.raises(measure.MeasureError):
        ramp.figures(fake_log(codes, drop="q_avdd"), len(codes), VDD)


def test_deck_has_every_row():
    text = ramp.deck("header.spice", "cells.spice", len(ramp.RESET_LEVELS), 10e-6)
    assert text.count("samp_fall") == len(ramp.RESET_LEVELS)
    assert "sar_column" in text and "sar_ctrl_io" in text
