#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/sequencer}")
mkdir -p "$work"
log=$work/sequencer_tb.log

iverilog -g2012 -o "$work/sequencer_tb.vvp" -s sequencer_tb \
  "$root/benches/sequencer_tb.sv" "$root/model/hulmod_model.sv" "$root/rtl/hulmod_seq.sv"
if ! (cd "$work" && vvp -n sequencer_tb.vvp) >"$log" 2>&1; then
  cat "$log" >&2
  echo "sequencer_tb: the simulation failed" >&2
  exit 1
fi

# failures go to stderr, the figures to stdout
grep '^sequencer_tb:' "$log" >&2 || true
checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$log")
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
if [ "$(grep -c '^failures = ' "$log")" != 1 ] || [ -z "$failures" ] || [ -z "$checks" ] || [ "$checks" -eq 0 ]; then
  cat "$log" >&2
  echo "sequencer_tb: no checks or failures line in $log" >&2
  exit 1
fi
echo "checks = $checks"
echo "failures = $failures"
