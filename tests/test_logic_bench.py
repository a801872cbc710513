"""Tests of the logic bench's counts."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Load the bench by path, so that benches/ does not shadow the model package
specification = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic)

CASES = ROOT / "tests" / "cases"
RUN = ["cold_start_tt", "lock_rules", "gain_too_low", "fast_vco_no_lock"]
RESET = ["clocks_still", "ref_running_tick_still", "reset_after_tick_stops"]


def test_case_results_read_passes_and_failures():
    results = logic.case_results(CASES / "logic_results.xml")
    assert [(name, passed) for name, passed, _ in results] == [
        ("cold_start_tt", True), ("lock_rules", False), ("gain_too_low", True),
        ("fast_vco_no_lock", False)]
    assert "three failed cycles" in results[1][2]


def test_failures_counted_without_listed_misses():
    results = logic.case_results(CASES / "logic_results.xml")
    assert logic.count_failures(results, RUN, listed={}) == 2
    assert logic.count_failures(results, RUN, listed={"lock_rules": "reason"}) == 1
    assert logic.count_failures(results, RUN, listed={"fast_vco_no_lock": "reason"}) == 1


def test_case_that_did_not_run_fails():
    results = logic.case_results(CASES / "logic_results.xml")
    with pytest.raises(RuntimeError, match="did not run"):
        logic.count_failures(results, RUN + ["full_depth_ff"], listed={})


@pytest.mark.parametrize("name", ["logic_results_truncated.xml", "no_such_results.xml"])
def test_unreadable_results_fail(name):
    with pytest.raises(RuntimeError):
        logic.case_results(CASES / name)


def test_unknowns_summed_over_cases():
    assert logic.count_unknowns(CASES / "logic_reset_report.jsonl", RESET) == 3
    assert logic.count_unknowns(CASES / "logic_reset_report.jsonl", RESET[1:]) == 1
    assert logic.count_unknowns(CASES / "logic_reset_report.jsonl", RESET[:1]) == 2


@pytest.mark.parametrize("name, expected", [
    ("logic_reset_garbled.jsonl", RESET[:2]),
    ("logic_reset_report.jsonl", RESET + ["reset_with_ref_high"]),
    ("no_such_report.jsonl", RESET),
])
def test_unreadable_or_short_reset_report_fails(name, expected):
    with pytest.raises(RuntimeError):
        logic.count_unknowns(CASES / name, expected)
