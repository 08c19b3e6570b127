import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

BENCH_LOG = (CASES / "logic_tb.log").read_text()
RESET_LOG = (CASES / "logic_reset_tb.log").read_text()


def test_known_logs():
    assert logic.bench_figures(BENCH_LOG, RESET_LOG, 0) == {"failures": 2, "reset_unknowns": 18, "checks": 2548}


def test_lint_failure_is_counted():
    assert logic.bench_figures(BENCH_LOG, RESET_LOG, 1)["failures"] == 3


def test_failure_lines_are_passed_on():
    lines = logic.failure_lines(BENCH_LOG)
    assert len(lines) == 2
    assert lines[0].startswith("FAIL row 20: code 902")
    assert len(logic.failure_lines(RESET_LOG)) == 18


@pytest.mark.parametrize("name", ["failures", "checks"])
def test_missing_bench_figure(name):
    log = "\n".join(line for line in BENCH_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(logic.BenchError, match=name):
        logic.bench_figures(log, RESET_LOG, 0)


def test_missing_reset_figure():
    with pytest.raises(logic.BenchError, match="reset_unknowns"):
        logic.bench_figures(BENCH_LOG, RESET_LOG.replace("reset_unknowns = 18", ""), 0)


def test_logs_swapped():
    with pytest.raises(logic.BenchError):
        logic.bench_figures(RESET_LOG, BENCH_LOG, 0)


@pytest.mark.parametrize("garbled", ["failures = 2x", "failures = -2", "failures =", "failures = 2.5", "failures = nan"])
def test_garbled_figure(garbled):
    with pytest.raises(logic.BenchError):
        logic.bench_figures(BENCH_LOG.replace("failures = 2", garbled), RESET_LOG, 0)


def test_figure_printed_twice():
    with pytest.raises(logic.BenchError, match="twice|2 times"):
        logic.bench_figures(BENCH_LOG + "failures = 0\n", RESET_LOG, 0)


def test_no_checks_is_no_pass():
    with pytest.raises(logic.BenchError, match="no check"):
        logic.bench_figures(BENCH_LOG.replace("checks = 2548", "checks = 0"), RESET_LOG, 0)


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken_tb.sv"
    source.write_text("module broken_tb;\n  initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(logic.BenchError, match="does not compile"):
        logic.simulate("broken_tb", [source], tmp_path)


def test_fatal_stop_fails(tmp_path):
    source = tmp_path / "stopped_tb.sv"
    source.write_text("module stopped_tb;\n  initial $fatal(1, \"stopped\");\nendmodule\n")
    with pytest.raises(logic.BenchError, match="exit code"):
        logic.simulate("stopped_tb", [source], tmp_path)


def test_missing_tool_exits_nonzero(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not found" in done.stderr
    assert "failures" not in done.stdout
