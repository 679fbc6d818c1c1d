* ==============================================================================
* gm_unit.spice  One pseudo-differential transconductor unit
* ==============================================================================

* The triode input devices live in gm_array. dp and dn are their drains, and
* the boosters hold the cascode sources sp and sn at vprog, one degeneration
* resistor above each drain. vbn is not used by this unit. wmain and ldeg
* follow the unit's triode width: main sources at 5/6 of its current, and the
* resistor at the same drop (64.2u and 5.8u for the 10.7u input units). A unit
* with a larger CMFB part moves whole fingers from its main sources to wtrim.

.subckt gm_unit vdda vss dp dn outp outn vprog vbpff vcmfb vbn vbp
+ wmain=60u ngmain=5 wtrim=4u ldeg=6.2u

* ---- Side p -------------------------------------------------------------------
xcasp   outp  vcp   sp    vss   sg13_hv_nmos w=40u l=0.5u ng=4     $ short, its low V_GS keeps the booster's sense device in saturation at 125 C and 3.0 V
xbstp   vdda  vss   sp    vprog vcp   vbp   regcas
xdegp   sp    dp    vss         rppd         w=4u  l={ldeg}       $ about 0.45 kOhm, its drop offsets part of the triode cubic, 4u wide against mismatch
xmainp  outp  vbpff vdda  vdda  sg13_hv_pmos w={wmain} l=4u ng={ngmain} $ 5/6 of the cmff replica current, long for flicker
xtrimp  outp  vcmfb vdda  vdda  sg13_hv_pmos w={wtrim} l=1.5u        $ CMFB part, short for a fast CM loop

* ---- Side n -------------------------------------------------------------------
xcasn   outn  vcn   sn    vss   sg13_hv_nmos w=40u l=0.5u ng=4
xbstn   vdda  vss   sn    vprog vcn   vbp   regcas
xdegn   sn    dn    vss         rppd         w=4u  l={ldeg}
xmainn  outn  vbpff vdda  vdda  sg13_hv_pmos w={wmain} l=4u ng={ngmain}
xtrimn  outn  vcmfb vdda  vdda  sg13_hv_pmos w={wtrim} l=1.5u

* ---- Estimated wiring --------------------------------------------------------
cw_vcp    vcp    vss   3f                                         $ booster output and cascode gate
cw_vcn    vcn    vss   3f

.ends gm_unit
