# OpenSTA timing of path <<PATH>> at <<CORNER>>
read_liberty <<LIBRARY>>
read_verilog <<VERILOG>>
link_design <<MODULE>>

# clock through the gate, input ramps and loads as the ngspice deck has them
create_clock -name <<CLOCK>> -period <<PERIOD>> -waveform {0 <<HALF_PERIOD>>} [get_ports <<CLOCK>>]
set_propagated_clock [all_clocks]
set_input_transition <<CLOCK_SLEW>> [get_ports <<CLOCK>>]
<<INPUT_TRANSITIONS>>
<<LOADS>>

# check the endpoints first, so that report_path finds the arrivals timed
foreach endpoint {<<ENDPOINTS>>} {
  foreach edge {rise fall} {
    puts "ocf-section check $endpoint $edge"
    report_checks -path_delay max -${edge}_to [get_pins $endpoint] -format full_clock_expanded -fields {slew cap} -digits 4
    puts "ocf-end"
  }
}

# report the arrival at every stage
foreach stage {<<STAGES>>} {
  foreach edge {rise fall} {
    puts "ocf-section arrival $stage $edge"
    report_path -max [get_pins $stage] $edge -format full_clock_expanded -fields {slew cap} -digits 4
    puts "ocf-end"
  }
}
puts "ocf-done"
exit
