import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import ramp  # noqa: E402

VDD = 1.8


CHARGES = {"avdd": -5.72e-10, "bias": 0.0, "tap0": 1e-12, "tap1": 0.0, "tap2": 0.0, "tap3": 0.0,
           "tap4": -2e-12, "vcm": -1e-12}


def fake_log(codes, valid=None, branch=None, period=ramp.ROW, drop=None, charges=CHARGES, late=0.0, wander=0.0):
    rows = len(ramp.RESET_LEVELS)
    valid = valid or [0] + [1] * (rows - 1)
    branch = branch or [row % 2 for row in range(rows)]
    lines = []
    for row in range(rows):
        lines.append(f"command_late{row} = {10 * ramp.CLOCK + row * (period - ramp.ROW) + late:.5e}")
        lines.append(f"samp_late{row} = {10 * ramp.CLOCK + 0.5e-9 + wander * (row % 2):.5e}")
        lines.append(f"branch_r{row} = {branch[row] * VDD:.4e} at= 1e-6")
        lines.append(f"valid_r{row} = {valid[row] * VDD:.4e} at= 1e-6")
        lines.append(f"vn_r{row} = {1.0 + 0.9 * (1.40 - ramp.RESET_LEVELS[row]):.6e} at= 1e-6")
        lines.append(f"vn_zero_r{row} = 1.0 at= 1e-6")
        for bit, name in zip(range(9, -1, -1), ramp.CODE_BITS):
            lines.append(f"{name}_r{row} = {VDD * ((codes[row] >> bit) & 1):.4e} at= 1e-6")
    lines += [f"q_{source} = {charge:.6e} from= 0 to= 1" for source, charge in charges.items()]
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
    assert result["row_period_us"] == pytest.approx(0.9)
    assert result["idd_ua"] == pytest.approx(572e-12 / (8 * ramp.ROW) * 1e6)
    # 1.8 V x 572 pC from avdd, 1.4 V x 2 pC from vr4 and 1.0 V x 1 pC from vcm, less 0.4 V x 1 pC
    # taken back by vr0, over 8 rows
    assert result["e_supply_pj"] == pytest.approx(128.7)
    assert result["e_ref_pj"] == pytest.approx(0.425)
    assert result["e_row_pj"] == pytest.approx(129.125)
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


def test_figures_energy_follows_each_source_and_its_sign():
    codes = ideal_codes()
    charges = dict(CHARGES, tap0=-1e-12)
    assert ramp.figures(fake_log(codes, charges=charges), len(codes), VDD)[1]["e_ref_pj"] == pytest.approx(0.525)
    charges = dict(CHARGES, bias=-4.5e-11)
    result = ramp.figures(fake_log(codes, charges=charges), len(codes), VDD)[1]
    assert result["e_supply_pj"] == pytest.approx(1.8 * 617e-12 / 8 * 1e12)
    assert result["e_row_pj"] == pytest.approx(result["e_supply_pj"] + 0.425)


def test_figures_first_row_interval_is_not_the_period():
    codes = ideal_codes()
    log = fake_log(codes).replace(f"command_late0 = {10 * ramp.CLOCK:.5e}", f"command_late0 = {9 * ramp.CLOCK:.5e}")
    assert ramp.figures(log, len(codes), VDD)[1]["row_period_us"] == pytest.approx(0.9)


def test_period_holds_below_the_printed_digits():
    # edges 505 ps into their cycle print as x.x0050e-06 or x.x0051e-06, 10 ps apart
    codes = ideal_codes()
    result = ramp.figures(fake_log(codes, late=0.505e-9), len(codes), VDD)[1]
    assert result["row_period_us"] == pytest.approx(0.9, abs=1e-7)
    result = ramp.figures(fake_log(codes, period=0.9002e-6), len(codes), VDD)[1]
    assert result["row_period_us"] == pytest.approx(0.9002, abs=1e-7)


