import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from ctrl_bench import BenchError, main, summary  # noqa: E402

RTL = str(ROOT / "rtl" / "trim_ctrl.sv")


def test_known_summary():
    assert summary((CASES / "ctrl_two_failures.log").read_text(), "case") == (40, 2)


def test_truncated_log_fails():
    with pytest.raises(BenchError, match="failures"):
        summary((CASES / "ctrl_truncated.log").read_text(), "case")


def test_garbled_count_fails():
    with pytest.raises(BenchError, match="not a count"):
        summary((CASES / "ctrl_garbled.log").read_text(), "case")


def test_empty_log_fails():
    with pytest.raises(BenchError):
        summary("", "case")


def test_count_printed_twice_fails():
    text = (CASES / "ctrl_two_failures.log").read_text() + "failures = 0\n"
    with pytest.raises(BenchError, match="twice"):
        summary(text, "case")


def test_fail_lines_must_match_the_count():
    text = (CASES / "ctrl_two_failures.log").read_text().replace("failures = 2", "failures = 1")
    with pytest.raises(BenchError, match="FAIL lines"):
        summary(text, "case")


def test_bench_without_checks_fails():
    with pytest.raises(BenchError, match="no check"):
        summary("checks = 0\nfailures = 0\n", "case")


def run(tmp_path, *benches):
    arguments = ["--work", str(tmp_path)]
    for bench in benches:
        arguments += ["--bench", str(CASES / bench)]
    return main([*arguments, RTL])


def test_failures_of_both_benches_add_up(tmp_path, capsys):
    assert run(tmp_path, "ctrl_two_failures_tb.sv", "ctrl_one_failure_tb.sv") == 0
    out = capsys.readouterr().out.splitlines()
    assert "failures = 3" in out
    assert "checks = 10" in out
    assert sum(line.startswith("ctrl_two_failures_tb: FAIL ") for line in out) == 2


@pytest.mark.parametrize("broken", ["ctrl_syntax_error_tb.sv", "ctrl_fatal_tb.sv"])
def test_broken_bench_prints_no_figure(tmp_path, capsys, broken):
    # a good bench first, so that its count is never printed on its own
    assert run(tmp_path, "ctrl_two_failures_tb.sv", broken) == 1
    assert "failures" not in capsys.readouterr().out


def test_missing_bench_file_fails(tmp_path, capsys):
    assert run(tmp_path, "ctrl_no_such_tb.sv") == 1
    assert "failures" not in capsys.readouterr().out
