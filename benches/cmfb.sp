cmfb bench: common-mode loops of the whole ladder
* ==============================================================================
* cmfb.sp  Common-mode feedback of the filter, loop by loop
* ==============================================================================

.include ../spice/filter.spice

* ---- Supplies and bias --------------------------------------------------------
vdda    vdda  0     {vdd}
iiref   vdda  iref  10u
xbias   vdda  0     iref  vbn   vbp   vcm   vtune0      bias
vprog   vprog 0     0.20

* A copy of vcm for the bench's own sources, so that they do not load the
* bias block's buffer.
ecopy   vcmc  0     vcm   0     1

* ---- Tuning currents of the master ---------------------------------------------
* As in the gm bench: Ib1, both halves of Ib2 and one unit capacitor give the
* tuned condition g_dev*dV = Ib1 of the replica pair in the array. The
* currents are taken once, since cap_carea does not move them.
xrefs   nref  vbp   vdda  vdda  sg13_hv_pmos w=6u   l=2u
xrefd   nref  nref  0     0     sg13_hv_nmos w=24u  l=32u ng=12
xib1    dib1  nref  0     0     sg13_hv_nmos w=96u  l=32u ng=48
xib2n   dib2n nref  0     0     sg13_hv_nmos w=8u   l=32u ng=4
xib2r   pref  nref  0     0     sg13_hv_nmos w=8u   l=32u ng=4
xpref   pref  pref  vdda  vdda  sg13_hv_pmos w=32u  l=32u ng=4
xib2p   dib2p pref  vdda  vdda  sg13_hv_pmos w=32u  l=32u ng=4
vmib1   vcmc  dib1  0
vmib2n  vcmc  dib2n 0
vmib2p  dib2p vcmc  0
xcunit  cunit 0     cap_cmim     w=20u l=20u
vcunit  cunit 0     dc 0 ac 1

* ---- Inputs at vcm through 1 kOhm, with a common-mode step at 50 us ----------
vinp    inpx  vcmc  pwl(0 0 50u 0 50.001u 0.05)
vinn    innx  vcmc  pwl(0 0 50u 0 50.001u 0.05)
rinp    inpx  inp   1k
rinn    innx  inn   1k

* ---- Filter with the next stage's load ----------------------------------------
xdut    vdda  0     inp   inn   outp  outn  vprog vcm   vbn   vbp
+       cmo1  cmi1  cmo2  cmi2  cmo3  cmi3  gpr   gnr   dpr   dnr   filter
cloadp  outp  0     1p
cloadn  outn  0     1p

* ---- Replica array nets -------------------------------------------------------
* Drains held at vprog, gates at vcm -+ dV/2 once the search has set them
vgpr    gpr   vcmc  0
vgnr    gnr   vcmc  0
vdpr    dpr   vprog 0
vdnr    dnr   vprog 0

* ---- CMFB loop probes ---------------------------------------------------------
* Tian's probe at each cmfb output: a series voltage and a shunt current, one
* run each. The cmfb output is high impedance, so neither alone gives the loop.
vprb1   cmo1  cmi1  dc 0 ac 0
iprb1   0     cmo1  dc 0 ac 0
vprb2   cmo2  cmi2  dc 0 ac 0
iprb2   0     cmo2  dc 0 ac 0
vprb3   cmo3  cmi3  dc 0 ac 0
iprb3   0     cmo3  dc 0 ac 0

* ---- CMFB output sense --------------------------------------------------------
* One diode finger of a cmfb, copied at each cmfb output's voltage through a
* buffer, so that i(vsen) is the output diode's current a unit. The buffers
* draw nothing from the cmfb outputs and leave the loop gains as they are.
ecmo1   cmc1  0     cmo1  0     1
vsen1   cmc1  sen1  0
xsen1   sen1  sen1  vdda  vdda  sg13_hv_pmos w=1u l=1.5u
ecmo2   cmc2  0     cmo2  0     1
vsen2   cmc2  sen2  0
xsen2   sen2  sen2  vdda  vdda  sg13_hv_pmos w=1u l=1.5u
ecmo3   cmc3  0     cmo3  0     1
vsen3   cmc3  sen3  0
xsen3   sen3  sen3  vdda  vdda  sg13_hv_pmos w=1u l=1.5u

* ---- Starting point -----------------------------------------------------------
* The ladder has more than one DC solution without its CM loops settled, so
* the operating point starts from the normal one. vcmset is replaced by the
* bias block's vcm once the first operating point has found it.
.param  vcmset = 1.5
.param  cmoset = {vdd - 1.04}
.nodeset v(xdut.n1p)={vcmset} v(xdut.n1n)={vcmset} v(xdut.n2p)={vcmset} v(xdut.n2n)={vcmset}
+        v(outp)={vcmset} v(outn)={vcmset}
+        v(cmo1)={cmoset} v(cmi1)={cmoset} v(cmo2)={cmoset} v(cmi2)={cmoset}
+        v(cmo3)={cmoset} v(cmi3)={cmoset}

