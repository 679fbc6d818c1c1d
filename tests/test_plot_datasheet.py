# ==============================================================================
# test_plot_datasheet.py  Tests of the datasheet curve generator
# ==============================================================================

import importlib.util
import math
import os
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "plot_datasheet.py")
CASES = os.path.join(ROOT, "tests", "cases")
PICTURES = ("datasheet_response.png", "datasheet_thd.png", "datasheet_vtune.png", "datasheet_two_tone.png")

# ---- Known IM3 of the synthetic records --------------------------------------
# The lower product is the worse one on transistors and the upper one in the model.
IM3_PRODUCTS   = (2.5e-3, 1.25e-3)
IM3_DBC        = -40.0
MODEL_PRODUCTS = (0.25e-3, 0.5e-3)
MODEL_DBC      = 20 * math.log10(0.5e-3 / 0.25)

specification = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot_datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plot_datasheet)


# ---- Synthetic run -----------------------------------------------------------

def two_tone(time, lower, upper, tone=0.25):
    """Tones at 300 and 400 kHz with products at 200 and 500 kHz, in V peak."""
    vout = tone * (np.sin(2 * math.pi * 300e3 * time) + np.sin(2 * math.pi * 400e3 * time))
    return vout + lower * np.sin(2 * math.pi * 200e3 * time) + upper * np.sin(2 * math.pi * 500e3 * time)


def write_columns(path, *columns):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write(" " + "  ".join(f"{value:.12e}" for value in row) + "\n")


def make_run(folder, corners=("tt", "ss_cold", "ff_hot")):
    frequency = np.logspace(3, 7, 201)
    for corner in corners:
        for name in (corner, f"{corner}_cap_carea_1.2e-15", f"{corner}_cap_carea_1.8e-15"):
            gain = 10 - 10 * np.log10(1 + (frequency / 5e5) ** 6)
            write_columns(os.path.join(folder, "spec", "ac", name, "ac_response.dat"), frequency, gain)

        time = np.linspace(0, 120e-6, 1201)
        vtune = 0.93 + 0.3 * np.exp(-time / 10e-6)
        write_columns(os.path.join(folder, "spec", "top", corner, "top_vtune.dat"),
                      time, vtune, time, vtune - 0.73)

    time = np.arange(0, 120e-6 + 5e-9, 10e-9)
    vin = 0.11 * np.sin(2 * math.pi * 100e3 * time)
    vout = 0.55 * np.sin(2 * math.pi * 100e3 * time - 0.5) + 1e-3 * np.sin(6 * math.pi * 100e3 * time)
    write_columns(os.path.join(folder, "spec", "top", "tt", "top_wave.dat"), time, vout, time, vin)

    time = np.arange(70e-6, 90e-6 + 5e-9, 10e-9)
    write_columns(os.path.join(folder, "spec", "im3", "tt", "im3_wave.dat"),
                  time, two_tone(time, *IM3_PRODUCTS))

    time = np.arange(0, 40e-6 + 5e-9, 10e-9)
    write_columns(os.path.join(folder, "spec", "model", "tt", "model_two_tone.dat"),
                  time, two_tone(time, *MODEL_PRODUCTS))


def run(folder, output):
    command = [sys.executable, SCRIPT, str(folder), "-o", str(output), "--run-name", "synthetic"]
    return subprocess.run(command, capture_output=True, text=True)


def png_size(path):
    with open(path, "rb") as image:
        header = image.read(24)
    return struct.unpack(">II", header[16:24])


# ---- Whole run ---------------------------------------------------------------

