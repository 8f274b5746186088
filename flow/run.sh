#!/usr/bin/env bash
# Sequencer through the stock flow: prints slack_slow_ns, slack_fast_ns, route_violations and power_uw.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
work=${1:?"usage: flow/run.sh WORK_FOLDER"}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# The flow writes thousands of files, so keep it out of every tracked folder.
if [ -n "$(git -C "$root" ls-files -- "$work" 2>/dev/null)" ]; then
  echo "flow: $work holds tracked files" >&2
  exit 1
fi

# fresh flow folder
orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"
results=$orfs/results/ihp-sg13g2/sequencer/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

# A whole run takes under 2 minutes on 2 cores, so 8 minutes means a hang, and each
# openroad session below takes seconds.
if ! (cd "$orfs" && timeout 480 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" \
      WORK_HOME="$orfs" NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1); then
  echo "flow: stock flow failed, see $work/flow.log" >&2
  exit 1
fi
for file in 6_final.odb 6_final.spef 6_final.v; do
  if [ ! -s "$results/$file" ]; then
    echo "flow: $file missing" >&2
    exit 1
  fi
done

number='^-?[0-9]+(\.[0-9]+)?$'

# slack at each Liberty corner, one loaded at a time
corner_slack() {
  local corner=$1 lib=$2 log=$work/slack_$1.log setup hold
  if ! CORNER_LIB=$libs/$lib RESULTS=$results SEQUENCER_SDC=$here/sequencer.sdc REPORT=$work/$corner \
       timeout 60 openroad -no_init -exit "$here/corner_slack.tcl" > "$log" 2>&1; then
    echo "flow: timing at $corner failed, see $log" >&2
    return 1
  fi
  setup=$(awk '$1 == "setup_ns" { print $2 }' "$log")
  hold=$(awk '$1 == "hold_ns" { print $2 }' "$log")
  if ! [[ $setup =~ $number && $hold =~ $number ]]; then
    echo "flow: no slack read at $corner, see $log" >&2
    return 1
  fi
  awk -v setup="$setup" -v hold="$hold" 'BEGIN { print (setup < hold) ? setup : hold }'
}
slow=$(corner_slack slow sg13g2_stdcell_slow_1p08V_125C.lib)
fast=$(corner_slack fast sg13g2_stdcell_fast_1p32V_m40C.lib)

# routing violations
if ! RESULTS=$results REPORT=$work/route_drc.rpt \
     timeout 60 openroad -no_init -exit "$here/route_check.tcl" > "$work/route_check.log" 2>&1; then
  echo "flow: routing check failed, see $work/route_check.log" >&2
  exit 1
fi
violations=$(awk '$1 == "violations" { print $2 }' "$work/route_check.log")
if ! [[ $violations =~ ^[0-9]+$ ]]; then
  echo "flow: no violation count read, see $work/route_check.log" >&2
  exit 1
fi

# power at the typical Liberty corner
# The activity is that of the routed netlist simulated at gate level over two scanning
# frames at 12.8 kHz (100 Hz frames) with EN and RST_N high, so every net toggles as it
# does in normal operation. Power-down and the wake frames are left out.
vcd=$work/power.vcd
rm -f "$vcd"
if ! iverilog -g2012 -o "$work/power_tb.vvp" "$here/power_tb.v" "$results/6_final.v" \
       "$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v" > "$work/power_sim.log" 2>&1 \
   || ! timeout 60 vvp -n "$work/power_tb.vvp" +vcd="$vcd" >> "$work/power_sim.log" 2>&1 \
   || ! grep -q "frames scanned" "$work/power_sim.log" || [ ! -s "$vcd" ]; then
  echo "flow: gate-level simulation for power failed, see $work/power_sim.log" >&2
  exit 1
fi
if ! CORNER_LIB=$libs/sg13g2_stdcell_typ_1p20V_25C.lib RESULTS=$results VCD=$vcd \
     SEQUENCER_SDC=$here/sequencer.sdc REPORT=$work/power_typ \
     timeout 60 openroad -no_init -exit "$here/power.tcl" > "$work/power.log" 2>&1; then
  echo "flow: power at typ failed, see $work/power.log" >&2
  exit 1
fi
power=$(awk '$1 == "total_w" { printf "%.4f", $2 * 1e6 }' "$work/power.log")
if ! [[ $power =~ $number ]]; then
  echo "flow: no power read, see $work/power.log" >&2
  exit 1
fi

echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
echo "route_violations = $violations"
echo "power_uw = $power"
