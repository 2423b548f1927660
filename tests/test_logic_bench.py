# ----------------------------------------------------------------------------
# test_logic_bench.py  Case results of the logic bench
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="cold_start_tt" classname="cases" time="1.0"/>
    <testcase name="fallback" classname="cases" time="1.0">
      <failure message="Test failed with RANDOM_SEED=1">AssertionError: code 9</failure>
    </testcase>
    <testcase name="reset_in_mid_trim" classname="cases" time="1.0">
      <error message="rdata is unknown (x) at address 4"/>
    </testcase>
    <testcase name="search_failed" classname="cases" time="0.0">
      <skipped/>
    </testcase>
  </testsuite>
</testsuites>
"""


def test_results_read_pass_failure_error_and_skip(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)

    outcome = logic.results(path)

    assert outcome == {"cold_start_tt": None, "fallback": "Test failed with RANDOM_SEED=1",
                       "reset_in_mid_trim": "rdata is unknown (x) at address 4",
                       "search_failed": "skipped"}


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic.BenchError, match="no results"):
        logic.results(tmp_path / "results.xml")


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(logic.BenchError, match="cannot be read"):
        logic.results(path)


def test_summary_counts_failures_and_cases_not_run():
    outcome = {"cold_start_tt": None, "fallback": "code 9", "search_failed": "skipped"}
    cases = ["cold_start_tt", "fallback", "search_failed", "r1_drifting_zero"]

    lines, failures = logic.summarise(cases, outcome, {"cold_start_tt": "band 4"})

    assert failures == 3
    assert lines == ["pass  cold_start_tt: band 4", "FAIL  fallback: code 9",
                     "FAIL  search_failed: skipped", "FAIL  r1_drifting_zero: did not run"]


def test_summary_refuses_results_of_other_cases():
    with pytest.raises(logic.BenchError, match="not listed"):
        logic.summarise(["fallback"], {"fallback": None, "other": None}, {})


def test_every_case_is_listed_once():
    text = (ROOT / "tests" / "logic" / "cases.py").read_text()
    defined = [line.split()[2].split("(")[0] for line in text.splitlines()
               if line.startswith("async def ") and "(dut)" in line]
    assert sorted(defined) == sorted(logic.CASES)
    assert len(set(logic.CASES)) == len(logic.CASES)
