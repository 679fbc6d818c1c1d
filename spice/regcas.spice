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
xsense  out   sense tail  vdda  sg13_hv_pmos w=40u l=4u  ng=4      $ 5 uA, 160 um2 for 0.5 mV of pair offset
xref    mir   ref   tail  vdda  sg13_hv_pmos w=40u l=4u  ng=4

* ---- Mirror load --------------------------------------------------------------
xmird   mir   mir   vss   vss   sg13_hv_nmos w=4u  l=8u            $ long, low gm keeps its offset small at the input
xmiro   out   mir   vss   vss   sg13_hv_nmos w=4u  l=8u

* ---- Compensation -------------------------------------------------------------
xcomp   out   vss               cap_cmim     w=14u l=14u           $ 0.3 pF, dominant pole with the cascode gate

* ---- Estimated wiring --------------------------------------------------------
cw_tail   tail   vss   3f                                         $ three drains and sources
cw_mir    mir    vss   3f                                         $ three gates, two drains

.ends regcas
