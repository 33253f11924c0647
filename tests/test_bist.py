import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import bist  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_failures_counts_the_failed_checks():
    assert bist.failures(case("bist_two_failed.log")) == 2


def test_failures_that_disagree_with_the_list_fail():
    with pytest.raises(bist.BenchError, match="2 failed checks"):
        bist.failures(case("bist_miscounted.log"))


@pytest.mark.parametrize("name, message", [
    ("bist_no_figure.log", "0 lines 'failures = N'"),
    ("bist_garbled.log", "not a count"),
    ("bist_no_checks.log", "no check"),
])
def test_missing_or_garbled_bench_log_fails(name, message):
    with pytest.raises(bist.BenchError, match=message):
        bist.failures(case(name))


def test_reset_unknowns():
    assert bist.reset_unknowns(case("reset_three_unknown.log")) == 3


def test_reset_log_without_a_look_fails():
    with pytest.raises(bist.BenchError, match="no look"):
        bist.reset_unknowns(case("reset_no_look.log"))


def test_a_figure_printed_twice_fails():
    with pytest.raises(bist.BenchError, match="2 lines"):
        bist.figure("failures = 0\nfailures = 0\n", "failures")


@pytest.mark.parametrize("bench, message", [
    ("tests/cases/bist_broken_tb.sv", "iverilog failed"),
    ("tests/cases/bist_fatal_tb.sv", "vvp failed"),
])
def test_compile_or_simulation_failure_fails(bench, message, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(bist.BenchError, match=message):
        bist.simulate(bench, tmp_path)
