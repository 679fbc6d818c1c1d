* ==============================================================================
* ota_fc.spice  Folded-cascode integrator amplifier of the tuning loop
* ==============================================================================

.subckt ota_fc vdda vss inp inn out vbn vbp

* ---- Input pair ---------------------------------------------------------------
xtail   tail  vbn   vss   vss   sg13_hv_nmos w=6u  l=2u  ng=3      $ three bias units, 30 uA
xin1    fp    inp   tail  vss   sg13_hv_nmos w=8u  l=2u            $ inputs sit near vcm
xin2    fn    inn   tail  vss   sg13_hv_nmos w=8u  l=2u

* ---- Folding sources ----------------------------------------------------------
xtop1   fp    vbp   vdda  vdda  sg13_hv_pmos w=18u l=2u  ng=3      $ three bias units, 15 uA left per branch
xtop2   fn    vbp   vdda  vdda  sg13_hv_pmos w=18u l=2u  ng=3
xcasp1  mir   vcp   fp    vdda  sg13_hv_pmos w=24u l=1u  ng=3      $ wide, low V_SG keeps xtop saturated
xcasp2  out   vcp   fn    vdda  sg13_hv_pmos w=24u l=1u  ng=3

* ---- Cascoded mirror ----------------------------------------------------------
* The NMOS cascodes take vbn as gate bias. Their sources settle one V_T below it,
* which leaves the mirror devices about 0.35 V at every corner.
xcasn1  mir   vbn   sn1   vss   sg13_hv_nmos w=30u l=1u  ng=3      $ low V_GS for mirror headroom
xcasn2  out   vbn   sn2   vss   sg13_hv_nmos w=30u l=1u  ng=3
xmir1   sn1   mir   vss   vss   sg13_hv_nmos w=12u l=2u  ng=3
xmir2   sn2   mir   vss   vss   sg13_hv_nmos w=12u l=2u  ng=3

* ---- Cascode bias -------------------------------------------------------------
xbcp    vcp   vcp   vdda  vdda  sg13_hv_pmos w=2u  l=2u            $ narrow diode, sets vcp about 1.4 V below vdda
xbcs    vcp   vbn   vss   vss   sg13_hv_nmos w=2u  l=2u            $ one bias unit

* ---- Estimated wiring --------------------------------------------------------
cw_tail   tail   vss   3f                                         $ three sources
cw_fp     fp     vss   3f                                         $ fold point
cw_fn     fn     vss   3f
cw_mir    mir    vss   5f                                         $ four gates, two drains
cw_sn1    sn1    vss   2f                                         $ one drain, one source
cw_sn2    sn2    vss   2f
cw_vcp    vcp    vss   3f                                         $ three gates, two drains

.ends ota_fc
