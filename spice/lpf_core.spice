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

.ends lpf_core
