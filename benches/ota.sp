ota bench: folded-cascode amplifier in the tuning loop of the master
* ==============================================================================
* ota.sp  Tuning loop of the master, loop gain and DC gain
* ==============================================================================

* The master is drawn here from its leaves, as in tune_master, so that its
* loops can be opened inside it. It is held in the tracking state (pre low,
* no phase active). The hold nodes are driven by sources at vcm +- 0.25 V, so
* the timing and hold capacitors and their switches are left out. Every
* figure is taken at the corner's own cap_cmim and at -20% and +20%.

* ---- Supplies and bias --------------------------------------------------------
vdda    vdda  0     {vdd}
iiref   vdda  iref  10u
xbias   vdda  0     iref  vbn   vbp   vcm   vtune0      bias

* ---- Phases, tracking state ---------------------------------------------------
vlow    low   0     0
vhigh   high  0     {vdd}

* ---- Hold nodes ---------------------------------------------------------------
* dhalf is replaced by half of the corner's dV = (Ib2p + Ib2n)*T1/C_T, found
* from the currents below and one unit capacitor.
.param  dhalf = 0.25
vgpr    gpr   vcm   {dhalf}
vgnr    gnr   vcm   {-dhalf}
xcunit  cunit 0     cap_cmim     w=20u l=20u
vcunit  cunit 0     dc 0 ac 1

* ---- Triode array ------------------------------------------------------------
* The whole array, so the replica pair is the drawn one. The filter's gates sit
* at vcm.
xarray  vcm   vcm   dp1a  dn1a  vcm   vcm   dp1b  dn1b  vcm   vcm   dp1c  dn1c
+       vcm   vcm   dp2   dn2   vcm   vcm   dp3   dn3   vcm   vcm   dp4a  dn4a
+       vcm   vcm   dp4b  dn4b  vcm   vcm   dp5a  dn5a  vcm   vcm   dp5b  dn5b
+       vcm   vcm   dp6   dn6   gpr   gnr   dpr   dnr   0
+       gm_array

* ---- Filter units and cmff, the load of vprog ---------------------------------
* Their outputs are held at a copy of vcm, which removes the ladder and its
* CM loops from the operating point. Only the booster inputs load vprog.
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

* ---- Local current reference --------------------------------------------------
xrefs   nref  vbp   vdda  vdda  sg13_hv_pmos w=6u   l=2u
xrefd   nref  nref  0     0     sg13_hv_nmos w=24u  l=32u ng=12
xib1    x     nref  0     0     sg13_hv_nmos w=96u  l=32u ng=48
xib2n   in2m  nref  0     0     sg13_hv_nmos w=8u   l=32u ng=4
xib2r   pref  nref  0     0     sg13_hv_nmos w=8u   l=32u ng=4
xpref   pref  pref  vdda  vdda  sg13_hv_pmos w=32u  l=32u ng=4
xib2p   ip2m  pref  vdda  vdda  sg13_hv_pmos w=32u  l=32u ng=4
vmib2n  in2   in2m  0
vmib2p  ip2m  ip2   0
xstp0   ip2   vcm   high  low   vdda  0     tgate
xstn0   in2   vcm   high  low   vdda  0     tgate

* ---- Replica and side mirror --------------------------------------------------
xrep    vdda  0     dpr   dnr   rp    x     vprog vdda  vdda  vbn   vbp   gm_unit
xmm1    cm1   rp    vdda  vdda  sg13_hv_pmos w=160u l=3u  ng=16
xmm2    cm2   rp    vdda  vdda  sg13_hv_pmos w=160u l=3u  ng=16
xmc1    rp    vcasm cm1   vdda  sg13_hv_pmos w=40u  l=1u  ng=4
xmc2    x     vcasm cm2   vdda  sg13_hv_pmos w=40u  l=1u  ng=4
xcasd   vcasm vcasm vdda  vdda  sg13_hv_pmos w=2u   l=4u
xcass   vcasm nref  0     0     sg13_hv_nmos w=8u   l=32u ng=4

* ---- Integrator ---------------------------------------------------------------
* The amplifier is opened at its inverting input for its local loop through C_I.
vprba   x     xin   dc 0 ac 0
iprba   0     x     dc 0 ac 0
xrvf    vcm   vcmf  0           rhigh        w=0.5u l=340u
xcvf    vcmf  0     cap_cmim w=20u l=20u
xota    vdda  0     vcmf  xin   oo    vbn   vbp   ota_fc
xout1   oo    vtune high  low   vdda  0     tgate
xout2   oo    vtune high  low   vdda  0     tgate
xcix    ci    x     high  low   vdda  0     tgate
xrz     ci    cz    0           rppd         w=1u  l=31u
xci1    cz    vtune cap_cmim w=20u l=20u
xci2    cz    vtune cap_cmim w=20u l=20u
xci3    cz    vtune cap_cmim w=20u l=20u
xci4    cz    vtune cap_cmim w=20u l=20u
xci5    cz    vtune cap_cmim w=20u l=20u
xci6    cz    vtune cap_cmim w=20u l=20u
xci7    cz    vtune cap_cmim w=20u l=20u
xci8    cz    vtune cap_cmim w=20u l=20u
xci9    cz    vtune cap_cmim w=20u l=20u
xci10   cz    vtune cap_cmim w=20u l=20u
xcvt    vtune 0     cap_cmim w=20u l=20u

