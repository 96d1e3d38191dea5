#!/usr/bin/env bash
# Pre-flow timing estimate of rudi_logic at the slow Liberty corner
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/rtl/timing
mkdir -p "$out"
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
lcu=${FLOW_HOME:?FLOW_HOME is not set}/platforms/common/lcu_kogge_stone.v
abc_script=$FLOW_HOME/scripts/abc_speed.script
for file in "$lib" "$lcu" "$abc_script"; do
    [ -f "$file" ] || { echo "timing: $file is missing" >&2; exit 1; }
done
for tool in yosys sta; do
    command -v "$tool" >/dev/null || { echo "timing: $tool is missing" >&2; exit 1; }
done

# Map to sky130_fd_sc_hd with the flow's adder map and speed script
echo "timing: yosys to sky130_fd_sc_hd at ss_100C_1v60"
yosys -q -l "$out/yosys.log" -p "read_slang rtl/*.sv --top rudi_logic; \
    synth -top rudi_logic -flatten -extra-map $lcu; \
    dfflibmap -liberty $lib; abc -D 8000 -script $abc_script -liberty $lib; opt_clean; \
    hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
    write_verilog -noattr $out/netlist.v" >/dev/null

# The word clock comes from the divider flop in rudi_deser
divider=$(grep -B3 '\.Q(\\deser\.word_clk )' "$out/netlist.v" | sed -n 's/.*sky130_fd_sc_hd__dfrtp_[0-9] \([^ ]*\) (.*/\1/p')
[ -n "$divider" ] || { echo "timing: the word clock divider was not found" >&2; exit 1; }

# Report the worst data path into each clock's flops; reset recovery is left to the flow's buffering
cat > "$out/sta.tcl" <<TCL
read_liberty $lib
read_verilog $out/netlist.v
link_design rudi_logic
create_clock -name ref -period 8 [get_ports ref_clk]
create_clock -name div -period 4 [get_ports clk_div]
create_generated_clock -name word -source [get_ports clk_div] -divide_by 2 [get_pins {$divider/Q}]
set_clock_groups -asynchronous -group {ref} -group {div word}
set_false_path -to [get_pins -hierarchical */RESET_B]
set_false_path -to [get_pins -hierarchical */SET_B]
foreach clock {ref div word} {
  set path [find_timing_paths -path_delay max -to [all_registers -clock \$clock -data_pins] -group_path_count 1]
  puts [format "setup_slack_%s_ns = %.2f" \$clock [get_property \$path slack]]
}
TCL
echo "timing: OpenSTA, ideal clocks, no wires, no sizing"
sta -exit "$out/sta.tcl" > "$out/sta.log" 2>&1 || { cat "$out/sta.log" >&2; exit 1; }
grep -E '^setup_slack_' "$out/sta.log"
[ "$(grep -c '^setup_slack_' "$out/sta.log")" -eq 3 ] || { echo "timing: missing figures" >&2; exit 1; }
