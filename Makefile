# ==============================================================================
# Makefile  Build targets of the filter IP
# ==============================================================================

PDK_ROOT    ?= /opt/pdk
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY     := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
PYTHON      ?= python3
YOSYS       ?= yosys
BUILD       := build/phases

SIGNOFF     ?= signoff
KLAYOUT     ?= klayout
KLAYOUT_PY  ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_IHP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
TOP_RUN     := build/signoff/lpf.sim.top/spec/top/tt

.PHONY: all spice netlist xspice deps test top model logic flow datasheet layout layout-plot settle crossings presets line-load im3 distortion clean

all: netlist xspice

# ---- Phase logic netlist -----------------------------------------------------
# The netlist is generated into build/ and copied into spice/ by `make spice`.
# The sign-off compares the two, so a changed RTL needs `make spice` and a commit.
netlist: $(BUILD)/lpf_phases.spice

spice: $(BUILD)/lpf_phases.spice
	cp $< spice/lpf_phases.spice

# abc hangs when TMPDIR is long, so it is pinned to /tmp.
$(BUILD)/lpf_phases.json: rtl/lpf_phases.sv scripts/lpf_phases.tcl
	mkdir -p $(@D)
	PHASES_LIBERTY=$(LIBERTY) PHASES_JSON=$@ TMPDIR=/tmp \
	  $(YOSYS) -q -l $(@D)/yosys.log -c scripts/lpf_phases.tcl

$(BUILD)/lpf_phases.spice: $(BUILD)/lpf_phases.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py --json $< --cells $(CELLS_SPICE) \
	  --top lpf_phases --supplies vddd vss --source rtl/lpf_phases.sv \
	  --title "Tuning phase logic of kit standard cells" -o $@

# ---- Phase logic as XSPICE gates for the ac bench ----------------------------
xspice: $(BUILD)/lpf_phases_xspice.spice

$(BUILD)/lpf_phases_xspice.spice: $(BUILD)/lpf_phases.json scripts/netlist_xspice.py
	$(PYTHON) scripts/netlist_xspice.py --json $< --liberty $(LIBERTY) \
	  --top lpf_phases --source rtl/lpf_phases.sv -o $@

# ---- Python packages ---------------------------------------------------------
deps:
	$(PYTHON) -m pip install --no-cache-dir -q numpy pytest matplotlib

# ---- Tests of the measurement scripts ----------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

# ---- Main job: the whole IP at the typical corner ------------------------------
# The top bench runs about four minutes on one core.
top: deps all
	$(SIGNOFF) sim signoff/lpf.toml top --corner tt
	$(PYTHON) scripts/plot_top.py $(TOP_RUN)/top_wave.dat -o doc/top_tt.png \
	  --title "top bench, tt, schematic: differential output and spectrum"

# ---- Real-number model at the typical corner --------------------------------
# Block runs at tt feed the model's parameters, then Icarus runs the model.
# About two minutes on one core.
model: deps layout
	$(SIGNOFF) sim signoff/lpf.toml model --corner tt --samples 0

# ---- Phase logic benches and flow ------------------------------------------------
# Both run outside signoff into build/logic and build/flow. The flow takes
# about a minute on one core.
logic:
	bash benches/logic.sh

flow:
	bash scripts/flow.sh

# ---- Datasheet curves --------------------------------------------------------
# RUN is a sign-off run folder, or the --out folder of `signoff sim`, holding
# spec/BENCH/RUNNAME/. The pictures in doc/ are generated, and RUN_NAME is
# printed under each of them.
RUN      ?= build/signoff/lpf
RUN_NAME ?= $(RUN)

datasheet: deps
	$(PYTHON) scripts/plot_datasheet.py $(RUN) -o doc --run-name "$(RUN_NAME)"

# ---- Drawn triode array ------------------------------------------------------
# The kit's PCells load through KLAYOUT_PATH. The GDS stays in build/.
layout: build/layout/gm_array.gds

build/layout/gm_array.gds: layout/gm_array.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_IHP) $(KLAYOUT) -zz -r layout/gm_array.py -rd out=$@

# Needs a Python with the klayout module.
layout-plot: build/layout/gm_array.gds scripts/plot_layout.py
	$(KLAYOUT_PY) scripts/plot_layout.py $< -o doc/gm_array.png \
	  --layers $(KLAYOUT_IHP)/tech/sg13g2.lyp

# ---- Long vtune settling runs, outside CI ------------------------------------
# One 400 us run a corner, about fifteen minutes each on one core, one after
# the other.
SETTLE_CORNERS ?= tt ss_cold ff_hot

settle: all
	for corner in $(SETTLE_CORNERS); do \
	  $(SIGNOFF) sim benches/settle.toml settle --corner $$corner || exit 1; \
	done

# ---- vprog clamp from the rail, outside CI ---------------------------------------
.PHONY: clamp
clamp: all
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim benches/clamp.toml clamp --corner $$corner || exit 1; \
	done

# ---- Filter's load on the shared lines, for the ac bench's tuning side --------
line-load: all
	$(SIGNOFF) sim benches/sweeps.toml line_load --corner tt

# ---- Crossing corners and late reset release, outside CI ----------------------
CROSSINGS := ss_cold_high ff_hot_low tt_wcs tt_bcs ss_bcs ff_wcs

crossings: all layout
	for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim -j 4 --out build/crossings/$$corner benches/sweeps.toml \
	    ota gm cmfb phases ac --corner $$corner; \
	done

presets: all layout
	$(SIGNOFF) sim -j 3 --out build/presets benches/sweeps.toml preset \
	  --corner tt --at trelease=0,20u,60u

# ---- Two-tone IM3 of the whole IP at the extreme corners, outside CI ----------
# One 115 us run a corner, about twelve minutes at tt on one core, one after
# the other, each into its own folder.
IM3_CORNERS := ss_cold ff_hot

im3: all layout
	for corner in $(IM3_CORNERS); do \
	  $(SIGNOFF) sim --out build/im3/$$corner signoff/lpf.toml im3 \
	    --corner $$corner --samples 0 || exit 1; \
	done
	for corner in $(IM3_CORNERS); do \
	  echo "im3 $$corner:"; \
	  grep -E '^(im3_dbc|tones_vpp) = ' build/im3/$$corner/spec/im3/$$corner/post.log || exit 1; \
	done

# ---- Distortion budget of the ladder at tt, outside CI ------------------------
# Each unit's share of HD3 and IM3, and the mechanisms of the leading unit, in
# build/distortion/budget.txt. Three ngspice runs at a time, one thread each,
# about five minutes at tt.
distortion: deps all layout
	OMP_NUM_THREADS=1 $(SIGNOFF) sim --out build/distortion benches/distortion.toml distortion \
	  --corner tt

# ---- Housekeeping ------------------------------------------------------------
clean:
	rm -rf $(BUILD)
