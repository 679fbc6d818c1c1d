ac bench: tuned filter, frequency response and noise
* ==============================================================================
* ac.sp  Frequency response and noise of the tuned filter
* ==============================================================================

.include ../spice/lpf_core.spice
.include ../build/phases/lpf_phases_xspice.spice

* ---- Supplies and reference --------------------------------------------------
vdda    vdda  0  pwl(0 0 1u {vdd})
vddd    vddd  0  pwl(0 0 1u {vddd})
iref    vdda  iref  dc 10u
ciref   iref  0  1p

* ---- Clock and reset ---------------------------------------------------------
* Logic levels follow vddd. The clock runs from the end of the supply ramp and
* rst_n is released 2 us after it.
vclk    clk_src  0  pulse(0 {vddd} 1.25u 2n 2n 248n 500n)
rclk    clk_src  clk  50
cclk    clk      0  100f
vrst    rst_src  0  pwl(0 0 3u 0 3.002u {vddd})
rrst    rst_src  rst_n  50
crst    rst_n    0  100f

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
rhold   vtune  hold  1e12
vhold   hold   0  dc 0

* ---- Capacitor corner, printed so that a shift is seen -----------------------
vcarea  carea  0  dc {cap_carea*1e15}

* ---- Filter, with the phase logic as XSPICE gates ------------------------------
* lpf_top with its kit cells replaced by XSPICE models of the same gate
* netlist, as in the top bench. The phases bench runs the cells as transistors.
xcore   vdda vddd 0 iref inp inn outp outn vcm vtune
+       ph1_start ph1_end ph2_logic ph3_logic pre_logic     lpf_core
xlogic  clk rst_n ph1_start ph1_end ph2_logic ph3_logic pre_logic tune_ready
+       vddd 0                                              lpf_phases_xspice

.control
* ---- Step control ------------------------------------------------------------
* ngspice cuts trtol from 7 to 1 for the whole circuit once XSPICE gates are
* present, which tripled the run time, so trtol and reltol go back to their
* defaults. At ss_cold a few nodes have almost no conductance, and their tiny
* pivots made ten times the fill-in. A 1 TOhm shunt on every node keeps the
* pivots and the fill-in as at tt.
set xtrtol=7
option reltol=1e-3 rshunt=1e12

save v(vtune) v(tune_ready) v(carea) v(outp) v(outn) v(inp) v(inn)
tran 10n 80u 0 20n

* ---- Tuning from supply-up ---------------------------------------------------
meas tran t_ready when v(tune_ready)=0.6 rise=1
let t_hold = t_ready + 10u
let t_back = t_ready
meas tran vtune_hold find v(vtune) at=$&t_hold
meas tran vtune_back find v(vtune) at=$&t_back
meas tran carea find v(carea) at=1u
let drift_mv = 1000 * (vtune_hold - vtune_back)
let drift_pct = 100 * (vtune_hold - vtune_back) / vtune_hold
let ready_us = 1e6 * (t_ready - 3u)
echo "tune_ready_us = $&ready_us"
echo "vtune_drift_mv = $&drift_mv"
echo "vtune_drift_pct = $&drift_pct"
echo "cap_carea_ff = $&carea"

* ---- Hold vtune and sweep ----------------------------------------------------
alter vhold dc = vtune_hold
alter rhold = 0.1
ac dec 50 1k 10meg
let gain = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
meas ac gain_db find gain at=1k
let cut_level = gain_db - 3
meas ac fc when gain=cut_level fall=1
meas ac g15 find gain at=1.5meg
let fc_khz = fc / 1000
let atten_db = gain_db - g15
let vtune_v = vtune_hold
echo "gain_db = $&gain_db"
echo "fc_khz = $&fc_khz"
echo "atten_db = $&atten_db"
echo "vtune_v = $&vtune_v"

* ---- Input-referred noise, vtune held ----------------------------------------
* The save list of the transient would leave the noise analysis with nothing.
delete all
noise v(outp,outn) vin lin 2000 1k 500k
setplot noise2
let noise_uvrms = 1e6 * inoise_total
echo "noise_uvrms = $&noise_uvrms"
.endc

.end