* ---- Preset switches, open ----------------------------------------------------
xpciv   ci    vcm   low   high  vdda  0     tgate
xpvt    vtune vtune0 low  high  vdda  0     tgate
xpoo    oo    x     low   high  vdda  0     tgate
xplz    lz    vtune0 low  high  vdda  0     tgate

* ---- Lag and vprog follower ---------------------------------------------------
* The follower gate is opened at fg, between the lag network and the gate.
xlag1   vtune fl    0           rhigh        w=0.5u l=259u
xlag2   fl    lz    0           rhigh        w=0.5u l=64u
xcl1    lz    0     cap_cmim w=20u l=20u
xcl2    lz    0     cap_cmim w=20u l=20u
xcl3    lz    0     cap_cmim w=20u l=20u
xcl4    lz    0     cap_cmim w=20u l=20u
xcl5    lz    0     cap_cmim w=20u l=20u
xcl6    lz    0     cap_cmim w=20u l=20u
xcl7    lz    0     cap_cmim w=20u l=20u
xcl8    lz    0     cap_cmim w=20u l=20u
xcl9    lz    0     cap_cmim w=20u l=20u
xcl10   lz    0     cap_cmim w=20u l=20u
vprbf   fl    fg    dc 0 ac 0
iprbf   0     fl    dc 0 ac 0

* cvac grounds vprog for the integrator's local loop alone and is open otherwise.
xfol    vdda  fg    vprog 0     sg13_hv_nmos w=40u  l=1u  ng=2
xfsk    vprog vfb   0     0     sg13_hv_nmos w=40u  l=1u  ng=2
xfsd    vfb   vfb   0     0     sg13_hv_nmos w=40u  l=1u  ng=2
xfss    vfb   vbp   vdda  vdda  sg13_hv_pmos w=12u  l=2u  ng=2
cvac    vprog 0     1e-18

* ---- vprog clamp --------------------------------------------------------------
xclr    vcl   pref  vdda  vdda  sg13_hv_pmos w=32u  l=32u ng=4
xclrr   vcl   0     0           rppd         w=0.5u l=404u
xclt    ctl   pref  vdda  vdda  sg13_hv_pmos w=64u  l=32u ng=8
xcla    0     vprog ctl   ctl   sg13_hv_pmos w=10u  l=1u
xclb    cmr   vcl   ctl   ctl   sg13_hv_pmos w=10u  l=1u
xcld    cmr   cmr   0     0     sg13_hv_nmos w=2u   l=2u
xclk    cmr   nref  0     0     sg13_hv_nmos w=8u   l=32u ng=4
xclm    vtune cmr   0     0     sg13_hv_nmos w=32u  l=2u  ng=16

* ---- Starting point -----------------------------------------------------------
* The loop has near 125 dB of DC gain, so Newton's method finds its operating
* point only from the lock point itself. The control section finds vtune with
* vtune and X held by the two helpers, then releases them. At 1e15 Ohm they
* load neither node.
.param  vtset = 1.0
.param  xset  = 1.5
vhelp   help  0     1.0
rhelp   help  vtune 1e15
vhx     hx    hold  0
rhx     hx    x     1e15
.nodeset v(x)={xset} v(xin)={xset} v(ci)={xset} v(vtune)={vtset} v(oo)={vtset}
+        v(fl)={vtset} v(fg)={vtset} v(lz)={vtset}

.control
set wr_singlescale
set wr_vecnames=false
option noinit

* ---- Capacitor points ---------------------------------------------------------
* The corner's own cap_carea is found from the unit capacitor measured at all
* three points, so that it can be restored for the last one.
alter rhelp = 1
alter rhx = 1
ac lin 1 1meg 1meg
let cunit = abs(imag(i(vcunit)))/(2*pi*1meg)
set cunit_own = "$&cunit"
set gain_min = 1000
set index = 0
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
  alterparam vtset = 1.0
  alterparam xset = 1.5
  reset
  let next = $index + 1
  set index = "$&next"

