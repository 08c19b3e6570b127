"""The real-number model with sar_ctrl in Icarus: transition levels, linearity and the ramp's codes."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "sar_column_model.sv"]
PARAMETERS = ["C_BIT7", "C_BIT6", "C_BIT5", "C_BIT4", "C_BIT3", "C_BIT2", "C_BIT1", "C_BIT0",
              "C_DUMMY", "C_TOP", "KR", "VOS_A", "VOS_B"]
CODES = 1024
LSB = 1.0 / CODES

# Two transitions that the bisection put in one final interval share a level. Distinct final
# intervals are at least LSB/128 apart, so a narrower code is one with no width.
NO_WIDTH = LSB / 256

TRANSITION = re.compile(r"^transition ([ab]) (\d+) (\S+)$")
END = re.compile(r"^end ([ab]) (low|high) (\d+)$")
ROW = re.compile(r"^row (\d+) branch ([ab]) valid ([01]) code (\d+)$")


class ModelError(RuntimeError):
    pass


def simulate(folder, parameters, arguments=()):
    """Compiles the model bench with these parameters in folder, runs it and returns its output."""
    folder = Path(folder)
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    overrides = [f"-Pmodel_tb.{name}={parameters[name]:.12g}" for name in PARAMETERS]
    build = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", "model_tb.vvp", *overrides,
                            *map(str, SOURCES)], cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"the model bench does not compile:\n{(build.stdout + build.stderr).strip()}")
    done = subprocess.run(["vvp", "-n", "model_tb.vvp", *arguments], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", text):
        raise ModelError("the model bench stopped: " + " / ".join(text.strip().splitlines()[-3:]))
    return text


def transitions(text):
    """T1 to T1023 of each branch, in volts of Vrst - Vsig, from the bench's output."""
    levels = {"a": {}, "b": {}}
    ends = {}
    for line in text.splitlines():
        line = line.strip()
        if match := TRANSITION.match(line):
            side, code = match[1], int(match[2])
            try:
                value = float(match[3])
            except ValueError:
                raise ModelError(f"unreadable line: {line}") from None
            if code in levels[side]:
                raise ModelError(f"T{code} of branch {side} is printed twice")
            levels[side][code] = value
        elif match := END.match(line):
            ends[match[1], match[2]] = int(match[3])
        elif line.startswith(("transition", "end ")):
            raise ModelError(f"unreadable line: {line}")
    result = {}
    for side in "ab":
        if ends.get((side, "low")) != 0 or 1 not in levels[side]:
            raise ModelError(f"T1 of branch {side} is missing: the lowest input gave code {ends.get((side, 'low'))}")
        if ends.get((side, "high")) != CODES - 1 or CODES - 1 not in levels[side]:
            raise ModelError(f"T1023 of branch {side} is missing: the highest input gave code {ends.get((side, 'high'))}")
        absent = [code for code in range(1, CODES) if code not in levels[side]]
        if absent:
            raise ModelError(f"branch {side} has no T{absent[0]}")
        result[side] = [levels[side][code] for code in range(1, CODES)]
    return result


def dnl_inl(levels):
    """DNL of codes 1 to 1022 and INL at T1 to T1023 against the end-point line, in LSB of that line."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,) or not np.all(np.isfinite(levels)):
        raise ModelError(f"{levels.size} transition levels, not {CODES - 1}")
    widths = np.diff(levels)
    if np.any(widths < 0):
        raise ModelError("the transition levels are not in order")
    step = (levels[-1] - levels[0]) / (CODES - 2)
    if not step > 0:
        raise ModelError("T1023 is not above T1")
    return widths / step - 1, (levels - (levels[0] + step * np.arange(CODES - 1))) / step


def linearity(levels, lsb=LSB):
    """Largest |DNL|, largest |INL|, missing codes and the end-point gain."""
    dnl, inl = dnl_inl(levels)
    widths = np.diff(np.asarray(levels, dtype=float))
    step = (levels[-1] - levels[0]) / (CODES - 2)
    return {"dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl))),
            "missing_codes": int(np.sum(widths < NO_WIDTH)), "gain": float(step / lsb)}


def worst(figures):
    """The worst of each figure over the branches."""
    if not figures:
        raise ModelError("no branch to judge")
    return {name: max(branch[name] for branch in figures) for name in ("dnl_lsb", "inl_lsb", "missing_codes")}


def solve(folder, parameters):
    """Linearity of each branch and the worst of both, with the noise off."""
    text = simulate(folder, parameters)
    (Path(folder) / "model.log").write_text(text)
    levels = transitions(text)
    figures = {side: linearity(levels[side]) for side in "ab"}
    return figures, worst(list(figures.values()))


def ramp_codes(folder, parameters, resets, signals):
    """The model's code for each row, with the rows' own reset and signal levels and the noise off.

    The reset level of row k is presented during row k - 1, as on the transistors."""
    if len(resets) != len(signals) or len(resets) < 2:
        raise ModelError("each row needs one reset and one signal level")
    folder = Path(folder)
    lines = [f"{resets[0]:.6f}"]
    lines += [f"{signal:.6f} {resets[min(row + 1, len(resets) - 1)]:.6f}" for row, signal in enumerate(signals)]
    (folder / "model_rows.txt").write_text("\n".join(lines) + "\n")
    text = simulate(folder, parameters, ["+rows=model_rows.txt"])
    rows = {}
    for line in text.splitlines():
        if match := ROW.match(line.strip()):
            rows[int(match[1])] = (match[2], int(match[3]), int(match[4]))
    if sorted(rows) != list(range(len(signals))):
        raise ModelError(f"the model converted rows {sorted(rows)}, not {len(signals)} rows")
    branches = [rows[row][0] for row in range(len(signals))]
    if any(first == second for first, second in zip(branches, branches[1:])):
        raise ModelError(f"the model's branches do not alternate: {''.join(branches)}")
    if rows[0][1] or not all(rows[row][1] for row in range(1, len(signals))):
        raise ModelError("the model flagged other rows than the first")
    return [rows[row][2] for row in range(len(signals))]
