# ==============================================================================
# test_cutoff.py  Tests of the cutoff finder
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "cutoff.py")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import cutoff  # noqa: E402

FC = 500e3
STEP = 10e-9

# The finder takes exactly 3 dB, as the ac bench does, not the half-power point.
DOWN = 10 ** 0.3
FIRST_ORDER_POINT = math.sqrt(DOWN - 1)


# ---- Helpers ----------------------------------------------------------------

def first_order(gain=3.0, fc=FC, length=40e-6, step_v=0.01):
    time = np.arange(round(length / STEP) + 1) * STEP
    start = 1e-6
    stimulus = np.where(time >= start, step_v, 0.0)
    tau = 1 / (2 * math.pi * fc)
    response = np.where(time >= start, gain * step_v * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, stimulus, response


def second_order(q, f0, length=60e-6, step_v=0.01):
    time = np.arange(round(length / STEP) + 1) * STEP
    start = 1e-6
    zeta = 1 / (2 * q)
    omega = 2 * math.pi * f0
    damped = omega * math.sqrt(1 - zeta ** 2)
    elapsed = np.maximum(time - start, 0)
    shape = 1 - np.exp(-zeta * omega * elapsed) * (np.cos(damped * elapsed)
                                                   + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed))
    stimulus = np.where(time >= start, step_v, 0.0)
    return time, stimulus, np.where(time >= start, step_v * shape, 0.0)


def second_order_cutoff(q, f0):
    # |H|^2 = 1/((1 - x^2)^2 + (x/q)^2) = 1/DOWN, solved for x^2
    b = 1 / q ** 2 - 2
    x2 = (-b + math.sqrt(b * b + 4 * (DOWN - 1))) / 2
    return f0 * math.sqrt(x2)


def write_record(folder, time, stimulus, response, name="model_step.dat"):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        for row in zip(time, stimulus, response):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# ---- Known answers ----------------------------------------------------------

def test_first_order(tmp_path):
    code, figures = run(write_record(tmp_path, *first_order()))
    assert code == 0
    assert figures["fc_khz"] == pytest.approx(500 * FIRST_ORDER_POINT, rel=1e-4)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3), abs=1e-3)


def test_factor_of_two_in_gain_keeps_cutoff(tmp_path):
    code, figures = run(write_record(tmp_path, *first_order(gain=6.0)))
    assert code == 0
    assert figures["fc_khz"] == pytest.approx(500 * FIRST_ORDER_POINT, rel=1e-4)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(6), abs=1e-3)


def test_factor_of_two_in_cutoff(tmp_path):
    code, figures = run(write_record(tmp_path, *first_order(fc=2 * FC)))
    assert code == 0
    assert figures["fc_khz"] == pytest.approx(1000 * FIRST_ORDER_POINT, rel=1e-3)


def test_inverted_output(tmp_path):
    time, stimulus, response = first_order()
    code, figures = run(write_record(tmp_path, time, stimulus, -response))
    assert code == 0
    assert figures["fc_khz"] == pytest.approx(500 * FIRST_ORDER_POINT, rel=1e-4)


def test_peaking_response_past_its_peak():
    # Q = 1.7 peaks about 5 dB above DC, so the first crossing lies past the peak
    time, stimulus, response = second_order(1.7, 458e3)
    fc, dc_gain = cutoff.cutoff_of_step(time, stimulus, response)
    assert dc_gain == pytest.approx(1.0, rel=1e-4)
    assert fc == pytest.approx(second_order_cutoff(1.7, 458e3), rel=1e-4)


def test_table_of_first_order():
    frequency = np.logspace(3, 7, 401)
    gain_db = 20 * np.log10(3 / np.sqrt(1 + (frequency / FC) ** 2))
    assert cutoff.cutoff_of_table(frequency, gain_db) == pytest.approx(FC * FIRST_ORDER_POINT, rel=1e-3)


# ---- Bad input --------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    code, figures = run(tmp_path / "model_step.dat")
    assert code != 0
    assert not figures


def test_garbled_record_fails(tmp_path):
    shutil.copytree(os.path.join(CASES, "cutoff_garbled"), tmp_path, dirs_exist_ok=True)
    code, figures = run(tmp_path / "model_step.dat")
    assert code != 0
    assert not figures


def test_unsettled_record_fails(tmp_path):
    time, stimulus, response = second_order(1.7, 458e3, length=3e-6)
    code, figures = run(write_record(tmp_path, time, stimulus, response))
    assert code != 0
    assert not figures


def test_table_that_never_falls_fails():
    frequency = np.logspace(3, 6, 301)
    with pytest.raises(cutoff.ResponseError):
        cutoff.cutoff_of_table(frequency, np.full(len(frequency), 10.0))
