# ==============================================================================
# constraint.sdc  Timing constraints of the phase logic
# ==============================================================================

current_design lpf_phases

# ---- Clock -------------------------------------------------------------------
# 2 MHz. ph2 and ph3 come from falling-edge registers, which STA times as
# half-cycle paths from this one clock.
set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_transition  1.0 [get_clocks clk]

# ---- Inputs ------------------------------------------------------------------
# rst_n may rise at any time and reaches only the reset synchroniser, so it
# is not timed. The synchronised release is timed from the clock.
set_false_path -from [get_ports rst_n]
set_input_transition 1.0 [get_ports rst_n]

# ---- Outputs -----------------------------------------------------------------
# Each output drives one level shifter in phase_drv and its wire.
set_load 0.010 [all_outputs]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]