* ---- Forcing switches for the release tests -----------------------------------
* Case a holds node 2 near vdda and node 1 near vss from 0.1 us to 2 us, case
* b holds them the other way round from 25 us to 27 us. The switches are open
* at time zero, so the operating point and the loop gains are the free ones.
vforce  force 0     pwl(0 0 0.1u 0 0.11u 3 2u 3 2.01u 0 25u 0 25.01u 3 27u 3 27.01u 0)
vlevel1 level1 0    pwl(0 0.1 24u 0.1 24.01u {vdd-0.1})
vlevel2 level2 0    pwl(0 {vdd-0.1} 24u {vdd-0.1} 24.01u 0.1)
s1p     xdut.n1p level1 force 0 swforce
s1n     xdut.n1n level1 force 0 swforce
s2p     xdut.n2p level2 force 0 swforce
s2n     xdut.n2n level2 force 0 swforce
.model  swforce sw vt=1.5 vh=0.2 ron=100 roff=1e12

.control
set wr_singlescale
set wr_vecnames=false
option noinit

* Newton, gmin and source stepping all fail on the whole ladder, and every
* operating point ends in the transient one. Going there at once gives the
* same point (within 3 uV at ss_cold) in a sixth of the time. A reset drops
* the setting, so it follows every reset. Newton does converge from nodesets
* of every node but the array's taken from that point, and lands within 1 uV
* of it at tt, but not from shared values for the booster and cmfb nodes, so
* each point is checked against the expected state below instead.
optran 0 0 0 100n 10u 0

* ---- Tuned point at each capacitor point ---------------------------------------
* The corner's own cap_cmim first, then -20% and +20%, each at its own tuned
* vprog. alterparam and reset bring every source back to its deck value. The
* release and step tests below run at the last point, the corner's own, whose
* cap_carea is found from the unit capacitor measured at all three.
ac lin 1 1meg 1meg
let cunit = abs(imag(i(vcunit)))/(2*pi*1meg)
set cunit_own = "$&cunit"
op
set vcm_found = "$&v(vcm)"
alterparam vcmset = $vcm_found
let ib1 = i(vmib1)
let ib2 = i(vmib2n) + i(vmib2p)
set ib1_now = "$&ib1"
set ib2_now = "$&ib2"

