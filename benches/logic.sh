#!/usr/bin/env bash
# ==============================================================================
# logic.sh  Icarus benches of the phase logic, RTL and gates
# ==============================================================================
set -euo pipefail

stdcell=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cell_models=("$stdcell/verilog/sg13g2_stdcell.v" "$stdcell/verilog/sg13g2_udp.v")
work=${SIGNOFF_DIR:-build/logic}

die() {
  echo "logic: $*" >&2
  exit 1
}

# ---- Tools and sources -------------------------------------------------------
for tool in iverilog vvp yosys python3; do
  command -v "$tool" >/dev/null || die "$tool not found"
done
for file in rtl/lpf_phases.sv model/lpf_model.sv benches/logic_tb.sv benches/reset_tb.sv \
            scripts/lpf_phases.tcl "$liberty" "${cell_models[@]}"; do
  [[ -f $file ]] || die "missing $file"
done
mkdir -p "$work"

# ---- Gate netlist ------------------------------------------------------------
# The mapping of `make all`, written out as Verilog for the kit's cell models.
# abc hangs when TMPDIR is long, so it is pinned to /tmp.
PHASES_LIBERTY=$liberty PHASES_JSON=$work/lpf_phases.json TMPDIR=/tmp \
  yosys -q -l "$work/yosys.log" -c scripts/lpf_phases.tcl >/dev/null || die "synthesis failed"
yosys -q -p "read_json $work/lpf_phases.json; write_verilog -noattr $work/lpf_phases_gates.v" \
  >/dev/null || die "netlist write failed"

# ---- Compile -----------------------------------------------------------------
# The cell models draw "sorry" notes on their specify blocks, which carry zero
# delays. A real error still stops iverilog with a non-zero status.
compile() {
  local name=$1
  shift
  iverilog -g2012 -o "$work/$name.vvp" "$@" >"$work/$name.compile.log" 2>&1 ||
    { cat "$work/$name.compile.log" >&2; die "compile of $name failed"; }
}

compile logic_rtl   benches/logic_tb.sv rtl/lpf_phases.sv model/lpf_model.sv
compile logic_gates benches/logic_tb.sv "$work/lpf_phases_gates.v" "${cell_models[@]}" model/lpf_model.sv
compile reset_rtl   benches/reset_tb.sv rtl/lpf_phases.sv
compile reset_gates benches/reset_tb.sv "$work/lpf_phases_gates.v" "${cell_models[@]}"

# ---- Run ---------------------------------------------------------------------
# Each bench prints its count as its last line, so a bench that stops early
# leaves no figure and fails here.
run() {
  local name=$1 log=$2
  shift 2
  vvp -n "$work/$name.vvp" "$@" >"$work/$log.log" 2>&1 </dev/null || die "$log stopped"
  grep -E '^(FAIL|UNKNOWN)' "$work/$log.log" | head -n 20 | sed "s/^/$log: /" || true
}

run logic_rtl   logic_rtl
run logic_gates logic_gates
run reset_rtl   reset_rtl_running
run reset_rtl   reset_rtl_stopped   +stopped
run reset_gates reset_gates_running
run reset_gates reset_gates_stopped +stopped

for log in logic_rtl logic_gates; do
  echo "$log: $(grep -E '^ph1 window' "$work/$log.log" || true)"
  grep -E '^vtune' "$work/$log.log" | sed "s/^/$log: /" || true
  grep -E '^release' "$work/$log.log" | sed "s/^/$log: /" || true
done
for log in reset_rtl_running reset_rtl_stopped reset_gates_running reset_gates_stopped; do
  echo "$log: $(grep -E 'samples$' "$work/$log.log" || true)"
done

# ---- Figures -----------------------------------------------------------------
python3 benches/logic_figures.py bench \
  --failures "$work/logic_rtl.log" "$work/logic_gates.log" \
  --unknown "$work/reset_rtl_running.log" "$work/reset_rtl_stopped.log" \
            "$work/reset_gates_running.log" "$work/reset_gates_stopped.log"
