ac bench: tuned filter, frequency response and noise
* ==============================================================================
* ac.sp  Frequency response and noise of the tuned filter
* ==============================================================================

.include ../spice/lpf_core.spice
.include ../build/phases/lpf_phases_xspice.spice

* ---- Supplies and reference --------------------------------------------------
* The dc values set the operating point of .ac and .noise, and the transient
* ramps from the PWL. The reference current comes up with vdda, because a full
* 10 uA into an unpowered bias diode lifts iref and vbn above vdda.
vdda    vdda  0  dc {vdd}   pwl(0 0 1u {vdd})
vddd    vddd  0  dc {vddd}  pwl(0 0 1u {vddd})
iref    vdda  iref  dc 10u  pwl(0 0 1u 10u)
ciref   iref  0  1p

* ---- Clock and reset ---------------------------------------------------------
* Logic levels follow vddd. The clock runs from the end of the supply ramp and
* rst_n is released 2 us after it.
vclk    clk_src  0  pulse(0 {vddd} 1.25u 2n 2n 248n 500n)
rclk    clk_src  clk  50
cclk    clk      0  100f
vrst    rst_src  0  dc {vddd}  pwl(0 0 3u 0 3.002u {vddd})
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

* ---- Logic state of the held operating point ----------------------------------
* Open during the transient. For the .ac and .noise, 1 Ohm against the logic's
* 1 kOhm output resistors holds ph1_end, ph2 and ph3 high (see below).
rfend   ph1_end    vddd  1e12
rfph2   ph2_logic  vddd  1e12
rfph3   ph3_logic  vddd  1e12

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
* present, which tripled the run time, so trtol goes back to its default.
* reltol is 3e-4 for the whole transient. At 1e-3 throughout one deck in four
* stopped with "timestep too small" at power-up or at a rising edge of
* ph1_start within the first 19 us, and at 1e-3 after the first 25 us two of
* 27 decks of a CI run stopped at clock edges at 26.75 us and 54.26 us (design
* notes, step control and run time). At ss_cold a few nodes have almost no
* conductance, and their tiny pivots made ten times the fill-in. A 1 TOhm
* shunt on every node keeps the pivots and the fill-in as at tt, and gives the
* tgate-isolated capacitors of the tuning master a DC path. The transient uses
* the KLU solver, which factors this matrix in about a third of the time of
* ngspice's default solver. The .ac and .noise keep that default solver, with
* which their figures were first made.
set xtrtol=7
option reltol=3e-4 rshunt=1e12
option klu

save v(vtune) v(tune_ready) v(carea) v(xcore.vprog) v(vcm) i(vdda) v(inp) v(inn) v(vdda) v(vddd)
+    v(xcore.xfilter.n1p) v(xcore.xfilter.n1n) v(xcore.xfilter.n2p)
+    v(xcore.xfilter.n2n) v(outp) v(outn)
* With a 20 ns step limit two of three decks at tt stopped at power-up with
* "timestep too small" at iref. tune_ready rises 128 clocks after the
* synchronised reset release, at 67.75 us, and the hold is one tuning cycle
* later. Before tune_ready vtune still moves by up to about 0.1% over 10 us
* (design notes, ac hold time), and in some runs it still moves that much
* after it. The transient therefore pauses at 70.5 us, and while vtune moved
* by more than 0.1% over the 10 us before the hold it runs on by 10 us, at
* most three times (to 100.5 us). The guard below withholds the figures of a
* run whose vtune still moves then.
stop when time > 70.5u
tran 10n 100.5u 0 10n

* ---- Tuning from supply-up ---------------------------------------------------
* Transient values are averages over the last tuning cycle (2 us) before the
* hold, so that the ripple of vtune and vprog does not enter the held point.
* The drift compares that cycle with the one 10 us earlier.
meas tran t_ready when v(tune_ready)=0.6 rise=1
let extra = 0
let again = 1
while again
  let t_hold = t_ready + 2u + 10u * extra
  let t_cycle = t_hold - 2u
  let t_back = t_hold - 12u
  let t_back_end = t_hold - 10u
  meas tran vtune_hold  avg v(vtune) from=$&t_cycle to=$&t_hold
  meas tran vtune_back  avg v(vtune) from=$&t_back to=$&t_back_end
  let drift_pct = 100 * (vtune_hold - vtune_back) / vtune_hold
  let again = (abs(drift_pct) gt 0.1) and (extra lt 3)
  if again
    let extra = extra + 1
    let t_stop = 70.5u + 10u * extra
    delete all
    stop when time > $&t_stop
    resume
  end