def test_wander_of_the_buffered_edge():
    codes = ideal_codes()
    result = ramp.figures(fake_log(codes, wander=6e-12), len(codes), VDD)[1]
    assert result["samp_wander_ps"] == pytest.approx(6.0, abs=0.01)
    assert result["row_period_us"] == pytest.approx(0.9, abs=1e-7)
    with pytest.raises(measure.MeasureError):
        ramp.figures(fake_log(codes, drop="samp_late4"), len(codes), VDD)


def test_figures_missing_measure_fails():
    codes = ideal_codes()
    with pytest.raises(measure.MeasureError):
        ramp.figures(fake_log(codes, drop="code5_r3"), len(codes), VDD)
    with pytest.raises(measure.MeasureError):
        ramp.figures(fake_log(codes, drop="q_avdd"), len(codes), VDD)
    with pytest.raises(measure.MeasureError):
        ramp.figures(fake_log(codes, drop="q_tap3"), len(codes), VDD)
    with pytest.raises(measure.MeasureError):
        ramp.figures(fake_log(codes, drop="q_vcm"), len(codes), VDD)


def test_deck_has_every_row():
    text = ramp.deck("header.spice", "cells.spice", len(ramp.RESET_LEVELS), 10e-6)
    assert text.count(".meas tran samp_fall") == len(ramp.RESET_LEVELS)
    assert text.count(".meas tran samp_late") == len(ramp.RESET_LEVELS)
    assert text.count(f".meas tran command_fall{0} when v({ramp.COMMAND})") == 1
    assert "sar_column" in text and "sar_ctrl_lines" in text
    for source in ramp.SUPPLIES + ramp.REFERENCES:
        assert f"integ i(v{source})" in text and f"i(v{source})" in text.split(".save")[1]
    assert "set xtrtol=7" in text


def test_schedule_instants():
    timing = ramp.TIMING
    assert ramp.ROW_CYCLES == 45 and ramp.ROW == pytest.approx(0.9e-6)
    assert ramp.RESET_CYCLE == timing["CONV_START"] == 11
    # the last decision spans cycles 40 to 42 and its latch fires at 42.5
    assert ramp.CONVERSION_END == 43
    assert 40 <= ramp.VN_CYCLE < 42.5
    assert ramp.CONVERSION_END < ramp.CODE_CYCLE < ramp.ROW_CYCLES
    assert ramp.ZERO_CYCLE < timing["AZI_FALL"]


def stimulus_levels(text):
    table = [line.split() for line in text.splitlines()]
    times = [float(row[0]) for row in table]
    return times, {name: [(time, row[1 + index]) for time, row in zip(times, table)]
                   for index, name in enumerate(("clk", "row", "rst_n"))}


def edges(levels, after):
    return [time for (time, level), (_, before) in zip(levels[1:], levels) if level == after and before != after]


def test_stimulus_clock_rows_and_reset():
    rows = len(ramp.RESET_LEVELS)
    stop = ramp.row_start(rows) + 20e-9
    times, levels = stimulus_levels(ramp.stimulus(rows, stop))
    assert times == sorted(set(times))
    clock = edges(levels["clk"], "1s")
    assert clock[0] == pytest.approx(ramp.CLOCK) and clock[-1] <= stop
    assert all(second - first == pytest.approx(ramp.CLOCK) for first, second in zip(clock, clock[1:]))
    starts = [ramp.row_start(row) for row in range(rows + 1)]
    assert edges(levels["row"], "1s") == pytest.approx([start - ramp.CLOCK / 2 for start in starts])
    # each row start is the one rising clock edge while row is high
    for begin, end, start in zip(edges(levels["row"], "1s"), edges(levels["row"], "0s"), starts, strict=True):
        assert [edge for edge in clock if begin < edge < end] == pytest.approx([start])
    release = edges(levels["rst_n"], "1s")
    assert len(release) == 1 and release[0] < starts[0]
    assert min(abs(release[0] - edge) for edge in clock) == pytest.approx(ramp.CLOCK / 4)
