gm bench: transconductor unit, booster loop, headroom and g_dev
* ==============================================================================
* gm.sp  Transconductor unit built from its leaf cells
* ==============================================================================

* The unit is drawn here from its leaves so that the booster loop of side p
* can be opened at the cascode gate. Sizes follow gm_unit, gm_array and the
* current reference of tune_master.

* ---- Supplies and bias --------------------------------------------------------
vdda    vdda  0     {vdd}
iiref   vdda  iref  10u
xbias   vdda  0     iref  vbn   vbp   vcm   vtune0      bias

* A copy of vcm for the bench's own sources, so that they do not load the
* bias block's buffer.
ecopy   vcmc  0     vcm   0     1

* ---- Tuning currents of the master ---------------------------------------------
* Ib1 and both halves of Ib2 with their drains held at vcm, and one unit
* capacitor on an ac source. Together they give the tuned condition of the
* corner: g_dev*dV = Ib1 with dV = (Ib2p + Ib2n)*T1/C_T.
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

* ---- Inputs at vcm through 1 kOhm ---------------------------------------------
vinp    inpx  vcmc  0
vinn    innx  vcmc  0
rinp    inpx  inp   1k
rinn    innx  inn   1k
vprog   vprog 0     0.20

* ---- Triode devices -----------------------------------------------------------
vsrcp   srcp  0     0
vsrcn   srcn  0     0
xtrip   dp    inp   srcp  0     sg13_hv_nmos w=10u l=4u ng=2
xtrin   dn    inn   srcn  0     sg13_hv_nmos w=10u l=4u ng=2
cw_dp   dp    0     20f
cw_dn   dn    0     20f
cw_vcb  vcb   0     3f
cw_vcn  vcn   0     3f

* ---- Side p, with a Tian probe at the cascode gate --------------------------
xdegp   spp   dp    0           rppd         w=4u  l=6.2u
xbstp   vdda  0     spp   vprog vcb   vbp   regcas
vprbp   vcb   vcg   dc 0 ac 0
iprbp   0     vcb   dc 0 ac 0
xcasp   outp  vcg   spp   0     sg13_hv_nmos w=40u l=0.5u ng=4
xmainp  outp  vbpff vdda  vdda  sg13_hv_pmos w=60u l=4u  ng=5
xtrimp  outp  vcmfb vdda  vdda  sg13_hv_pmos w=4u  l=1.5u

* ---- Side n, probed the same way ----------------------------------------------
xdegn   spn   dn    0           rppd         w=4u  l=6.2u
xbstn   vdda  0     spn   vprog vcn   vbp   regcas
vprbn   vcn   vcgn  dc 0 ac 0
iprbn   0     vcn   dc 0 ac 0
xcasn   outn  vcgn  spn   0     sg13_hv_nmos w=40u l=0.5u ng=4
xmainn  outn  vbpff vdda  vdda  sg13_hv_pmos w=60u l=4u  ng=5
xtrimn  outn  vcmfb vdda  vdda  sg13_hv_pmos w=4u  l=1.5u

* ---- Common mode --------------------------------------------------------------
xcmff   vdda  0     vcm   vprog vbpff vbp   cmff
xcmfb   vdda  0     outp  outn  vcm   vcmfb vbn   vbp   cmfb units=1

* ---- Output load like node 2 --------------------------------------------------
* Four unit gates a side and the node's capacitors. The inductors hold the
* outputs at DC, where a free node would run to a rail, and leave them open
* above a few hertz.
xldp1   0     outp  0     0     sg13_hv_nmos w=10u l=4u ng=2
xldp2   0     outp  0     0     sg13_hv_nmos w=10u l=4u ng=2
xldp3   0     outp  0     0     sg13_hv_nmos w=10u l=4u ng=2
xldp4   0     outp  0     0     sg13_hv_nmos w=10u l=4u ng=2
xldn1   0     outn  0     0     sg13_hv_nmos w=10u l=4u ng=2
xldn2   0     outn  0     0     sg13_hv_nmos w=10u l=4u ng=2
xldn3   0     outn  0     0     sg13_hv_nmos w=10u l=4u ng=2
xldn4   0     outn  0     0     sg13_hv_nmos w=10u l=4u ng=2
cfloat  outp  outn  15.3p
cgndp   outp  0     1.5p
cgndn   outn  0     1.5p
vholdp  holdp vcmc  0
vholdn  holdn vcmc  0
lholdp  holdp outp  1e9
lholdn  holdn outn  1e9

