#!/usr/bin/env bash
# sopra_seq's self-checking bench around the real-number model, in Icarus
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)

settle_cycles=$(make -s --no-print-directory -C "$root" settle-cycles)
if ! [[ $settle_cycles =~ ^[1-9][0-9]*$ ]]; then
  echo "seq_bench: SETTLE_CYCLES from the Makefile is '$settle_cycles'" >&2
  exit 1
fi

# run folder
work=${SIGNOFF_DIR:-$root/build/seq_bench}/bench
rm -rf "$work"
mkdir -p "$work"

sources=("$root/rtl/sopra_seq.sv" "$root/model/sopra_delay_model.sv" "$root/benches/seq/seq_tb.sv")
if ! iverilog -g2012 -Wall -s seq_tb -P "seq_tb.SETTLE_CYCLES=$settle_cycles" \
    -o "$work/seq_tb.vvp" "${sources[@]}" > "$work/iverilog.log" 2>&1; then
  cat "$work/iverilog.log" >&2
  echo "seq_bench: iverilog failed" >&2
  exit 1
fi
if ! vvp -n "$work/seq_tb.vvp" > "$work/seq_tb.log" 2>&1; then
  tail -n 20 "$work/seq_tb.log" >&2
  echo "seq_bench: vvp failed" >&2
  exit 1
fi

# A bench cut short by the watchdog or a crash never prints its end line, and its counts are
# not figures.
log=$work/seq_tb.log
grep -E '^(FAIL|UNKNOWN) ' "$log" | tr '=' ':' || true
if ! grep -qx 'seq_tb: end' "$log"; then
  tail -n 5 "$log" >&2
  echo "seq_bench: the bench did not reach its end" >&2
  exit 1
fi
for name in failures unknown_outputs; do
  lines=$(grep -cE "^$name = [0-9]+\$" "$log" || true)
  if [[ $lines != 1 ]]; then
    echo "seq_bench: $lines lines of '$name = N' in the bench's log, not one" >&2
    exit 1
  fi
done
checks=$(sed -n 's/^seq_tb: \([0-9]*\) checks$/\1/p' "$log")
if [[ -z $checks || $checks == 0 ]]; then
  echo "seq_bench: the bench made no checks" >&2
  exit 1
fi
grep -E '^(failures|unknown_outputs) = [0-9]+$' "$log"
echo "seq_bench: $checks checks, SETTLE_CYCLES = $settle_cycles, log in $log" >&2
