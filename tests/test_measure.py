import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402

LSB = 1.0 / 1024


def test_code_error_known_answer():
    resets = [1.40, 1.40]
    signals = [1.40 - 100 * LSB, 1.40 - 600 * LSB]
    assert measure.code_error_lsb([103, 600], resets, signals, LSB) == pytest.approx(3.0)


def test_code_error_worst_in_both_orders():
    resets = [1.40, 1.40]
    signals = [1.40 - 100 * LSB, 1.40 - 600 * LSB]
    assert measure.code_error_lsb([102, 605], resets, signals, LSB) == pytest.approx(5.0)
    assert measure.code_error_lsb([605, 102], resets[::-1], signals[::-1], LSB) == pytest.approx(5.0)


def test_code_error_sign_of_input():
    # code follows reset minus signal, so a swapped subtraction clips to 0 and shows
    resets, signals = [1.40], [1.40 - 300 * LSB]
    assert measure.code_error_lsb([300], resets, signals, LSB) == pytest.approx(0.0)
    assert measure.code_error_lsb([300], signals, resets, LSB) == pytest.approx(300.0)


def test_code_error_clips_to_range():
    assert measure.code_error_lsb([1023, 0], [1.45, 1.38], [0.40, 1.42], LSB) == pytest.approx(0.0)


def test_code_error_lsb_scale():
    resets, signals = [1.40], [1.40 - 0.2]
    assert measure.code_error_lsb([205], resets, signals, LSB) == pytest.approx(0.2, abs=1e-9)
    assert measure.code_error_lsb([204.8], resets, signals, LSB) == pytest.approx(0.0, abs=1e-9)
    assert measure.code_error_lsb([204.8], resets, signals, 2 * LSB) == pytest.approx(102.4)


def test_fit_error_ignores_offset_and_gain():
    ideal = [40.0, 250.0, 260.0, 510.0, 515.0, 760.0, 770.0, 990.0]
    resets = [1.40] * len(ideal)
    signals = [1.40 - code * LSB for code in ideal]
    codes = [1.02 * code + 7 for code in ideal]
    assert measure.fit_error_lsb(codes, resets, signals, LSB) == pytest.approx(0.0, abs=1e-9)


def test_fit_error_known_step():
    ideal = [0.0, 100.0, 200.0, 300.0]
    resets = [1.40] * 4
    signals = [1.40 - code * LSB for code in ideal]
    codes = [0.0, 100.0, 202.0, 302.0]
    # residuals of the least-squares line through these four points
    assert measure.fit_error_lsb(codes, resets, signals, LSB) == pytest.approx(0.6, abs=1e-9)
    assert measure.fit_error_lsb(codes[::-1], resets, signals[::-1], LSB) == pytest.approx(0.6, abs=1e-9)


def test_fit_error_refuses_too_few_or_equal_levels():
    with pytest.raises(measure.MeasureError):
        measure.fit_error_lsb([1, 2], [1.4, 1.4], [1.3, 1.2], LSB)
    with pytest.raises(measure.MeasureError):
        measure.fit_error_lsb([1, 2, 3], [1.4] * 3, [1.3] * 3, LSB)


def test_row_period_worst_interval():
    edges = [0.2e-6, 1.3e-6, 2.5e-6, 3.6e-6]
    assert measure.row_period_us(edges) == pytest.approx(1.2)


def test_row_period_refuses_disorder_and_single_edge():
    with pytest.raises(measure.MeasureError):
        measure.row_period_us([1.3e-6, 0.2e-6])
    with pytest.raises(measure.MeasureError):
        measure.row_period_us([0.2e-6])
    with pytest.raises(measure.MeasureError):
        measure.row_period_us([])


def test_spread_in_either_order():
    assert measure.spread_ps([200.577e-9, 200.571e-9, 200.575e-9]) == pytest.approx(6.0, abs=1e-3)
    assert measure.spread_ps([200.571e-9, 200.577e-9]) == pytest.approx(6.0, abs=1e-3)


def test_spread_refuses_single_or_garbled_edges():
    with pytest.raises(measure.MeasureError):
        measure.spread_ps([200e-9])
    with pytest.raises(measure.MeasureError):
        measure.spread_ps([200e-9, float("nan")])
    with pytest.raises(measure.MeasureError):
        measure.spread_ps([])


