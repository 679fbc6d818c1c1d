* ==============================================================================
* phases_cosim.spice  Phase logic as RTL co-simulation for benches
* ==============================================================================

.subckt lpf_phases_cosim clk rst_n ph1_start ph1_end ph2_logic ph3_logic pre_logic
+ tune_ready vddd vss

* ---- Input bridges -----------------------------------------------------------
ain     [%vd(clk vss) %vd(rst_n vss)] [clk_d rst_n_d] phases_in
.model  phases_in   adc_bridge  in_low={vddd/2} in_high={vddd/2}
+       rise_delay=1p fall_delay=1p

* ---- Logic -------------------------------------------------------------------
* The whole clock-to-output delay sits in the d_cosim delay, set to the cell
* netlist's clk to ph1_start at tt (bridges 1 ps, dac ramp midpoint 0.1 ns).
* It is one delay for every output, so ph2, ph3 and pre are early against the
* cells by their extra gate or clock inverter. Build with `make cosim`.
alogic  [clk_d rst_n_d]
+       [ph1_start_d ph1_end_d ph2_d ph3_d pre_d ready_d] phases_rtl
.model  phases_rtl  d_cosim  simulation="ivlng"
+       sim_args=["$ROOT/build/cosim/lpf_phases.vvp"] delay=0.2n

* ---- Output drivers ----------------------------------------------------------
* The levels are fixed at the vddd parameter and do not follow the vddd pin
* during supply-up. The resistors stand for a kit cell's output resistance.
aout    [ph1_start_d ph1_end_d ph2_d ph3_d pre_d ready_d]
+       [%vd(start_src vss) %vd(end_src vss) %vd(ph2_src vss) %vd(ph3_src vss)
+        %vd(pre_src vss) %vd(ready_src vss)] phases_out
.model  phases_out  dac_bridge  out_low=0 out_high={vddd} out_undef={vddd/2}
+       t_rise=0.2n t_fall=0.2n input_load=1f
rstart  start_src  ph1_start   1k
rend    end_src    ph1_end     1k
rph2    ph2_src    ph2_logic   1k
rph3    ph3_src    ph3_logic   1k
rpre    pre_src    pre_logic   1k
rready  ready_src  tune_ready  1k

.ends lpf_phases_cosim
