# ==============================================================================
# lpf_phases.tcl  Yosys synthesis of the phase logic to kit cells
# ==============================================================================

yosys -import

set liberty $::env(PHASES_LIBERTY)
set json    $::env(PHASES_JSON)

# ---- Read and elaborate ------------------------------------------------------
read_liberty -lib $liberty
read_slang rtl/lpf_phases.sv --top lpf_phases
hierarchy -check -top lpf_phases

# ---- Generic synthesis -------------------------------------------------------
synth -top lpf_phases -flatten

# ---- Map to the kit library --------------------------------------------------
# Scan, delay, hold and antenna cells are kept out, so the netlist holds only
# plain gates and the reset flip-flops.
set avoid {sg13g2_sdf* sg13g2_dlygate* sg13g2_sighold sg13g2_antennanp sg13g2_lgcp* sg13g2_slgcp*}
set avoid_args {}
foreach cell $avoid { lappend avoid_args -dont_use $cell }

dfflibmap -liberty $liberty {*}$avoid_args
abc -liberty $liberty {*}$avoid_args
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# ---- Report and write --------------------------------------------------------
check -assert
stat -liberty $liberty
write_json $json
