# Sequential STA checks on written libraries (tests/test_sequential.py runs it per kit).
# Environment: HAPGEM_LIBS (Liberty files, space separated), HAPGEM_NETLIST, HAPGEM_TOP,
# HAPGEM_CHECK (borrow: the paths into and through latch l1; gate: setup and hold at every icg*/GATE).
foreach lib $::env(HAPGEM_LIBS) {
  read_liberty $lib
}
read_verilog $::env(HAPGEM_NETLIST)
link_design $::env(HAPGEM_TOP)
create_clock -name clk -period 10 [get_ports clk]
set data_in [get_ports -quiet {d en te}]
set_input_delay 0 -clock clk $data_in
set_output_delay 0 -clock clk [all_outputs]
if {$::env(HAPGEM_CHECK) == "borrow"} {
  report_checks -to l1/D -path_delay max
  report_checks -through l1/Q -path_delay max
} else {
  foreach pin [get_pins icg*/GATE] {
    set name [get_full_name $pin]
    report_checks -to $name -path_delay max
    report_checks -to $name -path_delay min
  }
}
