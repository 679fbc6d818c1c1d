* ==============================================================================
* regcas.spice  Regulated-cascode booster of the triode transconductor
* ==============================================================================

* The input pair sits at vprog (0.11 V to 0.40 V), so it is PMOS. Its wells are
* tied to vdda: the body effect lifts |V_TP| to about 1.25 V, which keeps the
* pair saturated with the output at vprog + V_GS of the cascode.

.subckt regcas vdda vss sense ref out vbp

* ---- Tail ---------------------------------------------------------------------
xtail   tail  vbp   vdda  vdda  sg13_hv_pmos w=6u  l=2u            $ one PMOS unit, 10 uA

* ---- Input pair ---------------------------------------------------------------
xsense  out   sense tail  vdda  sg13_hv_pmos w=160u l=2u ng=16     $ 5 uA near weak inversion for gm, 320 um2 against offset
xref    mir   ref   tail  vdda  sg13_hv_pmos w=160u l=2u ng=16

* ---- Mirror load --------------------------------------------------------------
xmird   mir   mir   vss   vss   sg13_hv_nmos w=6u  l=12u           $ long, gm a fifth of the pair's, 72 um2
xmiro   out   mir   vss   vss   sg13_hv_nmos w=6u  l=12u

* ---- Compensation -------------------------------------------------------------
xcomp   out   vss               cap_cmim     w=18u l=18u           $ 0.5 pF, dominant pole against the pair's gm

* ---- Estimated wiring --------------------------------------------------------
cw_tail   tail   vss   3f                                         $ three drains and sources
cw_mir    mir    vss   3f                                         $ three gates, two drains

.ends regcas
