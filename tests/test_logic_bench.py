# -----------------------------------------------------------------------------
# test_logic_bench.py    result parsing of the logic bench
# -----------------------------------------------------------------------------

import json

import pytest

from benches.logic import (BenchError, count_failures, parse_checks, parse_reset_output,
                           parse_results)

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="logic_cases" errors="0" failures="1"
 skipped="0" tests="3">
<testcase classname="logic_cases" name="cold_start_320_50" time="0.03"/>
<testcase classname="logic_cases" name="coarse_sar_320_1000ps" time="0.02">
<failure message="coarse_sar_320_1000ps: 1 failed checks"/></testcase>
<testcase classname="logic_cases" name="register_block" time="0.01"/>
</testsuite></testsuites>
"""


def log_lines(*entries):
    return "\n".join(json.dumps(entry) for entry in entries) + "\n"


CHECKS = log_lines(
    {"case": "cold_start_320_50", "check": "lock", "passed": True, "detail": "488 cycles"},
    {"case": "cold_start_320_50", "check": "locked_error", "passed": True, "detail": "5 ps"},
    {"case": "coarse_sar_320_1000ps", "check": "sar_end", "passed": False, "detail": "coarse 20"},
    {"case": "coarse_sar_320_1000ps", "check": "sel", "passed": False, "detail": "sel 1"},
    {"case": "register_block", "check": "reset_5", "passed": True, "detail": "0x03"},
    {"case": "register_block", "flag": "calibration_failure_flagged", "value": 1},
)


# -----------------------------------------------------------------------------
# cocotb results
# -----------------------------------------------------------------------------

def test_results_known_answer():
    assert parse_results(RESULTS) == {"cold_start_320_50": True,
                                      "coarse_sar_320_1000ps": False,
                                      "register_block": True}


def test_results_error_element_fails_the_test():
    text = RESULTS.replace('time="0.01"/>', 'time="0.01"><error message="crash"/></testcase>')
    assert parse_results(text)["register_block"] is False


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", "<testsuites/>",
                                  "<testsuites><testcase/></testsuites>"])
def test_results_garbled_or_empty_raise(text):
    with pytest.raises(BenchError):
        parse_results(text)


# -----------------------------------------------------------------------------
# Check log and failure count
# -----------------------------------------------------------------------------

def test_checks_known_answer():
    checks, flags = parse_checks(CHECKS)
    assert flags == {"calibration_failure_flagged": 1}
    assert [name for name, _, _ in checks["cold_start_320_50"]] == ["lock", "locked_error"]
    assert count_failures(parse_results(RESULTS), checks) == 2


def test_failed_test_without_failed_check_counts_once():
    tests = parse_results(RESULTS.replace('time="0.01"/>',
                                          'time="0.01"><failure message="X"/></testcase>'))
    checks, _ = parse_checks(CHECKS)
    assert count_failures(tests, checks) == 3


def test_test_without_checks_raises():
    checks, _ = parse_checks(CHECKS)
    del checks["register_block"]
    with pytest.raises(BenchError):
        count_failures(parse_results(RESULTS), checks)


def test_checks_from_unknown_case_raise():
    checks, _ = parse_checks(CHECKS + log_lines(
        {"case": "other", "check": "lock", "passed": True, "detail": ""}))
    with pytest.raises(BenchError):
        count_failures(parse_results(RESULTS), checks)


@pytest.mark.parametrize("text", ["", "\n", '{"case": "a", "check": "b"\n',
                                  '{"case": "a", "passed": true, "detail": ""}\n',
                                  '[1, 2]\n'])
def test_checks_garbled_or_empty_raise(text):
    with pytest.raises(BenchError):
        parse_checks(text)


# -----------------------------------------------------------------------------
# Reset test output
# -----------------------------------------------------------------------------

def test_reset_output_known_answer():
    assert parse_reset_output("VCD info\nreset_unknown_outputs = 0\n") == 0
    assert parse_reset_output("reset_unknown_outputs = 12\nunknown output bits: 01\n") == 12


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = \n",
                                  "reset_unknown_outputs = 1\nreset_unknown_outputs = 1\n",
                                  "reset_unknown_outputs = -1\n"])
def test_reset_output_garbled_or_missing_raise(text):
    with pytest.raises(BenchError):
        parse_reset_output(text)
