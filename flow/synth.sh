#!/bin/bash
set -euo pipefail

# ARGUMENTS
# flow/synth.sh [TOP [SOURCE...]] takes desmo_host and rtl/*.sv when run bare.
root=$(cd "$(dirname "$0")/.." && pwd)
top=${1:-desmo_host}
if [ $# -gt 1 ]; then
  shift
  sources=("$@")
else
  sources=("$root"/rtl/*.sv)
fi
out=${SYNTH_OUT:-$root/build/synth}
lib=$out/lib
kit=${FLOW_HOME:?FLOW_HOME is not set}/platforms/asap7/lib/NLDM

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp

# LIBERTY
# Slow corner copies, unzipped outside the work tree's sources.
mkdir -p "$lib"
for name in AO_RVT_SS_nldm_211120 INVBUF_RVT_SS_nldm_220122 OA_RVT_SS_nldm_211120 \
            SIMPLE_RVT_SS_nldm_211120 SEQ_RVT_SS_nldm_220123; do
  target=$lib/asap7sc7p5t_$name.lib
  if [ ! -s "$target" ]; then
    if [ -f "$kit/asap7sc7p5t_$name.lib.gz" ]; then
      gunzip -c "$kit/asap7sc7p5t_$name.lib.gz" > "$target.$$.part"
    else
      cp "$kit/asap7sc7p5t_$name.lib" "$target.$$.part"
    fi
    mv "$target.$$.part" "$target"
  fi
done
libs=("$lib"/*.lib)
liberty_args=""
read_cells=""
for file in "${libs[@]}"; do
  liberty_args+=" -liberty $file"
  read_cells+="read_liberty -lib $file; "
done
# the kit's flow leaves these out as well
dont_use="-dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*"

# SYNTHESIS
# Adders map to Kogge-Stone carries, as the kit's flow maps them by default.
# ABC maps with its own script for 1 ns, a BUFx2 driver and a 3.9 fF load (the kit's
# values), and buffers and sizes the result, so the count includes those buffers. The
# kit's speed script gave counts that moved by a third between near-equal designs.
netlist=$out/$top.v
printf "set_driving_cell BUFx2_ASAP7_75t_R\nset_load 3.898\n" > "$out/$top.abc.constr"
yosys -q -l "$out/$top.yosys.log" -p "
  $read_cells
  read_slang ${sources[*]}
  hierarchy -check -top $top
  synth -top $top -flatten -extra-map ${FLOW_HOME}/platforms/common/lcu_kogge_stone.v
  dfflibmap -liberty $lib/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib $dont_use
  abc -D 1000 -constr $out/$top.abc.constr $liberty_args $dont_use
  opt_clean -purge
  hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
  check -assert -mapped
  tee -o $out/$top.stat stat $liberty_args
  write_verilog -noattr $netlist
" > /dev/null || { echo "synth.sh: yosys failed, see $out/$top.yosys.log" >&2; exit 1; }
cells=$(awk '/^ +[0-9]+ .*cells$/ {print $1; exit}' "$out/$top.stat")
if [ -z "$cells" ]; then
  echo "synth.sh: no cell count in $out/$top.stat" >&2
  exit 1
fi

# TIMING
# One corner in the session: slow libraries, late derate 1.05 and early 0.95.
cat > "$out/$top.sta.tcl" <<TCL
foreach file [list ${libs[*]}] { read_liberty \$file }
read_verilog $netlist
link_design $top
read_sdc $root/flow/desmo_host.sdc
set_timing_derate -late 1.05
set_timing_derate -early 0.95
check_setup -unconstrained_endpoints -verbose > $out/$top.unconstrained
report_checks -path_delay max -format full_clock -digits 1 > $out/$top.setup
report_checks -path_delay min -format full_clock -digits 1 > $out/$top.hold
puts "sta.setup_slack_s = [sta::worst_slack_cmd max]"
puts "sta.hold_slack_s = [sta::worst_slack_cmd min]"
TCL
if ! sta -no_init -no_splash -exit "$out/$top.sta.tcl" > "$out/$top.sta.log" 2>&1; then
  echo "synth.sh: OpenSTA failed, see $out/$top.sta.log" >&2
  exit 1
fi
setup=$(awk '/^sta.setup_slack_s = / {print $3}' "$out/$top.sta.log")
hold=$(awk '/^sta.hold_slack_s = / {print $3}' "$out/$top.sta.log")
if [ -z "$setup" ] || [ -z "$hold" ]; then
  echo "synth.sh: no slack in $out/$top.sta.log" >&2
  exit 1
fi
# check_setup lists one unconstrained endpoint a line, indented
unconstrained=$(grep -c '^  ' "$out/$top.unconstrained" || true)

echo "synth.cells = $cells"
echo "synth.unconstrained_endpoints = $unconstrained"
if [ "$unconstrained" -gt 0 ]; then
  echo "synth.sh: unconstrained endpoints, listed in $out/$top.unconstrained" >&2
  exit 1
fi
awk -v s="$setup" 'BEGIN {printf "synth.setup_slack_ns = %.3f\n", s * 1e9}'
awk -v s="$hold" 'BEGIN {printf "synth.hold_slack_ns = %.3f\n", s * 1e9}'
