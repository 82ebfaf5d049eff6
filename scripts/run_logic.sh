#!/usr/bin/env bash
# Icarus run of the sequencer testbenches: prints the failures and the unknown outputs.
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
build="$root/build/logic"
rtl=("$root/rtl/arkos_clock_gate.sv" "$root/rtl/arkos_sequencer.sv")
part="${1:-both}"
case "$part" in
  sequencer|reset|both) ;;
  *) echo "usage: run_logic.sh [sequencer|reset|both]" >&2; exit 2 ;;
esac
mkdir -p "$build"

# value of "name = N" in a log, or a tool failure if the bench never printed it
result() {
  local value
  value="$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1)"
  if [[ -z "$value" ]]; then
    echo "run_logic: no '$1' line in $2" >&2
    exit 1
  fi
  echo "$value"
}

# The sequencer bench runs with the default RING_CLOCKS and with one shorter
# than the recharge, where ready comes back after receive.
failures=0
rings=(50 8)
[[ "$part" == reset ]] && rings=()
for ring in "${rings[@]}"; do
  iverilog -g2012 -Parkos_sequencer_tb.RING_CLOCKS="$ring" -o "$build/sequencer_ring$ring.vvp" \
    "$root/tests/rtl/arkos_sequencer_tb.sv" "${rtl[@]}"
  vvp -n "$build/sequencer_ring$ring.vvp" > "$build/sequencer_ring$ring.log"
  count="$(result failures "$build/sequencer_ring$ring.log")"
  if (( count > 0 )); then
    echo "run_logic: $count failures with RING_CLOCKS=$ring, see $build/sequencer_ring$ring.log" >&2
  fi
  failures=$(( failures + count ))
done

if [[ "$part" != sequencer ]]; then
  iverilog -g2012 -o "$build/reset.vvp" "$root/tests/rtl/reset_tb.sv" "${rtl[@]}"
  vvp -n "$build/reset.vvp" > "$build/reset.log"
  unknown="$(result unknown_outputs "$build/reset.log")"
fi

[[ "$part" != reset ]] && echo "failures = $failures"
[[ "$part" != sequencer ]] && echo "unknown_outputs = $unknown"
exit 0