* ---- Starting point -----------------------------------------------------------
* The regulated drain at vprog and the cascode gates one V_GS above it
.nodeset v(spp)=0.25 v(spn)=0.25 v(dp)=0.22 v(dn)=0.22 v(vcb)=1.05 v(vcn)=1.05 v(vcg)=1.05 v(vcgn)=1.05

.control
set wr_singlescale
set wr_vecnames=false
option noinit

* ---- Capacitor points ---------------------------------------------------------
* The corner's own cap_cmim first, then -20% and +20%. alterparam and reset
* bring the tuning currents and vprog back to their deck values, so each
* point finds its tuned vprog again.
set vp_min = 10
set vp_max = 0
set search_failed = 0
set index = 0
foreach capname own low high
  if $index = 1
    alterparam cap_carea = 1.2e-15
    reset
  end
  if $index = 2
    alterparam cap_carea = 1.8e-15
    reset
  end
  let next = $index + 1
  set index = "$&next"

  * Tuning currents and the unit capacitor at this point
  ac lin 1 1meg 1meg
  let cunit = abs(imag(i(vcunit)))/(2*pi*1meg)
  set cunit_now = "$&cunit"
  op
  let ib1 = i(vmib1)
  let ib2 = i(vmib2n) + i(vmib2p)
  let delta = ib2*500n/(11*$cunit_now)
  set ib1_now = "$&ib1"
  set delta_now = "$&delta"
  let half = delta/2
  alter vinp dc = half
  let half = -delta/2
  alter vinn dc = half

  * Secant search for the tuned vprog: i(p) - i(n) = Ib1
  alter vprog dc = 0.20
  op
  set vp_old = 0.20
  let err = i(vsrcp) - i(vsrcn) - $ib1_now
  set err_old = "$&err"
  set vp_new = 0.22
  set searching = 1
  repeat 12
    if $searching = 1
      alter vprog dc = $vp_new
      op
      let err = i(vsrcp) - i(vsrcn) - $ib1_now
      let derr = err - $err_old
      * A current that no longer moves with vprog (a unit that does not
      * regulate) ends the search, which then counts as failed.
      if abs(derr) < 1e-15
        set searching = 2
      else
        let slope = derr/($vp_new - $vp_old)
        let guess = $vp_new - err/slope
        * A guess outside what the clamp and the follower can command
        * (0.05 V to 0.6 V) also ends the search as failed.
        if (guess < 0.05) or (guess > 0.6)
          set searching = 2
        else
          set vp_old = $vp_new
          set err_old = "$&err"
          set vp_new = "$&guess"
          if abs(guess - $vp_old) < 1e-6
            set searching = 0
          end
        end
      end
    end
  end
  * A unit that does not regulate has no tuned point. The loop gain is then
  * still read at 0.20 V, and the margins are left unprinted, so that their
  * rows fail as not measured.
  if $searching > 0
    echo "gm.sp: no tuned vprog found at capacitor point $capname"
    set vp_new = 0.20
    set search_failed = 1
  end
  alter vprog dc = $vp_new
  let vp_tuned = $vp_new
  if vp_tuned < $vp_min
    set vp_min = $vp_new
  end
  if vp_tuned > $vp_max
    set vp_max = $vp_new
  end
  let delta_mv = 1000*$delta_now
  echo "vprog_tuned_{$capname}_v = $&vp_tuned"
  echo "delta_v_{$capname}_mv = $&delta_mv"

  * Booster loop gain at the tuned point, inputs back at vcm
  alter vinp dc = 0
  alter vinn dc = 0
  alter @vprbp[acmag] = 1
  ac dec 40 1 10g
  let vx = v(vcb)
  let ix = i(vprbp)
  set vplot = $curplot
  alter @vprbp[acmag] = 0
  alter @iprbp[acmag] = 1
  ac dec 40 1 10g
  let t = -1/(1 - 1/(2*({$vplot}.ix*v(vcb) - {$vplot}.vx*i(vprbp)) + {$vplot}.vx + i(vprbp)))
  wrdata loopgain_booster_p_{$capname}.dat t
  alter @iprbp[acmag] = 0

  alter @vprbn[acmag] = 1
  ac dec 40 1 10g
  let vx = v(vcn)
  let ix = i(vprbn)
  set vplot = $curplot
  alter @vprbn[acmag] = 0
  alter @iprbn[acmag] = 1
  ac dec 40 1 10g
  let t = -1/(1 - 1/(2*({$vplot}.ix*v(vcn) - {$vplot}.vx*i(vprbn)) + {$vplot}.vx + i(vprbn)))
  wrdata loopgain_booster_n_{$capname}.dat t
  alter @iprbn[acmag] = 0

  * g_dev and output conductance at the corner's own capacitors, skipped for a
  * unit without a tuned point, whose operating points under a step are not
  * meaningful (and at ff_hot did not converge)
  if $index = 1
  if $search_failed = 0
    op
    let id = i(vsrcp)
    set id0 = "$&id"
    alter vinp dc = 0.01
    op
    let id = i(vsrcp)
    set id1 = "$&id"
    alter vinp dc = 0

    * Differential output step of 10 mV, so the CMFB does not answer
    alter vholdp dc = -0.005
    alter vholdn dc = 0.005
    op
    let io = i(vholdp) - i(vholdn)
    set io0 = "$&io"
    alter vholdp dc = 0.005
    alter vholdn dc = -0.005
    op
    let io = i(vholdp) - i(vholdn)
    set io1 = "$&io"
    alter vholdp dc = 0
    alter vholdn dc = 0
    let gdev = ($id1 - $id0)/0.01
    let gout = abs($io1 - $io0)/2/0.01
    let gdev_uav = gdev*1e6
    let g_over_go = gdev/gout
    let idev_ua = $id0*1e6
    let vcm_v = v(vcm)
    echo "vcm_v = $&vcm_v"
    echo "gdev_uav = $&gdev_uav"
    echo "g_over_go = $&g_over_go"
    echo "idev_ua = $&idev_ua"
  end
  end
