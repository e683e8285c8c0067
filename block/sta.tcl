# OpenSTA timing of a routed block from our Liberty, one corner per run (block/run.py):
#   sta -exit -no_init block/sta.tcl   with env STA_LIB, STA_VERILOG, STA_TOP, STA_CLOCK_PINS
# The clock pins are the first flop of every counter chain (the others are ripple clocks).
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_VERILOG)
link_design $::env(STA_TOP)
set n 0
foreach pin $::env(STA_CLOCK_PINS) {
  create_clock -name clk$n -period 20 [get_pins $pin]
  incr n
}
set_input_delay 0 -clock clk0 [delete_from_list [all_inputs] [get_ports -quiet REFCLK]]
set_output_delay 0 -clock clk0 [all_outputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "LHC_STA_WNS [sta::worst_slack -max]"
puts "LHC_STA_WHS [sta::worst_slack -min]"
# instances whose master has no Liberty cell (fills/taps have none by design)
set nolib {}
foreach inst [get_cells *] {
  if {[get_property $inst is_hierarchical] == "false" && [get_lib_cells -quiet [get_property $inst ref_name]] eq ""} {
    lappend nolib [get_property $inst ref_name]
  }
}
puts "LHC_STA_NOLIB [lsort -unique $nolib]"
