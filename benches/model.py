#!/usr/bin/env python3
# ==============================================================================
# model.py  Real-number model of the filter, fed from block runs
# ==============================================================================
"""Parameters of the real-number model from transistor runs at one corner.

The transistor cutoff is an .ac run of the whole filter at the master's DC
balance point, the vtune at which the replica, driven at vcm +- dV/2, draws
exactly Ib1.  It is not the transient-tuned cutoff of the ac bench, because a
tuned whole-IP transient costs about ten minutes a corner, more than the CI
run can spend.
"""

import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cutoff     # noqa: E402
import fft        # noqa: E402
import spice_run  # noqa: E402
from spice_run import BenchError, need, parse_figures  # noqa: E402

T1 = 500e-9
TONES = (300e3, 400e3)
TONE_OUTPUT_V = 0.25
SWING_SIDE_V = 0.42
VTUNE_SWEEP = (0.55, 1.85, 0.025)
STEP_V = 0.01
F_PROBE = 500e3
NGSPICE_LIMIT_S = 600
ICARUS_LIMIT_S = 600


# ---- Decks ----------------------------------------------------------------------

COMMON = """\
.include {header}
.include {netlist}
.include {root}/spice/tune_master.spice

* ---- Supplies and bias --------------------------------------------------------
vdda    vdda  0     {{vdd}}
iiref   vdda  iref  10u
xbias   vdda  0     iref  vbn   vbp   vcm   vtune0      bias
ecopy   vcmc  0     vcm   0     1

* ---- Tracking state, no phase active -------------------------------------------
vlow    low   0     0
vhigh   high  0     {{vdd}}

* ---- Hold pair and replica inputs ------------------------------------------------
.param  dhalf = {dhalf}
vgpr    gpr   vcmc  dc {{dhalf}}  ac 0
vgnr    gnr   vcmc  dc {{-dhalf}} ac 0

* ---- Master, with vtune and node X forced ---------------------------------------
* X is held at vcm through its flattened name, so the source's current is the
* replica's error against Ib1. The open timing nodes get 1 GOhm to vcm for
* their DC level.
xtune   vdda  0     vcm   vbn   vbp   vtune0 low  high  low   high  low   high
+       low   high  gpr   gnr   dpr   dnr   vtune vprog tune_master
vtn     vtune 0     dc {vtune}
vx      xtune.x vcmc 0
rta     xtune.ta  vcmc 1g
rtb     xtune.tb  vcmc 1g
ict     0     xtune.ta dc 0 ac 0
ici     0     xtune.cz dc 0 ac 0

* ---- Test units on their own array ---------------------------------------------
* Position 1a is a Gm1 unit and position 2 a plain unit, both driven by vind and
* with their outputs held at vcm. Unused positions have their gates at vcm.
vind    vind  0     dc 0 ac 0
egp1    gp1   vcmc  vind  0     0.5
egn1    gn1   vcmc  vind  0     -0.5
egp2    gp2   vcmc  vind  0     0.5
egn2    gn2   vcmc  vind  0     -0.5
xtest   gp1   gn1   d1p   d1n   vcmc  vcmc  u1bp  u1bn  vcmc  vcmc  u1cp  u1cn
+       gp2   gn2   d2p   d2n   vcmc  vcmc  u3p   u3n   vcmc  vcmc  u4ap  u4an
+       vcmc  vcmc  u4bp  u4bn  vcmc  vcmc  u5ap  u5an  vcmc  vcmc  u5bp  u5bn
+       vcmc  vcmc  u6p   u6n   {rep_gates} urp   urn   0
+       gm_array
xtcmff  vdda  0     vcm   vprog vbpfft vbp   cmff
xu1     vdda  0     d1p   d1n   o1p   o1n   vprog vbpfft vbpfft vbn   vbp   gm_unit wmain=64.2u ldeg=5.8u
xu2     vdda  0     d2p   d2n   o2p   o2n   vprog vbpfft vbpfft vbn   vbp   gm_unit
vo1p    o1p   vcmc  0
vo1n    o1n   vcmc  0
vo2p    o2p   vcmc  0
vo2n    o2n   vcmc  0
"""

