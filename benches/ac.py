#!/usr/bin/env python3
# ==============================================================================
# ac.py  Tuned filter's frequency response and noise
# ==============================================================================
"""Frequency response and noise of the filter at its tuned operating point.

The tuning loop runs from supply-up in a transient of the tuning side alone:
bias, tuning master, phase drivers, the phase logic as XSPICE gates and the
drawn triode array, which holds the replica. The filter's boosters load vprog
with a lumped capacitor instead. The filter draws no DC current from vprog,
vcm, vbn or vbp, so its absence moves the loop's balance point by nothing but
the ripple that it would couple back. The whole filter is then solved at that
point, with vtune held so that vprog is exactly the tuned one, and .ac and
.noise run there. The hold comes once the loop has settled, before
tune_ready, and a run whose vtune still moves goes on in 10 us steps.

The filter holds about 40% of the transient's device evaluations, and every
sample and capacitor point of the cutoff rows pays for a tuning transient.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_run import FAILURES as SPICE_FAILURES, BenchError, need, run_ngspice  # noqa: E402

NGSPICE_LIMIT_S = 1200
# The hold, 15 tuning cycles (30 us) ahead of the cycle that follows
# tune_ready: the loop has settled by then, and the drift guard runs on while
# it has not (design notes, hold time of the ac bench).
HOLD_US = 39.75
PAUSE_US = HOLD_US + 0.75
STEP_US = 10
STEPS = 3
VPROG_MATCH_MV = 0.05
VPROG_STEPS = 6

FAILURES = SPICE_FAILURES + ("Timestep too small", "simulation(s) aborted",
                             "Transient op started")


# ---- Decks ----------------------------------------------------------------------

SOURCES = """\
* ---- Supplies and reference --------------------------------------------------
* The dc values set the held operating point, and the transient ramps from the
* PWL. The reference current comes up with vdda, because a full 10 uA into an
* unpowered bias diode lifts iref and vbn above vdda.
vdda    vdda  0  dc {{vdd}}   pwl(0 0 1u {{vdd}})
vddd    vddd  0  dc {{vddd}}  pwl(0 0 1u {{vddd}})
iref    vdda  iref  dc 10u  pwl(0 0 1u 10u)
ciref   iref  0  1p

* ---- Clock and reset ---------------------------------------------------------
* Logic levels follow vddd. The clock runs from the end of the supply ramp and
* rst_n is released 2 us after it.
vclk    clk_src  0  pulse(0 {{vddd}} 1.25u 2n 2n 248n 500n)
rclk    clk_src  clk  50
cclk    clk      0  100f
vrst    rst_src  0  dc {{vddd}}  pwl(0 0 3u 0 3.002u {{vddd}})
rrst    rst_src  rst_n  50
crst    rst_n    0  100f

* ---- Capacitor corner, printed so that a shift is seen -----------------------
vcarea  carea  0  dc {{cap_carea*1e15}}
"""

TUNE_DECK = """\
ac bench, tuning transient from supply-up
.include {header}
.include {netlist}
.include {root}/spice/tune_master.spice
.include {root}/spice/phase_drv.spice
.include {root}/build/phases/lpf_phases_xspice.spice

{sources}
* ---- Tuning side of lpf_core ----------------------------------------------------
* Blocks, nets and wiring estimates as in lpf_core, without the filter.
xbias   vdda 0 iref vbn vbp vcm vtune0                        bias
xtune   vdda 0 vcm vbn vbp vtune0 ph1 ph1b ph2 ph2b ph3 ph3b pre preb
+       gpr gnr dpr dnr vtune vprog                           tune_master
xdrive  vdda vddd 0 ph1_start ph1_end ph2_logic ph3_logic pre_logic
+       ph1 ph1b ph2 ph2b ph3 ph3b pre preb                   phase_drv
xlogic  clk rst_n ph1_start ph1_end ph2_logic ph3_logic pre_logic tune_ready
+       vddd 0                                                lpf_phases_xspice
cw_vbn     vbn     0   50f
cw_vbp     vbp     0   50f
cw_vcm     vcm     0   30f
cw_vprog   vprog   0   50f
cw_vtune0  vtune0  0   10f
cw_vtune   vtune   0   10f
cw_ph1     ph1     0   20f
cw_ph1b    ph1b    0   20f
cw_ph2     ph2     0   20f
cw_ph2b    ph2b    0   20f
cw_ph3     ph3     0   20f
cw_ph3b    ph3b    0   20f
cw_pre     pre     0   30f
cw_preb    preb    0   30f

