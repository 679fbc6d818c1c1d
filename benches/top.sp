top bench: whole filter from supply-up with a 100 kHz tone
* ==============================================================================
* top.sp  Whole filter from supply-up with a 100 kHz tone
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
* reltol is 1e-4 for the whole transient. At 1e-3 the tt run stopped with
* "timestep too small" at power-up, and at 3e-4 one tt run in about eight
* stopped at a clock edge where ph3 and ph1_end switch together (design
* notes, step control and run time). At ss_cold a few nodes have almost no
* conductance, and their tiny pivots made ten times the fill-in. A 1 TOhm
* shunt on every node keeps the pivots and the fill-in as at tt. The KLU
* solver factors this matrix in about a third of the time of ngspice's
* default solver.
set xtrtol=7
option reltol=1e-4 rshunt=1e12
option klu

save v(outp) v(outn) v(inp) v(inn) v(vtune) v(tune_ready) v(xcore.ph1) v(vdda)
+    v(xcore.vprog) v(xcore.pre) i(vdda) i(vddd)
tran 10n 120u 0 10n

* ---- Tuning ------------------------------------------------------------------
meas tran t_ready when v(tune_ready)=0.6 rise=1
meas tran vtune_100 find v(vtune) at=100u
meas tran vtune_end find v(vtune) at=120u
let vtune_err_pct = 100 * abs(vtune_100 - vtune_end) / vtune_end
let ready_us = 1e6 * (t_ready - 3u)
echo "tune_ready_us = $&ready_us"
echo "vtune_err_pct = $&vtune_err_pct"

* ---- vprog ripple over the last tuning cycle ---------------------------------
meas tran vprog_max max v(xcore.vprog) from=118u to=120u
meas tran vprog_min min v(xcore.vprog) from=118u to=120u
let vprog_ripple_mv = 1000 * (vprog_max - vprog_min)
echo "vprog_ripple_mv = $&vprog_ripple_mv"

* ---- vprog after the preset -------------------------------------------------
* The loop's start from the preset must keep vprog below 0.40 V, inside the
* tuned span over which the gm bench checks every unit's margins.
meas tran vdda_pre find v(vdda) at=3u
let half_pre = vdda_pre / 2
meas tran t_pre when v(xcore.pre)=$&half_pre fall=1
meas tran vprog_peak max v(xcore.vprog) from=$&t_pre to=120u
let pre_us = 1e6 * (t_pre - 3u)
echo "pre_release_us = $&pre_us"
echo "vprog_peak_v = $&vprog_peak"

* ---- ph1 window at vdda ------------------------------------------------------
meas tran vdda_run find v(vdda) at=100u
let half = vdda_run / 2
meas tran ph1_on  when v(xcore.ph1)=$&half rise=1 td=100u
meas tran ph1_off when v(xcore.ph1)=$&half fall=1 td=$&ph1_on
let t1_ns = 1e9 * (ph1_off - ph1_on)
echo "t1_ns = $&t1_ns"

* ---- Supply current, tuned ---------------------------------------------------
* The reference current is drawn from vdda here, so it is counted.
meas tran ia avg i(vdda) from=70u to=120u
meas tran id avg i(vddd) from=70u to=120u
let idd_ma = -1000 * (ia + id)
echo "idd_ma = $&idd_ma"

* ---- Records for the datasheet and the spectrum ------------------------------
wrdata top_vtune.dat v(vtune) v(xcore.vprog)

* No record is written when tune_ready comes after the window starts, which
* fails the spectrum.
if t_ready < 70u
  linearize v(outp) v(outn) v(inp) v(inn)
  let vout = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  wrdata top_wave.dat vout vin
else
  echo "top.sp: tune_ready later than the spectrum window"
end
.endc

.end