MASTER_DECK = """\
model bench: tuning master and test units over vtune
{common}
* The filter's own array holds no unit here, so the replica sits on the test
* array's replica position.
vrepp   urp   dpr   0
vrepn   urn   dnr   0

.control
set wr_singlescale
set wr_vecnames=false
option noinit

* ---- Currents and preset --------------------------------------------------------
op
let ib1 = @n.xtune.xib1.nsg13_hv_nmos[ids]
let ib2n = @n.xtune.xib2n.nsg13_hv_nmos[ids]
let ib2p = abs(@n.xtune.xib2p.nsg13_hv_pmos[ids])
let vtune0_v = v(vtune0)
let vcm_v = v(vcm)
echo "ib1 = $&ib1"
echo "ib2n = $&ib2n"
echo "ib2p = $&ib2p"
echo "vtune0 = $&vtune0_v"
set vtune0_set = "$&vtune0_v"
echo "vcm = $&vcm_v"
let ib2_sum = ib2n + ib2p
set ib2_sum = "$&ib2_sum"

* ---- Timing, hold and integrator capacitors -------------------------------------
alter @ict[acmag] = 1
ac lin 1 100k 100k
let c_t = imag(1/v(xtune.ta))/(2*pi*100k)
echo "c_t = $&c_t"
set c_t = "$&c_t"
alter @ict[acmag] = 0
alter @ici[acmag] = 1
ac lin 1 100k 100k
let c_i = imag(1/v(xtune.cz))/(2*pi*100k)
echo "c_i = $&c_i"
alter @ici[acmag] = 0
alter @vgpr[acmag] = 1
ac lin 1 100k 100k
let c_h = abs(imag(i(vgpr)))/(2*pi*100k)
echo "c_h = $&c_h"
alter @vgpr[acmag] = 0

* ---- Replica at the corner's dV -------------------------------------------------
let dhalf_now = $ib2_sum*{t1}/$c_t/2
set dhalf_set = "$&dhalf_now"
let delta_v = 2*dhalf_now
echo "delta_v = $&delta_v"
alter vgpr dc = $dhalf_set
let dlow = -dhalf_now
set dlow_set = "$&dlow"
alter vgnr dc = $dlow_set

* ---- Sweep of vtune, test inputs at -20 mV and +20 mV ----------------------------
dc vtn {vt_start} {vt_stop} {vt_step} vind -0.02 0.02 0.04
wrdata {folder}/model_sweep.dat v(vprog) i(vx) i(vo1p) i(vo1n) i(vo2p) i(vo2n)
echo "sweep_done = 1"

* ---- Balance point ----------------------------------------------------------------
* Secant steps on vtune, X at vcm, from the sweep's first sign change of the
* error. A start at the preset stepped into points where the operating point
* did not converge.
let sweep_err = i(vx)
let index = 0
let bracket = -1
while index lt {points} - 1
  if bracket lt 0
    if sweep_err[index]*sweep_err[index + 1] le 0
      let bracket = index
    end
  end
  let index = index + 1
end
if bracket lt 0
  echo "model bench: the sweep holds no balance point of the master"
  quit 1
end
let vt_low = {vt_start} + bracket*{vt_step}
let vt_high = vt_low + {vt_step}
set vt_old = "$&vt_low"
set vt_new = "$&vt_high"
alter vtn dc = $vt_old
op
let err = i(vx)
set err_old = "$&err"
set searching = 1
repeat 10
  if $searching = 1
    alter vtn dc = $vt_new
    op
    let err = i(vx)
    let step_vt = $vt_new - $vt_old
    if abs(step_vt) lt 1e-9
      set searching = 0
    else
      let slope = (err - $err_old)/step_vt
      let guess = $vt_new - err/slope
      set vt_old = $vt_new
      set err_old = "$&err"
      set vt_new = "$&guess"
      if abs(guess - $vt_old) < 1e-6
        set searching = 0
      end
    end
  end
end
if $searching = 1
  echo "model bench: no balance point of the master"
  quit 1
end
alter vtn dc = $vt_new
op
let vtune_v = v(vtune)
let vprog_v = v(vprog)
let x_error = i(vx)
echo "vtune_balance = $&vtune_v"
echo "vprog_balance = $&vprog_v"
echo "x_error = $&x_error"

* ---- Unit output conductance, outputs stepped from -10 mV to +10 mV across ---------
alter vo1p dc = -0.005
alter vo1n dc = 0.005
alter vo2p dc = -0.005
alter vo2n dc = 0.005
op
let io1_low = i(vo1p) - i(vo1n)
let io2_low = i(vo2p) - i(vo2n)
set io1_low = "$&io1_low"
set io2_low = "$&io2_low"

alter vo1p dc = 0.005
alter vo1n dc = -0.005
alter vo2p dc = 0.005
alter vo2n dc = -0.005
op
let io1_high = i(vo1p) - i(vo1n)
let io2_high = i(vo2p) - i(vo2n)
let go_unit1 = abs(io1_high - $io1_low)/2/0.02
let go_unit = abs(io2_high - $io2_low)/2/0.02
echo "go_unit1 = $&go_unit1"
echo "go_unit = $&go_unit"
alter vo1p dc = 0
alter vo1n dc = 0
alter vo2p dc = 0
alter vo2n dc = 0

* ---- Feedthrough of the test units at {f_probe} Hz ------------------------------------
alter @vind[acmag] = 1
ac lin 1 {f_probe} {f_probe}
let y_unit1 = -(i(vo1p) - i(vo1n))/2
let y_unit = -(i(vo2p) - i(vo2n))/2
let cff_1 = -imag(y_unit1)/(2*pi*{f_probe})
let cff = -imag(y_unit)/(2*pi*{f_probe})
echo "cff_1 = $&cff_1"
echo "cff = $&cff"
alter @vind[acmag] = 0

* ---- Large-signal sweep of the test units -------------------------------------------
dc vind -{swing} {swing} 0.02
wrdata {folder}/model_swing.dat i(vo1p) i(vo1n) i(vo2p) i(vo2n)
.endc
.end
"""

