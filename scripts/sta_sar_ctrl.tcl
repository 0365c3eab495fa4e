# OpenSTA of the synthesised sar_ctrl at one corner

# Read the kit corner, the netlist and the constraints
set corner $::env(CORNER)
set out $::env(OUTDIR)
puts "logic_sta: $corner: $::env(LIB)"
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design sar_ctrl
with_output_to_variable sdc_log { read_sdc $::env(SDC) }

# List what the constraints leave untimed
with_output_to_variable unchecked { check_setup -verbose -unconstrained_endpoints }
set unconstrained {}
foreach line [split $unchecked "\n"] {
  if {[regexp {^\s+(\S+)\s*$} $line -> name]} { lappend unconstrained $name }
}
with_output_to_variable setup_problems { check_setup -verbose -no_clock -multiple_clock -loops -generated_clocks }
set problems [lsearch -all -inline -regexp [split "$sdc_log\n$setup_problems" "\n"] {\S}]

# Write the worst paths of each kind
set report [open $out/paths_$corner.txt w]
puts $report $setup_problems
puts $report [with_output_to_variable text {
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap}
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap}
  report_checks -path_delay max -group_path_count 100 -format end
  report_checks -path_delay min -group_path_count 100 -format end
}; set text]
close $report

# Print the figures: worst setup and hold over every path group
set setup [worst_slack -max]
set hold [worst_slack -min]
puts "logic_sta: $corner: paths in $out/paths_$corner.txt"
foreach problem $problems { puts "logic_sta: $corner: $problem" }
puts "sdc_problems = [llength [lsearch -all -regexp $problems {^(Warning|Error)}]]"
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
puts "unconstrained_endpoints = [llength $unconstrained]"
foreach name $unconstrained { puts "unconstrained: $name" }