* ---- Triode array with the replica -------------------------------------------
* The filter's positions have their gates at vcm and their drains open.
evcm    vcmc  0  vcm  0  1
xarray  vcmc  vcmc  dp1a  dn1a  vcmc  vcmc  dp1b  dn1b  vcmc  vcmc  dp1c  dn1c
+       vcmc  vcmc  dp2   dn2   vcmc  vcmc  dp3   dn3   vcmc  vcmc  dp4a  dn4a
+       vcmc  vcmc  dp4b  dn4b  vcmc  vcmc  dp5a  dn5a  vcmc  vcmc  dp5b  dn5b
+       vcmc  vcmc  dp6   dn6   gpr   gnr   dpr   dnr   0
+       gm_array

* ---- Filter's load on the shared lines ----------------------------------------
* The filter's capacitance on each line at 1 MHz, from the line_load bench at
* tt (`make line-load`). vprog carries the 21 booster inputs and vbp the CMFB
* offset sources and booster tails.
cf_vprog   vprog  0     8.0p
cf_vbp     vbp    vdda  5.8p
cf_vcm     vcm    0     1.8p
cf_vbn     vbn    0     0.35p

.control
* ---- Step control ------------------------------------------------------------
* ngspice cuts trtol from 7 to 1 for the whole circuit once XSPICE gates are
* present, which tripled the run time, so trtol goes back to its default.
* reltol is 3e-4 for the whole transient: at 1e-3 one deck in four stopped
* with "timestep too small" at power-up or at a clock edge. A 1 TOhm shunt on
* every node gives the tgate-isolated capacitors of the tuning master a DC
* path, and KLU factors this matrix in about a third of the time of ngspice's
* default solver.
set xtrtol=7
option reltol=3e-4 rshunt=1e12
option klu

save v(vtune) v(carea) v(vprog) v(vcm)
* The loop settles within about 25 us of supply-up at every corner, and from
* then on vtune wanders by up to about 0.1% over 10 us. The hold is at
* {hold_us} us, on the phase of the 2 us tuning cycle where tune_ready rises
* 14 cycles later, and while vtune moved by more than 0.1% over the 10 us
* before the hold the transient runs on by 10 us, at most three times.
stop when time > {pause_us}u
tran 10n {end_us}u 0 10n

* ---- Tuned point -------------------------------------------------------------
* Averages over the last tuning cycle (2 us) before the hold, so that the
* ripple of vtune and vprog does not enter the held point. The drift compares
* that cycle with the one 10 us earlier.
let extra = 0
let again = 1
while again
  let t_hold = {hold_us}u + {step_us}u * extra
  let t_cycle = t_hold - 2u
  let t_back = t_hold - 12u
  let t_back_end = t_hold - 10u
  meas tran vtune_hold  avg v(vtune) from=$&t_cycle to=$&t_hold
  meas tran vtune_back  avg v(vtune) from=$&t_back to=$&t_back_end
  let drift_pct = 100 * (vtune_hold - vtune_back) / vtune_hold
  * A measure that fails leaves the flag at 0 and ends the loop, where it
  * would otherwise spin until the bench's time-out.
  let again = 0
  let again = (abs(drift_pct) gt 0.1) and (extra lt {steps})
  if again
    let extra = extra + 1
    let t_stop = {pause_us}u + {step_us}u * extra
    delete all
    stop when time > $&t_stop
    resume
  end
end
delete all
meas tran vprog_tran  avg v(vprog) from=$&t_cycle to=$&t_hold
meas tran vcm_tran    avg v(vcm) from=$&t_cycle to=$&t_hold
meas tran carea find v(carea) at=1u
let t_hold_us = t_hold * 1e6
let drift_mv = 1000 * (vtune_hold - vtune_back)
echo "t_hold_us = $&t_hold_us"
echo "vtune_tuned_v = $&vtune_hold"
echo "vprog_tuned_v = $&vprog_tran"
echo "vcm_tuned_v = $&vcm_tran"
echo "vtune_drift_mv = $&drift_mv"
echo "vtune_drift_pct = $&drift_pct"
echo "cap_carea_ff = $&carea"
echo "tuning_done = 1"
.endc
.end
"""

FILTER_DECK = """\
ac bench, whole filter at the tuned point
.include {header}
.include {netlist}
.include {root}/spice/lpf_core.spice
.include {root}/build/phases/lpf_phases_xspice.spice

