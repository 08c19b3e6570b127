import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import characterise  # noqa: E402
import column_model  # noqa: E402
import measure  # noqa: E402
import ramp  # noqa: E402

VDD = 1.8
LSB = column_model.LSB
# the printed values of one characterisation of the extracted core at tt on the 45-cycle row
TT_LOG = (CASES / "characterise_tt.log").read_text()

# exactly binary bank with kr equal to the bank gain, so the model's transitions sit at k LSB
IDEAL = {"C_BIT7": 1152.0, "C_BIT6": 576.0, "C_BIT5": 288.0, "C_BIT4": 144.0, "C_BIT3": 72.0,
         "C_BIT2": 36.0, "C_BIT1": 18.0, "C_BIT0": 9.0, "C_DUMMY": 9.0, "C_TOP": 2450.0,
         "KR": 2304.0 / 2450.0, "VOS_A": 0.0, "VOS_B": 0.0}


def replaced(log, name, value):
    return re.sub(rf"(?m)^{name} = .*$", f"{name} = {value}", log)


# characterisation

def test_known_log():
    found = characterise.parameters(TT_LOG, VDD)
    assert found["C_TOP"] == pytest.approx(2467.533, abs=1e-3)
    assert found["C_BIT7"] / found["C_BIT0"] == pytest.approx(128.0, abs=0.01)
    assert found["C_DUMMY"] / found["C_BIT0"] == pytest.approx(1.0, abs=1e-4)
    assert found["KR"] == pytest.approx(0.929576, abs=1e-6)
    # a: highest low 0.899512 V, lowest high 0.899573 V; b: 0.899573 V and 0.899634 V
    bank = sum(found[f"C_BIT{bit}"] for bit in range(8)) + found["C_DUMMY"]
    k = bank / found["C_TOP"]
    assert k == pytest.approx(0.931426, abs=1e-5)
    assert found["VOS_A"] == pytest.approx(-k * (0.8995425 - 0.90), abs=1e-9)
    assert found["VOS_B"] == pytest.approx(-k * (0.8996035 - 0.90), abs=1e-9)


def test_offset_follows_the_threshold_with_its_sign():
    before = characterise.parameters(TT_LOG, VDD)
    shifted = TT_LOG
    for decision in range(characterise.DECISIONS):
        level = float(re.search(rf"(?m)^level_a{decision} = (\S+)", TT_LOG)[1])
        shifted = replaced(shifted, f"level_a{decision}", f"{level + 1e-3:.7f}")
    after = characterise.parameters(shifted, VDD)
    k = sum(after[f"C_BIT{bit}"] for bit in range(8)) / after["C_TOP"] + after["C_DUMMY"] / after["C_TOP"]
    # a comparator that needs 1 mV more on the bank has 1 mV times k less offset
    assert after["VOS_A"] - before["VOS_A"] == pytest.approx(-k * 1e-3, abs=1e-9)
    assert after["VOS_B"] == before["VOS_B"]


def test_ratios_from_the_plate_runs():
    ratios = np.array([0.47, 0.23, 0.118, 0.059, 0.029, 0.0147, 0.0074, 0.0037, 0.0036])
    found = {}
    for row, plate in enumerate(characterise.PLATES):
        # the driven plate sits above the shared bus, which every other plate follows
        voltages = np.full(len(ratios), 200.0) + 10.0 * row
        voltages[row] += 40.0 + 15.0 * row
        for node, volts in zip(characterise.PLATES, voltages):
            found[f"drive_{plate}_{node}"] = volts
        found[f"drive_{plate}_vp"] = float(voltages @ ratios)
    assert characterise.plate_ratios(found) == pytest.approx(ratios, rel=1e-9)


def test_plate_runs_that_cannot_be_told_apart_fail():
    found = {f"drive_{plate}_{node}": 100.0 for plate in characterise.PLATES for node in characterise.PLATES}
    found |= {f"drive_{plate}_vp": 93.0 for plate in characterise.PLATES}
    with pytest.raises(characterise.CharacteriseError):
        characterise.plate_ratios(found)


def test_search_that_never_changes_fails():
    log = TT_LOG
    for decision in range(characterise.DECISIONS):
        log = replaced(log, f"dout_b{decision}", "1.80")
    with pytest.raises(characterise.CharacteriseError, match="did not bracket"):
        characterise.parameters(log, VDD)


def test_decisions_against_the_level_fail():
    log = replaced(TT_LOG, "dout_a0", "0.0")
    log = replaced(log, "dout_a1", "1.80")
    with pytest.raises(characterise.CharacteriseError, match="not monotonic"):
        characterise.parameters(log, VDD)


def test_metastable_decision_fails():
    with pytest.raises(measure.MeasureError):
        characterise.parameters(replaced(TT_LOG, "dout_a4", "0.9"), VDD)


