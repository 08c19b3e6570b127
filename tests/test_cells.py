import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parents[1] / "cells"
BLOCKS = ["sar_sample", "sar_cdac", "sar_rstbr", "sar_comp", "sar_drv", "sar_core", "sar_column"]
KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__cap_mim_m3_1",
}
# lines that cross a leaf of the column strip are ports of that leaf
CHANNEL = "rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b azi azs latch dout"
PORTS = {
    "sar_sample": f"vin b7 b6 b5 b4 b3 b2 b1 b0 bd sg sg_b {CHANNEL} avdd avss",
    "sar_cdac": f"top b7 b6 b5 b4 b3 b2 b1 b0 bd vin {CHANNEL} avdd avss",
    "sar_drv": ("vr0 vr1 vr2 vr3 vr4 b7 b6 b5 b4 b3 b2 b1 b0 bd samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 "
                "th3 th2 th1 th0 tl3 tl2 tl1 tl0 rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b sg sg_b "
                f"{CHANNEL} avdd avss"),
    "sar_rstbr": "vn vin vr4 vcm rs rs_b rh rh_b rz rz_b rc rc_b avdd avss",
    "sar_comp": "vp vn vcm azi azs latch dout ibias avdd avss",
}


def elements(block):
    """Instance lines of a cell file, continuations joined and comments dropped."""
    text = (CELLS / f"{block}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    lines = [re.sub(r"\s\$.*$", "", line).strip() for line in text.splitlines()]
    return [line for line in lines if line and not line.startswith(("*", "."))]


def subcircuit_ports(block):
    text = re.sub(r"\n\+", " ", (CELLS / f"{block}.spice").read_text())
    match = re.search(rf"(?im)^\.subckt\s+{block}\s+(.*)$", text)
    assert match, f"{block} has no .subckt line"
    return match[1].split()


@pytest.mark.parametrize("block", BLOCKS)
def test_only_kit_devices_and_estimated_wire_loads(block):
    own = set(BLOCKS)
    for line in elements(block):
        words = line.split()
        letter = words[0][0].lower()
        if letter == "x":
            model = [word for word in words[1:] if "=" not in word][-1]
            assert model in KIT_DEVICES or model in own, f"{block}: {line}"
        else:
            # a plain capacitor is allowed only as a labelled wire load
            assert letter == "c", f"{block}: {line} is no kit device"
    text = (CELLS / f"{block}.spice").read_text()
    for line in text.splitlines():
        if re.match(r"(?i)^c\w*\s", line):
            assert "estimated wire load" in line, f"{block}: unlabelled capacitor {line}"


@pytest.mark.parametrize("block", BLOCKS)
def test_mosfets_have_junction_areas_and_no_multiplier(block):
    for line in elements(block):
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        assert "m" not in values and "mult" not in values, f"{block}: {line}"
        if "fet" in line:
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                assert key in values, f"{block}: {line} has no {key}"
            assert float(values["ad"]) > 0 and float(values["pd"]) > 0


def test_unit_counts():
    def units(block):
        return [line for line in elements(block) if "cap_mim_m3_1" in line]

    bank, branch = units("sar_cdac"), units("sar_rstbr")
    assert len(bank) == 256 and len(branch) == 256
    sizes = {tuple(sorted(word for word in line.split() if word.startswith(("w=", "l=")))) for line in bank + branch}
    assert len(sizes) == 1


@pytest.mark.parametrize("block", sorted(PORTS))
def test_ports_in_plan_order(block):
    assert " ".join(subcircuit_ports(block)) == PORTS[block]


def test_core_has_vn_port():
    assert "vn" in subcircuit_ports("sar_core")
