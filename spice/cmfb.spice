* ==============================================================================
* cmfb.spice  Continuous-time common-mode feedback of one filter node
* ==============================================================================

* units is the number of transconductor units that the node's cmout drives.
* Every device scales with it, so the cmout pole stays where it is and the
* node's g_cm grows with its units.

.subckt cmfb vdda vss inp inn vcm cmout vbn vbp units=1

* ---- Tails --------------------------------------------------------------------
xtaila  taila vbn   vss   vss   sg13_hv_nmos w={2u*units}  l=2u ng={units}    $ one NMOS unit a pair
xtailb  tailb vbn   vss   vss   sg13_hv_nmos w={2u*units}  l=2u ng={units}

* ---- Pairs against vcm --------------------------------------------------------
xina    sum   inp   taila vss   sg13_hv_nmos w={4u*units}  l=2u ng={units}    $ g_cm about 2.5 g_dev a unit, CM loop near 20 MHz
xrefa   cmout vcm   taila vss   sg13_hv_nmos w={4u*units}  l=2u ng={units}
xinb    sum   inn   tailb vss   sg13_hv_nmos w={4u*units}  l=2u ng={units}
xrefb   cmout vcm   tailb vss   sg13_hv_nmos w={4u*units}  l=2u ng={units}

* ---- Output diode -------------------------------------------------------------
* The diode is a quarter of one unit's CMFB part and carries 2.5 uA a unit at
* balance, because the offset source below takes 7.5 uA of the 10 uA. A low
* node can pull 12.5 uA, five times the balance, which gives the range to leave
* a latched ladder.
xdiode  cmout cmout vdda  vdda  sg13_hv_pmos w={1u*units}  l=1.5u ng={units}

* ---- Offset source ------------------------------------------------------------
xofs1   ofs1  vbp   vdda  vdda  sg13_hv_pmos w={18u*units} l=2u ng={3*units}  $ four PMOS units in series, 3/4 of a unit
xofs2   ofs2  vbp   ofs1  vdda  sg13_hv_pmos w={18u*units} l=2u ng={3*units}
xofs3   ofs3  vbp   ofs2  vdda  sg13_hv_pmos w={18u*units} l=2u ng={3*units}
xofs4   cmout vbp   ofs3  vdda  sg13_hv_pmos w={18u*units} l=2u ng={3*units}

* ---- Common-mode catch --------------------------------------------------------
* Pulls both sides down once the node's common mode is more than about 0.15 V
* high, which a linear CMFB of 20% range cannot do. Without it the ladder can
* latch with node 2 at vdda and node 1 low. A differential swing leaves the
* sum of the two input halves at 10 uA a unit, so only the common mode acts.
xsum    sum   sum   vdda  vdda  sg13_hv_pmos w={4u*units}  l=2u ng={units}    $ 10 uA a unit at balance
xcopy   det   sum   vdda  vdda  sg13_hv_pmos w={2u*units}  l=2u ng={units}    $ half, 5 uA at balance
xthr    det   vbn   vss   vss   sg13_hv_nmos w={1.5u*units} l=2u ng={units}   $ 7.5 uA threshold, starved at balance
xdet    det   det   vss   vss   sg13_hv_nmos w={1u*units}  l=2u ng={units}
xcatchp inp   det   vss   vss   sg13_hv_nmos w={16u*units} l=2u ng={2*units} $ 16 times the excess, 40 uA a side at full steer
xcatchn inn   det   vss   vss   sg13_hv_nmos w={16u*units} l=2u ng={2*units}

* ---- Estimated wiring --------------------------------------------------------
cw_taila  taila  vss   2f                                       $ three drains
cw_tailb  tailb  vss   2f
cw_sum    sum    vss   3f                                       $ two gates, two drains
cw_det    det    vss   4f                                       $ three gates, the catch spans both sides
cw_ofs1   ofs1   vss   1f                                       $ series diffusion
cw_ofs2   ofs2   vss   1f
cw_ofs3   ofs3   vss   1f

.ends cmfb
