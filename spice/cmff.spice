* ==============================================================================
* cmff.spice  Common-mode feedforward replica of the transconductor
* ==============================================================================

.subckt cmff vdda vss vcm vprog vbpff vbp

* ---- Replica branch -----------------------------------------------------------
xtri    dr    vcm   vss   vss   sg13_hv_nmos w=10u l=4u  ng=2      $ same as one array device
xdeg    sr    dr    vss         rppd         w=4u  l=6.2u          $ same as a unit's degeneration
xcas    vbpff vc    sr    vss   sg13_hv_nmos w=40u l=0.5u ng=4     $ same as a unit cascode
xbst    vdda  vss   sr    vprog vc    vbp   regcas

* ---- Mirror diode -------------------------------------------------------------
xdiode  vbpff vbpff vdda  vdda  sg13_hv_pmos w=72u l=4u  ng=6      $ six fingers against five in each unit

* ---- Estimated wiring --------------------------------------------------------
cw_dr     dr     vss   2f                                         $ triode drain and resistor
cw_sr     sr     vss   4f                                         $ resistor, cascode source, booster sense
cw_vc     vc     vss   3f                                         $ booster output and cascode gate

.ends cmff
