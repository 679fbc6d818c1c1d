# ==============================================================================
# test_loop.py  Tests of the loop-gain reader
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "loop.py")
CASES = os.path.join(ROOT, "tests", "cases")


# ---- Helpers ----------------------------------------------------------------

def two_pole(frequency, gain, pole1, pole2):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(gain, pole1, pole2):
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, pole1, pole2)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2)), low


def write_loop(folder, name, loop_values, frequency):
    path = os.path.join(folder, f"loopgain_{name}.dat")
    with open(path, "w") as handle:
        for f, value in zip(frequency, loop_values):
            handle.write(f" {f:.8e}  {value.real:.8e}  {value.imag:.8e}\n")


def run(folder, *options):
    result = subprocess.run([sys.executable, SCRIPT, str(folder), *options], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


FREQUENCY = np.logspace(0, 9, 9 * 40 + 1)


# ---- Known answers ----------------------------------------------------------

def test_two_pole_margin(tmp_path):
    write_loop(tmp_path, "booster", two_pole(FREQUENCY, 1000, 10, 1e4), FREQUENCY)
    code, figures = run(tmp_path)
    margin, unity = exact_margin(1000, 10, 1e4)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_hz"] == pytest.approx(unity, rel=0.02)
    assert figures["loop_dc_db_booster"] == pytest.approx(20 * math.log10(abs(two_pole(1.0, 1000, 10, 1e4))), abs=0.01)


def test_factor_of_two_in_gain_is_seen(tmp_path):
    write_loop(tmp_path, "booster", two_pole(FREQUENCY, 2000, 10, 1e4), FREQUENCY)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(exact_margin(2000, 10, 1e4)[0], abs=0.3)
    assert abs(figures["pm_deg"] - exact_margin(1000, 10, 1e4)[0]) > 3


def test_positive_feedback_reads_unstable(tmp_path):
    write_loop(tmp_path, "booster", -two_pole(FREQUENCY, 1000, 10, 1e4), FREQUENCY)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pm_deg"] < 0


# ---- Open loop with a right-half-plane pole ----------------------------------

def inner_positive(frequency, outer, inner, pole, sign=1):
    """Outer gain over a node whose positive inner loop has DC gain inner > 1."""
    s = 1j * frequency
    node = 1 / (s / pole + 1 - inner / (1 + s / pole))
    return sign * outer * node / (1 + s / 1e8)


def test_open_rhp_stable_margin(tmp_path):
    loop = inner_positive(FREQUENCY, 40, 3, 1e4)
    write_loop(tmp_path, "node2", loop, FREQUENCY)
    code, figures = run(tmp_path, "--open-rhp", "node2")
    crossing = np.argmin(np.abs(np.abs(loop) - 1))
    expected = 180 - abs(math.degrees(np.angle(loop[crossing])))
    assert code == 0
    assert loop[0].real < -1
    assert figures["pm_deg"] == pytest.approx(expected, abs=1)
    assert 20 < figures["pm_deg"] < 120


def test_open_rhp_mirror_reads_unstable(tmp_path):
    write_loop(tmp_path, "node2", np.conj(inner_positive(FREQUENCY, 40, 3, 1e4)), FREQUENCY)
    code, figures = run(tmp_path, "--open-rhp", "node2")
    assert code == 0
    assert figures["pm_deg"] < 0


def test_open_rhp_without_option_reads_unstable(tmp_path):
    write_loop(tmp_path, "node2", inner_positive(FREQUENCY, 40, 3, 1e4), FREQUENCY)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pm_deg"] < 0


def test_open_rhp_on_ordinary_loop_fails(tmp_path):
    write_loop(tmp_path, "node2", two_pole(FREQUENCY, 1000, 10, 1e4), FREQUENCY)
    code, figures = run(tmp_path, "--open-rhp", "node2")
    assert code != 0
    assert "pm_deg" not in figures


def test_open_rhp_missing_loop_fails(tmp_path):
    write_loop(tmp_path, "node1", two_pole(FREQUENCY, 1000, 10, 1e4), FREQUENCY)
    code, figures = run(tmp_path, "--open-rhp", "node2")
    assert code != 0
    assert "pm_deg" not in figures


# ---- Worst of several loops -------------------------------------------------

@pytest.mark.parametrize("names", [("node1", "node2"), ("node2", "node1")])
def test_worst_loop_in_both_orders(tmp_path, names):
    write_loop(tmp_path, names[0], two_pole(FREQUENCY, 1000, 10, 1e3), FREQUENCY)
    write_loop(tmp_path, names[1], two_pole(FREQUENCY, 1000, 10, 1e5), FREQUENCY)
    code, figures = run(tmp_path)
    worse = exact_margin(1000, 10, 1e3)[0]
    better = exact_margin(1000, 10, 1e5)[0]
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(worse, abs=0.3)
    assert figures[f"pm_deg_{names[0]}"] == pytest.approx(worse, abs=0.3)
    assert figures[f"pm_deg_{names[1]}"] == pytest.approx(better, abs=0.3)


# ---- Bad input --------------------------------------------------------------

def test_no_file_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert "pm_deg" not in figures


@pytest.mark.parametrize("case", ["loop_garbled", "loop_short"])
def test_bad_file_fails(tmp_path, case):
    shutil.copytree(os.path.join(CASES, case), tmp_path, dirs_exist_ok=True)
    code, figures = run(tmp_path)
    assert code != 0
    assert "pm_deg" not in figures


def test_gain_below_unity_reads_no_margin(tmp_path):
    write_loop(tmp_path, "booster", two_pole(FREQUENCY, 0.5, 10, 1e4), FREQUENCY)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pm_deg"] == -180
    assert figures["loop_dc_db_booster"] == pytest.approx(20 * math.log10(abs(two_pole(1.0, 0.5, 10, 1e4))), abs=0.01)
