tune bench: tuning master from supply-up with bench phases
* ==============================================================================
* tune.sp  Tuning master settling from supply-up
* ==============================================================================

.include ../spice/tune_master.spice

* ---- Supplies and bias --------------------------------------------------------
vdda    vdda  0     pwl(0 0 1u {vdd})
iiref   vdda  iref  10u
xbias   vdda  0     iref  vbn   vbp   vcm   vtune0      bias

* ---- Phases -------------------------------------------------------------------
* The timing of lpf_phases with rst_n released at 3 us: a 4-period cycle of the
* 2 MHz clock from 4.25 us, ph3 in the first half of step 0, ph1 over step 1
* (500 ns between the 50% points), ph2 from the middle of step 2 to the middle
* of step 3. pre falls at 12.25 us, after the fourth ph2. Every phase reaches
* its net through 1 kOhm.
vph3    s3    0     pulse(0 {vdd} 4.25u 2n 2n 248n 2u)
vph3b   s3b   0     pulse({vdd} 0 4.25u 2n 2n 248n 2u)
vph1    s1    0     pulse(0 {vdd} 4.75u 2n 2n 498n 2u)
vph1b   s1b   0     pulse({vdd} 0 4.75u 2n 2n 498n 2u)
vph2    s2    0     pulse(0 {vdd} 5.5u  2n 2n 498n 2u)
vph2b   s2b   0     pulse({vdd} 0 5.5u  2n 2n 498n 2u)
vpre    sp    0     pwl(0 0 1u {vdd} 12.25u {vdd} 12.252u 0)
vpreb   spb   0     pwl(0 0 12.25u 0 12.252u {vdd})
rph3    s3    ph3   1k
rph3b   s3b   ph3b  1k
rph1    s1    ph1   1k
rph1b   s1b   ph1b  1k
rph2    s2    ph2   1k
rph2b   s2b   ph2b  1k
rpre    sp    pre   1k
rpreb   spb   preb  1k

* ---- Master -------------------------------------------------------------------
xtune   vdda  0     vcm   vbn   vbp   vtune0 ph1 ph1b ph2 ph2b ph3 ph3b pre preb
+       gpr   gnr   dpr   dnr   vtune vprog tune_master

* ---- Triode array, as in the ota bench ---------------------------------------
xarray  vcm   vcm   dp1a  dn1a  vcm   vcm   dp1b  dn1b  vcm   vcm   dp1c  dn1c
+       vcm   vcm   dp2   dn2   vcm   vcm   dp3   dn3   vcm   vcm   dp4a  dn4a
+       vcm   vcm   dp4b  dn4b  vcm   vcm   dp5a  dn5a  vcm   vcm   dp5b  dn5b
+       vcm   vcm   dp6   dn6   gpr   gnr   dpr   dnr   0
+       gm_array
cw_dp1a dp1a  0     20f
cw_dn1a dn1a  0     20f
cw_dp1b dp1b  0     20f
cw_dn1b dn1b  0     20f
cw_dp1c dp1c  0     20f
cw_dn1c dn1c  0     20f
cw_dp2  dp2   0     20f
cw_dn2  dn2   0     20f
cw_dp3  dp3   0     20f
cw_dn3  dn3   0     20f
cw_dp4a dp4a  0     20f
cw_dn4a dn4a  0     20f
cw_dp4b dp4b  0     20f
cw_dn4b dn4b  0     20f
cw_dp5a dp5a  0     20f
cw_dn5a dn5a  0     20f
cw_dp5b dp5b  0     20f
cw_dn5b dn5b  0     20f
cw_dp6  dp6   0     20f
cw_dn6  dn6   0     20f
cw_dpr  dpr   0     20f
cw_dnr  dnr   0     20f
cw_gpr  gpr   0     10f
cw_gnr  gnr   0     10f

* ---- Filter units and cmff, the load of vprog ---------------------------------
ehold   hold  0     vcm   0     1
xcmff   vdda  0     vcm   vprog vbpff vbp   cmff
xgm1a   vdda  0     dp1a  dn1a  hold  hold  vprog vbpff vbpff vbn   vbp   gm_unit
xgm1b   vdda  0     dp1b  dn1b  hold  hold  vprog vbpff vbpff vbn   vbp   gm_unit
xgm1c   vdda  0     dp1c  dn1c  hold  hold  vprog vbpff vbpff vbn   vbp   gm_unit
xgm2    vdda  0     dp2   dn2   hold  hold  vprog vbpff vbpff vbn   vbp   gm_unit
xgm3    vdda  0     dp3   dn3   hold  hold  vprog vbpff vbpff vbn   vbp   gm_unit
xgm4a   vdda  0     dp4a  dn4a  hold  hold  vprog vbpff vbpff vbn   vbp   gm_unit
xgm4b   vdda  0     dp4b  dn4b  hold  hold  vprog vbpff vbpff vbn   vbp   gm_unit
xgm5a   vdda  0     dp5a  dn5a  hold  hold  vprog vbpff vbpff vbn   vbp   gm_unit
xgm5b   vdda  0     dp5b  dn5b  hold  hold  vprog vbpff vbpff vbn   vbp   gm_unit
xgm6    vdda  0     dp6   dn6   hold  hold  vprog vbpff vbpff vbn   vbp   gm_unit

.control
save v(vtune) v(vprog) v(gpr) v(gnr) v(vcm) v(xtune.x)
tran 10n 140u 0 10n

* ---- Settling -----------------------------------------------------------------
* Each sample is compared with one taken a whole number of cycles later, at
* the same point of the cycle, so the ripple of the phases cancels.
meas tran vtune_64 find v(vtune) at=67u
meas tran vtune_64_end find v(vtune) at=139u
meas tran vprog_64 find v(vprog) at=67u
meas tran vprog_64_end find v(vprog) at=139u
meas tran vtune_100 find v(vtune) at=100u
meas tran vtune_100_end find v(vtune) at=140u
meas tran vprog_100 find v(vprog) at=100u
meas tran vprog_100_end find v(vprog) at=140u
let vtune_64_v = vtune_64
let vprog_64_v = vprog_64
let vtune_100_v = vtune_100
let vprog_100_v = vprog_100
let vtune_err_64_pct = 100*abs(vtune_64 - vtune_64_end)/vtune_64_end
let vprog_err_64_mv = 1000*abs(vprog_64 - vprog_64_end)
let vtune_err_100_pct = 100*abs(vtune_100 - vtune_100_end)/vtune_100_end
let vprog_err_100_mv = 1000*abs(vprog_100 - vprog_100_end)
echo "vtune_64_v = $&vtune_64_v"
echo "vprog_64_v = $&vprog_64_v"
echo "vtune_100_v = $&vtune_100_v"
echo "vprog_100_v = $&vprog_100_v"
echo "vtune_err_64_pct = $&vtune_err_64_pct"
echo "vprog_err_64_mv = $&vprog_err_64_mv"
echo "vtune_err_100_pct = $&vtune_err_100_pct"
echo "vprog_err_100_mv = $&vprog_err_100_mv"

* ---- Ripple over the last cycle -----------------------------------------------
meas tran vtune_max max v(vtune) from=138u to=140u
meas tran vtune_min min v(vtune) from=138u to=140u
let vtune_ripple_mv = 1000*(vtune_max - vtune_min)
echo "vtune_ripple_mv = $&vtune_ripple_mv"

linearize v(vtune) v(vprog) v(gpr) v(gnr)
wrdata tune_wave.dat v(vtune) v(vprog) v(gpr) v(gnr)
.endc
.end
