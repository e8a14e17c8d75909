# CLOCKS
# Both clocks come from one source and rise together at time 0, so clk to clk2x paths
# are timed as synchronous (no clock groups). Units are ps and fF.
set clk_period 1000
set clk2x_period 500
create_clock -name clk -period $clk_period [get_ports clk]
if {[llength [get_ports -quiet clk2x]]} {
  create_clock -name clk2x -period $clk2x_period [get_ports clk2x]
}

# PORTS
# Inputs arrive and outputs are taken at 30% of their clock's period, leaving 70% to the
# logic on every port path. The PHY's ports are on clk2x.
set io_share 0.3
set clk2x_inputs {}
set clk2x_outputs [get_ports -quiet {phy_code* phy_user table_swap*}]
set fast_inputs {}

# MODULES ALONE
# A datapath module synthesised as its own top has clk2x ports of its own. ramdac's clk
# inputs go straight into its clk2x look-up, so desmo_host must drive them from clk
# registers with at most one gate between. They are given 30% of the clk2x period.
switch -- [current_design] {
  gear84 {
    set clk2x_outputs [get_ports {half_*}]
  }
  ramdac {
    set clk2x_inputs [get_ports {bits* first user}]
    set clk2x_outputs [get_ports {codes* code_user swap}]
    set fast_inputs [get_ports {table_free* table_new direct direct_codes*}]
  }
}

set_input_delay [expr {$io_share * $clk_period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$io_share * $clk_period}] -clock clk [all_outputs]
if {[llength $clk2x_inputs]} {
  set_input_delay [expr {$io_share * $clk2x_period}] -clock clk2x $clk2x_inputs
}
if {[llength $clk2x_outputs]} {
  set_output_delay [expr {$io_share * $clk2x_period}] -clock clk2x $clk2x_outputs
}
if {[llength $fast_inputs]} {
  set_input_delay [expr {$io_share * $clk2x_period}] -clock clk $fast_inputs
}
