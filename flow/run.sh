#!/usr/bin/env bash
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
results=$work/results/ihp-sg13g2/begtwin_ctrl/base
logs=$work/logs/ihp-sg13g2/begtwin_ctrl/base
threads=${FLOW_THREADS:-2}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# FLOW
# With FLOW_REUSE=1 a routed engine in the same folder is kept while no file of rtl/ or flow/ is newer than it.
stamp=$work/flow.stamp
if [ "${FLOW_REUSE:-0}" = 1 ] && [ -e "$stamp" ] && [ -z "$(find "$root/rtl" "$root/flow" -type f -newer "$stamp")" ]; then
  echo "engine flow: the routed engine in $work is newer than rtl/ and flow/, kept" >&2
else
  rm -rf "$work" && mkdir -p "$work"
  start=$(date +%s)
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads" \
      >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "engine flow: the stock flow stopped, see $work/flow.log"
    exit 1
  fi
  echo "flow_minutes = $(( ($(date +%s) - start + 59) / 60 ))"
  touch "$stamp"
fi

for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.v 6_final.gds; do
  [ -s "$results/$file" ] || { echo "engine flow: $file is missing"; exit 1; }
done

# SLACK AND POWER AT EACH CORNER
# One corner a session, so that neither corner's latency leaks into the other. The SPEF is the flow's
# single extraction, so the corners differ in their cells only.
for corner in slow fast typical; do
  RESULTS="$results" CORNER="$corner" ENGINE_SDC="$root/flow/begtwin_ctrl.sdc" openroad -no_init -no_splash -exit "$root/flow/timing.tcl" \
    >"$work/timing_$corner.log" 2>&1 || { tail -n 20 "$work/timing_$corner.log"; echo "engine flow: timing at $corner failed"; exit 1; }
done

read_figure() {
  local value
  value=$(sed -n "s/^$1 = \([-0-9.eE+]*\)$/\1/p" "$2" | tail -n 1)
  [ -n "$value" ] || { echo "engine flow: no $1 in $2" >&2; return 1; }
  echo "$value"
}

worst() {
  awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a + 0 < b + 0) ? a : b }'
}

setup_slow=$(read_figure setup_slack "$work/timing_slow.log") || exit 1
setup_fast=$(read_figure setup_slack "$work/timing_fast.log") || exit 1
hold_slow=$(read_figure hold_slack "$work/timing_slow.log") || exit 1
hold_fast=$(read_figure hold_slack "$work/timing_fast.log") || exit 1
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "setup_slack_ns = $(worst "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worst "$hold_slow" "$hold_fast")"

# ROUTING
violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]*\).*/\1/p' "$logs/5_2_route.json")
[ -n "$violations" ] || { echo "engine flow: no violation count in 5_2_route.json"; exit 1; }
echo "route_violations = $violations"

# POWER
power=$(read_figure power_mw "$work/timing_typical.log") || exit 1
echo "power_mw = $power"

# IDLE POWER
# The routed netlist runs with the real-number model in Icarus through calibration, and a VCD of the output
# path alone after CALDONE sets every net's activity at the typical corner. A window in which the gated clock
# moved or a word was not valid is not the idle state, so the script fails on it.
stdcell=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
if ! iverilog -g2012 -l "$stdcell/sg13g2_stdcell.v" -l "$stdcell/sg13g2_udp.v" -o "$work/engine_idle.vvp" \
    "$results/6_final.v" "$root/model/begtwin_model.sv" "$root/tb/engine_idle.sv" >"$work/engine_idle_build.log" 2>&1; then
  tail -n 20 "$work/engine_idle_build.log"; echo "engine flow: the routed netlist did not compile"; exit 1
fi
vvp -n "$work/engine_idle.vvp" +vcd="$work/engine_idle.vcd" >"$work/engine_idle.log" 2>&1 ||
  { tail -n 20 "$work/engine_idle.log"; echo "engine flow: the idle simulation failed"; exit 1; }
gated_edges=$(read_figure gated_edges "$work/engine_idle.log") || exit 1
invalid_words=$(read_figure invalid_words "$work/engine_idle.log") || exit 1
word_changes=$(read_figure word_changes "$work/engine_idle.log") || exit 1
window=$(read_figure window_ns "$work/engine_idle.log") || exit 1
if [ "$gated_edges" != 0 ] || [ "$invalid_words" != 0 ] || [ "$word_changes" = 0 ]; then
  echo "engine flow: idle window with $gated_edges gated clock edges, $invalid_words invalid and $word_changes changed words"
  exit 1
fi
echo "idle_window_ns = $window"
echo "idle_word_changes = $word_changes"

RESULTS="$results" ENGINE_SDC="$root/flow/begtwin_ctrl.sdc" VCD="$work/engine_idle.vcd" VCD_SCOPE=engine_idle/dut \
  openroad -no_init -no_splash -exit "$root/flow/idle_power.tcl" >"$work/idle_power.log" 2>&1 ||
  { tail -n 20 "$work/idle_power.log"; echo "engine flow: idle power failed"; exit 1; }
unannotated=$(sed -n 's/^unannotated *\([0-9]*\)$/\1/p' "$work/idle_power.log")
[ "$unannotated" = 0 ] || { echo "engine flow: ${unannotated:-an unknown number of} pins without activity from the VCD"; exit 1; }
idle_power=$(read_figure idle_power_mw "$work/idle_power.log") || exit 1
echo "idle_power_mw = $idle_power"