FILTER_DECK = """\
model bench: whole filter at the master's balance point
.include {root}/spice/filter.spice
{common}
* ---- Filter, driven as in the ac bench -------------------------------------------
vdrive  drive 0     dc 0 ac 0
einp    srcp  vcmc  drive 0     0.5
einn    srcn  vcmc  drive 0     -0.5
rinp    srcp  inp   1k
rinn    srcn  inn   1k
xfilter vdda  0     inp   inn   outp  outn  vprog vcm   vbn   vbp
+       cmfb1 cmfb1 cmfb2 cmfb2 cmfb3 cmfb3 gpr   gnr   dpr   dnr   filter
cloadp  outp  0     1p
cloadn  outn  0     1p
vrepp   urp   0     0
vrepn   urn   0     0

* ---- Node probes -------------------------------------------------------------------
* A node's admittance is read with the other two nodes shorted across by 1 F,
* which leaves their DC alone.
cs1     xfilter.n1p xfilter.n1n 1e-18
cs2     xfilter.n2p xfilter.n2n 1e-18
cs3     outp  outn  1e-18
iy1p    0     xfilter.n1p dc 0 ac 0
iy1n    xfilter.n1n 0     dc 0 ac 0
iy2p    0     xfilter.n2p dc 0 ac 0
iy2n    xfilter.n2n 0     dc 0 ac 0
iy3p    0     outp  dc 0 ac 0
iy3n    outn  0     dc 0 ac 0

.nodeset v(xfilter.n1p)={{vcm_guess}} v(xfilter.n1n)={{vcm_guess}}
+        v(xfilter.n2p)={{vcm_guess}} v(xfilter.n2n)={{vcm_guess}}
+        v(outp)={{vcm_guess}} v(outn)={{vcm_guess}}
.param vcm_guess = {vcm}

.control
set wr_singlescale
set wr_vecnames=false
option noinit

* ---- Node admittances at {f_probe} Hz ------------------------------------------------
* Nodes 1 and 3 are read in one run with node 2 shorted, since nothing else
* couples them. Each analysis costs an operating point, the bulk of the run.
alter @cs2[capacitance] = 1
alter @iy1p[acmag] = 1
alter @iy1n[acmag] = 1
alter @iy3p[acmag] = 1
alter @iy3n[acmag] = 1
ac lin 1 {f_probe} {f_probe}
let y = 1/(v(xfilter.n1p) - v(xfilter.n1n))
let y_re = real(y)
let y_im = imag(y)
echo "y1_re = $&y_re"
echo "y1_im = $&y_im"
let y = 1/(v(outp) - v(outn))
let y_re = real(y)
let y_im = imag(y)
echo "y3_re = $&y_re"
echo "y3_im = $&y_im"
alter @iy1p[acmag] = 0
alter @iy1n[acmag] = 0
alter @iy3p[acmag] = 0
alter @iy3n[acmag] = 0
alter @cs2[capacitance] = 1e-18
alter @cs1[capacitance] = 1
alter @cs3[capacitance] = 1
alter @iy2p[acmag] = 1
alter @iy2n[acmag] = 1
ac lin 1 {f_probe} {f_probe}
let y = 1/(v(xfilter.n2p) - v(xfilter.n2n))
let y_re = real(y)
let y_im = imag(y)
echo "y2_re = $&y_re"
echo "y2_im = $&y_im"
alter @iy2p[acmag] = 0
alter @iy2n[acmag] = 0
alter @cs1[capacitance] = 1e-18
alter @cs3[capacitance] = 1e-18

* ---- Response of the transistors ------------------------------------------------------
alter @vdrive[acmag] = 1
ac dec 100 1k 10meg
let gain = db(v(outp) - v(outn))
wrdata {folder}/model_transistor_ac.dat gain
echo "filter_done = 1"
.endc
.end
"""


