gm bench: transconductor unit, booster loop, headroom and g_dev
* ==============================================================================
* gm.sp  Transconductor unit built from its leaf cells
* ==============================================================================

* The unit is drawn here from its leaves so that the booster loop of side p
* can be opened at the cascode gate. Sizes follow gm_unit and gm_array.

* ---- Supplies and bias --------------------------------------------------------
vdda    vdda  0     {vdd}
vprog   vprog 0     0.20
vcmsrc  vcmx  0     1.5
rcm     vcmx  vcm   1k
ibn     vdda  vbn   10u
xbn     vbn   vbn   0     0     sg13_hv_nmos w=2u  l=2u
ibp     vbp   0     10u
xbp     vbp   vbp   vdda  vdda  sg13_hv_pmos w=6u  l=2u

* ---- Inputs at vcm through 1 kOhm ---------------------------------------------
vinp    inpx  0     1.5
vinn    innx  0     1.5
rinp    inpx  inp   1k
rinn    innx  inn   1k

* ---- Triode devices -----------------------------------------------------------
vsrcp   srcp  0     0
vsrcn   srcn  0     0
xtrip   dp    inp   srcp  0     sg13_hv_nmos w=10u l=4u ng=2
xtrin   dn    inn   srcn  0     sg13_hv_nmos w=10u l=4u ng=2
cwdp    dp    0     20f                                            $ estimated wiring
cwdn    dn    0     20f

* ---- Side p, with a Tian probe at the cascode gate --------------------------
xbstp   vdda  0     dp    vprog vcb   vbp   regcas
vprbp   vcb   vcg   dc 0 ac 0
iprbp   0     vcb   dc 0 ac 0
xcasp   outp  vcg   dp    0     sg13_hv_nmos w=40u l=1u  ng=4
xmainp  outp  vbpff vdda  vdda  sg13_hv_pmos w=60u l=4u  ng=5
xtrimp  outp  vcmfb vdda  vdda  sg13_hv_pmos w=4u  l=1.5u

* ---- Side n, probed the same way ----------------------------------------------
xbstn   vdda  0     dn    vprog vcn   vbp   regcas
vprbn   vcn   vcgn  dc 0 ac 0
iprbn   0     vcn   dc 0 ac 0
xcasn   outn  vcgn  dn    0     sg13_hv_nmos w=40u l=1u  ng=4
xmainn  outn  vbpff vdda  vdda  sg13_hv_pmos w=60u l=4u  ng=5
xtrimn  outn  vcmfb vdda  vdda  sg13_hv_pmos w=4u  l=1.5u

* ---- Common mode --------------------------------------------------------------
xcmff   vdda  0     vcm   vprog vbpff vbp   cmff
xcmfb   vdda  0     outp  outn  vcm   vcmfb vbn   vbp   cmfb units=1

* ---- Output load like node 2 --------------------------------------------------
* Two unit gates a side and the node's capacitors. The inductors hold the
* outputs at DC, where a free node would run to a rail, and leave them open
* above a few hertz.
xldp1   0     outp  0     0     sg13_hv_nmos w=10u l=4u ng=2
xldp2   0     outp  0     0     sg13_hv_nmos w=10u l=4u ng=2
xldn1   0     outn  0     0     sg13_hv_nmos w=10u l=4u ng=2
xldn2   0     outn  0     0     sg13_hv_nmos w=10u l=4u ng=2
cfloat  outp  outn  8p
cgndp   outp  0     1.5p
cgndn   outn  0     1.5p
vholdp  holdp 0     1.5
vholdn  holdn 0     1.5
lholdp  holdp outp  1e9
lholdn  holdn outn  1e9

* ---- Starting point -------------------------------------------------------------
* The regulated drain at vprog and the cascode gates one V_GS above it
.nodeset v(dp)=0.2 v(dn)=0.2 v(vcb)=1.02 v(vcn)=1.02 v(vcg)=1.02 v(vcgn)=1.02
+        v(xbstp.mir)=0.92 v(xbstn.mir)=0.92 v(xbstp.tail)=1.72 v(xbstn.tail)=1.72

.control
set wr_singlescale
set wr_vecnames=false
option noinit

* ---- Booster loop gain, side by side ------------------------------------------
alter @vprbp[acmag] = 1
ac dec 40 1 10g
let vx = v(vcb)
let ix = i(vprbp)
set vplot = $curplot
alter @vprbp[acmag] = 0
alter @iprbp[acmag] = 1
ac dec 40 1 10g
let t = -1/(1 - 1/(2*({$vplot}.ix*v(vcb) - {$vplot}.vx*i(vprbp)) + {$vplot}.vx + i(vprbp)))
wrdata loopgain_booster_p.dat t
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
wrdata loopgain_booster_n.dat t
alter @iprbn[acmag] = 0

* ---- g_dev and output conductance at vprog 0.20 V ----------------------------
op
let id = i(vsrcp)
set id0 = "$&id"
alter vinp dc = 1.51
op
let id = i(vsrcp)
set id1 = "$&id"
alter vinp dc = 1.5

