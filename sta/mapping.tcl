# the variables are set by icwear.mapping before this file is sourced

read_liberty $library
set_cmd_units -time ns -capacitance pF
read_verilog $netlist
link_design $design

# boundary and ideal wires
set_input_transition $input_slew [all_inputs]
set_load $load [all_outputs]

# longest paths on the library's tables, one per pin sequence
puts "icwear paths"
report_checks -unconstrained -path_delay max -group_path_count $count -endpoint_path_count $count \
  -unique_paths_to_endpoint -fields {input_pins} -digits 6
puts "icwear end"

proc report_chosen {marker} {
  global chosen
  foreach {launch start end through} $chosen {
    set arguments {}
    foreach {edge pin} $through {
      lappend arguments -${edge}_through [get_pins $pin]
    }
    puts "icwear $marker $launch"
    report_checks -${launch}_from [get_ports $start] {*}$arguments -to [get_ports $end] -path_delay max \
      -unconstrained -fields {slew cap} -digits 6
    puts "icwear end"
  }
}

# chosen path with every edge held, first free and then with the inputs off the path at their levels
report_chosen free
foreach {port level} $held {
  set_case_analysis $level [get_ports $port]
}
report_chosen held

# every cell arc with its early and late delay, the condition last because it may hold spaces
proc report_arcs {marker} {
  puts "icwear $marker"
  foreach instance [get_cells *] {
    foreach edge [join [get_timing_edges -of_objects $instance]] {
      set from [get_full_name [$edge from_pin]]
      set to [get_full_name [$edge to_pin]]
      foreach arc [$edge timing_arcs] {
        puts "$from $to [$edge sense] [$arc from_edge_name] [$arc to_edge_name]\
          [$edge arc_delay_strings $arc 0 6] {[$edge cond]}"
      }
    }
  }
  puts "icwear end"
}

# sdf round trip
if {$sdf ne ""} {
  report_arcs arcs
  write_sdf -digits 6 -no_timestamp -no_version $sdf
  read_sdf $sdf_in
  report_arcs "arcs sdf"
  puts "icwear annotated"
  report_annotated_delay
  puts "icwear end"
  puts "icwear sdf"
  report_checks -unconstrained -path_delay max -fields {input_pins} -digits 6
  puts "icwear end"
}
