#!/bin/bash
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
rtl=$(realpath "${1:-$flow/../rtl/stave_ctrl.sv}")
folder=${2:-$flow/../build/flow}

fail() {
  echo "flow timing failed: $*" >&2
  exit 1
}

source "$flow/platform.sh"
require yosys openroad sta
present "$rtl" "$slow" "$fast" "$platform/lef/sg13g2_tech.lef" "$platform/lef/sg13g2_stdcell.lef"

mkdir -p "$folder"
folder=$(realpath "$folder")
cd "$folder"
rm -f synthesised.v netlist.v cells.txt ./*.log

# Yosys's abc can hang with a long TMPDIR
export TMPDIR=/tmp

# synthesis at the slow library, aimed at the code's half-cycle budget
yosys -q -l synthesis.log -p "read_liberty -lib $slow; read_slang $rtl; synth -top stave_ctrl -flatten; \
  dfflibmap -liberty $slow -dont_use sg13g2_dfrbp_2; abc -liberty $slow -D 10000; opt_clean; \
  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; insbuf -buf sg13g2_buf_1 A X; opt_clean; autoname; \
  check -assert; write_verilog -noattr synthesised.v" > /dev/null || fail "synthesis failed; see $folder/synthesis.log"
if grep -q "sg13g2_dl\|\$_DLATCH" synthesised.v; then fail "synthesis inferred a latch"; fi

# output buffers, then cell count and area
export TECH_LEF=$platform/lef/sg13g2_tech.lef CELL_LEF=$platform/lef/sg13g2_stdcell.lef
LIBERTY=$slow SYNTHESISED=synthesised.v NETLIST=netlist.v \
  openroad -no_init -no_splash -exit "$flow/buffer.tcl" > buffer.log 2>&1 || fail "buffering failed; see $folder/buffer.log"
[ -f netlist.v ] || fail "openroad wrote no netlist"
yosys -q -p "read_liberty -lib $slow; read_verilog netlist.v; hierarchy -top stave_ctrl; tee -o cells.txt stat -liberty $slow" \
  > cells.log 2>&1 || fail "the cell count failed; see $folder/cells.log"
cells=$(sed -nE 's/^ *([0-9]+) +[0-9.E+]* +cells$/\1/p; s/^ +Number of cells: +([0-9]+)$/\1/p' cells.txt | head -1)
area=$(sed -nE "s/^ *Chip area for module '\\\\stave_ctrl': ([0-9.]+)$/\1/p" cells.txt)
[[ "$cells" =~ ^[0-9]+$ ]] || fail "no cell count in $folder/cells.txt"
[[ "$area" =~ ^[0-9.]+$ ]] || fail "no area in $folder/cells.txt"
buffers=$(grep -c "^ *sg13g2_buf_4 " netlist.v || true)

# timing at each library
setups=()
holds=()
codes=()
for corner in slow fast; do
  liberty=$slow
  [ "$corner" = fast ] && liberty=$fast
  log=timing_$corner.log
  LIBERTY=$liberty NETLIST=netlist.v SDC=$flow/stave_ctrl.sdc CORNER=$corner \
    sta -no_init -no_splash -exit "$flow/timing.tcl" > "$log" 2>&1 || fail "sta failed at $corner; see $folder/$log"
  grep -q "^Error" "$log" && fail "sta reported an error at $corner; see $folder/$log"
  grep -qi "unconstrained\|no clock\|combinational loop" "$log" && fail "sta found untimed paths at $corner; see $folder/$log"
  [ "$(grep -c "slack (\(MET\|VIOLATED\))" "$log")" -ge 2 ] || fail "sta reported no setup or hold path at $corner"
  line=$(grep "^corner $corner setup " "$log") || fail "no slack line at $corner in $folder/$log"
  read -r _ _ _ setup _ hold _ code extra <<< "$line"
  number='^-?[0-9]+\.[0-9]+$'
  [[ "$setup" =~ $number && "$hold" =~ $number && "$code" =~ $number && -z "$extra" ]] \
    || fail "slack line not understood at $corner: $line"
  echo "$corner: setup slack $setup ns, hold slack $hold ns, code to registers $code ns"
  setups+=("$setup")
  holds+=("$hold")
  codes+=("$code")
done

worst() { printf '%s\n' "$@" | sort -g | head -1; }
echo "cells = $cells"
echo "output_buffers = $buffers"
echo "area_um2 = $area"
echo "setup_slack_ns = $(worst "${setups[@]}")"
echo "hold_slack_ns = $(worst "${holds[@]}")"
echo "code_slack_ns = $(worst "${codes[@]}")"