def test_search_that_stopped_fails():
    with pytest.raises(characterise.CharacteriseError, match="did not go on"):
        characterise.parameters(replaced(TT_LOG, "time_b3", "1.101E-06"), VDD)


@pytest.mark.parametrize("name", ["drive_b3_vp", "kr", "c_top", "level_b8", "dout_a0", "time_a8"])
def test_missing_value_fails(name):
    log = "\n".join(line for line in TT_LOG.splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(measure.MeasureError):
        characterise.parameters(log, VDD)


def test_garbled_value_fails():
    with pytest.raises(measure.MeasureError):
        characterise.parameters(replaced(TT_LOG, "kr", "9.29e-01x"), VDD)
    with pytest.raises(measure.MeasureError):
        characterise.parameters("", VDD)


def test_ratios_against_bank_gain():
    with pytest.raises(characterise.CharacteriseError, match="bank gain"):
        characterise.parameters(replaced(TT_LOG, "bank_gain", "0.95"), VDD)


def test_ngspice_failure_fails():
    characterise.check_log("Note: run starting\n", 0)
    with pytest.raises(characterise.CharacteriseError):
        characterise.check_log("Error: no such vector v(dout)\n", 0)
    with pytest.raises(characterise.CharacteriseError):
        characterise.check_log("doAnalyses: TRAN:  Timestep too small\n", 0)
    with pytest.raises(characterise.CharacteriseError):
        characterise.check_log("", 1)


def test_schedule_from_sar_ctrl():
    timing = characterise.schedule()
    assert timing["AZS_FALL"] < timing["AZI_FALL"] < timing["SAMP_FALL"] <= timing["CONV_START"]
    assert timing["DECISION_CYCLES"] == [4, 4, 3, 3, 3, 3, 3, 3, 3, 3]
    assert timing["CONV_START"] + sum(timing["DECISION_CYCLES"]) < timing["ROW_CYCLES"] == 45
    with pytest.raises(characterise.CharacteriseError, match="fields"):
        characterise.schedule(characterise.CONTROL.read_text().replace("4'd4, 4'd4}", "4'd4}"))
    with pytest.raises(characterise.CharacteriseError, match="IDLE_RS_ON"):
        characterise.schedule(characterise.CONTROL.read_text().replace("IDLE_RS_ON", "IDLE_RS_START"))


def test_row_sequence():
    timing = characterise.schedule()
    spans = characterise.line_intervals(timing)
    first, second = characterise.rows(timing)
    assert (first.side, second.side) == ("a", "b") and second.start == first.end

    def off(line, after):
        return min(end for start, end in spans[line] if end > after)

    def on(line, after):
        return min(start for start, end in spans[line] if start >= after)

    for row in (first, second):
        # release azs, azi, samp one edge apart, then conv and rh
        assert off("azs", row.start) + 1 == off("azi", row.start) == off("samp", row.start) - 1
        assert on("conv", row.start) == on(f"rh_{row.side}", row.start) > off("samp", row.start)
        assert on(f"rc_{row.side}", row.start) == row.start
        latches = [(start, end) for start, end in spans["latch"] if row.conv_start <= start < row.conv_end]
        assert len(latches) == characterise.DECISIONS
        # the latch fires on the falling edge in the last cycle of a fine decision
        assert all(end - start == 0.5 for start, end in latches)
        assert [end for start, end in latches] == row.decision_ends()
        assert row.decision_ends()[0] - row.conv_start == timing["DECISION_CYCLES"][-1]
    # each branch sampled its reset level, rz opening before rs, before it serves
    assert off("rz_a", 0) < off("rs_a", 0) < first.start
    assert off("rz_b", first.start) < off("rs_b", first.start) < second.start
    assert on("rs_b", first.start) >= first.conv_start


def test_deck_takes_models_from_signoff():
    netlist = ".subckt sar_core vp vn\nX0 vn xcomp_i2p vp avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ends\n"
    text = characterise.deck("/run/header.spice", "/run/cells.spice", VDD, netlist)
    assert '.include "/run/header.spice"' in text and '.include "/run/cells.spice"' in text
    assert "/opt/pdk" not in text and ".lib" not in text
    assert text.count(".control") == 1 and text.count(".endc") == 1
    assert "xcore.xcomp_i2p" in text and "xcore.xcomp.i2p" not in text
    assert not re.search(r"(?im)^x.*\bm\s*=", text)
    for line in characterise.LINES:
        assert re.search(rf"(?m)^xbuf_{line} {line}_feed 0 0 dvdd dvdd {line} sky130_fd_sc_hd__buf_2$", text)
    hierarchical = characterise.deck("h", "n", VDD, ".subckt sar_comp vp vn\n.ends\n")
    assert "xcore.xcomp.i2p" in hierarchical


# linearity

def ladder():
    return np.arange(1, column_model.CODES) * LSB


def test_linearity_of_an_ideal_ladder():
    found = column_model.linearity(ladder())
    assert found["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["missing_codes"] == 0


def test_gain_and_offset_leave_the_end_point_figures():
    found = column_model.linearity(1.02 * ladder() - 3.3 * LSB)
    assert found["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["gain"] == pytest.approx(1.02)


def test_wide_and_narrow_codes():
    levels = ladder()
    # code 300 half an LSB wider, code 700 half an LSB narrower, the end points unchanged
    levels[300:700] += 0.5 * LSB
    dnl, inl = column_model.dnl_inl(levels)
    assert dnl[300 - 1] == pytest.approx(0.5) and dnl[700 - 1] == pytest.approx(-0.5)
    assert inl[301 - 1] == pytest.approx(0.5) and inl[700 - 1] == pytest.approx(0.5)
    assert inl[300 - 1] == pytest.approx(0.0) and inl[701 - 1] == pytest.approx(0.0)
    found = column_model.linearity(levels)
    assert found["dnl_lsb"] == pytest.approx(0.5) and found["inl_lsb"] == pytest.approx(0.5)
    assert found["missing_codes"] == 0


def test_bow():
    codes = np.arange(1, column_model.CODES)
    levels = ladder() - 0.8 * LSB * np.sin(np.pi * (codes - 1) / (column_model.CODES - 2))
    dnl, inl = column_model.dnl_inl(levels)
    assert inl.min() == pytest.approx(-0.8, abs=1e-5)
    assert column_model.linearity(levels)["inl_lsb"] == pytest.approx(0.8, abs=1e-5)
    assert column_model.linearity(levels)["dnl_lsb"] == pytest.approx(0.8 * np.pi / 1022, rel=0.01)


def test_missing_code():
    levels = ladder()
    levels[511] = levels[510]
    found = column_model.linearity(levels)
    assert found["missing_codes"] == 1
    assert found["dnl_lsb"] == pytest.approx(1.0, abs=2e-3)


def test_levels_out_of_order_or_short_fail():
    levels = ladder()
    levels[[100, 101]] = levels[[101, 100]]
    with pytest.raises(column_model.ModelError):
        column_model.linearity(levels)
    with pytest.raises(column_model.ModelError):
        column_model.linearity(ladder()[:-1])


def test_worst_of_both_branches_in_both_orders():
    a = {"dnl_lsb": 0.31, "inl_lsb": 0.20, "missing_codes": 0}
    b = {"dnl_lsb": 0.12, "inl_lsb": 0.55, "missing_codes": 2}
    expected = {"dnl_lsb": 0.31, "inl_lsb": 0.55, "missing_codes": 2}
    assert column_model.worst([a, b]) == expected
    assert column_model.worst([b, a]) == expected
    with pytest.raises(column_model.ModelError):
        column_model.worst([])


def bench_output(levels_a, levels_b, low=(0, 0), high=(1023, 1023)):
    lines = []
    for side, levels, low_code, high_code in (("a", levels_a, low[0], high[0]), ("b", levels_b, low[1], high[1])):
        lines += [f"end {side} low {low_code}", f"end {side} high {high_code}"]
        lines += [f"transition {side} {code} {level:.9f}" for code, level in enumerate(levels, 1)]
    return "\n".join(lines) + "\nrows = 16000\n"


def test_transitions_read_back():
    found = column_model.transitions(bench_output(ladder(), ladder() + 0.1 * LSB))
    assert found["a"][0] == pytest.approx(LSB, abs=1e-9)
    assert found["b"][-1] == pytest.approx(1023.1 * LSB, abs=1e-9)


@pytest.mark.parametrize("low, high", [((1, 0), (1023, 1023)), ((0, 0), (1023, 1022))])
def test_missing_end_transition_fails(low, high):
    with pytest.raises(column_model.ModelError, match="T1 |T1023"):
        column_model.transitions(bench_output(ladder(), ladder(), low, high))


def test_missing_garbled_or_repeated_transition_fails():
    text = bench_output(ladder(), ladder())
    with pytest.raises(column_model.ModelError, match="T1023"):
        column_model.transitions(text.replace(f"transition b 1023 {1023 * LSB:.9f}\n", ""))
    with pytest.raises(column_model.ModelError, match="T500"):
        column_model.transitions(text.replace(f"transition a 500 {500 * LSB:.9f}\n", ""))
    with pytest.raises(column_model.ModelError, match="unreadable"):
        column_model.transitions(text.replace(f"transition a 7 {7 * LSB:.9f}", "transition a 7 0.00x"))
    with pytest.raises(column_model.ModelError, match="twice"):
        column_model.transitions(text + f"transition a 9 {9 * LSB:.9f}\n")
    with pytest.raises(column_model.ModelError):
        column_model.transitions("")


def test_model_solves_its_transitions(tmp_path):
    # a's offset of half an LSB at the comparator moves each of its transitions half an LSB down
    k = IDEAL["KR"]
    parameters = IDEAL | {"VOS_A": 0.5 * LSB * k}
    levels = column_model.transitions(column_model.simulate(tmp_path, parameters))
    codes = np.arange(1, column_model.CODES)
    assert np.max(np.abs(np.array(levels["b"]) - codes * LSB)) <= LSB / 64
    assert np.max(np.abs(np.array(levels["a"]) - (codes - 0.5) * LSB)) <= LSB / 64


def test_model_converts_the_ramp_rows(tmp_path):
    resets, signals = ramp.levels()
    codes = column_model.ramp_codes(tmp_path, IDEAL, resets, signals)
    assert codes[1:] == [int((reset - signal) / LSB) for reset, signal in zip(resets[1:], signals[1:])]
    assert codes[1:] == [40, 253, 258, 509, 514, 765, 770, 990]


def test_missing_or_garbled_rows_fail(tmp_path):
    with pytest.raises(column_model.ModelError, match="no rows file"):
        column_model.simulate(tmp_path, IDEAL, ["+rows=absent.txt"])
    (tmp_path / "garbled.txt").write_text("1.40\n0.90 1.40\n0.8x 1.40\n")
    with pytest.raises(column_model.ModelError, match="unreadable row"):
        column_model.simulate(tmp_path, IDEAL, ["+rows=garbled.txt"])


def test_missing_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(column_model.shutil, "which", lambda tool: None)
    with pytest.raises(column_model.ModelError, match="not on PATH"):
        column_model.simulate(tmp_path, IDEAL)

    def absent(*arguments, **options):
        raise FileNotFoundError("ngspice")

    monkeypatch.setattr(characterise.subprocess, "run", absent)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sar_core vp vn\n.ends\n")
    with pytest.raises(characterise.CharacteriseError, match="ngspice"):
        characterise.run(tmp_path, tmp_path / "header.spice", netlist, VDD)


def test_bench_without_signoff_fails():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], capture_output=True, text=True,
                          env={"PATH": os.environ.get("PATH", "")})
    assert done.returncode != 0 and "model:" in done.stderr


def test_model_parameters_must_all_be_given(tmp_path):
    with pytest.raises(column_model.ModelError, match="VOS_B"):
        column_model.simulate(tmp_path, {name: value for name, value in IDEAL.items() if name != "VOS_B"})


# figures

def test_model_error_in_both_orders():
    transistor = [0, 41, 254, 258, 510, 514, 765, 770, 990]
    model = [512, 40, 254, 258, 510, 514, 767, 770, 991]
    assert ramp.model_error_lsb(model, transistor) == 2
    assert ramp.model_error_lsb(transistor, model) == 2
    assert ramp.model_error_lsb(transistor, transistor) == 0
    with pytest.raises(measure.MeasureError):
        ramp.model_error_lsb(model[:-1], transistor)


def test_bench_figures():
    parameters = IDEAL | {"VOS_A": 1.2e-3, "VOS_B": -0.4e-3, "C_BIT7": 1150.2}
    found = bench.figures(parameters, {"dnl_lsb": 0.1, "inl_lsb": 0.2, "missing_codes": 0})
    assert found["vos_a_mv"] == pytest.approx(1.2) and found["vos_b_mv"] == pytest.approx(-0.4)
    assert found["ratio_b7"] == pytest.approx(1150.2 / 9.0) and found["ratio_b1"] == pytest.approx(2.0)
    assert found["ratio_bd"] == pytest.approx(1.0)
    assert found["k"] == pytest.approx((2304.0 - 1152.0 + 1150.2) / 2450.0)
    assert found["kr"] == IDEAL["KR"] and found["dnl_lsb"] == 0.1


def test_search_bracket_within_the_printed_digits():
    # the levels of the sample that first showed it, as ngspice printed them
    levels = [0.9, 0.892187, 0.896094, 0.898047, 0.899023, 0.899512, 0.899268, 0.899146, 0.899084]
    outputs = [1.70073, 0.000159, 0.000168, 0.000171, 0.000172, 1.7008, 1.7008, 1.7008, 0.000189]
    assert characterise.threshold(levels, outputs, VDD, "a") == pytest.approx(0.899115, abs=1e-9)


def test_search_bracket_wider_than_the_resolution_fails():
    levels = [0.9, 0.892187, 0.896094, 0.898047, 0.899023, 0.899512, 0.899268, 0.899146, 0.899023]
    outputs = [1.70073, 0.000159, 0.000168, 0.000171, 0.000172, 1.7008, 1.7008, 1.7008, 0.000189]
    with pytest.raises(characterise.CharacteriseError, match="wide"):
        characterise.threshold(levels, outputs, VDD, "a")
