# the variables are set by icwear.mapping before this file is sourced

read_liberty $library
set_cmd_units -time ns -capacitance pF
read_verilog $netlist
link_design $design

# boundary and ideal wires
set_input_transition $input_slew [all_inputs]
set_load $load [all_outputs]

if {$derate ne ""} {
  source $derate
}
foreach {port level} $held {
  set_case_analysis $level [get_ports $port]
}

# chosen path with every edge held, late and early
foreach {launch start end through} $chosen {
  set arguments {}
  foreach {edge pin} $through {
    lappend arguments -${edge}_through [get_pins $pin]
  }
  foreach {analysis path_delay} {late max early min} {
    puts "icwear $launch $analysis"
    report_checks -${launch}_from [get_ports $start] {*}$arguments -to [get_ports $end] -path_delay $path_delay \
      -unconstrained -fields {slew cap} -digits 6
    puts "icwear end"
  }
}