# ---- Running ----------------------------------------------------------------------

def run_ngspice(deck_path, folder):
    return spice_run.run_ngspice(deck_path, folder, NGSPICE_LIMIT_S)[1]


def read_columns(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}")
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {columns} finite columns, found {data.shape[1]}")
    return data


# ---- Extraction -------------------------------------------------------------------

def sweep_points():
    return round((VTUNE_SWEEP[1] - VTUNE_SWEEP[0]) / VTUNE_SWEEP[2]) + 1


def master_tables(folder, figures):
    """G of a Gm1 unit, a plain unit and the replica over vtune."""
    data = read_columns(os.path.join(folder, "model_sweep.dat"), 7)
    points = sweep_points()
    if data.shape[0] != 2 * points:
        raise BenchError(f"model_sweep.dat: {data.shape[0]} rows, {2 * points} expected")
    vtune = data[:points, 0]
    low, high = data[:points], data[points:]
    if not np.allclose(low[:, 0], high[:, 0]):
        raise BenchError("model_sweep.dat: the two input levels are not on one vtune grid")

    # Columns after vtune: vprog, i(vx), i(vo1p), i(vo1n), i(vo2p), i(vo2n)
    def column(block, index):
        return block[:, index + 1]

    def unit_g(index_p, index_n):
        diff_high = -(column(high, index_p) - column(high, index_n)) / 2
        diff_low = -(column(low, index_p) - column(low, index_n)) / 2
        return (diff_high - diff_low) / 0.04

    delta_v = figures["delta_v"]
    x_current = (column(low, 1) + column(high, 1)) / 2
    g_replica = (x_current + figures["ib1"]) / delta_v
    tables = {
        "vtune": vtune,
        "vprog": (column(low, 0) + column(high, 0)) / 2,
        "g1": unit_g(2, 3),
        "g": unit_g(4, 5),
        "grep": g_replica,
    }
    return tables


def table_value(tables, name, vtune):
    return float(np.interp(vtune, tables["vtune"], tables[name]))


def cubic_fit(folder):
    """g3 of each test unit from i = G v + g3 v^3 over the swing."""
    data = read_columns(os.path.join(folder, "model_swing.dat"), 5)
    volts = data[:, 0]
    fits = {}
    for name, index_p, index_n in (("1", 1, 2), ("", 3, 4)):
        current = -(data[:, index_p] - data[:, index_n]) / 2
        current = current - np.interp(0.0, volts, current)
        basis = np.column_stack([volts, volts ** 3])
        (_, g3_fit), *_ = np.linalg.lstsq(basis, current, rcond=None)
        fits["g3" + name] = g3_fit
    return fits


# ---- Model runs -----------------------------------------------------------------------