end

* ---- Headroom over the commanded vprog and swing -------------------------------
* Only for a unit with a tuned point at every capacitor point: without one the
* span is not defined and the margin rows fail as not measured.
* The span runs from the tuned vprog at -20% C to that at +20% C, widened by 6%
* a side for the replica's mismatch (a wider move takes the cutoff out of its
* window). Inputs and outputs swing 0.42 V a side in opposite sense, as they
* do in a unit.
if $search_failed = 0
let vp_low = 0.94*$vp_min
let vp_high = 1.06*$vp_max
let vp_mid = (vp_low + vp_high)/2
echo "vprog_span_low_v = $&vp_low"
echo "vprog_span_high_v = $&vp_high"
set vps = ( "$&vp_low" "$&vp_mid" "$&vp_high" )
set vp_centre = "$&vp_mid"
set satmin = 10
set trimin = 10
foreach vpnow $vps
  alter vprog dc = $vpnow
  foreach sw -0.42 0 0.42
    let vinlow = -$sw
    let vinhigh = $sw
    alter vinp dc = vinlow
    alter vinn dc = vinhigh
    alter vholdp dc = vinhigh
    alter vholdn dc = vinlow
    op
    let margin = vector(14)
    let margin[0] = v(outp) - v(spp) - @n.xcasp.nsg13_hv_nmos[vdss]
    let margin[1] = v(outn) - v(spn) - @n.xcasn.nsg13_hv_nmos[vdss]
    let margin[2] = v(vdda) - v(xbstp.tail) - @n.xbstp.xtail.nsg13_hv_pmos[vdss]
    let margin[3] = v(xbstp.tail) - v(vcb) - @n.xbstp.xsense.nsg13_hv_pmos[vdss]
    let margin[4] = v(xbstp.tail) - v(xbstp.mir) - @n.xbstp.xref.nsg13_hv_pmos[vdss]
    let margin[5] = v(vcb) - @n.xbstp.xmiro.nsg13_hv_nmos[vdss]
    let margin[6] = v(xbstp.mir) - @n.xbstp.xmird.nsg13_hv_nmos[vdss]
    let margin[7] = v(vdda) - v(xbstn.tail) - @n.xbstn.xtail.nsg13_hv_pmos[vdss]
    let margin[8] = v(xbstn.tail) - v(vcn) - @n.xbstn.xsense.nsg13_hv_pmos[vdss]
    let margin[9] = v(xbstn.tail) - v(xbstn.mir) - @n.xbstn.xref.nsg13_hv_pmos[vdss]
    let margin[10] = v(vcn) - @n.xbstn.xmiro.nsg13_hv_nmos[vdss]
    let margin[11] = v(xbstn.mir) - @n.xbstn.xmird.nsg13_hv_nmos[vdss]
    let margin[12] = v(vdda) - v(outp) - @n.xmainp.nsg13_hv_pmos[vdss]
    let margin[13] = v(vdda) - v(outn) - @n.xmainn.nsg13_hv_pmos[vdss]
    let satnow = vecmin(margin)
    let trinow = min(@n.xtrip.nsg13_hv_nmos[vgt] - v(dp), @n.xtrin.nsg13_hv_nmos[vgt] - v(dn))
    if satnow < $satmin
      set satmin = "$&satnow"
    end
    if trinow < $trimin
      set trimin = "$&trinow"
    end
  end
