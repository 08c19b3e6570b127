"""Logic bench: the self-checking bench of sar_ctrl around the column model, and the reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROL = ROOT / "rtl" / "sar_ctrl.sv"
MODEL = ROOT / "model" / "sar_column_model.sv"
BENCHES = {
    "logic_tb": [ROOT / "benches" / "logic_tb.sv", CONTROL, MODEL],
    "logic_reset_tb": [ROOT / "benches" / "logic_reset_tb.sv", CONTROL],
}
TOOLS = ["iverilog", "vvp", "verilator"]


class BenchError(RuntimeError):
    pass


def figure(text, name):
    """The count printed once as 'name = N' in a log."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"no {name} in the log")
    if len(lines) > 1:
        raise BenchError(f"{name} is printed {len(lines)} times")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if not match:
        raise BenchError(f"unreadable line: {lines[0]}")
    return int(match[1])


def failure_lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL")]


def bench_figures(bench_log, reset_log, lint_failures):
    checks = figure(bench_log, "checks")
    if checks == 0:
        raise BenchError("logic_tb passed no check")
    return {
        "failures": figure(bench_log, "failures") + lint_failures,
        "reset_unknowns": figure(reset_log, "reset_unknowns"),
        "checks": checks,
    }


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def simulate(top, sources, folder):
    binary = f"{top}.vvp"
    code, text = run(["iverilog", "-g2012", "-s", top, "-o", binary, *map(str, sources)], folder)
    if code != 0:
        raise BenchError(f"{top} does not compile:\n{text.strip()}")
    code, text = run(["vvp", "-n", binary], folder)
    (folder / f"{top}.log").write_text(text)
    if code != 0:
        raise BenchError(f"{top} stopped with exit code {code}:\n" + "\n".join(text.strip().splitlines()[-5:]))
    return text


def lint(folder):
    code, text = run(["verilator", "--lint-only", "-Wall", str(CONTROL)], folder)
    (folder / "lint.log").write_text(text)
    if code != 0:
        print(f"FAIL verilator lint of sar_ctrl:\n{text.strip()}", file=sys.stderr)
    return int(code != 0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not found")

    lint_failures = lint(folder)
    bench_log = simulate("logic_tb", BENCHES["logic_tb"], folder)
    reset_log = simulate("logic_reset_tb", BENCHES["logic_reset_tb"], folder)
    for line in failure_lines(bench_log) + failure_lines(reset_log):
        print(line, file=sys.stderr)

    for name, value in bench_figures(bench_log, reset_log, lint_failures).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic: {error}")
