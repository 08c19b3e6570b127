"""Eight-level ramp on the whole column with sar_ctrl in d_cosim. Run by signoff as a command bench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "sar_ctrl_cosim.so"
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import column_model  # noqa: E402

CLOCK = 20e-9
TIMING = characterise.schedule()
ROW_CYCLES = TIMING["ROW_CYCLES"]
ROW = ROW_CYCLES * CLOCK
FIRST_ROW = 200e-9
RESET_RELEASE = 105e-9
TAPS = [0.40, 0.65, 0.90, 1.15, 1.40]
VCM = 1.0
LSB = (TAPS[4] - TAPS[0]) / 1024

# row 0 is the flagged first row; rows 1..8 carry the levels, two near each inner tap boundary
INPUT_CODES = [40.3, 253.6, 258.4, 509.7, 514.2, 765.5, 770.3, 990.6]
# each branch gets reset levels on both sides of vr4, so that a branch offset cannot pass for a gain error
RESET_LEVELS = [1.400, 1.415, 1.388, 1.382, 1.420, 1.405, 1.380, 1.393, 1.410]
FIRST_SIGNAL = 0.90

SIGNAL_CYCLE = 0
RESET_CYCLE = TIMING["CONV_START"]
CONVERSION_END = TIMING["CONV_START"] + sum(TIMING["DECISION_CYCLES"])
# vn is read in the last decision half a cycle before its latch fires on the falling edge, where vp
# sits within a few LSB of vn, so pre1 couples little back
VN_CYCLE = CONVERSION_END - 1
ZERO_CYCLE = TIMING["AZI_FALL"] - 0.5
# code and valid change only at the end of a conversion
CODE_CYCLE = CONVERSION_END + 1.5
BRANCH_CYCLE = ROW_CYCLES / 2
EDGE = 20e-9

CONTROL = ("samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 th3 th2 th1 th0 tl3 tl2 tl1 tl0 "
           "rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b azi azs latch")
CODE_BITS = [f"code{bit}" for bit in range(9, -1, -1)]
COMMAND = "xio.pre_samp"    # sar_ctrl's samp out of its bridge, ahead of the kit buffer
STIMULUS = "stimulus.txt"
TICK = 1e-12

# sources whose charge over the rows after the first gives the row's energy
SUPPLIES = ["avdd", "bias"]
REFERENCES = [f"tap{tap}" for tap in range(len(TAPS))] + ["vcm"]


def row_start(row):
    return FIRST_ROW + row * ROW


def levels():
    """Reset and signal level of each row; the reset level of row k is sampled during row k-1."""
    signals = [FIRST_SIGNAL] + [RESET_LEVELS[row] - code * LSB for row, code in enumerate(INPUT_CODES, 1)]
    return RESET_LEVELS, signals


def pga_source(resets, signals):
    points = [(0.0, resets[0])]
    rows = len(signals)
    for row in range(rows):
        start = row_start(row)
        points += [(start + SIGNAL_CYCLE * CLOCK, points[-1][1]), (start + SIGNAL_CYCLE * CLOCK + EDGE, signals[row])]
        following = resets[row + 1] if row + 1 < rows else resets[-1]
        points += [(start + RESET_CYCLE * CLOCK, signals[row]), (start + RESET_CYCLE * CLOCK + EDGE, following)]
    return " ".join(f"{time:.4e} {value:.5f}" for time, value in points)


def stimulus(rows, stop):
    """d_source table of clk, row and rst_n. The clock rises at every multiple of CLOCK, row is high
    for one clock around each row start, and rst_n rises between two clock edges."""
    changes = {0: {"clk": 0, "row": 0, "rst_n": 0}}

    def change(time, name, level):
        changes.setdefault(round(time / TICK), {})[name] = level

    for cycle in range(1, int(stop / CLOCK) + 1):
        change(cycle * CLOCK, "clk", 1)
        change(cycle * CLOCK + CLOCK / 2, "clk", 0)
    for row in range(rows + 1):
        change(row_start(row) - CLOCK / 2, "row", 1)
        change(row_start(row) + CLOCK / 2, "row", 0)
    change(RESET_RELEASE, "rst_n", 1)
    state, lines = {}, []
    for tick in sorted(changes):
        state.update(changes[tick])
        lines.append(f"{tick * TICK:.6e} {state['clk']}s {state['row']}s {state['rst_n']}s")
    return "\n".join(lines) + "\n"


def deck(header, netlist, rows, stop):
    resets, signals = levels()
    lines = [
        "daubranch-sar ramp",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/sar_column.spice"',
        '.include "ctrl_io.spice"',
        '.model sar_ctrl_logic d_cosim simulation="./sar_ctrl_cosim.so" delay=0.2n',
        # Against trtol 1, a 0.5 ns step and the sparse solver, these settings left every code at tt
        # as it was and moved vp - vn at the latch edges by up to 72 uV, under 0.1 LSB.
        ".option reltol=1e-4 method=gear klu bypass=1",
        # ngspice cuts trtol to 1 in a deck with XSPICE devices unless xtrtol is set. It is set to
        # the default 7, which the column's analog benches run with at the same reltol.
        ".control",
        "set xtrtol=7",
        ".endc",
        "",
        "* supplies, avdd and the bias feed are the analog current",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {vdd}",
        "vbias bias_feed 0 {vdd}",
        "ibias bias_feed ibias 5u",
        "rbias bias_feed ibias 10meg",
        "",
        "* ladder taps, 200 ohm each and no decoupling",
        *[f"vtap{tap} tap{tap} 0 {volts}\nrtap{tap} tap{tap} vr{tap} 200" for tap, volts in enumerate(TAPS)],
        f"vvcm vcm_feed 0 {VCM}\nrvcm vcm_feed vcm 500",
        "",
        "* pga output behind 2 kohm",
        f"vpga pga 0 pwl({pga_source(resets, signals)})",
        "rpga pga vin 2k",
        "",
        "* clock, row and reset, digital inputs of the logic",
        "astimulus [clk row rst_n] stimulus",
        f'.model stimulus d_source(input_file="{STIMULUS}")',
        "",
        f"xio clk row rst_n dout {CONTROL} {' '.join(CODE_BITS)} valid branch dvdd 0 sar_ctrl_lines",
        "xcol vin vr0 vr1 vr2 vr3 vr4 vcm ibias samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 th3 th2 th1 th0 "
        "tl3 tl2 tl1 tl0 rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b azi azs latch dout avdd 0 sar_column",
        "",
    ]
    for row in range(rows):
        start = row_start(row)
        # The row period is read on sar_ctrl's sampling command. The buffered line at the column
        # wanders by a few ps from row to row with its load and the solver, which is printed apart.
        # ngspice prints a measure to six digits, 10 ps at these times, so each edge is read against
        # its row's start.
        lines.append(f".meas tran command_fall{row} when v({COMMAND})={{vdd/2}} fall={row + 1}")
        lines.append(f".meas tran command_late{row} param='command_fall{row}-{start:.9e}'")
        lines.append(f".meas tran samp_fall{row} when v(samp)={{vdd/2}} fall={row + 1}")
        lines.append(f".meas tran samp_late{row} param='samp_fall{row}-{start:.9e}'")
        lines.append(f".meas tran branch_r{row} find v(branch) at={start + BRANCH_CYCLE * CLOCK:.5e}")
        lines.append(f".meas tran valid_r{row} find v(valid) at={start + CODE_CYCLE * CLOCK:.5e}")
        lines.append(f".meas tran vn_r{row} find v(xcol.vn) at={start + VN_CYCLE * CLOCK:.5e}")
        lines.append(f".meas tran vn_zero_r{row} find v(xcol.vn) at={start + ZERO_CYCLE * CLOCK:.5e}")
        lines += [f".meas tran {bit}_r{row} find v({bit}) at={start + CODE_CYCLE * CLOCK:.5e}" for bit in CODE_BITS]
    window = f"from={row_start(1):.5e} to={row_start(rows):.5e}"
    lines += [f".meas tran q_{source} integ i(v{source}) {window}" for source in SUPPLIES + REFERENCES]
    saved = [f"v({COMMAND})", "v(samp)", "v(branch)", "v(valid)", "v(xcol.vn)"] + [f"v({bit})" for bit in CODE_BITS]
    saved += [f"i(v{source})" for source in SUPPLIES + REFERENCES]
    lines += [
        "",
        ".save " + " ".join(saved),
        # the step is capped at 5 ns rather than at the 0.5 ns print step, which ngspice would take
        f".tran 0.5n {stop:.5e} 0 5n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(log, rows, vdd):
    kinds = ("command_late", "samp_late", "branch_r", "valid_r", "vn_r", "vn_zero_r")
    names = [f"{kind}{row}" for row in range(rows) for kind in kinds]
    names += [f"{bit}_r{row}" for row in range(rows) for bit in CODE_BITS]
    names += [f"q_{source}" for source in SUPPLIES + REFERENCES]
    found = measure.read_measures(log, names)
    resets, signals = levels()
    codes = [measure.code_from_bits([found[f"{bit}_r{row}"] for bit in CODE_BITS], vdd) for row in range(rows)]
    valid = [measure.code_from_bits([found[f"valid_r{row}"]], vdd) for row in range(rows)]
    branch = [measure.code_from_bits([found[f"branch_r{row}"]], vdd) for row in range(rows)]
    window = row_start(rows) - row_start(1)
    idd = measure.average_current_ua([-found["q_avdd"], -found["q_bias"]], 0.0, window)
    volts = dict(zip(REFERENCES, TAPS + [VCM]), avdd=vdd, bias=vdd)
    e_supply = measure.energy_per_row_pj([(volts[source], found[f"q_{source}"]) for source in SUPPLIES], rows - 1)
    e_ref = measure.energy_per_row_pj([(volts[source], found[f"q_{source}"]) for source in REFERENCES], rows - 1)
    rst, sig = resets[1:rows], signals[1:rows]
    vn = [1e3 * (found[f"vn_r{row}"] - found[f"vn_zero_r{row}"]) for row in range(1, rows)]  # against vn under azi
    held = [1e3 * (TAPS[4] - resets[row]) for row in range(1, rows)]
    result = {
        # between the rows after the flagged first row, like every other figure
        "row_period_us": measure.row_period_us([row_start(row) + found[f"command_late{row}"] for row in range(1, rows)]),
        "samp_wander_ps": measure.spread_ps([found[f"samp_late{row}"] for row in range(1, rows)]),
        "code_err_lsb": measure.code_error_lsb(codes[1:], rst, sig, LSB),
        "code_offset_lsb": measure.code_offset_lsb(codes[1:], rst, sig, LSB),
        "fit_err_lsb": measure.fit_error_lsb(codes[1:], rst, sig, LSB),
        "idd_ua": idd,
        "e_row_pj": e_supply + e_ref,
        "e_supply_pj": e_supply,
        "e_ref_pj": e_ref,
        "first_row_flagged": 1 - valid[0],
        "rows_flagged": rows - 1 - sum(valid[1:]),
        "branch_swaps": sum(first != second for first, second in zip(branch, branch[1:])),
        "vn_fit_mv": measure.line_residual(held, vn),
    }
    return codes, result


def model_error_lsb(model_codes, codes):
    """Largest |model code - transistor code| over the rows after the flagged first row."""
    if len(model_codes) != len(codes) or len(codes) < 2:
        raise measure.MeasureError(f"{len(model_codes)} model codes for {len(codes)} transistor codes")
    return max(abs(model - code) for model, code in zip(model_codes[1:], codes[1:]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = len(RESET_LEVELS)
    if not LIBRARY.exists():
        sys.exit(f"ramp: {LIBRARY} is missing; run make rtl")
    shutil.copy(ROOT / "benches" / "ctrl_io.spice", folder / "ctrl_io.spice")
    stop = row_start(rows) + 20e-9
    (folder / STIMULUS).write_text(stimulus(rows, stop))
    link = folder / "sar_ctrl_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(LIBRARY)
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], rows, stop)
    (folder / "ramp.spice").write_text(text)
    run = subprocess.run(["ngspice", "-b", "ramp.spice"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ramp.log").write_text(log)
    trouble = re.findall(r"(?im)^.*(error|timestep too small|simulation\(s\) aborted).*$", log)
    if run.returncode != 0 or trouble:
        sys.exit(f"ramp: ngspice failed ({run.returncode}): {trouble[:3]}")
    codes, result = figures(log, rows, vdd)
    resets, signals = levels()

    # model of the same rows, its parameters taken at this corner, the noise off
    parameters = characterise.run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    model_codes = column_model.ramp_codes(folder, parameters, resets, signals)
    result["model_err_lsb"] = model_error_lsb(model_codes, codes)

    for row in range(1, rows):
        ideal = (resets[row] - signals[row]) / LSB
        print(f"code_row{row} = {codes[row]}    ideal {ideal:.1f}")
    for row in range(1, rows):
        print(f"model_code_row{row} = {model_codes[row]}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    view = characterise.core_view(os.environ["SIGNOFF_NETLIST"])
    print(f"ramp: transistor transient with the {view} at corner {corner}; model codes from the real-number "
          "model with the noise off, its parameters from the same blocks at this corner")


if __name__ == "__main__":
    try:
        main()
    except (characterise.CharacteriseError, column_model.ModelError, measure.MeasureError) as failure:
        sys.exit(f"ramp: {failure}")
