#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "tests" / "logic"
BUILD = ROOT / "build" / "logic"
RTL = ROOT / "rtl" / "sar_ctrl.sv"


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    return int(found[-1]) if found else None


def simulate(bench):
    binary = BUILD / (bench + ".vvp")
    code, text = run(["iverilog", "-g2012", "-I", str(HERE), "-o", str(binary), str(RTL), str(HERE / (bench + ".sv"))])
    if code == 0:
        code, text = run(["vvp", "-n", str(binary)])
    for line in text.splitlines():
        if line.startswith("FAIL") or code != 0:
            print(line)
    return text if code == 0 else ""


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    passed = failed = 0

    # lint
    code, text = run(["verilator", "--lint-only", "-Wall", str(RTL)])
    if code == 0:
        passed += 1
    else:
        print(text)
        failed += 1

    # self-checking bench
    text = simulate("sar_ctrl_tb")
    bench_passed = figure(text, "bench_passed")
    bench_failed = figure(text, "bench_failed")
    if not bench_passed or bench_failed is None:
        print("sar_ctrl_tb did not finish")
        bench_passed = bench_passed or 0
        bench_failed = (bench_failed or 0) + 1
    passed += bench_passed
    failed += bench_failed
    print(f"failures = {bench_failed}")

    # reset test
    unknowns = figure(simulate("sar_ctrl_reset_tb"), "reset_unknowns")
    if unknowns is None:
        print("sar_ctrl_reset_tb did not finish")
        failed += 1
    else:
        print(f"reset_unknowns = {unknowns}")
        if unknowns == 0:
            passed += 1
        else:
            failed += 1

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
