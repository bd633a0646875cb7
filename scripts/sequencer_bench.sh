#!/usr/bin/env bash
# usage: sequencer_bench.sh BENCH FIGURE...
set -euo pipefail

bench=${1:?bench name}
shift
[ $# -gt 0 ] || { echo "sequencer_bench: no figure named" >&2; exit 1; }
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/sequencer}")
mkdir -p "$work"
log=$work/$bench.log

case $bench in
  sequencer_tb) sources=("$root/benches/sequencer_tb.sv" "$root/model/hulmod_model.sv" "$root/rtl/hulmod_seq.sv") ;;
  sequencer_reset) sources=("$root/benches/sequencer_reset.sv" "$root/rtl/hulmod_seq.sv") ;;
  *) echo "sequencer_bench: unknown bench $bench" >&2; exit 1 ;;
esac

iverilog -g2012 -o "$work/$bench.vvp" -s "$bench" "${sources[@]}"
if ! (cd "$work" && vvp -n "$bench.vvp") >"$log" 2>&1; then
  cat "$log" >&2
  echo "$bench: the simulation failed" >&2
  exit 1
fi

# failures go to stderr, the figures to stdout
grep "^$bench:" "$log" >&2 || true
for figure in "$@"; do
  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")
  if [ "$(grep -c "^$figure = " "$log")" != 1 ] || [ -z "$value" ]; then
    cat "$log" >&2
    echo "$bench: no single '$figure' line in $log" >&2
    exit 1
  fi
  # a bench that made no check has passed nothing
  if [ "$figure" = checks ] && [ "$value" -eq 0 ]; then
    echo "$bench: no checks were made" >&2
    exit 1
  fi
  echo "$figure = $value"
done