set index = 0
set points_off = 0
foreach capname low high own
  if $index = 0
    alterparam cap_carea = 1.2e-15
    set suffix = "_low"
  end
  if $index = 1
    alterparam cap_carea = 1.8e-15
    set suffix = "_high"
  end
  if $index = 2
    let carea = 1.2e-15 + 0.6e-15*($cunit_own - $cunit_low)/($cunit_high - $cunit_low)
    set carea_own = "$&carea"
    alterparam cap_carea = $carea_own
    set suffix = ""
  end
  reset
  optran 0 0 0 100n 10u 0
  let next = $index + 1
  set index = "$&next"

  ac lin 1 1meg 1meg
  let cunit = abs(imag(i(vcunit)))/(2*pi*1meg)
  set cunit_now = "$&cunit"
  set cunit_{$capname} = "$&cunit"
  let delta = $ib2_now*500n/(11*$cunit_now)
  let half = delta/2
  alter vgpr dc = half
  let half = -delta/2
  alter vgnr dc = half

  * Tuned vprog by a secant search: i(p) - i(n) = Ib1. A DC sweep of vprog
  * was cheaper, but its first point's transient operating point stopped with
  * "timestep too small" at tt and ss_cold at any starting vprog, while a
  * single operating point runs through (design notes, cmfb search).
  alter vprog dc = 0.20
  op
  set vp_old = 0.20
  let err = i(vdnr) - i(vdpr) - $ib1_now
  set err_old = "$&err"
  set vp_new = 0.22
  set searching = 1
  repeat 10
    if $searching = 1
      alter vprog dc = $vp_new
      op
      let err = i(vdnr) - i(vdpr) - $ib1_now
      let derr = err - $err_old
      if abs(derr) < 1e-15
        set searching = 2
      else
        let guess = $vp_new - err*($vp_new - $vp_old)/derr
        * A guess outside what the clamp and the follower can command
        * (0.05 V to 0.6 V) also ends the search as failed.
        if (guess < 0.05) or (guess > 0.6)
          set searching = 2
        else
          set vp_old = $vp_new
          set err_old = "$&err"
          set vp_new = "$&guess"
          if abs(guess - $vp_old) < 1e-5
            set searching = 0
          end
        end
      end
    end
  end
  if $searching > 0
    echo "cmfb.sp: no tuned vprog found at capacitor point $capname"
    quit 1
  end
  alter vprog dc = $vp_new
  echo "vprog_tuned_{$capname}_v = $vp_new"

  * ---- Operating point against the expected state -----------------------------
  * The point comes from the transient fallback, which could as well be a
  * latched or unsettled ladder, so it is printed against the state that the
  * design sets. 50 mV of common mode is the bound of the release rows, a third
  * of the 0.15 V at which the catch acts, and above the static error of the
  * CM loops (27 mV on node 1 at ss_cold). The cmfb diode has a range of 0 to
  * 12.5 uA a unit, of which the middle 80% is taken as in range. The bias
  * lines copy 10 uA with a few percent of channel-length error, so Ib1 (four
  * units) and Ib2 (two thirds of one) must lie within 10% of their values.
  op
  let err_pct = 100*(i(vdnr) - i(vdpr) - $ib1_now)/$ib1_now
  let vcm_v = v(vcm)
  let vcm_shift_mv = 1000*(v(vcm) - $vcm_found)
  let cm1_v = (v(xdut.n1p) + v(xdut.n1n))/2 - v(vcm)
  let cm2_v = (v(xdut.n2p) + v(xdut.n2n))/2 - v(vcm)
  let cm3_v = (v(outp) + v(outn))/2 - v(vcm)
  let cm1_mv = 1000*cm1_v
  let cm2_mv = 1000*cm2_v
  let cm3_mv = 1000*cm3_v
  let diode1_ua = -1e6*i(vsen1)
  let diode2_ua = -1e6*i(vsen2)
  let diode3_ua = -1e6*i(vsen3)
  let ib1_ua = 1e6*i(vmib1)
  let ib2_ua = 1e6*(i(vmib2n) + i(vmib2p))
  echo "operating point at capacitor point $capname against the expected state"
  echo "  vprog    $vp_new V   replica error $&err_pct % of Ib1   expected within 0.1%"
  echo "  vcm      $&vcm_v V   $&vcm_shift_mv mV from the first point   expected within 1 mV"
  echo "  node 1   $&cm1_mv mV from vcm   expected within 50 mV"
  echo "  node 2   $&cm2_mv mV from vcm   expected within 50 mV"
  echo "  node 3   $&cm3_mv mV from vcm   expected within 50 mV"
  echo "  cmfb 1   $&diode1_ua uA a unit   expected 1.25 to 11.25 uA"
  echo "  cmfb 2   $&diode2_ua uA a unit   expected 1.25 to 11.25 uA"
  echo "  cmfb 3   $&diode3_ua uA a unit   expected 1.25 to 11.25 uA"
  echo "  Ib1      $&ib1_ua uA   expected 40 uA within 10%"
  echo "  Ib2      $&ib2_ua uA   expected 6.67 uA within 10%"
  let off = (abs(err_pct) gt 0.1) + (abs(vcm_shift_mv) gt 1)
  let off = off + (abs(cm1_mv) gt 50) + (abs(cm2_mv) gt 50) + (abs(cm3_mv) gt 50)
  let off = off + (diode1_ua lt 1.25) + (diode1_ua gt 11.25)
  let off = off + (diode2_ua lt 1.25) + (diode2_ua gt 11.25)
  let off = off + (diode3_ua lt 1.25) + (diode3_ua gt 11.25)
  let off = off + (abs(ib1_ua/40 - 1) gt 0.1) + (abs(ib2_ua*0.15 - 1) gt 0.1)
  set cm1_point = "$&cm1_v"
  set cm2_point = "$&cm2_v"
  set cm3_point = "$&cm3_v"
  set off_now = "$&off"

  * ---- Loop gains --------------------------------------------------------------
  * Kept as plots and written only once every point has matched, so that the
  * loop reader never sees the loops of some points and not of others.
  if $off_now > 0
    echo "cmfb.sp: the operating point at capacitor point $capname is not the expected one"
    set points_off = 1
  else

  alter @vprb1[acmag] = 1
  ac dec 20 1 1g
  let vx = v(cmo1)
  let ix = i(vprb1)
  set vplot = $curplot
  alter @vprb1[acmag] = 0
  alter @iprb1[acmag] = 1
  ac dec 20 1 1g
  let t = -1/(1 - 1/(2*({$vplot}.ix*v(cmo1) - {$vplot}.vx*i(vprb1)) + {$vplot}.vx + i(vprb1)))
  set loop1{$suffix} = $curplot
  alter @iprb1[acmag] = 0

  alter @vprb2[acmag] = 1
  ac dec 20 1 1g
  let vx = v(cmo2)
  let ix = i(vprb2)
  set vplot = $curplot
  alter @vprb2[acmag] = 0
  alter @iprb2[acmag] = 1
  ac dec 20 1 1g
  let t = -1/(1 - 1/(2*({$vplot}.ix*v(cmo2) - {$vplot}.vx*i(vprb2)) + {$vplot}.vx + i(vprb2)))
  set loop2{$suffix} = $curplot
  alter @iprb2[acmag] = 0

  alter @vprb3[acmag] = 1
  ac dec 20 1 1g
  let vx = v(cmo3)
  let ix = i(vprb3)
  set vplot = $curplot
  alter @vprb3[acmag] = 0
  alter @iprb3[acmag] = 1
  ac dec 20 1 1g
  let t = -1/(1 - 1/(2*({$vplot}.ix*v(cmo3) - {$vplot}.vx*i(vprb3)) + {$vplot}.vx + i(vprb3)))
  set loop3{$suffix} = $curplot
  alter @iprb3[acmag] = 0

  end
