# ==============================================================================
# test_fft.py  Tests of the spectrum script
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "fft.py")
CASES = os.path.join(ROOT, "tests", "cases")
TONE = 100e3


# ---- Helpers ----------------------------------------------------------------

def write_record(folder, output, stimulus, time, name="top_wave.dat"):
    with open(os.path.join(folder, name), "w") as handle:
        for t, out, stim in zip(time, output, stimulus):
            handle.write(f" {t:.12e}  {out:.12e}  {t:.12e}  {stim:.12e}\n")


def run(folder, *extra):
    command = [sys.executable, SCRIPT, "--tone", str(TONE), "--folder", str(folder), *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def record(amplitude=0.6, gain=3.0, hd2=10 ** -2.5, hd3=10 ** -2.25, lag_deg=40.0, periods=5, points=2000):
    time = 60e-6 + np.arange(points * periods + 1) * (1 / TONE / points)
    phase = 2 * math.pi * TONE * time
    lag = math.radians(lag_deg)
    stimulus = (amplitude / gain) * np.sin(phase)
    output = amplitude * (np.sin(phase - lag) + hd2 * np.sin(2 * phase + 0.3) + hd3 * np.sin(3 * phase - 1.1))
    return time, output + 1e-3, stimulus


# ---- Known answers ----------------------------------------------------------

def test_tone_and_harmonics(tmp_path):
    time, output, stimulus = record()
    write_record(tmp_path, output, stimulus, time)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["thd_db"] == pytest.approx(10 * math.log10(10 ** -5 + 10 ** -4.5), abs=0.02)
    assert figures["hd2_db"] == pytest.approx(-50, abs=0.02)
    assert figures["hd3_db"] == pytest.approx(-45, abs=0.02)
    assert figures["vout_vpp"] == pytest.approx(1.2, rel=1e-3)
    assert figures["pass_db"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert figures["pass_phase_deg"] == pytest.approx(-40, abs=0.1)


def test_factor_of_two_in_amplitude(tmp_path):
    time, output, stimulus = record(amplitude=1.2)
    write_record(tmp_path, output, stimulus, time)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["vout_vpp"] == pytest.approx(2.4, rel=1e-3)
    assert figures["pass_db"] == pytest.approx(20 * math.log10(3), abs=0.01)


def test_swapped_sign_of_output(tmp_path):
    time, output, stimulus = record()
    write_record(tmp_path, -output, stimulus, time)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pass_phase_deg"] == pytest.approx(140, abs=0.1)


def test_spectrum_lines_and_offset():
    sys.path.insert(0, os.path.dirname(SCRIPT))
    import fft

    time = np.arange(4001) * 5e-9
    signal = 0.02 + 0.5 * np.cos(2 * math.pi * 300e3 * time) + 0.1 * np.sin(2 * math.pi * 1e6 * time)
    frequency, lines = fft.spectrum(time, signal)
    assert frequency[1] == pytest.approx(50e3)
    assert abs(lines[0]) == pytest.approx(0.02, rel=1e-9)
    assert abs(lines[6]) == pytest.approx(0.5, rel=1e-9)
    assert abs(lines[20]) == pytest.approx(0.1, rel=1e-9)
    assert abs(lines[12]) < 1e-12


# ---- Bad input --------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_garbled_record_fails(tmp_path):
    shutil.copytree(os.path.join(CASES, "fft_garbled"), tmp_path, dirs_exist_ok=True)
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_partial_period_fails(tmp_path):
    time, output, stimulus = record(periods=5, points=2000)
    keep = len(time) - 500
    write_record(tmp_path, output[:keep], stimulus[:keep], time[:keep])
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_uneven_step_fails(tmp_path):
    time, output, stimulus = record()
    time = time.copy()
    time[100] += 0.3 * (time[101] - time[100])
    write_record(tmp_path, output, stimulus, time)
    code, _ = run(tmp_path)
    assert code != 0


# ---- Window -----------------------------------------------------------------

def test_window_inside_longer_record(tmp_path):
    time, output, stimulus = record(periods=8)
    write_record(tmp_path, output, stimulus, time)
    code, figures = run(tmp_path, "--start", str(time[0] + 2 / TONE), "--periods", "5")
    assert code == 0
    assert figures["hd3_db"] == pytest.approx(-45, abs=0.02)
    assert figures["vout_vpp"] == pytest.approx(1.2, rel=1e-3)


def test_window_past_record_end_fails(tmp_path):
    time, output, stimulus = record(periods=5)
    write_record(tmp_path, output, stimulus, time)
    code, figures = run(tmp_path, "--start", str(time[0] + 2 / TONE), "--periods", "5")
    assert code != 0
    assert not figures


# ---- Two tones --------------------------------------------------------------

LOW_TONE = 300e3
HIGH_TONE = 400e3


def write_two_tone(folder, time, output, name="model_two_tone.dat"):
    with open(os.path.join(folder, name), "w") as handle:
        for t, out in zip(time, output):
            handle.write(f"{t:.12e} {out:.12e}\n")


def two_tone_record(lower_dbc, upper_dbc, amplitude=0.25, span=100e-6, step=20e-9, high_amplitude=None):
    if high_amplitude is None:
        high_amplitude = amplitude
    time = 70e-6 + np.arange(round(span / step) + 1) * step
    reference = (amplitude + high_amplitude) / 2
    lower = reference * 10 ** (lower_dbc / 20)
    upper = reference * 10 ** (upper_dbc / 20)
    output = (amplitude * np.sin(2 * math.pi * LOW_TONE * time)
              + high_amplitude * np.sin(2 * math.pi * HIGH_TONE * time + 0.4)
              + lower * np.sin(2 * math.pi * (2 * LOW_TONE - HIGH_TONE) * time + 1.0)
              + upper * np.sin(2 * math.pi * (2 * HIGH_TONE - LOW_TONE) * time - 0.7)
              + 2e-3)
    return time, output


def run_tones(folder, first=LOW_TONE, second=HIGH_TONE):
    command = [sys.executable, SCRIPT, "--tones", str(first), str(second), "--folder", str(folder),
               "--record", "model_two_tone.dat"]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("lower_dbc, upper_dbc", [(-60, -70), (-70, -60)])
def test_two_tone_worse_product(tmp_path, lower_dbc, upper_dbc):
    time, output = two_tone_record(lower_dbc, upper_dbc)
    write_two_tone(tmp_path, time, output)
    code, figures = run_tones(tmp_path)
    assert code == 0
    assert figures["im3_dbc"] == pytest.approx(-60, abs=0.02)
    assert figures["im3_low_dbc"] == pytest.approx(lower_dbc, abs=0.02)
    assert figures["im3_high_dbc"] == pytest.approx(upper_dbc, abs=0.02)
    assert figures["tones_vpp"] == pytest.approx(1.0, rel=1e-3)


def test_two_tone_order_of_tones(tmp_path):
    time, output = two_tone_record(-60, -70)
    write_two_tone(tmp_path, time, output)
    code, figures = run_tones(tmp_path, HIGH_TONE, LOW_TONE)
    assert code == 0
    assert figures["im3_low_dbc"] == pytest.approx(-60, abs=0.02)
    assert figures["im3_high_dbc"] == pytest.approx(-70, abs=0.02)


def test_two_tone_factor_of_two(tmp_path):
    time, output = two_tone_record(-60, -70, amplitude=0.5)
    write_two_tone(tmp_path, time, output)
    code, figures = run_tones(tmp_path)
    assert code == 0
    assert figures["im3_dbc"] == pytest.approx(-60, abs=0.02)
    assert figures["tones_vpp"] == pytest.approx(2.0, rel=1e-3)


def test_two_tone_unequal_tones_in_bench_window(tmp_path):
    # The im3 bench's record, 70 us to 90 us on a 10 ns step.
    time, output = two_tone_record(-50, -62, amplitude=0.3, high_amplitude=0.1, span=20e-6, step=10e-9)
    write_two_tone(tmp_path, time, output)
    code, figures = run_tones(tmp_path)
    assert code == 0
    assert figures["im3_dbc"] == pytest.approx(-50, abs=0.02)
    assert figures["im3_low_dbc"] == pytest.approx(-50, abs=0.02)
    assert figures["im3_high_dbc"] == pytest.approx(-62, abs=0.02)
    assert figures["tones_vpp"] == pytest.approx(0.8, rel=1e-3)


def test_two_tone_four_column_record_fails(tmp_path):
    time, output, stimulus = record()
    write_record(tmp_path, output, stimulus, time, name="model_two_tone.dat")
    code, figures = run_tones(tmp_path)
    assert code != 0
    assert not figures


def test_two_tone_garbled_record_fails(tmp_path):
    shutil.copytree(os.path.join(CASES, "fft_two_tone_garbled"), tmp_path, dirs_exist_ok=True)
    code, figures = run_tones(tmp_path)
    assert code != 0
    assert not figures


def test_two_tone_partial_period_fails(tmp_path):
    time, output = two_tone_record(-60, -70)
    write_two_tone(tmp_path, time[:-120], output[:-120])
    code, figures = run_tones(tmp_path)
    assert code != 0
    assert not figures


def test_two_tone_missing_record_fails(tmp_path):
    code, figures = run_tones(tmp_path)
    assert code != 0
    assert not figures
