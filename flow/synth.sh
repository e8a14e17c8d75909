#!/bin/bash
set -euo pipefail

# flow/synth.sh [TOP] synthesises desmo_host when run bare.
root=$(cd "$(dirname "$0")/.." && pwd)
top=${1:-desmo_host}
flow=${FLOW_HOME:?FLOW_HOME is not set}
work=$root/build/synth/$top
lib=$root/build/synth/lib
results=$work/results/asap7/$top/base
reports=$work/reports/asap7/$top/base

fail() {
  echo "synth.sh: $*" >&2
  exit 1
}

# the work area below is removed by name
[[ $top =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]] || fail "$top is not a module name"

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp

# FLOW SYNTHESIS
# The flow only tracks the sources and Liberty, so an old netlist would outlive a change
# to the config or the SDC. Every run starts from an empty work area.
rm -rf "$work"
mkdir -p "$work/runtime"
chmod 700 "$work/runtime"
overrides=()
if [ $# -gt 0 ]; then
  overrides+=("DESIGN_NAME=$top")
fi

# A calling make passes its own command-line variables (CORNER=ss, for one) down through
# MAKEFLAGS, where they would override the flow config, so they are dropped here.
unset MAKEFLAGS MFLAGS MAKELEVEL
flow_log=$work/flow.log
if ! XDG_RUNTIME_DIR=$work/runtime make -f "$flow/Makefile" \
       DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "${overrides[@]}" synth \
       > "$flow_log" 2>&1; then
  fail "flow synthesis failed, see $flow_log"
fi
netlist=$results/1_2_yosys.v
sdc=$results/1_2_yosys.sdc
stat=$reports/synth_stat.txt
for file in "$netlist" "$sdc" "$stat"; do
  [ -s "$file" ] || fail "no $file after the flow, see $flow_log"
done

# CELL COUNTS
# The last section of the report holds the whole design. Its cell lines must add up to
# the total, so a line the pattern misses fails the run.
counts=$(awk '/^=== / {cells = ""; listed = 0; flops = 0}
              $1 ~ /^[0-9]+$/ && $NF == "cells" {cells = $1}
              $1 ~ /^[0-9]+$/ && $NF ~ /_ASAP7_/ {listed += $1}
              $1 ~ /^[0-9]+$/ && $NF ~ /^[A-Z_]*DFF/ {flops += $1}
              END {print cells, listed, flops}' "$stat")
read -r cells listed flops <<< "$counts"
if [ -z "$cells" ] || [ "$cells" != "$listed" ]; then
  fail "cell lines in $stat do not add up to the total (${cells:-none} against $listed)"
fi

# LIBERTY
# The flow's slow corner files, unzipped for OpenSTA. The kit's FAKE multi-bit flop
# files are left out, as the flow leaves them out without flop clustering.
mkdir -p "$lib"
for source in "$flow"/platforms/asap7/lib/NLDM/asap7sc7p5t_*_RVT_SS_nldm_2*; do
  [ -e "$source" ] || fail "no slow corner Liberty in $flow/platforms/asap7/lib/NLDM"
  name=$(basename "$source" .gz)
  target=$lib/$name
  if [ ! -s "$target" ]; then
    case $source in
      *.gz) gunzip -c "$source" > "$target.$$.part" ;;
      *) cp "$source" "$target.$$.part" ;;
    esac
    mv "$target.$$.part" "$target"
  fi
done
libs=("$lib"/*.lib)
[ -s "$lib/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib" ] || fail "no SEQ SS Liberty in $lib"

# TIMING
# The flow's SDC sources the project constraints through DESMO_SDC and adds the derate.
export DESMO_SDC=$root/flow/desmo_host.sdc
sta_log=$work/sta.log
cat > "$work/sta.tcl" <<TCL
foreach file [list ${libs[*]}] { read_liberty \$file }
read_verilog $netlist
link_design $top
read_sdc $sdc
check_setup -unconstrained_endpoints -verbose > $work/unconstrained.txt
report_checks -path_delay max -format full_clock -digits 1 > $work/setup.txt
report_checks -path_delay min -format full_clock -digits 1 > $work/hold.txt
puts "sta.setup_slack_s = [sta::worst_slack_cmd max]"
puts "sta.hold_slack_s = [sta::worst_slack_cmd min]"
TCL
if ! sta -no_init -no_splash -exit "$work/sta.tcl" > "$sta_log" 2>&1; then
  fail "OpenSTA failed, see $sta_log"
fi
setup=$(awk '/^sta.setup_slack_s = / {print $3}' "$sta_log")
hold=$(awk '/^sta.hold_slack_s = / {print $3}' "$sta_log")
if [ -z "$setup" ] || [ -z "$hold" ]; then
  fail "no slack in $sta_log"
fi

# check_setup lists one unconstrained endpoint a line, indented
unconstrained=$(grep -c '^  ' "$work/unconstrained.txt" || true)

echo "synth.cells = $cells"
echo "synth.flops = $flops"
echo "synth.unconstrained_endpoints = $unconstrained"
if [ "$unconstrained" -gt 0 ]; then
  fail "unconstrained endpoints, listed in $work/unconstrained.txt"
fi
awk -v s="$setup" 'BEGIN {printf "synth.setup_slack_ns = %.3f\n", s * 1e9}'
awk -v s="$hold" 'BEGIN {printf "synth.hold_slack_ns = %.3f\n", s * 1e9}'
