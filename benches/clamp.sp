clamp bench: tuning master started with vtune at the rail
* ==============================================================================
* clamp.sp  vprog clamp against the integrator, vtune from the rail
* ==============================================================================

* The master of the tune bench with no preset: pre stays low, vtune is held at
* vdda by a bench switch until 2 us, and the hold capacitors start near 0 V.
* The replica then carries no signal, X falls and the amplifier drives vtune
* up with its whole output current until the hold pair has charged, so only
* the clamp can bring vprog down.

.include ../spice/tune_master.spice

* ---- Supplies and bias --------------------------------------------------------
vdda    vdda  0     {vdd}
iiref   vdda  iref  10u
xbias   vdda  0     iref  vbn   vbp   vcm   vtune0      bias

* ---- Phases -------------------------------------------------------------------
* The timing of lpf_phases with rst_n released at 3 us: a 4-period cycle of the
* 2 MHz clock from 4.25 us, ph3 in the first half of step 0, ph1 over step 1
* (500 ns between the 50% points), ph2 from the middle of step 2 to the middle
* of step 3. Every phase reaches its net through 1 kOhm.
vph3    s3    0     pulse(0 {vdd} 4.25u 2n 2n 248n 2u)
vph3b   s3b   0     pulse({vdd} 0 4.25u 2n 2n 248n 2u)
vph1    s1    0     pulse(0 {vdd} 4.75u 2n 2n 498n 2u)
vph1b   s1b   0     pulse({vdd} 0 4.75u 2n 2n 498n 2u)
vph2    s2    0     pulse(0 {vdd} 5.5u  2n 2n 498n 2u)
vph2b   s2b   0     pulse({vdd} 0 5.5u  2n 2n 498n 2u)
vpre    sp    0     0
vpreb   spb   0     {vdd}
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

* ---- Start at the rail -----------------------------------------------------------
vrail   rail  0     {vdd}
vrel    rel   0     pwl(0 3 2u 3 2.01u 0)
srail   vtune rail  rel   0     swrail
.model  swrail sw vt=1.5 vh=0.2 ron=100 roff=1e12

.control
save v(vtune) v(vprog) v(gpr) v(gnr) v(vcm) v(xtune.x) v(xtune.oo)
tran 10n 100u 0 10n

* ---- Clamp ----------------------------------------------------------------------
* vprog at the rail, then where the clamp holds it against the amplifier
meas tran vprog_rail find v(vprog) at=1.9u
meas tran vtune_at_4u find v(vtune) at=4u
meas tran vprog_at_4u find v(vprog) at=4u
meas tran vprog_peak max v(vprog) from=3u to=100u
meas tran vprog_at_20u find v(vprog) at=20u
meas tran vtune_end find v(vtune) at=99u
meas tran vprog_end find v(vprog) at=99u
echo "vprog_rail_v = $&vprog_rail"
echo "vtune_at_4u_v = $&vtune_at_4u"
let vprog_peak_v = vprog_peak
let vprog_end_v = vprog_end
let vtune_end_v = vtune_end
echo "vprog_peak_v = $&vprog_peak_v"
echo "vprog_at_4u_v = $&vprog_at_4u"
echo "vprog_at_20u_v = $&vprog_at_20u"
echo "vprog_end_v = $&vprog_end_v"
echo "vtune_end_v = $&vtune_end_v"

linearize v(vtune) v(vprog) v(gpr) v(gnr)
wrdata clamp_wave.dat v(vtune) v(vprog) v(gpr) v(gnr)
.endc
.end
