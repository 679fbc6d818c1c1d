im3 bench: whole filter from supply-up with tones at 300 kHz and 400 kHz
* ==============================================================================
* im3.sp  Whole filter from supply-up with a 300 and 400 kHz two-tone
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
* The clock stops after its 137th pulse, which falls at 69.5 us, 1.75 us
* after tune_ready and just after ph3. With the phases held low C_H keeps its
* charge and vprog holds. With the clock running, the simulator's own error
* moves vprog by about 0.1 mV from one tuning cycle to the next, and the
* sidebands that this spreads reach -65 dBc (design notes, vprog wander in
* the whole-IP transients).
vclk    clk_src  0  pulse(0 {vddd} 1.25u 2n 2n 248n 500n 137)
rclk    clk_src  clk  50
cclk    clk      0  100f
vrst    rst_src  0  dc {vddd}  pwl(0 0 3u 0 3.002u {vddd})
rrst    rst_src  rst_n  50
crst    rst_n    0  100f

* ---- Driver ------------------------------------------------------------------
* Each tone is sized for 0.25 V peak differential at the output at tt. The
* gains are 9.743 dB (3.070) at 300 kHz and 10.004 dB (3.164) at 400 kHz,
* from inp/inn to outp/outn (ac bench, tt, schematic with extracted array,
* ac_response.dat interpolated in log frequency). They leave out the drop
* across the 1 kOhm sources, which is small.
evcm    vcm_buf  0  vcm  0  1
vlow    drive  mid  dc 0  sin(0 81.43m 300k)
vhigh   mid    0    dc 0  sin(0 79.02m 400k)
einp    src_p  vcm_buf  drive  0   0.5
einn    src_n  vcm_buf  drive  0  -0.5
rinp    src_p  inp  1k
rinn    src_n  inn  1k

* ---- Next stage --------------------------------------------------------------
cloadp  outp  0  1p
cloadn  outn  0  1p

* ---- Filter, with the phase logic as XSPICE gates ------------------------------
* lpf_top with its kit cells replaced by XSPICE models of the same gate
* netlist. With the cells as transistors the top bench stops with "timestep
* too small" at a clock edge after about 84 us at tt.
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

save v(outp) v(outn) v(tune_ready) v(xcore.vprog) v(xcore.ph1) v(xcore.ph2)
+    v(xcore.ph3)
tran 10n 115u 0 10n

* ---- Tuning ------------------------------------------------------------------
meas tran t_ready when v(tune_ready)=0.6 rise=1
let t_ready_us = 1e6 * t_ready
echo "t_ready_us = $&t_ready_us"

* ---- Held tuning -------------------------------------------------------------
meas tran vprog_start find v(xcore.vprog) at=75u
meas tran vprog_end   find v(xcore.vprog) at=115u
meas tran ph1_max     max v(xcore.ph1) from=75u to=115u
meas tran ph2_max     max v(xcore.ph2) from=75u to=115u
meas tran ph3_max     max v(xcore.ph3) from=75u to=115u
let vprog_drift_uv = 1e6 * (vprog_end - vprog_start)
let phases_low = (ph1_max lt 0.1) and (ph2_max lt 0.1) and (ph3_max lt 0.1)
echo "vprog_tuned_v = $&vprog_start"
echo "vprog_drift_uv = $&vprog_drift_uv"

* ---- Record for the spectrum -------------------------------------------------
* 75 us to 115 us holds four periods of the 100 kHz tone spacing, twelve of
* 300 kHz and sixteen of 400 kHz, and starts 5.5 us after the last clock
* edge. The window is cut by index from the linearized 10 ns grid. No record
* is written, which fails the spectrum, when tune_ready comes after the clock
* stops, a phase is high in the window or vprog moves by 0.5 mV or more. At
* ff_hot the held vprog drifts by about 0.17 mV over the window, and 0.5 mV,
* 0.15% of vprog there, spreads the tones by less than -75 dBc onto the
* products.
if (t_ready lt 69.5u) and phases_low and (abs(vprog_drift_uv) lt 500)
  linearize v(outp) v(outn)
  let vout = v(outp) - v(outn)
  let first = floor(75u / 10n + 0.5)
  let last = floor(115u / 10n + 0.5)
  let record_time = time[first, last]
  let record_vout = vout[first, last]
  setscale record_time
  wrdata im3_wave.dat record_vout
else
  echo "im3.sp: the tuning is not held over the spectrum window"
end
.endc

.end
