phases: tuning phase logic, level shifters and ph1 window
* ==============================================================================
* phases.sp  Phase logic and drivers from supply-up, ph1 window and gaps
* ==============================================================================

.include ../spice/phase_drv.spice

.csparam vdda_level = {vdd}
.csparam vddd_level = {vddd}


* ---- Wire load of the kit cells ---------------------------------------------
* 10 fF on every node. The kit's cell netlists carry no wiring, and without it
* the cells stop with "timestep too small" at a clock edge.
.option cshunt=1e-14

* The KLU solver: the same figures as ngspice's default solver, in about 7%
* less time (tt).
.option klu

* ---- Supplies ----------------------------------------------------------------
vdda    vdda    0  pwl(0 0 100n {vdd})
vddd    vddd    0  pwl(0 0 100n {vddd})

* ---- Clock and reset ---------------------------------------------------------
* Rising clock edges fall on whole multiples of 500 ns, and rst_n is released
* 2 us after the supplies, 100 ns into a high phase.
vclk    clk_src 0  pulse(0 {vddd} 500n 2n 2n 248n 500n)
rclk    clk_src clk 50
cclk    clk      0  100f
vrst    rst_src 0  pwl(0 0 2.1u 0 2.102u {vddd})
rrst    rst_src rst_n 50
crst    rst_n    0  100f

* ---- Logic and drivers -------------------------------------------------------
xlogic  clk rst_n ph1_start ph1_end ph2_logic ph3_logic pre_logic tune_ready vddd 0
+       lpf_phases
xdrv    vdda vddd 0 ph1_start ph1_end ph2_logic ph3_logic pre_logic
+       ph1 ph1b ph2 ph2b ph3 ph3b pre preb phase_drv

* ---- Loads -------------------------------------------------------------------
* Each phase drives a few transmission gates of the tuning master.
cph1    ph1     0  100f
cph1b   ph1b    0  100f
cph2    ph2     0  100f
cph2b   ph2b    0  100f
cph3    ph3     0  100f
cph3b   ph3b    0  100f
cpre    pre     0  100f
cpreb   preb    0  100f
cready  tune_ready 0 10f

.tran 10n 30u

.control
save v(ph1) v(ph2) v(ph3) v(pre) v(tune_ready) v(rst_n) i(vdda) i(vddd)
run

let half = vdda_level / 2
let halfd = vddd_level / 2
set vh = "$&half"
set vhd = "$&halfd"
let release = 2.101e-6

* ---- Reset -------------------------------------------------------------------
* Every phase must stay low until the first clock edge after release.
meas tran reset_ph1 max v(ph1) from=0.2u to=2.4u
meas tran reset_ph2 max v(ph2) from=0.2u to=2.4u
meas tran reset_ph3 max v(ph3) from=0.2u to=2.4u
let reset_max = reset_ph1
if reset_ph2 > reset_max
  let reset_max = reset_ph2
end
if reset_ph3 > reset_max
  let reset_max = reset_ph3
end

* ---- Preset ----------------------------------------------------------------
* pre must fall well ahead of the next ph3, or the two switches in series with
* the hold capacitors conduct together. A failed meas keeps the value set
* here, so a missing crossing stops the run instead of leaving a stale time.
let pre_fall = -1
let pre_ph3  = -1
meas tran pre_fall   when v(pre)=$vh fall=1
if pre_fall < 0
  echo "phases.sp: pre never falls"
  quit 1
end
meas tran pre_ph3    when v(ph3)=$vh rise=1 td=$&pre_fall
if pre_ph3 <= pre_fall
  echo "phases.sp: no ph3 after pre falls"
  quit 1
end
let pre_gap = pre_ph3 - pre_fall

* ---- Cycles ------------------------------------------------------------------
* Cycle k starts with the k-th ph1 and runs ph1, ph2, ph3 up to the next ph1.
* Every search runs forward from the edge before it, and the count of cycles
* follows from the 2 us cycle, so a longer cycle fails a measure.
meas tran ph1_first when v(ph1)=$vh rise=1
let cycles = floor((29u - ph1_first) / 2u)
let t1_first = 0
let t1_worst = 500
let gap_min = 1
let cycle_ns = 0
let cycle_start = 0
let n = 1
while n <= cycles
  set k = "$&n"
  meas tran ph1_up   when v(ph1)=$vh rise=$k
  meas tran ph1_down when v(ph1)=$vh fall=1 td=$&ph1_up
  meas tran ph2_up   when v(ph2)=$vh rise=1 td=$&ph1_down
  meas tran ph2_down when v(ph2)=$vh fall=1 td=$&ph2_up
  meas tran ph3_up   when v(ph3)=$vh rise=1 td=$&ph2_down
  meas tran ph3_down when v(ph3)=$vh fall=1 td=$&ph3_up
  meas tran ph1_next when v(ph1)=$vh rise=1 td=$&ph3_down
  let window = (ph1_down - ph1_up) * 1e9
  let gaps = vector(3)
  let gaps[0] = ph2_up - ph1_down
  let gaps[1] = ph3_up - ph2_down
  let gaps[2] = ph1_next - ph3_down
  if vecmin(gaps) < gap_min
    let gap_min = vecmin(gaps)
  end
  if ph1_up > pre_fall + 2e-6
    if t1_first = 0
      let t1_first = window
      let cycle_ns = (ph1_next - ph1_up) * 1e9
      let cycle_start = ph1_up
    end
    if abs(window - 500) > abs(t1_worst - 500)
      let t1_worst = window
    end
  end
  let n = n + 1
end

* ---- Supply current ----------------------------------------------------------
let cycle_stop = cycle_start + 2e-6
meas tran idda_avg avg i(vdda) from=$&cycle_start to=$&cycle_stop
meas tran iddd_avg avg i(vddd) from=$&cycle_start to=$&cycle_stop

* ---- Figures -----------------------------------------------------------------
let t1_ns         = t1_first
let t1_worst_ns   = t1_worst
let gap_min_ns    = gap_min * 1e9
let idda_ua       = -idda_avg * 1e6
let iddd_ua       = -iddd_avg * 1e6
let reset_max_v   = reset_max
let pre_gap_ns    = pre_gap * 1e9
echo "t1_ns = $&t1_ns"
echo "t1_worst_ns = $&t1_worst_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "cycle_ns = $&cycle_ns"
echo "cycles = $&cycles"
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "reset_max_v = $&reset_max_v"
echo "pre_gap_ns = $&pre_gap_ns"
.endc

.end
