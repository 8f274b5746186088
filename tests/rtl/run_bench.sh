#!/bin/sh
# Sequencer testbench under Icarus, printing failures = N for signoff
set -u
out=${SIGNOFF_DIR:-build/rtl}
log=$out/sequencer_tb.log
mkdir -p "$out" || exit 1

# Compile
iverilog -g2012 -o "$out/sequencer_tb.vvp" rtl/sequencer.sv tests/rtl/sequencer_tb.sv || exit 1

# Run
# The bench takes well under a second. Its own 20000-tick limit can't stop a
# zero-delay loop, which never advances time, so vvp is killed after 120 s.
timeout 120 vvp -n "$out/sequencer_tb.vvp" > "$log" 2>&1
status=$?
case $status in
  0 | 1) ;;
  124) echo "vvp timed out after 120 s, see $log" >&2; exit 1 ;;
  *) echo "vvp ended with status $status, see $log" >&2; exit 1 ;;
esac

# Summary
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed, [0-9]+ unknown outputs$' "$log" | tail -n 1)
if [ -z "$summary" ]; then
  echo "no summary line in $log" >&2
  exit 1
fi
set -- $summary
passed=$1
failures=$(($3 + $5))

# Status 1 is the testbench's own $fatal, which must come with a failure.
if [ "$passed" -eq 0 ] || { [ "$status" -eq 1 ] && [ "$failures" -eq 0 ]; }; then
  echo "vvp ended with status $status after $summary, see $log" >&2
  exit 1
fi

grep -E '^(FAIL|UNKNOWN) ' "$log" | head -n 20 >&2
echo "$summary"
echo "failures = $failures"