{sources}
* ---- Driver ------------------------------------------------------------------
* A balanced driver on the filter's own vcm. The source resistors are made
* noiseless so that the noise figure is the filter's alone.
evcm    vcm_buf  0  vcm  0  1
vin     drive  0  dc 0  ac 1
einp    src_p  vcm_buf  drive  0   0.5
einn    src_n  vcm_buf  drive  0  -0.5
rinp    src_p  inp  1k  noisy=0
rinn    src_n  inn  1k  noisy=0

* ---- Next stage and vtune hold -----------------------------------------------
cloadp  outp  0  1p
cloadn  outn  0  1p
rhold   vtune  hold  0.1
vhold   hold   0  dc {vtune}

* ---- Logic state of the held operating point ----------------------------------
* XSPICE flip-flops enter every operating point in their reset state, which
* asserts pre, and with pre asserted the operating point does not converge.
* The logic's outputs are set low instead, and 1 Ohm against their 1 kOhm
* output resistors holds ph1_end, ph2 and ph3 high. ph1_end clears the ph1
* latch, which with both of its inputs low would be bistable, and ph2 with ph3
* ties the timing and hold capacitors and the replica's gates to vcm, which
* with every switch open float on leakage. vtune is held, so the tuning
* master's state reaches the filter only through vcm and the supply.
rfend   ph1_end    vddd  1
rfph2   ph2_logic  vddd  1
rfph3   ph3_logic  vddd  1

* ---- Filter, with the phase logic as XSPICE gates ------------------------------
xcore   vdda vddd 0 iref inp inn outp outn vcm vtune
+       ph1_start ph1_end ph2_logic ph3_logic pre_logic     lpf_core
xlogic  clk rst_n ph1_start ph1_end ph2_logic ph3_logic pre_logic tune_ready
+       vddd 0                                              lpf_phases_xspice

.control
option rshunt=1e12
altermod a.xlogic.aout out_high=0

* ---- Held operating point ----------------------------------------------------
* The follower's offset differs from the one in the tuning transient, so vtune
* is moved until vprog, which sets every unit's transconductance, is the tuned
* one.
let vprog_target = {vprog}
let vtune_held = {vtune}
let step = 0
let again = 1
while again
  op
  let vprog_err = v(xcore.vprog) - vprog_target
  let step = step + 1
  let again = 0
  let again = (abs(vprog_err) gt {match_v}) and (step lt {steps})
  if again
    let vtune_held = vtune_held - vprog_err
    alter vhold dc = $&vtune_held
  end
end
let vprog_op_err_mv = 1000 * vprog_err
let vtune_op = v(vtune)
let vprog_op = v(xcore.vprog)
let vcm_op = v(vcm)
let cm1_mv = 1000 * ((v(xcore.xfilter.n1p) + v(xcore.xfilter.n1n)) / 2 - vcm_op)
let cm2_mv = 1000 * ((v(xcore.xfilter.n2p) + v(xcore.xfilter.n2n)) / 2 - vcm_op)
let cm3_mv = 1000 * ((v(outp) + v(outn)) / 2 - vcm_op)
let dm1_mv = 1000 * (v(xcore.xfilter.n1p) - v(xcore.xfilter.n1n))
let dm2_mv = 1000 * (v(xcore.xfilter.n2p) - v(xcore.xfilter.n2n))
let dm3_mv = 1000 * (v(outp) - v(outn))
let vcm_op_err_mv = 1000 * (vcm_op - {vcm})
let idda_op = -1000 * i(vdda)
echo "operating point against the tuned point of the tuning transient"
echo "  vtune    $&vtune_op  tuned  {vtune}"
echo "  vprog    $&vprog_op  tuned  {vprog}"
echo "  vcm      $&vcm_op  tuned  {vcm}"
echo "  nodes 1, 2, 3, common mode from vcm (mV)   $&cm1_mv  $&cm2_mv  $&cm3_mv"
echo "  nodes 1, 2, 3, differential (mV)           $&dm1_mv  $&dm2_mv  $&dm3_mv"
echo "  i(vdda)  $&idda_op mA"
echo "vprog_op_err_mv = $&vprog_op_err_mv"
echo "vcm_op_err_mv = $&vcm_op_err_mv"
echo "vtune_v = $&vtune_op"