def test_whole_run_writes_every_picture(tmp_path):
    make_run(tmp_path / "run")
    result = run(tmp_path / "run", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in PICTURES:
        assert png_size(tmp_path / name) == (800, 500)
    assert "note:" not in result.stdout


def test_partial_run_lists_what_is_left_out(tmp_path):
    make_run(tmp_path / "run", corners=("tt",))
    result = run(tmp_path / "run", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "ac/ss_cold_cap_carea_1.8e-15 is not in this run" in result.stdout
    assert "top/ff_hot is not in this run" in result.stdout


# ---- Missing and garbled input -----------------------------------------------

def test_missing_tt_response_fails(tmp_path):
    make_run(tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "ac" / "tt")
    result = run(tmp_path / "run", tmp_path)
    assert result.returncode != 0
    assert "no ac run at tt" in result.stderr
    assert not (tmp_path / "datasheet_response.png").exists()


def test_missing_two_tone_record_fails(tmp_path):
    make_run(tmp_path / "run")
    os.remove(tmp_path / "run" / "spec" / "model" / "tt" / "model_two_tone.dat")
    result = run(tmp_path / "run", tmp_path)
    assert result.returncode != 0
    assert "model_two_tone.dat: no two-tone record of the model bench" in result.stderr
    assert not (tmp_path / "datasheet_two_tone.png").exists()


def test_missing_im3_record_fails_only_its_picture(tmp_path):
    make_run(tmp_path / "run")
    os.remove(tmp_path / "run" / "spec" / "im3" / "tt" / "im3_wave.dat")
    result = run(tmp_path / "run", tmp_path)
    assert result.returncode != 0
    assert "im3_wave.dat: no two-tone record of the im3 bench" in result.stderr
    assert not (tmp_path / "datasheet_two_tone.png").exists()
    for name in PICTURES[:3]:
        assert (tmp_path / name).exists()


def test_garbled_im3_record_fails(tmp_path):
    make_run(tmp_path / "run")
    path = tmp_path / "run" / "spec" / "im3" / "tt" / "im3_wave.dat"
    lines = path.read_text().splitlines()
    lines[700] = lines[700].split()[0] + "  -"
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path / "run", tmp_path)
    assert result.returncode != 0
    assert "im3_wave.dat:701: not a number" in result.stderr
    assert not (tmp_path / "datasheet_two_tone.png").exists()


def test_im3_record_of_a_partial_period_fails(tmp_path):
    make_run(tmp_path / "run")
    time = np.arange(70e-6, 85e-6 + 5e-9, 10e-9)
    write_columns(str(tmp_path / "run" / "spec" / "im3" / "tt" / "im3_wave.dat"),
                  time, two_tone(time, *IM3_PRODUCTS))
    result = run(tmp_path / "run", tmp_path)
    assert result.returncode != 0
    assert "im3_wave.dat: record spans 4.5000 periods of 300000 Hz" in result.stderr
    assert not (tmp_path / "datasheet_two_tone.png").exists()


def test_not_a_run_folder_fails(tmp_path):
    result = run(tmp_path / "nothing", tmp_path)
    assert result.returncode != 0


def test_garbled_response_fails(tmp_path):
    make_run(tmp_path / "run")
    shutil.copy(os.path.join(CASES, "datasheet_garbled_response", "ac_response.dat"),
                tmp_path / "run" / "spec" / "ac" / "ss_cold")
    result = run(tmp_path / "run", tmp_path)
    assert result.returncode != 0
    assert "not finite" in result.stderr


def test_garbled_vtune_fails(tmp_path):
    make_run(tmp_path / "run")
    shutil.copy(os.path.join(CASES, "datasheet_garbled_vtune", "top_vtune.dat"),
                tmp_path / "run" / "spec" / "top" / "ff_hot")
    result = run(tmp_path / "run", tmp_path)
    assert result.returncode != 0
    assert "expected 4 columns" in result.stderr


def test_falling_frequency_fails(tmp_path):
    path = tmp_path / "ac_response.dat"
    frequency = np.logspace(3, 7, 101)
    write_columns(path, frequency[::-1], np.zeros(101))
    with pytest.raises(plot_datasheet.RecordError):
        plot_datasheet.read_response(str(path))


# ---- Readers -----------------------------------------------------------------

def test_readers_keep_the_column_order(tmp_path):
    frequency = np.logspace(3, 7, 101)
    write_columns(str(tmp_path / "ac_response.dat"), frequency, -frequency / 1e6)
    read_frequency, gain = plot_datasheet.read_response(str(tmp_path / "ac_response.dat"))
    assert read_frequency == pytest.approx(frequency)
    assert gain == pytest.approx(-frequency / 1e6)

    time = np.linspace(0, 120e-6, 101)
    write_columns(str(tmp_path / "top_vtune.dat"), time, 0.9 + time, time, 0.2 - time)
    read_time, vtune, vprog = plot_datasheet.read_vtune(str(tmp_path / "top_vtune.dat"))
    assert read_time == pytest.approx(time)
    assert vtune == pytest.approx(0.9 + time)
    assert vprog == pytest.approx(0.2 - time)


# ---- Measurements ------------------------------------------------------------

def test_settling_error_known_answer():
    vtune = np.array([1.5, 0.99, 1.01, 0.9, 1.0])
    error = plot_datasheet.settling_error_pct(vtune)
    assert error == pytest.approx([50, -1, 1, -10, 0])


def test_settling_error_against_the_last_sample():
    error = plot_datasheet.settling_error_pct(np.array([2.0, 1.0, 0.5]))
    assert error == pytest.approx([300, 100, 0])


def test_two_tone_panels_print_the_known_im3(tmp_path):
    make_run(tmp_path / "run")
    im3 = plot_datasheet.two_tone_panel(str(tmp_path / "run"), "im3", "im3_wave.dat")
    model = plot_datasheet.two_tone_panel(str(tmp_path / "run"), "model", "model_two_tone.dat")
    assert im3["figures"]["im3_dbc"] == pytest.approx(IM3_DBC, abs=1e-3)
    assert model["figures"]["im3_dbc"] == pytest.approx(MODEL_DBC, abs=1e-3)
    assert im3["figures"]["tones_vpp"] == pytest.approx(1.0, rel=1e-6)
    assert (im3["start"], im3["stop"]) == pytest.approx((70e-6, 90e-6))

    level = {round(f): abs(line) for f, line in zip(im3["frequency"], im3["lines"])}
    assert level[300000] == pytest.approx(0.25, rel=1e-6)
    assert level[200000] == pytest.approx(IM3_PRODUCTS[0], rel=1e-4)
    assert level[500000] == pytest.approx(IM3_PRODUCTS[1], rel=1e-4)
    assert level[100000] < 1e-9


def test_spectrum_window_of_the_top_bench():
    tone, start, periods = plot_datasheet.spectrum_window(os.path.join(ROOT, "signoff", "lpf.toml"))
    assert (tone, start, periods) == (100e3, 70e-6, 5)


def test_spectrum_window_without_fft_fails(tmp_path):
    config = tmp_path / "bench.toml"
    config.write_text('[[bench]]\nname = "top"\ndeck = "benches/top.sp"\n')
    with pytest.raises(plot_datasheet.RecordError):
        plot_datasheet.spectrum_window(str(config))
