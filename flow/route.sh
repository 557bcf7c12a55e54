#!/bin/bash
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
rtl=$(realpath "${1:-$flow/../rtl/stave_ctrl.sv}")
folder=${2:-${SIGNOFF_DIR:-$flow/../build/flow_route}}
start=$(date +%s)

fail() {
  echo "flow failed: $*" >&2
  exit 1
}

source "$flow/platform.sh"
require yosys openroad sta make
present "$rtl" "$slow" "$fast" "$FLOW_HOME/Makefile" "$flow/stave_ctrl.sdc"

mkdir -p "$folder"
folder=$(realpath "$folder")
cd "$folder"
rm -rf logs objects reports results flow.log cells.log routed.v timing_slow.log timing_fast.log stave_ctrl_flow.sdc times.txt

# The flow repairs what it times, so its SDC carries the derate as well.
cat > stave_ctrl_flow.sdc <<SDC
source $flow/stave_ctrl.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
SDC

# Yosys's abc can hang with a long TMPDIR.
export TMPDIR=/tmp

# synthesis to the final report, without the flow's own lvs
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/stave_ctrl.mk" WORK_HOME="$folder" NUM_CORES=2 \
  STAVE_RTL="$rtl" STAVE_SDC="$folder/stave_ctrl_flow.sdc" STAVE_FLOW="$flow" finish > flow.log 2>&1 \
  || fail "the flow stopped; see $folder/flow.log"

results=$folder/results/ihp-sg13g2/stave_ctrl/base
reports=$folder/reports/ihp-sg13g2/stave_ctrl/base
logs=$folder/logs/ihp-sg13g2/stave_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.v" "$results/6_final.spef" \
  "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
  [ -f "$file" ] || fail "the flow wrote no $file"
done

# violations after detailed routing
routing=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
antenna=$(sed -nE 's/.*ANT-0002\] Found ([0-9]+) net violations\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[[ "$antenna" =~ ^[0-9]+$ ]] || fail "no antenna check in $logs/5_2_route.log"

# cells and area
ODB=$results/6_final.odb NETLIST=$folder/routed.v openroad -no_init -no_splash -exit "$flow/cells.tcl" > cells.log 2>&1 \
  || fail "the cell count failed; see $folder/cells.log"
line=$(grep "^logic cells " cells.log) || fail "no cell count in $folder/cells.log"
read -r _ _ cells _ area _ core extra <<< "$line"
[[ "$cells" =~ ^[0-9]+$ && "$area" =~ ^[0-9.]+$ && "$core" =~ ^[0-9.]+$ && -z "$extra" ]] \
  || fail "cell count not understood: $line"

# routed timing, one library corner loaded at a time
setups=()
holds=()
number='^-?[0-9]+\.[0-9]+$'
for corner in slow fast; do
  liberty=$slow
  [ "$corner" = fast ] && liberty=$fast
  log=timing_$corner.log
  LIBERTY=$liberty NETLIST=$folder/routed.v SPEF=$results/6_final.spef SDC=$flow/stave_ctrl.sdc CORNER=$corner \
    sta -no_init -no_splash -exit "$flow/timing.tcl" > "$log" 2>&1 || fail "sta failed at $corner; see $folder/$log"
  grep -q "^Error\|^Warning.*spef" "$log" && fail "sta reported an error at $corner; see $folder/$log"
  grep -qi "unconstrained\|no clock\|combinational loop" "$log" && fail "sta found untimed paths at $corner; see $folder/$log"
  # The clock tree's dummy loads drive no net, so they alone may lack parasitics.
  awk '/^Found [0-9]+ unannotated drivers/ { listed = 1; found = 1; next }
    /^Found [0-9]+ partially unannotated drivers/ { partial = $2; listed = 0; next }
    listed && $1 !~ /^clkload[0-9]+\/[XY]$/ { other++ }
    END { exit !(found && partial == 0 && other == 0) }' "$log" \
    || fail "the parasitics leave nets out at $corner; see $folder/$log"
  [ "$(grep -c "slack (\(MET\|VIOLATED\))" "$log")" -ge 2 ] || fail "sta reported no setup or hold path at $corner"
  line=$(grep "^corner $corner setup " "$log") || fail "no slack line at $corner in $folder/$log"
  read -r _ _ _ setup _ hold _ code extra <<< "$line"
  [[ "$setup" =~ $number && "$hold" =~ $number && "$code" =~ $number && -z "$extra" ]] \
    || fail "slack line not understood at $corner: $line"
  echo "$corner: setup slack $setup ns, hold slack $hold ns, code to registers $code ns"
  setups+=("$setup")
  holds+=("$hold")
done

worst() { printf '%s\n' "$@" | sort -g | head -1; }
echo "cells = $cells"
echo "area_um2 = $area"
echo "core_area_um2 = $core"
echo "routing_violations = $routing"
echo "antenna_violations = $antenna"
echo "violations = $((routing + antenna))"
echo "setup_slack_ns = $(worst "${setups[@]}")"
echo "hold_slack_ns = $(worst "${holds[@]}")"
# times in a subshell would count only the subshell's children
times > times.txt
echo "cpu_minutes = $(tail -1 times.txt | awk '{ for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "%.1f", total / 60 }')"
echo "wall_minutes = $(awk -v s="$start" -v e="$(date +%s)" 'BEGIN { printf "%.1f", (e - s) / 60 }')"
