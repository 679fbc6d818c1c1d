* ==============================================================================
* filter.spice  Third-order Gm-C ladder of the channel-select filter
* ==============================================================================

.subckt filter vdda vss inp inn outp outn vprog vcm vbn vbp
+ cmo1 cmi1 cmo2 cmi2 cmo3 cmi3 gpr gnr dpr dnr

* ---- Triode array -------------------------------------------------------------
xarray  inp   inn   dp1a  dn1a  inp   inn   dp1b  dn1b  inp   inn   dp1c  dn1c
+       n1p   n1n   dp2   dn2   n1p   n1n   dp3   dn3   n2p   n2n   dp4a  dn4a
+       n2p   n2n   dp4b  dn4b  n2p   n2n   dp5a  dn5a  n2p   n2n   dp5b  dn5b
+       outp  outn  dp6   dn6   gpr   gnr   dpr   dnr   vss
+       gm_array

* ---- Common-mode feedforward --------------------------------------------------
xcmff   vdda  vss   vcm   vprog vbpff vbp   cmff

* ---- Units --------------------------------------------------------------------
* Gm1's triode devices are 7% wider, for the gain, so their main sources are too.
* Every unit inverts a side. Gm4 and Gm5 cross their outputs: Gm4 closes the
* node 1 and node 2 loop with negative feedback, Gm5 puts outp in phase with inp.
* Node 2 is scaled down by two to halve its swing: Gm4 and Gm5 are two units
* each against one for Gm3, and C2 is doubled, which leaves the response as it was.
* That doubles the positive common-mode loop from node 1 through Gm3 and Gm4 back
* to node 1, so Gm3 takes a third of its current from its CMFB part (trims of
* two units, main sources of four fingers) and node 2 has a cmfb of two units.
xgm1a   vdda  vss   dp1a  dn1a  n1p   n1n   vprog vbpff cmi1  vbn   vbp   gm_unit wmain=64.2u ldeg=5.8u
xgm1b   vdda  vss   dp1b  dn1b  n1p   n1n   vprog vbpff cmi1  vbn   vbp   gm_unit wmain=64.2u ldeg=5.8u
xgm1c   vdda  vss   dp1c  dn1c  n1p   n1n   vprog vbpff cmi1  vbn   vbp   gm_unit wmain=64.2u ldeg=5.8u
xgm2    vdda  vss   dp2   dn2   n1p   n1n   vprog vbpff cmi1  vbn   vbp   gm_unit
xgm3    vdda  vss   dp3   dn3   n2p   n2n   vprog vbpff cmi2  vbn   vbp   gm_unit
+       wmain=48u ngmain=4 wtrim=8u
xgm4a   vdda  vss   dp4a  dn4a  n1n   n1p   vprog vbpff cmi1  vbn   vbp   gm_unit
xgm4b   vdda  vss   dp4b  dn4b  n1n   n1p   vprog vbpff cmi1  vbn   vbp   gm_unit
xgm5a   vdda  vss   dp5a  dn5a  outn  outp  vprog vbpff cmi3  vbn   vbp   gm_unit
xgm5b   vdda  vss   dp5b  dn5b  outn  outp  vprog vbpff cmi3  vbn   vbp   gm_unit
xgm6    vdda  vss   dp6   dn6   outp  outn  vprog vbpff cmi3  vbn   vbp   gm_unit

* ---- Common-mode feedback -----------------------------------------------------
* units matches the CMFB parts on each node, so g_cm and the range follow.
xcmfb1  vdda  vss   n1p   n1n   vcm   cmo1  vbn   vbp   cmfb units=6
xcmfb2  vdda  vss   n2p   n2n   vcm   cmo2  vbn   vbp   cmfb units=2
xcmfb3  vdda  vss   outp  outn  vcm   cmo3  vbn   vbp   cmfb units=3

