* ==============================================================================
* lpf_core.spice  Analog part of the filter, below the phase logic
* ==============================================================================

.include filter.spice
.include tune_master.spice
.include phase_drv.spice

.subckt lpf_core vdda vddd vss iref inp inn outp outn vcm vtune
+ ph1_start ph1_end ph2_logic ph3_logic pre_logic

* ---- Bias --------------------------------------------------------------------
xbias   vdda vss iref vbn vbp vcm vtune0                      bias

* ---- Filter ------------------------------------------------------------------
* Each node's CMFB output and its units' control input meet on one net here.
xfilter vdda vss inp inn outp outn vprog vcm vbn vbp
+       cmfb1 cmfb1 cmfb2 cmfb2 cmfb3 cmfb3 gpr gnr dpr dnr   filter

* ---- Tuning master -----------------------------------------------------------
xtune   vdda vss vcm vbn vbp vtune0 ph1 ph1b ph2 ph2b ph3 ph3b pre preb
+       gpr gnr dpr dnr vtune vprog                           tune_master

* ---- Phase drivers -----------------------------------------------------------
xdrive  vdda vddd vss ph1_start ph1_end ph2_logic ph3_logic pre_logic
+       ph1 ph1b ph2 ph2b ph3 ph3b pre preb                   phase_drv

* ---- Estimated wiring --------------------------------------------------------
* Nets between blocks. The bias lines and vprog reach every unit, and the
* phase lines run along the tuning master's switches.
cw_vbn     vbn     vss   50f
cw_vbp     vbp     vss   50f
cw_vcm     vcm     vss   30f
cw_vprog   vprog   vss   50f
cw_vtune0  vtune0  vss   10f
cw_vtune   vtune   vss   10f
cw_cmfb1   cmfb1   vss   12f                                    $ six units
cw_cmfb2   cmfb2   vss   5f
cw_cmfb3   cmfb3   vss   6f                                     $ three units
cw_ph1     ph1     vss   20f                                    $ four switch gates each
cw_ph1b    ph1b    vss   20f
cw_ph2     ph2     vss   20f
cw_ph2b    ph2b    vss   20f
cw_ph3     ph3     vss   20f
cw_ph3b    ph3b    vss   20f
cw_pre     pre     vss   30f                                    $ nine switch gates each
cw_preb    preb    vss   30f

.ends lpf_core
