# ==============================================================================
# test_ac_bench.py  Tests of the ac bench's driver
# ==============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "ac.py")

TUNED = """\
doAnalyses: pause requested
t_hold_us = 39.75
vtune_tuned_v = 0.931
vprog_tuned_v = 0.2079
vcm_tuned_v = 1.8131
vtune_drift_mv = -0.21
vtune_drift_pct = -0.0226
cap_carea_ff = 1.5
tuning_done = 1
"""

HELD = """\
operating point against the tuned point of the tuning transient
  vtune    0.9312  tuned  0.931
  vprog    0.207901  tuned  0.2079
  vcm      1.8129  tuned  1.8131
  nodes 1, 2, 3, common mode from vcm (mV)   -3.1  -1.2  0.4
  nodes 1, 2, 3, differential (mV)           0.2  -0.1  0.3
  i(vdda)  1.79 mA
vprog_op_err_mv = 0.001
vcm_op_err_mv = -0.2
vtune_v = 0.9312
fc                  =  5.08e+05
gain_db = 10.04
fc_khz = 508.1
atten_db = 34.1
noise_uvrms = 67.7
filter_done = 1
"""


# ---- Helpers ----------------------------------------------------------------

def fake_ngspice(folder, tuned, held):
    """An ngspice stand-in that prints a canned log for each of the two decks."""
    (folder / "tuned.log").write_text(tuned)
    (folder / "held.log").write_text(held)
    script = folder / "ngspice"
    script.write_text(
        "#!/bin/sh\n"
        f"case \"$2\" in\n"
        f"  *ac_tune.sp) cat {folder}/tuned.log ;;\n"
        f"  *ac_filter.sp) cat {folder}/held.log ;;\n"
        "  *) exit 3 ;;\n"
        "esac\n")
    script.chmod(0o755)


def run(folder, environment=None):
    env = dict(os.environ)
    env["PATH"] = f"{folder}{os.pathsep}{env['PATH']}"
    env.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                "SIGNOFF_NETLIST": str(folder / "cells.spice")})
    env.update(environment or {})
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and " " not in name:
            figures[name] = float(value)
    return result, figures


def written_deck(folder, name):
    fake_ngspice(folder, TUNED, HELD)
    run(folder)
    return (folder / name).read_text()


# ---- Known answers ----------------------------------------------------------

def test_figures_of_both_decks(tmp_path):
    fake_ngspice(tmp_path, TUNED, HELD)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["fc_khz"] == 508.1
    assert figures["gain_db"] == 10.04
    assert figures["noise_uvrms"] == 67.7
    assert figures["vprog_tuned_v"] == 0.2079
    assert figures["t_hold_us"] == 39.75
    assert "fc" not in figures
    assert "operating point against the tuned point" in result.stdout


def test_tuned_point_reaches_the_filter_deck(tmp_path):
    deck = written_deck(tmp_path, "ac_filter.sp")
    assert "vhold   hold   0  dc 0.931\n" in deck
    assert "let vprog_target = 0.2079\n" in deck
    assert "vcm_op - 1.8131" in deck


def test_tuning_deck_holds_on_the_tuning_cycle(tmp_path):
    deck = written_deck(tmp_path, "ac_tune.sp")
    assert "stop when time > 40.5u\n" in deck
    assert "tran 10n 70.5u 0 10n\n" in deck
    assert "let t_hold = 39.75u + 10u * extra\n" in deck
    assert "let t_stop = 40.5u + 10u * extra\n" in deck


def test_drift_withholds_the_filter(tmp_path):
    fake_ngspice(tmp_path, TUNED.replace("-0.0226", "0.1301"), HELD)
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert "fc_khz" not in figures
    assert not (tmp_path / "ac_filter.sp").exists()
    assert "vtune still moved by 0.130%" in result.stdout


def test_guarded_point_prints_no_response(tmp_path):
    held = HELD.split("fc ")[0] + \
        "ac bench: the held operating point is not the tuned one, no figures\nfilter_done = 1\n"
    fake_ngspice(tmp_path, TUNED, held)
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert "fc_khz" not in figures
    assert "not the tuned one" in result.stdout


# ---- Inputs that must fail --------------------------------------------------

def test_stopped_transient_fails(tmp_path):
    tuned = TUNED + "doAnalyses: TRAN:  Timestep too small; time = 7.52e-05\n"
    fake_ngspice(tmp_path, tuned, HELD)
    result, figures = run(tmp_path)
    assert result.returncode == 1
    assert "Timestep too small" in result.stderr
    assert not figures


def test_missing_tuned_value_fails(tmp_path):
    fake_ngspice(tmp_path, TUNED.replace("vprog_tuned_v = 0.2079\n", ""), HELD)
    result, _ = run(tmp_path)
    assert result.returncode == 1
    assert "no value for vprog_tuned_v" in result.stderr


def test_garbled_value_fails(tmp_path):
    fake_ngspice(tmp_path, TUNED, HELD.replace("fc_khz = 508.1", "fc_khz = five"))
    result, _ = run(tmp_path)
    assert result.returncode == 1
    assert "unparsed value" in result.stderr


def test_fallback_operating_point_fails(tmp_path):
    fake_ngspice(tmp_path, TUNED, "Transient op started\n" + HELD)
    result, _ = run(tmp_path)
    assert result.returncode == 1


def test_unfinished_filter_deck_fails(tmp_path):
    fake_ngspice(tmp_path, TUNED, HELD.replace("filter_done = 1\n", ""))
    result, _ = run(tmp_path)
    assert result.returncode == 1
    assert "no value for filter_done" in result.stderr


def test_missing_environment_fails(tmp_path):
    fake_ngspice(tmp_path, TUNED, HELD)
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr


# ---- Loops of the decks in ngspice ------------------------------------------

LOOP_CIRCUIT = """\
loop of the ac bench on a circuit without its nets
v1 a 0 dc 1
r1 a 0 1k
.control
{analysis}
{loop}
echo "loop ended"
.endc
.end
"""


def loop_text(deck, first, last):
    start = deck.index(first)
    return deck[start:deck.index(last, start)]


LOOPS = [
    # deck, first line, line after the loop, analysis ahead of it, line of each pass, passes
    ("ac_tune.sp", "let extra = 0", "delete all\nmeas tran vprog_tran", "tran 1n 10n", "vtune_hold", 2),
    ("ac_filter.sp", "let step = 0", "let vprog_op_err_mv", "", "No. of Data Rows", 1),
]


@pytest.mark.parametrize("name, first, last, analysis, repeated, passes", LOOPS)
def test_failed_measure_ends_the_loop(tmp_path, name, first, last, analysis, repeated, passes):
    loop = loop_text(written_deck(tmp_path, name), first, last)
    deck = tmp_path / "loop.sp"
    deck.write_text(LOOP_CIRCUIT.format(analysis=analysis, loop=loop))
    env = dict(os.environ, HOME=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=120)
    assert "loop ended" in result.stdout
    assert result.stdout.count(repeated) <= passes
