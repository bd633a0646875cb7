#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
config=$root/flow/sequencer/config.mk
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
orfs=$work/orfs
mkdir -p "$work"

# a fresh flow every time, so that every figure comes from this run
rm -rf "$orfs"
mkdir -p "$orfs"
log=$work/sequencer_flow.log
start=$(date +%s)

# make runs in the work folder, so that files the tools drop in their working directory land there
flow_make() {
  (cd "$orfs" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$config" WORK_HOME="$orfs" FLOW_VARIANT=base NUM_CORES=2 "$@")
}
if ! flow_make finish >"$log" 2>&1; then
  tail -n 40 "$log" >&2
  echo "sequencer_flow: the flow failed, see $log" >&2
  exit 1
fi

results=$orfs/results/ihp-sg13g2/hulmod_seq/base
logs=$orfs/logs/ihp-sg13g2/hulmod_seq/base
reports=$orfs/reports/ihp-sg13g2/hulmod_seq/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [ -s "$file" ] || { echo "sequencer_flow: $file is missing" >&2; exit 1; }
done

# DRC violations left by the detailed router, from the flow's own metrics of that step
drc=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
value = metrics.get("detailedroute__route__drc_errors")
if not isinstance(value, int):
    sys.exit("no detailedroute__route__drc_errors in " + sys.argv[1])
print(value)
EOF
) || { echo "sequencer_flow: no DRC count" >&2; exit 1; }

# antenna violations on the final database
cat >"$work/antennas.tcl" <<EOF
read_db $results/6_final.odb
set count [check_antennas -report_file $work/antennas.rpt]
puts "antenna_violations = \$count"
EOF
antenna_out=$(cd "$work" && openroad -no_init -no_splash -threads 2 -exit "$work/antennas.tcl" 2>&1) \
  || { echo "$antenna_out" >&2; echo "sequencer_flow: check_antennas failed" >&2; exit 1; }
echo "$antenna_out" >"$work/antennas.log"
antennas=$(sed -n 's/^antenna_violations = \([0-9][0-9]*\)$/\1/p' <<<"$antenna_out")
[ -n "$antennas" ] || { echo "sequencer_flow: no antenna count, see $work/antennas.log" >&2; exit 1; }

# OpenSTA at one Liberty corner at a time
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  out=$(cd "$work" && SEQ_LIB=$lib SEQ_ODB=$results/6_final.odb SEQ_SPEF=$results/6_final.spef \
    SEQ_SDC_FILE=$root/flow/sequencer/constraint.sdc SEQ_CORNER=$corner \
    SEQ_REPORT=$work/sta_$corner.rpt \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/sequencer/sta.tcl" 2>&1) || {
    echo "$out" >&2; echo "sequencer_flow: STA at $corner failed" >&2; exit 1; }
  echo "$out" >"$work/sta_$corner.log"
  for kind in setup hold; do
    value=$(sed -n "s/^${kind}_slack_${corner}_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" <<<"$out")
    [ -n "$value" ] || { echo "sequencer_flow: no $kind slack at $corner, see $work/sta_$corner.log" >&2; exit 1; }
    slack[${kind}_$corner]=$value
  done
done

echo "sequencer_flow: flow and STA took $(( $(date +%s) - start )) s; work folder $work" >&2
echo "violations = $(( drc + antennas ))"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${slack[setup_$corner]}"
  echo "hold_slack_${corner}_ns = ${slack[hold_$corner]}"
done
