# ==============================================================================
# Makefile  Build targets of the filter IP
# ==============================================================================

PDK_ROOT    ?= /opt/pdk
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY     := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
PYTHON      ?= python3
YOSYS       ?= yosys
IVERILOG    ?= iverilog
BUILD       := build/phases
COSIM       := build/cosim

.PHONY: all spice cosim clean

all: spice cosim

# ---- Phase logic netlist -----------------------------------------------------
spice: spice/lpf_phases.spice

# abc hangs when TMPDIR is long, so it is pinned to /tmp.
$(BUILD)/lpf_phases.json: rtl/lpf_phases.sv scripts/lpf_phases.tcl
	mkdir -p $(@D)
	PHASES_LIBERTY=$(LIBERTY) PHASES_JSON=$@ TMPDIR=/tmp \
	  $(YOSYS) -q -l $(@D)/yosys.log -c scripts/lpf_phases.tcl

spice/lpf_phases.spice: $(BUILD)/lpf_phases.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py --json $< --cells $(CELLS_SPICE) \
	  --top lpf_phases --supplies vddd vss --source rtl/lpf_phases.sv \
	  --title "Tuning phase logic of kit standard cells" -o $@

# ---- Phase logic for co-simulation -------------------------------------------
# d_cosim loads this with the ivlng.so and ivlng.vpi that ngspice installs.
# The wrapper carries the timescale, so it must stay first.
cosim: $(COSIM)/lpf_phases.vvp

$(COSIM)/lpf_phases.vvp: benches/cosim/lpf_phases_wrap.sv rtl/lpf_phases.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s lpf_phases_wrap -o $@ $^

# ---- Housekeeping ------------------------------------------------------------
clean:
	rm -rf $(BUILD) $(COSIM)
