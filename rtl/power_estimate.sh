#!/bin/sh
# No wires and no clock tree, so the figure is a lower estimate.
set -e
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
OUT=build/power
mkdir -p $OUT

# SYNTHESIS
# The low-power isolation cells are not for general logic.
yosys -q -l $OUT/synth.log -p "
  read_slang rtl/birpipe_digital.sv --top birpipe_digital
  synth -top birpipe_digital -flatten
  dfflibmap -liberty $LIB
  abc -liberty $LIB -dont_use sky130_fd_sc_hd__lpflow_*
  opt_clean
  tee -o $OUT/cells.txt stat -liberty $LIB
  write_verilog -noattr $OUT/birpipe_digital.v"

# POWER
# Thermometer inputs toggle at the given activity per cycle; the host's control inputs are quiet.
cat > $OUT/power.tcl <<TCL
read_liberty $LIB
read_verilog $OUT/birpipe_digital.v
link_design birpipe_digital
create_clock -name clk -period 100 [get_ports clk]
set_load 0.005 [all_outputs]
foreach activity {0.1 0.5} {
  set_power_activity -input -activity \$activity
  set_power_activity -input_ports [get_ports {rst_n pd cal_req w_we w_addr* w_wdata*}] -activity 0.0
  puts "input activity \$activity"
  report_power
}
TCL
sta -no_init -exit $OUT/power.tcl | tee $OUT/power.txt | grep -E "^(input activity|Sequential|Combinational|Total)"
grep -E "cells$|dfr|dfs|Chip area" $OUT/cells.txt