* ---- Capacitors ---------------------------------------------------------------
* Built of one unit, cap_cmim w=20u l=20u (0.603 pF), with one trim pair where
* needed. Each floating capacitor is two equal halves in anti-parallel.
* Differential values count half of every grounded capacitance. The three
* banks sit 1.3% above the prototype's values, which puts the tuned cutoff
* near 500 kHz at every corner.
*
* Node 1: C1 = 24.04 pF. Floating 2 x 17 units and a trim pair (21.67 pF),
* grounded 6 units a side, one a cmfb unit (1.81 pF), absorbed
* parasitics about 1.12 pF a side (0.56 pF): six unit outputs, two unit gates,
* the cmfb pair and wiring.
xc1a1  n1p   n1n             cap_cmim     w=20u l=20u
xc1a2  n1p   n1n             cap_cmim     w=20u l=20u
xc1a3  n1p   n1n             cap_cmim     w=20u l=20u
xc1a4  n1p   n1n             cap_cmim     w=20u l=20u
xc1a5  n1p   n1n             cap_cmim     w=20u l=20u
xc1a6  n1p   n1n             cap_cmim     w=20u l=20u
xc1a7  n1p   n1n             cap_cmim     w=20u l=20u
xc1a8  n1p   n1n             cap_cmim     w=20u l=20u
xc1a9  n1p   n1n             cap_cmim     w=20u l=20u
xc1a10 n1p   n1n             cap_cmim     w=20u l=20u
xc1a11 n1p   n1n             cap_cmim     w=20u l=20u
xc1a12 n1p   n1n             cap_cmim     w=20u l=20u
xc1a13 n1p   n1n             cap_cmim     w=20u l=20u
xc1a14 n1p   n1n             cap_cmim     w=20u l=20u
xc1a15 n1p   n1n             cap_cmim     w=20u l=20u
xc1a16 n1p   n1n             cap_cmim     w=20u l=20u
xc1a17 n1p   n1n             cap_cmim     w=20u l=20u
xc1at  n1p   n1n             cap_cmim     w=20u l=19.2u
xc1b1  n1n   n1p             cap_cmim     w=20u l=20u
xc1b2  n1n   n1p             cap_cmim     w=20u l=20u
xc1b3  n1n   n1p             cap_cmim     w=20u l=20u
xc1b4  n1n   n1p             cap_cmim     w=20u l=20u
xc1b5  n1n   n1p             cap_cmim     w=20u l=20u
xc1b6  n1n   n1p             cap_cmim     w=20u l=20u
xc1b7  n1n   n1p             cap_cmim     w=20u l=20u
xc1b8  n1n   n1p             cap_cmim     w=20u l=20u
xc1b9  n1n   n1p             cap_cmim     w=20u l=20u
xc1b10 n1n   n1p             cap_cmim     w=20u l=20u
xc1b11 n1n   n1p             cap_cmim     w=20u l=20u
xc1b12 n1n   n1p             cap_cmim     w=20u l=20u
xc1b13 n1n   n1p             cap_cmim     w=20u l=20u
xc1b14 n1n   n1p             cap_cmim     w=20u l=20u
xc1b15 n1n   n1p             cap_cmim     w=20u l=20u
xc1b16 n1n   n1p             cap_cmim     w=20u l=20u
xc1b17 n1n   n1p             cap_cmim     w=20u l=20u
xc1bt  n1n   n1p             cap_cmim     w=20u l=19.2u
xcg1p1  n1p   vss             cap_cmim     w=20u l=20u
xcg1p2  n1p   vss             cap_cmim     w=20u l=20u
xcg1p3  n1p   vss             cap_cmim     w=20u l=20u
xcg1p4  n1p   vss             cap_cmim     w=20u l=20u
xcg1p5  n1p   vss             cap_cmim     w=20u l=20u
xcg1p6  n1p   vss             cap_cmim     w=20u l=20u
xcg1n1  n1n   vss             cap_cmim     w=20u l=20u
xcg1n2  n1n   vss             cap_cmim     w=20u l=20u
xcg1n3  n1n   vss             cap_cmim     w=20u l=20u
xcg1n4  n1n   vss             cap_cmim     w=20u l=20u
xcg1n5  n1n   vss             cap_cmim     w=20u l=20u
xcg1n6  n1n   vss             cap_cmim     w=20u l=20u

* Node 2: C2 = 16.51 pF. Floating 2 x 12 units and a trim pair (15.48 pF),
* grounded 2 units a side (0.60 pF), absorbed parasitics about 0.85 pF a side
* (0.43 pF): one unit output, four unit gates, the cmfb pair and wiring.
xc2a1  n2p   n2n             cap_cmim     w=20u l=20u
xc2a2  n2p   n2n             cap_cmim     w=20u l=20u
xc2a3  n2p   n2n             cap_cmim     w=20u l=20u
xc2a4  n2p   n2n             cap_cmim     w=20u l=20u
xc2a5  n2p   n2n             cap_cmim     w=20u l=20u
xc2a6  n2p   n2n             cap_cmim     w=20u l=20u
xc2a7  n2p   n2n             cap_cmim     w=20u l=20u
xc2a8  n2p   n2n             cap_cmim     w=20u l=20u
xc2a9  n2p   n2n             cap_cmim     w=20u l=20u
xc2a10 n2p   n2n             cap_cmim     w=20u l=20u
xc2a11 n2p   n2n             cap_cmim     w=20u l=20u
xc2a12 n2p   n2n             cap_cmim     w=20u l=20u
xc2at  n2p   n2n             cap_cmim     w=20u l=16.6u
xc2b1  n2n   n2p             cap_cmim     w=20u l=20u
xc2b2  n2n   n2p             cap_cmim     w=20u l=20u
xc2b3  n2n   n2p             cap_cmim     w=20u l=20u
xc2b4  n2n   n2p             cap_cmim     w=20u l=20u
xc2b5  n2n   n2p             cap_cmim     w=20u l=20u
xc2b6  n2n   n2p             cap_cmim     w=20u l=20u
xc2b7  n2n   n2p             cap_cmim     w=20u l=20u
xc2b8  n2n   n2p             cap_cmim     w=20u l=20u
xc2b9  n2n   n2p             cap_cmim     w=20u l=20u
xc2b10 n2n   n2p             cap_cmim     w=20u l=20u
xc2b11 n2n   n2p             cap_cmim     w=20u l=20u
xc2b12 n2n   n2p             cap_cmim     w=20u l=20u
xc2bt  n2n   n2p             cap_cmim     w=20u l=16.6u
xcg2p1  n2p   vss             cap_cmim     w=20u l=20u
xcg2p2  n2p   vss             cap_cmim     w=20u l=20u
xcg2n1  n2n   vss             cap_cmim     w=20u l=20u
xcg2n2  n2n   vss             cap_cmim     w=20u l=20u

