# OpenSTA timing of a routed block from our Liberty, one corner per run (block/run.py):
#   sta -exit -no_init block/sta.tcl   with env STA_LIB, STA_VERILOG, STA_TOP, STA_CLOCK_PINS,
#   STA_VDDL_PORTS
# The clock pins are the first flop of every counter chain (the others are ripple clocks).
# VDDL-domain ports (block/run.py vddl_ports) belong to the free-running ring: they get a
# virtual clock asynchronous to the 1.2 V one, no output requirement, and the longest path
# from them (through the VDDL cells and the converter) is reported, not checked against 20 ns.
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_VERILOG)
link_design $::env(STA_TOP)
set n 0
foreach pin $::env(STA_CLOCK_PINS) {
  create_clock -name clk$n -period 20 [get_pins $pin]
  incr n
}
set vddl [get_ports -quiet $::env(STA_VDDL_PORTS)]
create_clock -name vddl_ring -period 1e9
set_clock_groups -asynchronous -group [get_clocks clk*] -group [get_clocks vddl_ring]
set_input_delay 0 -clock clk0 [delete_from_list [delete_from_list [all_inputs] [get_ports -quiet REFCLK]] $vddl]
set_input_delay 0 -clock vddl_ring [delete_from_list $vddl [all_outputs]]
set_output_delay 0 -clock clk0 [delete_from_list [all_outputs] $vddl]
set_load 0.005 [all_outputs]
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "LHC_STA_WNS [sta::worst_slack -max]"
puts "LHC_STA_WHS [sta::worst_slack -min]"
set vmax 0
foreach pe [find_timing_paths -unconstrained -path_delay max -group_path_count 1000 \
              -from [delete_from_list $vddl [all_outputs]]] {
  set vmax [expr {max($vmax, [get_property [lindex [get_property $pe points] end] arrival])}]
}
report_checks -unconstrained -path_delay max -digits 4 -from [delete_from_list $vddl [all_outputs]]
puts "LHC_STA_VDDL_MAX $vmax"
# instances whose master has no Liberty cell (fills/taps have none by design)
set nolib {}
foreach inst [get_cells *] {
  if {[get_property $inst is_hierarchical] == "false" && [get_lib_cells -quiet [get_property $inst ref_name]] eq ""} {
    lappend nolib [get_property $inst ref_name]
  }
}
puts "LHC_STA_NOLIB [lsort -unique $nolib]"
