import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import logic_bench as bench  # noqa: E402


def summary():
    return (CASES / "logic_tb_summary.log").read_text()


# BENCH SUMMARY
def test_known_summary():
    figures, cases = bench.parse_summary(summary())
    assert figures == {"checks": 57, "failures": 2, "cal_fail_caught": 2, "cases": 3, "misses": 1}
    assert cases == [("registers", "pass"), ("default_word", "miss"), ("cal_fail_low", "pass")]


def test_garbled_count_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_summary((CASES / "logic_tb_garbled.log").read_text())


def test_truncated_run_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_summary((CASES / "logic_tb_truncated.log").read_text())


def test_empty_log_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_summary("")


def test_missing_failure_count_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_summary(summary().replace("failures = 2\n", ""))


def test_failures_must_match_their_lines():
    with pytest.raises(bench.BenchError):
        bench.parse_summary(summary().replace("failures = 2", "failures = 0"))


def test_case_lines_must_match_the_count():
    with pytest.raises(bench.BenchError):
        bench.parse_summary(summary().replace("case cal_fail_low pass\n", ""))


def test_a_miss_needs_a_failure():
    text = "\n".join(line for line in summary().splitlines() if not line.startswith("FAIL"))
    with pytest.raises(bench.BenchError):
        bench.parse_summary(text.replace("failures = 2", "failures = 0"))


def test_repeated_summary_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_summary(summary() + "checks = 57\n")


# RESET TEST
def test_reset_count_read():
    assert bench.parse_reset((CASES / "logic_reset_clean.log").read_text()) == 0
    assert bench.parse_reset("reset_unknown = 3\n") == 3


def test_missing_reset_line_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_reset((CASES / "logic_reset_missing.log").read_text())


def test_garbled_reset_line_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_reset("reset_unknown = -1\n")


# SOURCES AND TOOLS
def test_sources_follow_instances(tmp_path):
    (tmp_path / "sfs_ctrl.sv").write_text("module sfs_ctrl;\n  sfs_mash mash (.clk());\nendmodule\n")
    (tmp_path / "sfs_mash.sv").write_text("module sfs_mash (input clk);\nendmodule\n")
    (tmp_path / "sfs_mash_cosim.sv").write_text("module sfs_mash_cosim;\n  sfs_mash mash (.clk());\nendmodule\n")
    assert [path.name for path in bench.rtl_sources(tmp_path)] == ["sfs_ctrl.sv", "sfs_mash.sv"]


def test_missing_top_fails(tmp_path):
    (tmp_path / "sfs_mash.sv").write_text("module sfs_mash (input clk);\nendmodule\n")
    with pytest.raises(bench.BenchError):
        bench.rtl_sources(tmp_path)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run_tool(["no-such-simulator-here"], tmp_path / "tool.log", tmp_path)


def test_failing_tool_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run_tool([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "tool.log", tmp_path)
