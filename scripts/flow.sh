#!/usr/bin/env bash
# ==============================================================================
# flow.sh  Stock ORFS flow and routed timing of the phase logic
# ==============================================================================
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
orfs=$work/orfs
results=$orfs/results/ihp-sg13g2/lpf_phases/base

die() {
  echo "flow: $*" >&2
  exit 1
}

# ---- Tools -------------------------------------------------------------------
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || die "$tool not found"
done
[[ -f $flow_home/Makefile ]] || die "no ORFS Makefile in $flow_home"
mkdir -p "$work"

# ---- Flow --------------------------------------------------------------------
# A fresh WORK_HOME every run, so nothing stale is read.
rm -rf "$orfs"
start=$SECONDS
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
  NUM_CORES=1 finish >"$work/flow.log" 2>&1 ||
  { tail -n 30 "$work/flow.log" >&2; die "ORFS flow failed, see $work/flow.log"; }
echo "ORFS flow took $((SECONDS - start)) s"

for file in 6_final.odb 6_final.sdc 6_final.spef; do
  [[ -s $results/$file ]] || die "missing $results/$file"
done

# ---- Timing at each corner -----------------------------------------------------
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_CORNER=$corner STA_LIBERTY=$liberty STA_ODB=$results/6_final.odb \
    STA_SDC=$results/6_final.sdc STA_SPEF=$results/6_final.spef \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" >"$work/sta_$corner.log" 2>&1 ||
    die "timing at the $corner corner failed, see $work/sta_$corner.log"
done

# ---- Figures -----------------------------------------------------------------
python3 benches/logic_figures.py flow --route "$orfs/logs/ihp-sg13g2/lpf_phases/base/5_2_route.json" \
  --timing "$work/sta_slow.log" "$work/sta_fast.log"
