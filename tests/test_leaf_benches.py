import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CHANNEL = ("rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b "
           "azi azs latch dout")
PLATES = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bd"]
WEIGHTS = dict(zip(PLATES, [128, 64, 32, 16, 8, 4, 2, 1, 1]))
UNIT_F = 10e-15

# ideal stand-ins for the kit devices that the benches place around the block
KIT_STANDINS = """
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r1 d s 1
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r1 d s 1
.ends
.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
r1 a x 1
.ends
"""


def run_deck(tmp_path, bench, standin):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = (BENCHES / f"{bench}.spice").read_text().splitlines()
    deck = tmp_path / f"{bench}.spice"
    deck.write_text("\n".join([lines[0], ".param vdd=1.8", standin] + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return result, figures


def bank_standin(weights, couplings, plate_load=100e-15):
    lines = [".subckt sar_cdac top " + " ".join(PLATES) + " vin " + CHANNEL + " avdd avss"]
    for plate in PLATES:
        lines.append(f"c{plate} top {plate} {weights[plate] * UNIT_F:g}")
    lines.append(f"cload top avss {plate_load:g}")
    for index, (line, value) in enumerate(couplings.items()):
        lines.append(f"cc{index} top {line} {value:g}")
    lines.append(".ends")
    return "\n".join(lines)


def test_bank_weights_and_coupling(tmp_path):
    weights = dict(WEIGHTS, b6=64.5)
    result, figures = run_deck(tmp_path, "bank", bank_standin(weights, {"rsa": 0.05e-15, "vin": 0.02e-15}))
    assert result.returncode == 0, result.stdout + result.stderr

    unit = sum(weights.values()) / 256
    assert figures["weight_b6_err_lsb"] == pytest.approx(64.5 / unit - 64, rel=1e-3)
    assert figures["weight_b7_err_lsb"] == pytest.approx(128 / unit - 128, rel=1e-3)
    assert figures["weight_err_lsb"] == pytest.approx(64.5 / unit - 64, rel=1e-3)
    assert figures["coupling_ff"] == pytest.approx(0.05, rel=1e-2)
    assert figures["coupling_vin_ff"] == pytest.approx(0.02, rel=1e-2)
    total_ff = sum(weights.values()) * 10 + 100 + 0.07
    assert figures["c_top_ff"] == pytest.approx(total_ff, rel=1e-3)


@pytest.mark.parametrize("order", [("rsa", "dout"), ("dout", "rsa")])
def test_bank_picks_largest_coupling_in_either_order(tmp_path, order):
    larger, smaller = order
    standin = bank_standin(WEIGHTS, {larger: 0.08e-15, smaller: 0.03e-15})
    result, figures = run_deck(tmp_path, "bank", standin)
    assert result.returncode == 0
    assert figures["coupling_ff"] == pytest.approx(0.08, rel=1e-2)
    assert figures["weight_err_lsb"] < 1e-3


@pytest.mark.parametrize("order", [("b7", "bd"), ("bd", "b7")])
def test_bank_picks_worst_weight_in_either_order(tmp_path, order):
    high, low = order
    weights = dict(WEIGHTS)
    weights[high] += 0.4
    weights[low] -= 0.2
    result, figures = run_deck(tmp_path, "bank", bank_standin(weights, {}))
    unit = sum(weights.values()) / 256
    assert figures["weight_err_lsb"] == pytest.approx(abs(weights[high] / unit - WEIGHTS[high]), rel=1e-3)


def test_bank_fails_without_the_block(tmp_path):
    result, figures = run_deck(tmp_path, "bank", "")
    assert result.returncode != 0 or "weight_err_lsb" not in figures


DRV_PORTS = ("vr0 vr1 vr2 vr3 vr4 " + " ".join(PLATES) + " samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 "
             "th3 th2 th1 th0 tl3 tl2 tl1 tl0 rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b sg sg_b "
             + CHANNEL.replace(" azi azs latch dout", "") + " azi azs latch dout avdd avss")


def sample_standin(series_ohm, slow_plate=None, open_plate=None):
    # every branch has one RC, so the loop is one pole unless a plate is slowed
    lines = [".subckt sar_sample vin " + " ".join(PLATES) + " sg sg_b " + CHANNEL + " avdd avss"]
    for plate in PLATES:
        resistance = series_ohm * 256 / WEIGHTS[plate]
        if plate == slow_plate:
            resistance *= 3
        if plate == open_plate:
            resistance = 1e12
        lines.append(f"r{plate} vin {plate} {resistance:g}")
    lines.append(".ends")
    lines.append(".subckt sar_cdac top " + " ".join(PLATES) + " vin " + CHANNEL + " avdd avss")
    for plate in PLATES:
        lines.append(f"c{plate} {plate} top {WEIGHTS[plate] * UNIT_F:g}")
    lines.append(".ends")
    lines += [f".subckt sar_drv {DRV_PORTS}", ".ends"]
    return KIT_STANDINS + "\n".join(lines)


def test_sample_settling_of_one_pole(tmp_path):
    series = 1400
    result, figures = run_deck(tmp_path, "sample", sample_standin(series))
    assert result.returncode == 0, result.stdout + result.stderr

    # pga 2 kohm, vcm 500 ohm, the azi stand-ins 0.5 ohm, then the switches
    tau = (2000 + 500 + 0.5 + series) * 256 * UNIT_F
    slope = (1.42 - 0.40) / 20e-9
    lag = slope * tau * (1 - math.exp(-20e-9 / tau))
    expected_ns = 20 + tau * math.log(lag / (1 / 4096)) * 1e9
    assert figures["sample_settle_ns"] == pytest.approx(expected_ns, rel=0.02)


@pytest.mark.parametrize("slow", ["b7", "b0"])
def test_sample_reports_the_slowest_plate(tmp_path, slow):
    result, figures = run_deck(tmp_path, "sample", sample_standin(1400, slow_plate=slow))
    per_plate = {plate: figures[f"settle_{plate}_ns"] for plate in PLATES}
    assert max(per_plate, key=per_plate.get) == slow
    assert figures["sample_settle_ns"] == pytest.approx(per_plate[slow])


@pytest.mark.parametrize("standin", [sample_standin(1400, open_plate="b0"), sample_standin(100e3)])
def test_sample_plate_that_never_settles_reads_the_whole_run(tmp_path, standin):
    result, figures = run_deck(tmp_path, "sample", standin)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["sample_settle_ns"] == pytest.approx(190.0)
    assert figures["sample_err_lsb"] > 1


def test_sample_fails_without_the_block(tmp_path):
    result, figures = run_deck(tmp_path, "sample", KIT_STANDINS)
    assert result.returncode != 0 or "sample_settle_ns" not in figures


def drv_standin(msb_ohm, moving=True, low_tap="vr2"):
    # b7 steps from vr3 to low_tap behind msb_ohm when dl7 rises, every other plate stays on vr3
    target = f"v(dl7) > 0.9 ? v({low_tap}) : v(vr3)" if moving else "v(vr3)"
    lines = [f".subckt sar_drv {DRV_PORTS}",
             f"bmsb msb 0 v = {target}",
             f"rmsb msb b7 {msb_ohm:g}"]
    for plate in PLATES[1:]:
        lines.append(f"b{plate} {plate} 0 v = v(vr3)")
    lines += [".ends",
              ".subckt sar_sample vin " + " ".join(PLATES) + " sg sg_b " + CHANNEL + " avdd avss",
              ".ends",
              ".subckt sar_cdac top " + " ".join(PLATES) + " vin " + CHANNEL + " avdd avss"]
    for plate in PLATES:
        lines.append(f"c{plate} {plate} top {WEIGHTS[plate] * UNIT_F:g}")
    lines.append(".ends")
    return KIT_STANDINS + "\n".join(lines)


def test_drv_settling_of_the_msb(tmp_path):
    resistance = 2000
    result, figures = run_deck(tmp_path, "drv", drv_standin(resistance))
    assert result.returncode == 0, result.stdout + result.stderr

    msb = 128 * UNIT_F
    rest = 128 * UNIT_F + 30e-15
    tau = resistance * msb * rest / (msb + rest)
    # the step reaches the plate once dl7's 1 ns edge passes mid-supply
    expected_ns = 0.5 + tau * math.log(4 * 128) * 1e9
    assert figures["settle_ns"] == pytest.approx(expected_ns, abs=0.3)
    step_mv = -250 * msb / (msb + rest)
    assert figures["msb_step_mv"] == pytest.approx(step_mv, rel=0.01)


@pytest.mark.parametrize("low_tap, ratio", [("vr4", -1.0), ("vr1", 2.0)])
def test_drv_step_shows_a_wrong_tap(tmp_path, low_tap, ratio):
    result, figures = run_deck(tmp_path, "drv", drv_standin(2000, low_tap=low_tap))
    msb = 128 * UNIT_F
    rest = 128 * UNIT_F + 30e-15
    assert figures["msb_step_mv"] == pytest.approx(ratio * -250 * msb / (msb + rest), rel=0.01)


def test_drv_without_a_step_reads_the_whole_trial(tmp_path):
    # a plate that does not move must not pass the settling row with a sentinel
    result, figures = run_deck(tmp_path, "drv", drv_standin(2000, moving=False))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["settle_ns"] == pytest.approx(58.0)
    assert abs(figures["msb_step_mv"]) < 1


def test_drv_fails_without_the_block(tmp_path):
    result, figures = run_deck(tmp_path, "drv", KIT_STANDINS)
    assert result.returncode != 0 or "settle_ns" not in figures
