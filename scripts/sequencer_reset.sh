#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/sequencer}")
mkdir -p "$work"
log=$work/sequencer_reset.log

iverilog -g2012 -o "$work/sequencer_reset.vvp" -s sequencer_reset \
  "$root/benches/sequencer_reset.sv" "$root/rtl/hulmod_seq.sv"
if ! (cd "$work" && vvp -n sequencer_reset.vvp) >"$log" 2>&1; then
  cat "$log" >&2
  echo "sequencer_reset: the simulation failed" >&2
  exit 1
fi

# unknown outputs are listed on stderr, the figure goes to stdout
grep '^sequencer_reset:' "$log" >&2 || true
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
if [ "$(grep -c '^unknown_outputs = ' "$log")" != 1 ] || [ -z "$unknown" ]; then
  cat "$log" >&2
  echo "sequencer_reset: no unknown_outputs line in $log" >&2
  exit 1
fi
echo "unknown_outputs = $unknown"