* ---- Lock point ---------------------------------------------------------------
* dV from this point's currents and capacitor, then a secant search for the
* vtune at which the replica balances Ib1 with X at vcm
alter rhelp = 1
alter rhx = 1
ac lin 1 1meg 1meg
let cunit = abs(imag(i(vcunit)))/(2*pi*1meg)
set cunit_now = "$&cunit"
set cunit_{$capname} = "$&cunit"
op
let dhalf_now = (i(vmib2n) + i(vmib2p))*500n/(11*$cunit_now)/2
set dhalf_set = "$&dhalf_now"
alterparam dhalf = $dhalf_set
reset
alter rhelp = 1
alter rhx = 1
op
let delta_mv = 2000*$dhalf_set
echo "delta_v_{$capname}_mv = $&delta_mv"
set vt_old = "$&v(vtune0)"
alter vhelp dc = $vt_old
op
set err_old = "$&i(vhx)"
let preset_error_ua = 1e6*i(vhx)
echo "preset_error_{$capname}_ua = $&preset_error_ua"
let guess = $vt_old + 0.05
set vt_new = "$&guess"
set searching = 1
repeat 8
  if $searching = 1
    alter vhelp dc = $vt_new
    op
    let err_new = i(vhx)
    let slope = (err_new - $err_old)/($vt_new - $vt_old)
    let guess = $vt_new - err_new/slope
    set vt_old = $vt_new
    set err_old = "$&err_new"
    set vt_new = "$&guess"
    if abs(guess - $vt_old) < 1e-5
      set searching = 0
    end
  end
end
set x_lock = "$&v(vcm)"
alterparam vtset = $vt_new
alterparam xset = $x_lock
reset

* ---- Working point ------------------------------------------------------------
op
echo "vtune_{$capname}_v = $&v(vtune)"
echo "vprog_{$capname}_v = $&v(vprog)"
let x_offset_mv = 1000*(v(x) - v(vcm))
echo "x_offset_{$capname}_mv = $&x_offset_mv"

* ---- Amplifier gain at 1 Hz -------------------------------------------------
* The loop is opened at the amplifier input, so the output sits at its working
* level and drives its own load: C_I, the lag, the follower and the clamp.
alter @vprba[acmag] = 1
ac lin 1 1 1
let gain_db = db(v(oo)/(v(vcmf) - v(xin)))
echo "gain_db_{$capname} = $&gain_db"
if gain_db < $gain_min
  set gain_min = "$&gain_db"
end

* ---- Integrator's local loop ---------------------------------------------------
* vprog is grounded through 1 F, which leaves the replica path 170 dB down at
* 10 kHz but not at 1 Hz, where that path has 125 dB of gain. The sweep starts
* at 10 kHz for that reason. Each sweep starts from a working point solved
* with the 1 F left out, because where Newton fails (ss, -40 C, 3.6 V) the
* transient fallback cannot charge 1 F and leaves the amplifier at a rail.
* The loop gain is withheld when that point is not the locked one.
op
let x_seed_mv = 1000*(v(x) - v(vcm))
echo "x_seed_v_{$capname}_mv = $&x_seed_mv"
set seeded = 1
if abs(x_seed_mv) ge 20
  set seeded = 0
end
alter @cvac[capacitance] = 1
ac dec 40 10k 1g
let vx = v(x)
let ix = i(vprba)
set vplot = $curplot
alter @vprba[acmag] = 0
alter @cvac[capacitance] = 1e-18
op
let x_seed_mv = 1000*(v(x) - v(vcm))
echo "x_seed_i_{$capname}_mv = $&x_seed_mv"
if abs(x_seed_mv) ge 20
  set seeded = 0
end
alter @cvac[capacitance] = 1
alter @iprba[acmag] = 1
ac dec 40 10k 1g
let t = -1/(1 - 1/(2*({$vplot}.ix*v(x) - {$vplot}.vx*i(vprba)) + {$vplot}.vx + i(vprba)))
if $seeded = 1
  wrdata loopgain_integrator{$suffix}.dat t
else
  echo "ota.sp: the integrator's working point is not the locked one, no loop gain"
end
alter @iprba[acmag] = 0
alter @cvac[capacitance] = 1e-18

* ---- Tuning loop at the follower gate -----------------------------------------
alter @vprbf[acmag] = 1
ac dec 40 1 1g
let vx = v(fl)
let ix = i(vprbf)
set vplot = $curplot
alter @vprbf[acmag] = 0
alter @iprbf[acmag] = 1
ac dec 40 1 1g
let t = -1/(1 - 1/(2*({$vplot}.ix*v(fl) - {$vplot}.vx*i(vprbf)) + {$vplot}.vx + i(vprbf)))
wrdata loopgain_tuning{$suffix}.dat t
alter @iprbf[acmag] = 0
end

* Worst over the three points
echo "gain_db = $gain_min"
.endc
.end
