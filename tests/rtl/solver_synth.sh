#!/bin/bash
set -euo pipefail

# Cells and setup slack of ds_solver alone: yosys with the flow's Kogge-Stone carry map
# and ABC speed script on the slow RVT NLDM Liberty, then OpenSTA at 1 GHz with a 5%
# late derate. Prints "cells = N", "flops = N" and "slack_ps = S".
# The flow's extract_fa step is left out: it rebuilds adders as full-adder chains.
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/solver_rtl/synth
lib=$out/lib
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms
kit=$platform/asap7/lib/NLDM
export TMPDIR=/tmp

# LIBERTY
mkdir -p "$lib"
for name in AO_RVT_SS_nldm_211120 INVBUF_RVT_SS_nldm_220122 OA_RVT_SS_nldm_211120 \
            SIMPLE_RVT_SS_nldm_211120 SEQ_RVT_SS_nldm_220123; do
  target=$lib/asap7sc7p5t_$name.lib
  if [ ! -s "$target" ]; then
    if [ -f "$kit/asap7sc7p5t_$name.lib.gz" ]; then
      gunzip -c "$kit/asap7sc7p5t_$name.lib.gz" > "$target.part"
    else
      cp "$kit/asap7sc7p5t_$name.lib" "$target.part"
    fi
    mv "$target.part" "$target"
  fi
done
seq=$lib/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
logic=""
for file in "$lib"/*.lib; do
  [ "$file" = "$seq" ] || logic+=" -liberty $file"
done

# The flow's dont-use list, driver and load for asap7
dont_use="-dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*"
printf 'set_driving_cell BUFx2_ASAP7_75t_R\nset_load 3.898\n' > "$out/abc.constr"

# SYNTHESIS
rm -f "$out/cells.txt" "$out/ds_solver.v"
yosys -q -l "$out/yosys.log" -p "
  read_slang $root/rtl/ds_solver.sv --top ds_solver
  synth -top ds_solver -flatten -extra-map $platform/common/lcu_kogge_stone.v
  dfflibmap $dont_use -liberty $seq
  abc -D 1000 -script $FLOW_HOME/scripts/abc_speed.script -constr $out/abc.constr $dont_use $logic
  opt_clean
  tee -o $out/cells.txt stat
  write_verilog -noattr $out/ds_solver.v"

cells=$(awk '/^ +[0-9]+ +cells$/ {print $1; exit}' "$out/cells.txt")
flops=$(awk '/DFF/ {sum += $1} END {print sum + 0}' "$out/cells.txt")
[ -n "$cells" ] || { echo "no cell count in $out/cells.txt" >&2; exit 1; }

# TIMING
cat > "$out/sta.tcl" <<EOF
foreach file [glob $lib/*.lib] { read_liberty \$file }
read_verilog $out/ds_solver.v
link_design ds_solver
create_clock -name clk -period 1000 [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]
set_timing_derate -late 1.05
report_checks -path_delay max -digits 1 -fields {net fanout}
puts "worst_slack [sta::format_time [sta::worst_slack_cmd max] 1]"
exit
EOF
sta -no_init -exit "$out/sta.tcl" > "$out/sta.log" 2>&1 || true
slack=$(awk '/^worst_slack/ {print $2}' "$out/sta.log")
[ -n "$slack" ] || { echo "no slack in $out/sta.log" >&2; tail -20 "$out/sta.log" >&2; exit 1; }

echo "cells = $cells"
echo "flops = $flops"
echo "slack_ps = $slack"
