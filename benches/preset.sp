preset bench: tuning from a late reset release
* ==============================================================================
* preset.sp  Tuning from supply-up with a late reset release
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
* trelease is where rst_n rises. Below 1 us it rises with the supply ramp.
.param trelease = 3u
.param tedge = {max(trelease, 1u)}
vrst    rst_src  0  dc {vddd}  pwl(0 0 {tedge - 2n} 0 {tedge} {vddd})
vedge   edge     0  dc {tedge}
rrst    rst_src  rst_n  50
crst    rst_n    0  100f

* ---- Driver ------------------------------------------------------------------
* 0.36 Vpp differential at the source gives at least 1 Vpp at the output at
* the lowest gain of the row.
evcm    vcm_buf  0  vcm  0  1
vin     drive  0  dc 0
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
* As in the top bench.
set xtrtol=7
option reltol=3e-4 rshunt=1e12
option klu

* Long enough for a release at 60 us. The rows of the top bench are read at
* the same times after the release as there.
save v(vtune) v(tune_ready) v(xcore.vprog) v(edge)
tran 10n 180u 0 10n

* ---- Tuning after the release ------------------------------------------------
meas tran tedge find v(edge) at=1u
meas tran t_ready when v(tune_ready)=0.6 rise=1
let t_100 = tedge + 97u
let t_120 = tedge + 117u
meas tran vtune_100 find v(vtune) at=$&t_100
meas tran vtune_end find v(vtune) at=$&t_120
meas tran vtune_peak max v(vtune)
meas tran vprog_peak max v(xcore.vprog)
let ready_us = 1e6 * (t_ready - tedge)
let vtune_err_pct = 100 * abs(vtune_100 - vtune_end) / vtune_end
let release_us = 1e6 * tedge
echo "release_us = $&release_us"
echo "tune_ready_us = $&ready_us"
echo "vtune_err_pct = $&vtune_err_pct"
echo "vtune_end_v = $&vtune_end"
echo "vtune_peak_v = $&vtune_peak"
echo "vprog_peak_v = $&vprog_peak"
.endc

.end
