settle bench: vtune settling of the whole filter over 400 us
* ==============================================================================
* settle.sp  Long vtune settling run of the whole filter
* ==============================================================================

.include ../spice/lpf_core.spice
.include ../build/phases/lpf_phases_xspice.spice

* ---- Supplies and reference --------------------------------------------------
* The reference current comes up with vdda, because a full 10 uA into an
* unpowered bias diode lifts iref and vbn above vdda.
vdda    vdda  0  dc {vdd}   pwl(0 0 1u {vdd})
vddd    vddd  0  dc {vddd}  pwl(0 0 1u {vddd})
iref    vdda  iref  dc 10u  pwl(0 0 1u 10u)
ciref   iref  0  1p

* ---- Clock and reset ---------------------------------------------------------
vclk    clk_src  0  pulse(0 {vddd} 1.25u 2n 2n 248n 500n)
rclk    clk_src  clk  50
cclk    clk      0  100f
vrst    rst_src  0  dc {vddd}  pwl(0 0 3u 0 3.002u {vddd})
rrst    rst_src  rst_n  50
crst    rst_n    0  100f

* ---- Driver ------------------------------------------------------------------
* 0.36 Vpp differential at the source gives at least 1 Vpp at the output at
* the lowest gain of the row.
evcm    vcm_buf  0  vcm  0  1
vin     drive  0  dc 0  sin(0 0.18 100k)
einp    src_p  vcm_buf  drive  0   0.5
einn    src_n  vcm_buf  drive  0  -0.5
rinp    src_p  inp  1k
rinn    src_n  inn  1k

* ---- Next stage --------------------------------------------------------------
cloadp  outp  0  1p
cloadn  outn  0  1p

* ---- Filter, with the phase logic as XSPICE gates ------------------------------
* lpf_top with its kit cells replaced by XSPICE models of the same gate
* netlist. With the cells as transistors this run stops with "timestep too
* small" at a clock edge after about 84 us at tt.
xcore   vdda vddd 0 iref inp inn outp outn vcm vtune
+       ph1_start ph1_end ph2_logic ph3_logic pre_logic     lpf_core
xlogic  clk rst_n ph1_start ph1_end ph2_logic ph3_logic pre_logic tune_ready
+       vddd 0                                              lpf_phases_xspice

.control
* ---- Step control ------------------------------------------------------------
* ngspice cuts trtol from 7 to 1 for the whole circuit once XSPICE gates are
* present, which tripled the run time, so trtol goes back to its default.
* reltol is 3e-4, as in the top bench (design notes, step control). At
* ss_cold a few nodes have almost no conductance, and their tiny pivots made
* ten times the fill-in. A 1 TOhm shunt on every node keeps the pivots and
* the fill-in as at tt.
set xtrtol=7
option reltol=3e-4 rshunt=1e12

save v(vtune) v(tune_ready)
tran 10n 400u 0 10n

* ---- vtune against its final value -------------------------------------------
* Each value is the average over one tuning cycle (2 us) ending at that time,
* so the ripple of the integrator does not enter the comparison.
meas tran t_ready when v(tune_ready)=0.6 rise=1
meas tran vtune_100 avg v(vtune) from=98u to=100u
meas tran vtune_120 avg v(vtune) from=118u to=120u
meas tran vtune_200 avg v(vtune) from=198u to=200u
meas tran vtune_400 avg v(vtune) from=398u to=400u
let err_100_pct = 100 * abs(vtune_100 - vtune_400) / vtune_400
let err_120_pct = 100 * abs(vtune_120 - vtune_400) / vtune_400
let err_200_pct = 100 * abs(vtune_200 - vtune_400) / vtune_400
let ready_us = 1e6 * (t_ready - 3u)
echo "tune_ready_us = $&ready_us"
echo "vtune_final_v = $&vtune_400"
echo "settle_err_100_pct = $&err_100_pct"
echo "settle_err_120_pct = $&err_120_pct"
echo "settle_err_200_pct = $&err_200_pct"
.endc

.end