end

* ---- Margins at the middle of the span and no swing ---------------------------
alter vprog dc = $vp_centre
alter vinp dc = 0
alter vinn dc = 0
alter vholdp dc = 0
alter vholdn dc = 0
op
let sat_casp_mv = 1000*(v(outp) - v(spp) - @n.xcasp.nsg13_hv_nmos[vdss])
let sat_bstp_tail_mv = 1000*(v(vdda) - v(xbstp.tail) - @n.xbstp.xtail.nsg13_hv_pmos[vdss])
let sat_bstp_sense_mv = 1000*(v(xbstp.tail) - v(vcb) - @n.xbstp.xsense.nsg13_hv_pmos[vdss])
let sat_bstp_ref_mv = 1000*(v(xbstp.tail) - v(xbstp.mir) - @n.xbstp.xref.nsg13_hv_pmos[vdss])
let sat_bstp_mirout_mv = 1000*(v(vcb) - @n.xbstp.xmiro.nsg13_hv_nmos[vdss])
let sat_bstp_mird_mv = 1000*(v(xbstp.mir) - @n.xbstp.xmird.nsg13_hv_nmos[vdss])
let sat_mainp_mv = 1000*(v(vdda) - v(outp) - @n.xmainp.nsg13_hv_pmos[vdss])
echo "sat_casp_mv = $&sat_casp_mv"
echo "sat_bstp_tail_mv = $&sat_bstp_tail_mv"
echo "sat_bstp_sense_mv = $&sat_bstp_sense_mv"
echo "sat_bstp_ref_mv = $&sat_bstp_ref_mv"
echo "sat_bstp_mirout_mv = $&sat_bstp_mirout_mv"
echo "sat_bstp_mird_mv = $&sat_bstp_mird_mv"
echo "sat_mainp_mv = $&sat_mainp_mv"

* Worst over the whole span above
let sat_min_mv = $satmin*1000
let triode_min_mv = $trimin*1000
echo "sat_min_mv = $&sat_min_mv"
echo "triode_min_mv = $&triode_min_mv"
end
.endc
.end
