cosim_check: phase logic co-simulation against the cell netlist
* ==============================================================================
* cosim_check.sp  RTL co-simulation of lpf_phases against the cells
* ==============================================================================

.include ../spice/phase_drv.spice
.include phases_cosim.spice

.csparam vdda_level = {vdd}
.csparam vddd_level = {vddd}

* ---- Supplies ----------------------------------------------------------------
vdda    vdda    0  pwl(0 0 100n {vdd})
vddd    vddd    0  pwl(0 0 100n {vddd})

* ---- Clock and reset ---------------------------------------------------------
* Both copies of the logic share one clock and one reset net.
vclk    clk_src 0  pulse(0 {vddd} 500n 2n 2n 248n 500n)
rclk    clk_src clk 50
cclk    clk      0  100f
vrst    rst_src 0  pwl(0 0 2.1u 0 2.102u {vddd})
rrst    rst_src rst_n 50
crst    rst_n    0  100f

* ---- Cell netlist ------------------------------------------------------------
xcells  clk rst_n c_start c_end c_ph2 c_ph3 c_pre c_ready vddd 0 lpf_phases
xcdrv   vdda vddd 0 c_start c_end c_ph2 c_ph3 c_pre
+       c_ph1 c_ph1b c_ph2_hv c_ph2b c_ph3_hv c_ph3b c_pre_hv c_preb phase_drv

* ---- Co-simulation -----------------------------------------------------------
xrtl    clk rst_n r_start r_end r_ph2 r_ph3 r_pre r_ready vddd 0 lpf_phases_cosim
xrdrv   vdda vddd 0 r_start r_end r_ph2 r_ph3 r_pre
+       r_ph1 r_ph1b r_ph2_hv r_ph2b r_ph3_hv r_ph3b r_pre_hv r_preb phase_drv

* ---- Loads -------------------------------------------------------------------
cc1     c_ph1     0  100f
cc1b    c_ph1b    0  100f
cc2     c_ph2_hv  0  100f
cc2b    c_ph2b    0  100f
cc3     c_ph3_hv  0  100f
cc3b    c_ph3b    0  100f
ccp     c_pre_hv  0  100f
ccpb    c_preb    0  100f
ccr     c_ready   0  10f
cr1     r_ph1     0  100f
cr1b    r_ph1b    0  100f
cr2     r_ph2_hv  0  100f
cr2b    r_ph2b    0  100f
cr3     r_ph3_hv  0  100f
cr3b    r_ph3b    0  100f
crp     r_pre_hv  0  100f
crpb    r_preb    0  100f
crr     r_ready   0  10f

.tran 1n 12u

.control
save v(c_ph1) v(c_ph2_hv) v(c_ph3_hv) v(c_pre_hv) v(c_start)
+    v(r_ph1) v(r_ph2_hv) v(r_ph3_hv) v(r_pre_hv) v(r_start) v(clk)
run

let half = vdda_level / 2
let halfd = vddd_level / 2
set vh = "$&half"
set vhd = "$&halfd"

* ---- ph1 window --------------------------------------------------------------
meas tran c_ph1_on  when v(c_ph1)=$vh rise=1
meas tran c_ph1_off when v(c_ph1)=$vh fall=1
meas tran r_ph1_on  when v(r_ph1)=$vh rise=1
meas tran r_ph1_off when v(r_ph1)=$vh fall=1

* ---- First edges -------------------------------------------------------------
meas tran c_ph2_on  when v(c_ph2_hv)=$vh rise=1
meas tran r_ph2_on  when v(r_ph2_hv)=$vh rise=1
meas tran c_ph3_on  when v(c_ph3_hv)=$vh rise=1
meas tran r_ph3_on  when v(r_ph3_hv)=$vh rise=1
meas tran c_pre_off when v(c_pre_hv)=$vh fall=1
meas tran r_pre_off when v(r_pre_hv)=$vh fall=1

* ---- Logic output against the clock ------------------------------------------
* ph1_start falls on the first rising clock edge after release.
meas tran clk_edge   when v(clk)=$vhd rise=1 td=2.2u
meas tran c_start_ns when v(c_start)=$vhd fall=1 td=2.2u
meas tran r_start_ns when v(r_start)=$vhd fall=1 td=2.2u

* ---- Figures -----------------------------------------------------------------
let t1_cells_ns    = (c_ph1_off - c_ph1_on) * 1e9
let t1_cosim_ns    = (r_ph1_off - r_ph1_on) * 1e9
let ph1_offset_ns  = (r_ph1_on - c_ph1_on) * 1e9
let ph2_offset_ns  = (r_ph2_on - c_ph2_on) * 1e9
let ph3_offset_ns  = (r_ph3_on - c_ph3_on) * 1e9
let pre_offset_ns  = (r_pre_off - c_pre_off) * 1e9
let clk_q_cells_ns = (c_start_ns - clk_edge) * 1e9
let clk_q_cosim_ns = (r_start_ns - clk_edge) * 1e9
echo "t1_cells_ns = $&t1_cells_ns"
echo "t1_cosim_ns = $&t1_cosim_ns"
echo "ph1_offset_ns = $&ph1_offset_ns"
echo "ph2_offset_ns = $&ph2_offset_ns"
echo "ph3_offset_ns = $&ph3_offset_ns"
echo "pre_offset_ns = $&pre_offset_ns"
echo "clk_q_cells_ns = $&clk_q_cells_ns"
echo "clk_q_cosim_ns = $&clk_q_cosim_ns"
.endc

.end