* ---- Guard -------------------------------------------------------------------
* A point away from the tuned one (a latched ladder, an unpowered fallback)
* prints no figure, so the rows fail. Mismatch leaves each node within about
* 15 mV of vcm and of balance, and a latched node sits volts away.
let cm_worst = max(max(abs(cm1_mv), abs(cm2_mv)), abs(cm3_mv))
let dm_worst = max(max(abs(dm1_mv), abs(dm2_mv)), abs(dm3_mv))
let off_point = (abs(vprog_op_err_mv) gt 1) or (abs(vcm_op_err_mv) gt 20)
let off_point = off_point or (cm_worst gt 50) or (dm_worst gt 50)
if off_point
  echo "ac bench: the held operating point is not the tuned one, no figures"
else

* ---- Frequency response ------------------------------------------------------
ac dec 50 1k 10meg
let gain = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
meas ac gain_db find gain at=1k
let cut_level = gain_db - 3
meas ac fc when gain=cut_level fall=1
meas ac g15 find gain at=1.5meg
wrdata ac_response.dat gain
let fc_khz = fc / 1000
let atten_db = gain_db - g15
echo "gain_db = $&gain_db"
echo "fc_khz = $&fc_khz"
echo "atten_db = $&atten_db"

* ---- Input-referred noise, vtune held ----------------------------------------
* The spectrum is integrated here, because ngspice's own total is NaN when a
* device adds exactly nothing to the differential output, as every
* common-mode device does without mismatch.
noise v(outp,outn) vin lin 2000 1k 500k
* Plot names count on across the operating points above, so the spectrum is
* reached as the plot before the integrated noise.
setplot previous
let noise_psd = inoise_spectrum * inoise_spectrum
let noise_sum = integ(noise_psd)
let noise_uvrms = 1e6 * sqrt(noise_sum[length(noise_sum) - 1])
echo "noise_uvrms is an estimate from .noise with vtune held"
echo "noise_uvrms = $&noise_uvrms"

end
echo "filter_done = 1"
.endc
.end
"""


# ---- Main -----------------------------------------------------------------------

def run(root, folder, header, netlist):
    settings = {"header": header, "netlist": netlist, "root": root,
                "sources": SOURCES.format()}
    timing = {"hold_us": HOLD_US, "pause_us": PAUSE_US, "step_us": STEP_US, "steps": STEPS,
              "end_us": PAUSE_US + STEPS * STEP_US}

    deck = os.path.join(folder, "ac_tune.sp")
    with open(deck, "w") as handle:
        handle.write(TUNE_DECK.format(**settings, **timing))
    text, tuned = run_ngspice(deck, folder, NGSPICE_LIMIT_S, FAILURES)
    need(tuned, ["t_hold_us", "vtune_tuned_v", "vprog_tuned_v", "vcm_tuned_v",
                 "vtune_drift_mv", "vtune_drift_pct", "cap_carea_ff", "tuning_done"], deck)
    figures = {name: tuned[name] for name in
               ("t_hold_us", "vtune_drift_mv", "vtune_drift_pct", "cap_carea_ff",
                "vtune_tuned_v", "vprog_tuned_v")}
    if abs(tuned["vtune_drift_pct"]) > 0.1:
        print(f"ac bench: vtune still moved by {tuned['vtune_drift_pct']:.3f}% over the "
              f"10 us before the hold, no figures")
        return figures

    deck = os.path.join(folder, "ac_filter.sp")
    with open(deck, "w") as handle:
        handle.write(FILTER_DECK.format(vtune=repr(tuned["vtune_tuned_v"]),
                                        vprog=repr(tuned["vprog_tuned_v"]),
                                        vcm=repr(tuned["vcm_tuned_v"]),
                                        match_v=VPROG_MATCH_MV / 1000, steps=VPROG_STEPS,
                                        **settings))
    text, held = run_ngspice(deck, folder, NGSPICE_LIMIT_S, FAILURES)
    need(held, ["filter_done", "vprog_op_err_mv", "vcm_op_err_mv", "vtune_v"], deck)
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("operating point against"):
            print("\n".join(lines[index:index + 7]))
        if line.startswith("ac bench:"):
            print(line)
    for name in ("vtune_v", "vprog_op_err_mv", "vcm_op_err_mv", "gain_db", "fc_khz", "atten_db",
                 "noise_uvrms"):
        if name in held:
            figures[name] = held[name]
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"ac.py: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        figures = run(os.getcwd(), folder, header, netlist)
    except (BenchError, OSError) as error:
        print(f"ac.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
