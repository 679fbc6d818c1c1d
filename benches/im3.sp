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
vclk    clk_src  0  pulse(0 {vddd} 1.25u 2n 2n 248n 500n)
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

save v(outp) v(outn) v(tune_ready)
tran 10n 90u 0 10n

* ---- Tuning ------------------------------------------------------------------
meas tran t_ready when v(tune_ready)=0.6 rise=1
let t_ready_us = 1e6 * t_ready
echo "t_ready_us = $&t_ready_us"

* ---- Record for the spectrum -------------------------------------------------
* 70 us to 90 us holds two periods of the 100 kHz tone spacing, six of
* 300 kHz and eight of 400 kHz. The window is cut by index from the
* linearized 10 ns grid, and no record is written when tune_ready comes after
* the window starts, which fails the spectrum.
if t_ready < 70u
  linearize v(outp) v(outn)
  let vout = v(outp) - v(outn)
  let first = floor(70u / 10n + 0.5)
  let last = floor(90u / 10n + 0.5)
  let record_time = time[first, last]
  let record_vout = vout[first, last]
  setscale record_time
  wrdata im3_wave.dat record_vout
else
  echo "im3.sp: tune_ready later than the spectrum window"
end
.endc

.end