* Node 3: C3 = 24.04 pF. Floating 2 x 18 units and a trim pair (22.45 pF),
* grounded 3 units a side (0.90 pF), absorbed parasitics about 1.37 pF a side
* (0.69 pF): the next stage's 1 pF, three unit outputs, one unit gate, the cmfb
* pair and wiring.
xc3a1  outp  outn            cap_cmim     w=20u l=20u
xc3a2  outp  outn            cap_cmim     w=20u l=20u
xc3a3  outp  outn            cap_cmim     w=20u l=20u
xc3a4  outp  outn            cap_cmim     w=20u l=20u
xc3a5  outp  outn            cap_cmim     w=20u l=20u
xc3a6  outp  outn            cap_cmim     w=20u l=20u
xc3a7  outp  outn            cap_cmim     w=20u l=20u
xc3a8  outp  outn            cap_cmim     w=20u l=20u
xc3a9  outp  outn            cap_cmim     w=20u l=20u
xc3a10 outp  outn            cap_cmim     w=20u l=20u
xc3a11 outp  outn            cap_cmim     w=20u l=20u
xc3a12 outp  outn            cap_cmim     w=20u l=20u
xc3a13 outp  outn            cap_cmim     w=20u l=20u
xc3a14 outp  outn            cap_cmim     w=20u l=20u
xc3a15 outp  outn            cap_cmim     w=20u l=20u
xc3a16 outp  outn            cap_cmim     w=20u l=20u
xc3a17 outp  outn            cap_cmim     w=20u l=20u
xc3a18 outp  outn            cap_cmim     w=20u l=20u
xc3at  outp  outn            cap_cmim     w=20u l=12.1u
xc3b1  outn  outp            cap_cmim     w=20u l=20u
xc3b2  outn  outp            cap_cmim     w=20u l=20u
xc3b3  outn  outp            cap_cmim     w=20u l=20u
xc3b4  outn  outp            cap_cmim     w=20u l=20u
xc3b5  outn  outp            cap_cmim     w=20u l=20u
xc3b6  outn  outp            cap_cmim     w=20u l=20u
xc3b7  outn  outp            cap_cmim     w=20u l=20u
xc3b8  outn  outp            cap_cmim     w=20u l=20u
xc3b9  outn  outp            cap_cmim     w=20u l=20u
xc3b10 outn  outp            cap_cmim     w=20u l=20u
xc3b11 outn  outp            cap_cmim     w=20u l=20u
xc3b12 outn  outp            cap_cmim     w=20u l=20u
xc3b13 outn  outp            cap_cmim     w=20u l=20u
xc3b14 outn  outp            cap_cmim     w=20u l=20u
xc3b15 outn  outp            cap_cmim     w=20u l=20u
xc3b16 outn  outp            cap_cmim     w=20u l=20u
xc3b17 outn  outp            cap_cmim     w=20u l=20u
xc3b18 outn  outp            cap_cmim     w=20u l=20u
xc3bt  outn  outp            cap_cmim     w=20u l=12.1u
xcg3p1  outp  vss             cap_cmim     w=20u l=20u
xcg3p2  outp  vss             cap_cmim     w=20u l=20u
xcg3p3  outp  vss             cap_cmim     w=20u l=20u
xcg3n1  outn  vss             cap_cmim     w=20u l=20u
xcg3n2  outn  vss             cap_cmim     w=20u l=20u
xcg3n3  outn  vss             cap_cmim     w=20u l=20u

* ---- Estimated wiring ----------------------------------------------------------
* The array's own nets come from its extraction.
cw_vbpff vbpff vss   20f                                        $ cmff to the ten units across the array

.ends filter
