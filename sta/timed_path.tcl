# the variables are set by icwear.paths.run_sta before this file is sourced

read_liberty $library
set_cmd_units -time ns -capacitance pF
read_verilog $verilog
link_design $design

# boundary and ideal wires
set_input_transition $input_slew [get_ports $input]
set_load $load [get_ports $output]
foreach {net value} $side_loads {
  set_load $value [get_nets $net]
}

if {$derate ne ""} {
  source $derate
}

# arcs of every stage
foreach {instance from to} $arcs {
  set edges [get_timing_edges -from [get_pins $instance/$from] -to [get_pins $instance/$to]]
  puts "icwear arc $instance $from $to [llength $edges]"
}

# one path per launch edge and analysis
foreach launch {rise fall} {
  foreach {analysis path_delay} {late max early min} {
    puts "icwear path $launch $analysis"
    report_checks -${launch}_from [get_ports $input] -to [get_ports $output] -path_delay $path_delay \
      -unconstrained -fields {slew cap} -digits 6
    puts "icwear end"
  }
}