def test_average_current_known_answer():
    # 65 uA for 8.8 us is 572 pC, split between two sources
    assert measure.average_current_ua([532e-12, 40e-12], 1e-6, 9.8e-6) == pytest.approx(65.0)
    with pytest.raises(measure.MeasureError):
        measure.average_current_ua([1e-12], 2e-6, 1e-6)


def test_code_from_bits():
    assert measure.code_from_bits([1.8, 0.0, 0.0, 1.8], 1.8) == 9
    assert measure.code_from_bits([0.0, 1.8, 1.8, 0.0], 1.8) == 6
    with pytest.raises(measure.MeasureError):
        measure.code_from_bits([0.9], 1.8)


def test_read_measures():
    text = "code_r1_b9          =  1.800000e+00 at=  2.0e-06\nrow_edge_2 = 2.35e-06 targ= 2.35e-06\n"
    assert measure.read_measures(text, ["code_r1_b9", "row_edge_2"]) == {"code_r1_b9": 1.8, "row_edge_2": 2.35e-06}


def test_read_measures_missing_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_measures("code_r1_b9 = 1.8\n", ["code_r1_b9", "code_r1_b8"])
    with pytest.raises(measure.MeasureError):
        measure.read_measures("code_r1_b9 = failed\n", ["code_r1_b9"])
    with pytest.raises(measure.MeasureError):
        measure.read_measures("code_r1_b9 = nan\n", ["code_r1_b9"])
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb([], [], [], LSB)
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb([float("nan")], [1.4], [1.0], LSB)


def test_line_residual_known_answer():
    assert measure.line_residual([-20.0, 0.0, 20.0], [-18.0, 0.0, 18.0]) == pytest.approx(0.0, abs=1e-12)
    assert measure.line_residual([-20.0, 0.0, 20.0], [-18.0, 0.3, 18.0]) == pytest.approx(0.2, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.line_residual([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])


def test_code_offset_known_answer_and_sign():
    resets, signals = [1.4, 1.4, 1.4], [1.3, 1.0, 0.6]
    ideal = [(r - s) / LSB for r, s in zip(resets, signals)]
    above = [value + 3 for value in ideal]
    below = [value - 1.5 for value in ideal]
    assert measure.code_offset_lsb(above, resets, signals, LSB) == pytest.approx(3)
    assert measure.code_offset_lsb(below, resets, signals, LSB) == pytest.approx(-1.5)
    assert measure.code_offset_lsb(above, resets, signals, 2 * LSB) == pytest.approx(3 + sum(ideal) / 6)


def test_code_offset_refuses_missing_or_garbled_codes():
    with pytest.raises(measure.MeasureError):
        measure.code_offset_lsb([10, 20], [1.4, 1.4, 1.4], [1.3, 1.0, 0.6], LSB)
    with pytest.raises(measure.MeasureError):
        measure.code_offset_lsb([10, float("nan"), 30], [1.4, 1.4, 1.4], [1.3, 1.0, 0.6], LSB)


def test_energy_known_answer():
    # 65 uA from 1.8 V for 0.9 us is 105.3 pJ a row, here over 8 rows
    charge = -65e-6 * 0.9e-6 * 8
    assert measure.energy_per_row_pj([(1.8, charge)], 8) == pytest.approx(105.3)
    assert measure.energy_per_row_pj([(1.8, charge)], 4) == pytest.approx(210.6)


def test_energy_sign_of_each_source():
    # vr4 delivers 2 pC at 1.4 V while vr0 takes 1 pC back at 0.4 V
    assert measure.energy_per_row_pj([(1.4, -2e-12), (0.4, 1e-12)], 1) == pytest.approx(2.4)
    assert measure.energy_per_row_pj([(0.4, 1e-12), (1.4, -2e-12)], 1) == pytest.approx(2.4)
    assert measure.energy_per_row_pj([(1.4, 2e-12)], 1) == pytest.approx(-2.8)


def test_energy_refuses_missing_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.energy_per_row_pj([], 8)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_row_pj([(1.8, float("nan"))], 8)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_row_pj([(1.8,)], 8)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_row_pj([(1.8, -1e-12), (1.8,)], 8)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_row_pj([(1.8, -1e-12)], 0)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_row_pj([(1.8, -1e-12)], 2.5)
