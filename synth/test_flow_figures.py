#!/usr/bin/env python3
import json
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from flow_figures import LOGS, FlowError, figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow_figures")


def work_with(route, report):
    work = tempfile.mkdtemp()
    logs = os.path.join(work, LOGS)
    os.makedirs(logs)
    for name, content in (("5_2_route.json", route), ("6_report.json", report)):
        if content is None:
            continue
        with open(os.path.join(logs, name), "w") as handle:
            handle.write(content if isinstance(content, str) else json.dumps(content))
    return work


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return json.load(handle)


def must_fail(work, words):
    try:
        figures(work)
    except FlowError as error:
        assert words in str(error), f"expected '{words}', got '{error}'"
        return
    raise AssertionError(f"no error, expected '{words}'")


# KNOWN ANSWER
def test_known_run():
    violations, worst = figures(work_with(case("5_2_route.json"), case("6_report.json")))
    assert violations == 3
    assert worst == -0.25


# WORST OF SETUP AND HOLD, BOTH ORDERS
def test_worst_is_hold():
    report = {"finish__timing__setup__ws": 4.79, "finish__timing__hold__ws": 0.18}
    assert figures(work_with(case("5_2_route.json"), report))[1] == 0.18


def test_worst_is_setup():
    report = {"finish__timing__setup__ws": 0.12, "finish__timing__hold__ws": 0.31}
    assert figures(work_with(case("5_2_route.json"), report))[1] == 0.12


def test_violations_add():
    route = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 2}
    assert figures(work_with(route, case("6_report.json")))[0] == 2
    route = {"detailedroute__route__drc_errors": 5, "detailedroute__antenna__violating__nets": 0}
    assert figures(work_with(route, case("6_report.json")))[0] == 5


# BROKEN INPUTS
def test_missing_report():
    must_fail(work_with(case("5_2_route.json"), None), "cannot read")


def test_garbled_report():
    must_fail(work_with(case("5_2_route.json"), '{"finish__timing__setup__ws": 4.7'), "cannot read")


def test_missing_key():
    must_fail(work_with(case("5_2_route.json"), {"finish__timing__setup__ws": 4.7}),
              "finish__timing__hold__ws")


def test_text_value():
    report = {"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 0.2}
    must_fail(work_with(case("5_2_route.json"), report), "finish__timing__setup__ws")


if __name__ == "__main__":
    tests = [value for name, value in sorted(globals().items()) if name.startswith("test_")]
    for test in tests:
        test()
    print(f"test_flow_figures: {len(tests)} passed")