def write_parameters(path, params, tables):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value:.9e}\n")
        handle.write(f"tab_points {len(tables['vtune'])}\n")
        for index, vtune in enumerate(tables["vtune"]):
            handle.write(f"tab_vt_{index} {vtune:.9e}\n")
            handle.write(f"tab_g1_{index} {tables['g1'][index]:.9e}\n")
            handle.write(f"tab_g_{index} {tables['g'][index]:.9e}\n")
            handle.write(f"tab_grep_{index} {tables['grep'][index]:.9e}\n")


def compile_model(root, folder):
    binary = os.path.join(folder, "model_tb.vvp")
    sources = [os.path.join(root, path) for path in
               ("model/lpf_model.sv", "rtl/lpf_phases.sv", "benches/model_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "model_tb", *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def run_model(binary, folder, name, *plusargs):
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["vvp", "-n", binary, *plusargs], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=ICARUS_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: vvp ran past {ICARUS_LIMIT_S} s")
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0 or "model_tb: done" not in text or "ERROR" in text:
        raise BenchError(f"{name}: the model run did not finish, see {log_path}")
    return parse_figures(text, log_path)


# ---- Main -----------------------------------------------------------------------------------

def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except KeyError as error:
        print(f"model.py: {error.args[0]} is not set", file=sys.stderr)
        return 1
    root = os.getcwd()

    try:
        figures = extract_and_run(root, folder, header, netlist, corner)
    except BenchError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    except (fft.RecordError, cutoff.ResponseError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    print(f"Figures of the real-number model, with parameters from transistor block runs "
          f"at {corner}:")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def extract_and_run(root, folder, header, netlist, corner):
    settings = {"header": header, "netlist": netlist, "root": root, "folder": folder,
                "t1": T1, "dhalf": 0.25}

    # ---- Master and test units over vtune ----
    common = COMMON.format(vtune=1.0, rep_gates="gpr   gnr  ", **settings)
    deck = os.path.join(folder, "model_master.sp")
    with open(deck, "w") as handle:
        handle.write(MASTER_DECK.format(common=common, vt_start=VTUNE_SWEEP[0], points=sweep_points(),
                                        vt_stop=VTUNE_SWEEP[1], vt_step=VTUNE_SWEEP[2],
                                        swing=2 * SWING_SIDE_V, f_probe=F_PROBE, **settings))
    master = run_ngspice(deck, folder)
    need(master, ["ib1", "ib2n", "ib2p", "vtune0", "vcm", "c_t", "c_i", "c_h", "delta_v",
                  "sweep_done", "vtune_balance", "vprog_balance", "go_unit", "go_unit1", "cff", "cff_1"],
         deck)
    tables = master_tables(folder, master)
    vtune = master["vtune_balance"]
    inside = tables["vtune"][1:-1]
    if not inside[0] < vtune < inside[-1]:
        raise BenchError(f"balance point {vtune:.4f} V lies outside the vtune sweep")
    if not np.interp(vtune + 0.01, tables["vtune"], tables["grep"]) > \
            np.interp(vtune - 0.01, tables["vtune"], tables["grep"]):
        raise BenchError("the replica's G does not rise with vtune at the balance point")

    # ---- Whole filter at the balance point ----
    settings["dhalf"] = master["delta_v"] / 2
    common = COMMON.format(vtune=vtune, rep_gates="vcmc  vcmc ", **settings)
    deck = os.path.join(folder, "model_filter.sp")
    with open(deck, "w") as handle:
        handle.write(FILTER_DECK.format(common=common, vcm=master["vcm"], f_probe=F_PROBE,
                                        **settings))
    filt = run_ngspice(deck, folder)
    need(filt, ["y1_re", "y1_im", "y2_re", "y2_im", "y3_re", "y3_im",
                "filter_done"], deck)
    fits = cubic_fit(folder)

    g = table_value(tables, "g", vtune)
    g1 = table_value(tables, "g1", vtune)
    omega = 2 * math.pi * F_PROBE
    params = {
        "c1": filt["y1_im"] / omega,
        "c2": filt["y2_im"] / omega,
        "c3": filt["y3_im"] / omega,
        "go1": filt["y1_re"] - g,
        "go2": filt["y2_re"],
        "go3": filt["y3_re"] - g,
        "g3": fits["g3"],
        "g3_1": fits["g31"],
        "cff": master["cff"],
        "cff_1": master["cff_1"],
        "ib1": master["ib1"],
        "ib2": (master["ib2n"] + master["ib2p"]) / 2,
        "c_t": master["c_t"],
        "c_h": master["c_h"],
        "c_i": master["c_i"],
        "vcm": master["vcm"],
        "vtune0": master["vtune0"],
    }
    for name in ("c1", "c2", "c3", "c_t", "c_h", "c_i", "ib1", "ib2"):
        if not params[name] > 0:
            raise BenchError(f"extracted {name} = {params[name]:.4g} is not positive")
    parameter_path = os.path.join(folder, "model_params.txt")
    write_parameters(parameter_path, params, tables)

    transistor = read_columns(os.path.join(folder, "model_transistor_ac.dat"), 2)
    fc_transistors = cutoff.cutoff_of_table(transistor[:, 0], transistor[:, 1])

    # ---- Model: step response ----
    binary = compile_model(root, folder)
    step_figures = run_model(binary, folder, "model_step", f"+lpf_params={parameter_path}",
                             "+mode=step", f"+step_v={STEP_V}", "+record=model_step.dat")
    time, stimulus, response = cutoff.read_step_record(os.path.join(folder, "model_step.dat"))
    fc_model, dc_gain = cutoff.cutoff_of_step(time, stimulus, response)
    write_response(os.path.join(folder, "model_response.dat"), time, stimulus, response)

    # ---- Model: two tones of 0.25 V each at the output ----
    amplitudes = [TONE_OUTPUT_V / abs(cutoff.step_transfer(time, stimulus, response, tone))
                  for tone in TONES]
    tone_figures = run_model(binary, folder, "model_two_tone", f"+lpf_params={parameter_path}",
                             "+mode=tones", f"+tone1_v={amplitudes[0]:.9e}",
                             f"+tone2_v={amplitudes[1]:.9e}", "+record=model_two_tone.dat")
    record_time, record_output = fft.read_two_column(os.path.join(folder, "model_two_tone.dat"))
    two_tone = fft.analyse_tones(record_time, record_output, TONES)

    fc_error = 100 * abs(fc_model - fc_transistors) / fc_transistors
    g_over_go = min(g / master["go_unit"], g1 / master["go_unit1"])
    return {
        "fc_khz_model": fc_model / 1e3,
        "fc_khz_transistors": fc_transistors / 1e3,
        "fc_err_pct": fc_error,
        "gain_db_model": 20 * math.log10(abs(dc_gain)),
        "im3_dbc": two_tone["im3_dbc"],
        "two_tone_vpp": two_tone["tones_vpp"],
        "unit_gain_ratio": g_over_go,
        "vtune_v": vtune,
        "vtune_model_v": tone_figures["vtune_tuned"],
        "vprog_v": master["vprog_balance"],
        "g_uav": g * 1e6,
        "g1_uav": g1 * 1e6,
        "grep_uav": table_value(tables, "grep", vtune) * 1e6,
        "g3_uav3": params["g3"] * 1e6,
        "go1_uav": params["go1"] * 1e6,
        "go2_uav": params["go2"] * 1e6,
        "go3_uav": params["go3"] * 1e6,
        "go_unit_uav": master["go_unit"] * 1e6,
        "c1_pf": params["c1"] * 1e12,
        "c2_pf": params["c2"] * 1e12,
        "c3_pf": params["c3"] * 1e12,
        "cff_pf": params["cff"] * 1e12,
        "c_t_pf": params["c_t"] * 1e12,
        "c_h_pf": params["c_h"] * 1e12,
        "c_i_pf": params["c_i"] * 1e12,
        "ib1_ua": params["ib1"] * 1e6,
        "ib2_ua": params["ib2"] * 1e6,
        "delta_v_mv": master["delta_v"] * 1e3,
        "vtune0_v": params["vtune0"],
        "vtune_step_v": step_figures["vtune_tuned"],
    }


def write_response(path, time, stimulus, response):
    frequencies = np.logspace(4, math.log10(5e6), 300)
    with open(path, "w") as handle:
        for frequency in frequencies:
            gain = cutoff.step_transfer(time, stimulus, response, frequency)
            handle.write(f"{frequency:.6e} {20 * math.log10(abs(gain)):.6f}\n")



if __name__ == "__main__":
    sys.exit(main())
