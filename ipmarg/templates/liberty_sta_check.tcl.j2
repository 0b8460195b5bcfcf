# OpenSTA reads the standard cells and the block's Liberty ({{ lib }}), links a small netlist of flops around the
# block and prints what the test asserts (sta is silent on a missing arc or a wrong time unit: values are asserted).
read_liberty {{ stdcell_lib }}
read_liberty {{ lib }}
read_verilog {{ netlist }}
link_design {{ top }}
create_clock -name clk -period {{ period }} [get_ports clk]
set_clock_transition {{ slew }} [get_clocks clk]
set_input_transition {{ slew }} [all_inputs]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]
set_load {{ load }} [all_outputs]
set lc [get_lib_cells */{{ cell }}]
if {[llength $lc] == 0} { puts "FAIL: lib cell {{ cell }} not found"; exit 1 }
set n_clkq 0; set n_setup 0; set n_hold 0; set n_width 0
foreach e [lindex [get_timing_edges -of_objects $lc] 0] {
  set r [$e role]
  if {$r eq "Reg Clk to Q"} {incr n_clkq}
  if {$r eq "setup"} {incr n_setup}
  if {$r eq "hold"} {incr n_hold}
}
puts "ARCS clk_to_q=$n_clkq setup=$n_setup hold=$n_hold"
foreach {tag pin} {{ '{' }}{{ clkq_pins }}{{ '}' }} {
  set p [find_timing_paths -from [get_pins u_sram/CLK] -to [get_ports $pin] -path_delay max]
  if {[llength $p]} {
    puts "CLKQ $tag [format %.5f [expr {[[lindex $p 0] data_arrival_time] * 1e9}]]"
  } else { puts "CLKQ $tag NONE" }
}
foreach pin {{ '{' }}{{ check_pins }}{{ '}' }} {
  set p [find_timing_paths -to [get_pins u_sram/$pin] -path_delay max]
  set su [expr {[llength $p] ? [format %.5f [get_property [lindex $p 0] slack]] : "NONE"}]
  set p [find_timing_paths -to [get_pins u_sram/$pin] -path_delay min]
  set ho [expr {[llength $p] ? [format %.5f [get_property [lindex $p 0] slack]] : "NONE"}]
  puts "CHECK $pin setup_slack=$su hold_slack=$ho"
}
puts "STA_DONE"
