# ==============================================================================
# test_logic_figures.py  Tests of the logic and flow log reader
# ==============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "logic_figures.py")
CASES = os.path.join(ROOT, "tests", "cases")


# ---- Helpers ----------------------------------------------------------------

def case(*parts):
    return os.path.join(CASES, *parts)


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return result.returncode, figures


def bench(failures, unknown):
    return run("bench", "--failures", *failures, "--unknown", *unknown)


def flow(route, *timing):
    return run("flow", "--route", route, "--timing", *timing)


# ---- Logic bench counts -----------------------------------------------------

def test_counts_add_up():
    code, figures = bench([case("logic_logs", "logic_rtl.log"), case("logic_logs", "logic_gates.log")],
                          [case("logic_logs", "reset_running.log"), case("logic_logs", "reset_stopped.log")])
    assert code == 0
    assert figures == {"failures": 5, "unknown_outputs": 5}


def test_counts_kept_apart():
    code, figures = bench([case("logic_logs", "logic_gates.log")], [case("logic_logs", "reset_stopped.log")])
    assert code == 0
    assert figures == {"failures": 3, "unknown_outputs": 4}


@pytest.mark.parametrize("name", ["no_count.log", "twice.log", "not_number.log", "fraction.log"])
def test_garbled_bench_log_fails(name):
    code, figures = bench([case("logic_garbled", name)], [case("logic_logs", "reset_stopped.log")])
    assert code != 0
    assert figures == {}


def test_missing_bench_log_fails():
    code, figures = bench([case("logic_logs", "absent.log")], [case("logic_logs", "reset_stopped.log")])
    assert code != 0
    assert figures == {}


def test_reset_log_read_for_its_own_count():
    code, figures = bench([case("logic_logs", "logic_gates.log")], [case("logic_logs", "logic_gates.log")])
    assert code != 0
    assert figures == {}


# ---- Flow figures -----------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_slacks_in_either_order(order):
    timing = [case("flow_logs", "sta_slow.log"), case("flow_logs", "sta_fast.log")][::order]
    code, figures = flow(case("flow_logs", "route_clean.json"), *timing)
    assert code == 0
    assert figures == {"route_violations": 0, "setup_slack_ns": 148.708, "hold_slack_ns": 0.176}


@pytest.mark.parametrize("order", [1, -1])
def test_negative_slack_is_worst(order):
    timing = [case("flow_logs", "sta_negative.log"), case("flow_logs", "sta_fast.log")][::order]
    code, figures = flow(case("flow_logs", "route_dirty.json"), *timing)
    assert code == 0
    assert figures == {"route_violations": 7, "setup_slack_ns": -2.5, "hold_slack_ns": -0.04}


@pytest.mark.parametrize("route, timing", [
    (case("flow_garbled", "route_no_key.json"), case("flow_logs", "sta_slow.log")),
    (case("flow_garbled", "route_cut.json"), case("flow_logs", "sta_slow.log")),
    (case("flow_logs", "absent.json"), case("flow_logs", "sta_slow.log")),
    (case("flow_logs", "route_clean.json"), case("flow_garbled", "sta_no_hold.log")),
    (case("flow_logs", "route_clean.json"), case("flow_garbled", "sta_nan.log")),
    (case("flow_logs", "route_clean.json"), case("flow_garbled", "sta_unconstrained.log")),
    (case("flow_logs", "route_clean.json"), case("flow_logs", "absent.log")),
])
def test_garbled_flow_input_fails(route, timing):
    code, figures = flow(route, case("flow_logs", "sta_fast.log"), timing)
    assert code != 0
    assert figures == {}
