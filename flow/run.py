#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sar_ctrl.sdc"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "sar_ctrl" / "base"
LOGS = WORK / "logs" / "sky130hd" / "sar_ctrl" / "base"

POST_CTS = """\
set ::clock_tree_built 1
read_sdc $::env(SAR_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
"""

# One Liberty a session, so that the clock latency and the port budgets come from one corner. The
# SPEF is read again after the SDC because OpenSTA times a load set after parasitics wrongly.
STA = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {results}/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class ReportError(Exception):
    pass


def route_violations(log):
    """Violations left by the last pass of the detailed router, which must have completed."""
    counts = list(re.finditer(r"^\[INFO DRT-0199\](.*)$", log, re.MULTILINE))
    if not counts:
        raise ReportError("no violation count in the detailed-route log")
    last = re.fullmatch(r"\s+Number of violations = (\d+)\.", counts[-1].group(1))
    if not last:
        raise ReportError(f"unreadable violation count {counts[-1].group(0)!r}")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.$", log[counts[-1].end():], re.MULTILINE):
        raise ReportError("the detailed router did not complete")
    return int(last.group(1))


def worst_slacks(report):
    """Worst setup and hold slack, in ns, from one corner's timing report."""
    slacks = []
    for check, side in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {side} (\S+)$", report, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"expected one worst {check} slack, found {len(found)}")
        try:
            slack = float(found[0])
        except ValueError:
            raise ReportError(f"unreadable {check} slack {found[0]!r}") from None
        # an unconstrained design reports an infinite slack
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise ReportError(f"{check} slack {found[0]} times no path")
        slacks.append(slack)
    return tuple(slacks)


def worst(slacks):
    if not slacks:
        raise ReportError("no corner was timed")
    return min(slacks)


def make_variable(name):
    text = subprocess.run(make_command(f"print-{name}"), capture_output=True, text=True, check=True).stdout
    found = re.findall(rf"^{name}: (.+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"the flow does not define {name}")
    return found[0].split()


def make_command(target):
    if not os.environ.get("FLOW_HOME"):
        raise ReportError("FLOW_HOME is not set")
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", target]


def run_flow():
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(make_command("finish"), stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (WORK / "flow.log").read_text().splitlines()[-30:]
        raise ReportError("the flow failed:\n" + "\n".join(tail))


def time_corner(corner, liberty):
    script = WORK / f"sta_{corner}.tcl"
    script.write_text(STA.format(liberty=liberty, results=RESULTS, sdc=SDC))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    result = subprocess.run(command, cwd=WORK, capture_output=True, text=True)
    report = result.stdout + result.stderr
    (WORK / f"sta_{corner}.log").write_text(report)
    if result.returncode != 0 or re.search(r"^\[ERROR", report, re.MULTILINE):
        raise ReportError(f"timing at the {corner} corner failed, see {WORK / f'sta_{corner}.log'}")
    return worst_slacks(report)


def main():
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    (WORK / "post_cts.tcl").write_text(POST_CTS)

    try:
        corners = {corner: make_variable(f"{corner.upper()}_LIB_FILES") for corner in make_variable("CORNERS")}
        run_flow()
        violations = route_violations((LOGS / "5_2_route.log").read_text())

        setups, holds = [], []
        for corner, liberty in corners.items():
            if len(liberty) != 1:
                raise ReportError(f"the {corner} corner has {len(liberty)} Liberty files")
            setup, hold = time_corner(corner, liberty[0])
            print(f"{corner} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
            setups.append(setup)
            holds.append(hold)
        setup, hold = worst(setups), worst(holds)
    except (ReportError, OSError, subprocess.CalledProcessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