end
* The pause would otherwise stay armed in the analyses below.
delete all
* The held operating point, .ac and .noise run at ngspice's default reltol.
option reltol=1e-3
let t_hold_us = t_hold * 1e6
echo "t_hold_us = $&t_hold_us"
meas tran vprog_tran  avg v(xcore.vprog) from=$&t_cycle to=$&t_hold
meas tran vcm_tran    avg v(vcm) from=$&t_cycle to=$&t_hold
meas tran n1p_tran    avg v(xcore.xfilter.n1p) from=$&t_cycle to=$&t_hold
meas tran n1n_tran    avg v(xcore.xfilter.n1n) from=$&t_cycle to=$&t_hold
meas tran n2p_tran    avg v(xcore.xfilter.n2p) from=$&t_cycle to=$&t_hold
meas tran n2n_tran    avg v(xcore.xfilter.n2n) from=$&t_cycle to=$&t_hold
meas tran outp_tran   avg v(outp) from=$&t_cycle to=$&t_hold
meas tran outn_tran   avg v(outn) from=$&t_cycle to=$&t_hold
meas tran idda_tran   avg i(vdda) from=$&t_cycle to=$&t_hold
meas tran carea find v(carea) at=1u
let drift_mv = 1000 * (vtune_hold - vtune_back)
echo "vtune_drift_mv = $&drift_mv"
echo "vtune_drift_pct = $&drift_pct"
echo "cap_carea_ff = $&carea"

* The .ac and .noise start a new plot, so the transient values are kept as
* variables.
let cm1_tran = (n1p_tran + n1n_tran) / 2
let cm2_tran = (n2p_tran + n2n_tran) / 2
let cm3_tran = (outp_tran + outn_tran) / 2
let idda_tran_ma = -1000 * idda_tran
set vhold_value   = $&vtune_hold
set vprog_tran    = $&vprog_tran
set vcm_tran      = $&vcm_tran
set cm1_tran      = $&cm1_tran
set cm2_tran      = $&cm2_tran
set cm3_tran      = $&cm3_tran
set idda_tran     = $&idda_tran_ma
set drift_pct     = $&drift_pct

* ---- Held operating point ----------------------------------------------------
* XSPICE flip-flops enter every operating point in their reset state, which
* asserts pre, and with pre asserted the operating point does not converge.
* The logic's outputs are set low for the .ac and .noise instead, and ph1_end,
* ph2 and ph3 are then pulled high. ph1_end clears the ph1 latch, which with
* both of its inputs low would be bistable, and ph2 with ph3 ties the timing
* and hold capacitors and the replica's gates to vcm, which with every switch
* open float on leakage. With the outputs low alone Newton failed at ff_hot,
* and ngspice's transient fallback ran the PWL sources at 0 V. vtune is held,
* so the tuning master's state reaches the filter only through vcm and the
* supply. A transient operating point of the powered circuit reads zero at
* the next analysis (design notes), so the guard below keeps a run that falls
* back from printing figures.
alter vhold dc = $vhold_value
alter rhold = 0.1
altermod a.xlogic.aout out_high=0
alter rfend = 1
alter rfph2 = 1
alter rfph3 = 1
option sparse
op
let cm1_op = (v(xcore.xfilter.n1p) + v(xcore.xfilter.n1n)) / 2
let cm2_op = (v(xcore.xfilter.n2p) + v(xcore.xfilter.n2n)) / 2
let cm3_op = (v(outp) + v(outn)) / 2
let idda_op = -1000 * i(vdda)
let vtune_op = v(vtune)
let vprog_op = v(xcore.vprog)
let vcm_op = v(vcm)
echo "operating point against the last tuning cycle of the transient"
echo "  vtune    $&vtune_op  held  $vhold_value"
echo "  vprog    $&vprog_op  transient  $vprog_tran"
echo "  vcm      $&vcm_op  transient  $vcm_tran"
echo "  node 1   $&cm1_op  transient  $cm1_tran"
echo "  node 2   $&cm2_op  transient  $cm2_tran"
echo "  node 3   $&cm3_op  transient  $cm3_tran"
echo "  i(vdda)  $&idda_op mA  transient  $idda_tran mA"
let vprog_op_err_mv = 1000 * (vprog_op - $vprog_tran)
echo "vprog_op_err_mv = $&vprog_op_err_mv"

* ---- Guard -------------------------------------------------------------------
* An operating point away from the tuned one (a latched ladder, an unsettled
* lag network), or a vtune that still moved by more than 0.1% over the 10 us
* before the last hold, prints no figure, so the rows fail.
let vprog_op_err_abs = abs(vprog_op_err_mv)
let drift_abs = abs($drift_pct)
let cm_op_err_mv = 1000 * max(max(abs(cm1_op - $cm1_tran), abs(cm2_op - $cm2_tran)), abs(cm3_op - $cm3_tran))
echo "cm_op_err_mv = $&cm_op_err_mv"
if (vprog_op_err_abs > 1) or (cm_op_err_mv > 10) or (drift_abs > 0.1)
  echo "ac.sp: the held operating point is not the tuned one or vtune still moves, no figures"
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
echo "vtune_v = $vhold_value"

* ---- Input-referred noise, vtune held ----------------------------------------
* The save list of the transient would leave the noise analysis with nothing.
delete all
* The spectrum is integrated here, because ngspice's own total is NaN when
* a device adds exactly nothing to the differential output, as every
* common-mode device does without mismatch.
noise v(outp,outn) vin lin 2000 1k 500k
setplot noise1
let noise_psd = inoise_spectrum * inoise_spectrum
let noise_sum = integ(noise_psd)
let noise_uvrms = 1e6 * sqrt(noise_sum[length(noise_sum) - 1])
echo "noise_uvrms is an estimate from .noise with vtune held"
echo "noise_uvrms = $&noise_uvrms"

end
.endc

.end
