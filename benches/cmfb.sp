cmfb bench: common-mode loops of the whole ladder
* ==============================================================================
* cmfb.sp  Common-mode feedback of the filter, loop by loop
* ==============================================================================

.include ../spice/filter.spice

* ---- Supplies and bias --------------------------------------------------------
vdda    vdda  0     {vdd}
vprog   vprog 0     0.20
vcmsrc  vcmx  0     1.5
rcm     vcmx  vcm   1k
ccm     vcm   0     5p
ibn     vdda  vbn   10u
xbn     vbn   vbn   0     0     sg13_hv_nmos w=2u  l=2u
ibp     vbp   0     10u
xbp     vbp   vbp   vdda  vdda  sg13_hv_pmos w=6u  l=2u

* ---- Inputs at vcm through 1 kOhm, with a common-mode step at 50 us ----------
vinp    inpx  0     pwl(0 1.5 50u 1.5 50.001u 1.55)
vinn    innx  0     pwl(0 1.5 50u 1.5 50.001u 1.55)
rinp    inpx  inp   1k
rinn    innx  inn   1k

* ---- Filter with the next stage's load ----------------------------------------
xdut    vdda  0     inp   inn   outp  outn  vprog vcm   vbn   vbp
+       cmo1  cmi1  cmo2  cmi2  cmo3  cmi3  gpr   gnr   dpr   dnr   filter
cloadp  outp  0     1p
cloadn  outn  0     1p

* ---- Replica array nets -------------------------------------------------------
vgpr    gpr   0     1.5
vgnr    gnr   0     1.5
vdpr    dpr   0     0.20
vdnr    dnr   0     0.20

* ---- CMFB loop probes ---------------------------------------------------------
* Tian's probe at each cmfb output: a series voltage and a shunt current, one
* run each. The cmfb output is high impedance, so neither alone gives the loop.
vprb1   cmo1  cmi1  dc 0 ac 0
iprb1   0     cmo1  dc 0 ac 0
vprb2   cmo2  cmi2  dc 0 ac 0
iprb2   0     cmo2  dc 0 ac 0
vprb3   cmo3  cmi3  dc 0 ac 0
iprb3   0     cmo3  dc 0 ac 0

* ---- Starting point -----------------------------------------------------------
* The ladder has more than one DC solution without its CM loops settled, so
* the operating point starts from the normal one.
.nodeset v(xdut.n1p)=1.5 v(xdut.n1n)=1.5 v(xdut.n2p)=1.5 v(xdut.n2n)=1.5
+        v(outp)=1.5 v(outn)=1.5
+        v(cmo1)=2.26 v(cmi1)=2.26 v(cmo2)=2.26 v(cmi2)=2.26 v(cmo3)=2.26 v(cmi3)=2.26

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

* ---- Loop gain, one loop at a time ---------------------------------------------
alter @vprb1[acmag] = 1
ac dec 20 1 1g
let vx = v(cmo1)
let ix = i(vprb1)
set vplot = $curplot
alter @vprb1[acmag] = 0
alter @iprb1[acmag] = 1
ac dec 20 1 1g
let t = -1/(1 - 1/(2*({$vplot}.ix*v(cmo1) - {$vplot}.vx*i(vprb1)) + {$vplot}.vx + i(vprb1)))
wrdata loopgain_node1.dat t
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
wrdata loopgain_node2.dat t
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
wrdata loopgain_node3.dat t
alter @iprb3[acmag] = 0

* ---- Release and common-mode step ---------------------------------------------
tran 20n 70u
let cm1 = (v(xdut.n1p) + v(xdut.n1n))/2 - v(vcm)
let cm2 = (v(xdut.n2p) + v(xdut.n2n))/2 - v(vcm)
let cm3 = (v(outp) + v(outn))/2 - v(vcm)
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
.endc
.end