* Differential output step of 10 mV, so the CMFB does not answer
alter vholdp dc = 1.495
alter vholdn dc = 1.505
op
let io = i(vholdp) - i(vholdn)
set io0 = "$&io"
alter vholdp dc = 1.505
alter vholdn dc = 1.495
op
let io = i(vholdp) - i(vholdn)
set io1 = "$&io"
let gdev = ($id1 - $id0)/0.01
let gout = abs($io1 - $io0)/2/0.01
let gdev_uav = gdev*1e6
let g_over_go = gdev/gout
let idev_ua = $id0*1e6
echo "gdev_uav = $&gdev_uav"
echo "g_over_go = $&g_over_go"
echo "idev_ua = $&idev_ua"

* ---- Headroom over vprog and swing --------------------------------------------
* Every combination of vprog (0.11, 0.20, 0.40 V) and a swing of 0.42 V a side.
* Inputs and outputs move in opposite sense, as they do in a unit.
set satmin = 10
set trimin = 10
foreach vp 0.11 0.20 0.40
  foreach sw -0.42 0 0.42
    alter vprog dc = $vp
    let vinlow = 1.5 - $sw
    let vinhigh = 1.5 + $sw
    let vout_p = 1.5 + $sw
    let vout_n = 1.5 - $sw
    alter vinp dc = vinlow
    alter vinn dc = vinhigh
    alter vholdp dc = vout_p
    alter vholdn dc = vout_n
    op
    let margin = vector(14)
    let margin[0] = v(outp) - v(dp) - @n.xcasp.nsg13_hv_nmos[vdss]
    let margin[1] = v(outn) - v(dn) - @n.xcasn.nsg13_hv_nmos[vdss]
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

* ---- Margins at vprog 0.20 V and no swing -------------------------------------
alter vprog dc = 0.20
alter vinp dc = 1.5
alter vinn dc = 1.5
alter vholdp dc = 1.5
alter vholdn dc = 1.5
op
let sat_casp_mv = 1000*(v(outp) - v(dp) - @n.xcasp.nsg13_hv_nmos[vdss])
let sat_casn_mv = 1000*(v(outn) - v(dn) - @n.xcasn.nsg13_hv_nmos[vdss])
let sat_bstp_tail_mv = 1000*(v(vdda) - v(xbstp.tail) - @n.xbstp.xtail.nsg13_hv_pmos[vdss])
let sat_bstp_sense_mv = 1000*(v(xbstp.tail) - v(vcb) - @n.xbstp.xsense.nsg13_hv_pmos[vdss])
let sat_bstp_ref_mv = 1000*(v(xbstp.tail) - v(xbstp.mir) - @n.xbstp.xref.nsg13_hv_pmos[vdss])
let sat_bstp_mirout_mv = 1000*(v(vcb) - @n.xbstp.xmiro.nsg13_hv_nmos[vdss])
let sat_bstn_tail_mv = 1000*(v(vdda) - v(xbstn.tail) - @n.xbstn.xtail.nsg13_hv_pmos[vdss])
let sat_bstn_sense_mv = 1000*(v(xbstn.tail) - v(vcn) - @n.xbstn.xsense.nsg13_hv_pmos[vdss])
let sat_bstn_ref_mv = 1000*(v(xbstn.tail) - v(xbstn.mir) - @n.xbstn.xref.nsg13_hv_pmos[vdss])
let sat_bstn_mirout_mv = 1000*(v(vcn) - @n.xbstn.xmiro.nsg13_hv_nmos[vdss])
let sat_mainp_mv = 1000*(v(vdda) - v(outp) - @n.xmainp.nsg13_hv_pmos[vdss])
let sat_mainn_mv = 1000*(v(vdda) - v(outn) - @n.xmainn.nsg13_hv_pmos[vdss])
echo "sat_casp_mv = $&sat_casp_mv"
echo "sat_casn_mv = $&sat_casn_mv"
echo "sat_bstp_tail_mv = $&sat_bstp_tail_mv"
echo "sat_bstp_sense_mv = $&sat_bstp_sense_mv"
echo "sat_bstp_ref_mv = $&sat_bstp_ref_mv"
echo "sat_bstp_mirout_mv = $&sat_bstp_mirout_mv"
echo "sat_bstn_tail_mv = $&sat_bstn_tail_mv"
echo "sat_bstn_sense_mv = $&sat_bstn_sense_mv"
echo "sat_bstn_ref_mv = $&sat_bstn_ref_mv"
echo "sat_bstn_mirout_mv = $&sat_bstn_mirout_mv"
echo "sat_mainp_mv = $&sat_mainp_mv"
echo "sat_mainn_mv = $&sat_mainn_mv"

* Worst over the whole span above
let sat_min_mv = $satmin*1000
let triode_min_mv = $trimin*1000
echo "sat_min_mv = $&sat_min_mv"
echo "triode_min_mv = $&triode_min_mv"
.endc
.end