end

* ---- Figures only from expected points ------------------------------------------
* A point away from the expected state writes no loop gain and runs no
* release test, so pm_deg and the release rows have no value and fail.
if $points_off > 0
  echo "cmfb.sp: an operating point is not the expected one, no figures"
else

wrdata loopgain_node1_low.dat  {$loop1_low}.t
wrdata loopgain_node2_low.dat  {$loop2_low}.t
wrdata loopgain_node3_low.dat  {$loop3_low}.t
wrdata loopgain_node1_high.dat {$loop1_high}.t
wrdata loopgain_node2_high.dat {$loop2_high}.t
wrdata loopgain_node3_high.dat {$loop3_high}.t
wrdata loopgain_node1.dat      {$loop1}.t
wrdata loopgain_node2.dat      {$loop2}.t
wrdata loopgain_node3.dat      {$loop3}.t

* ---- Release and common-mode step ---------------------------------------------
* The transient starts from the operating point of the corner's own C, the
* last one checked above, and its first values must be that point.
tran 20n 70u
let cm1 = (v(xdut.n1p) + v(xdut.n1n))/2 - v(vcm)
let cm2 = (v(xdut.n2p) + v(xdut.n2n))/2 - v(vcm)
let cm3 = (v(outp) + v(outn))/2 - v(vcm)
let start_mv = 1000*max(max(abs(cm1[0] - ($cm1_point)), abs(cm2[0] - ($cm2_point))), abs(cm3[0] - ($cm3_point)))
echo "transient start against the operating point: $&start_mv mV   expected within 1 mV"
if start_mv > 1
  echo "cmfb.sp: the transient does not start from the checked point, no release figures"
else

meas tran rel_a1 find cm1 at=22u
meas tran rel_a2 find cm2 at=22u
meas tran rel_a3 find cm3 at=22u
meas tran rel_b1 find cm1 at=47u
meas tran rel_b2 find cm2 at=47u
meas tran rel_b3 find cm3 at=47u
let cm_release_a_mv = 1000*max(max(abs(rel_a1), abs(rel_a2)), abs(rel_a3))
let cm_release_b_mv = 1000*max(max(abs(rel_b1), abs(rel_b2)), abs(rel_b3))
echo "cm_release_a_mv = $&cm_release_a_mv"
echo "cm_release_b_mv = $&cm_release_b_mv"

* ---- Settling after the input step -------------------------------------------
* Every node within 1 mV of its final common mode
meas tran cm3_before find cm3 at=49.9u
meas tran cm1_final find cm1 at=70u
meas tran cm2_final find cm2 at=70u
meas tran cm3_final find cm3 at=70u
let outside = ((abs(cm1 - cm1_final) gt 1m) + (abs(cm2 - cm2_final) gt 1m) + (abs(cm3 - cm3_final) gt 1m) gt 0) * (time gt 50u)
let cm_settle_us = max(0, vecmax(time*outside) - 50u)*1e6
let cm_step_out_mv = 1000*(cm3_final - cm3_before)
meas tran cm1_peak max cm1 from=50u to=70u
let cm_step_peak_mv = 1000*(cm1_peak - cm1_final)
echo "cm_settle_us = $&cm_settle_us"
echo "cm_step_out_mv = $&cm_step_out_mv"
echo "cm_step_peak_mv = $&cm_step_peak_mv"

* Forced common modes, to show that the switches reached both extremes
meas tran forced_a1 find cm1 at=1.9u
meas tran forced_a2 find cm2 at=1.9u
meas tran forced_b1 find cm1 at=26.9u
meas tran forced_b2 find cm2 at=26.9u
let cm_forced_a_mv = 1000*(forced_a2 - forced_a1)
let cm_forced_b_mv = 1000*(forced_b2 - forced_b1)
echo "cm_forced_a_mv = $&cm_forced_a_mv"
echo "cm_forced_b_mv = $&cm_forced_b_mv"

end
end
.endc
.end
