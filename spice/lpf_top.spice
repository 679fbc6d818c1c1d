* ==============================================================================
* lpf_top.spice  Channel-select Gm-C filter with automatic tuning
* ==============================================================================

.include lpf_core.spice

.subckt lpf_top vdda vddd vss iref clk rst_n inp inn outp outn vcm vtune tune_ready

xcore   vdda vddd vss iref inp inn outp outn vcm vtune
+       ph1_start ph1_end ph2_logic ph3_logic pre_logic       lpf_core
xlogic  clk rst_n ph1_start ph1_end ph2_logic ph3_logic pre_logic tune_ready
+       vddd vss                                              lpf_phases

.ends lpf_top
