# Static timing of the routed idcap

# Expect the environment to name the routed database, the Liberty of one
# corner, the SDC and the extracted parasitics. Read the database in OpenROAD,
# whose OpenSTA knows the supply nets and the physical-only cells.
read_db $::env(TIMING_DB)
foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
}
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# Report the worst setup and hold paths for the reader
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3

# Report the worst slew and load against Liberty's limits, since the CLK and RST
# nets are not buffered
puts "timing: electrical list starts"
report_check_types -max_slew -max_capacitance -verbose -digits 4
puts "timing: electrical list ends"

# Print the clock period and the slack of every endpoint, one a line
puts "timing: period [get_property [get_clocks clk] period]"
foreach pin [sta::endpoints] {
    puts "timing: endpoint [get_full_name $pin] [get_property $pin slack_max] [get_property $pin slack_min]"
}

# Print when a falling RST reaches the first inverter and each identity bit
foreach pin [get_pins -of_objects [get_nets RST] -filter "direction == input"] {
    puts "timing: rst_start [get_full_name $pin] [get_property $pin arrival_max_fall]"
}
foreach cell [get_cells -filter "ref_name =~ *__pufbit_1"] {
    set pin [get_pins [get_full_name $cell]/RST]
    puts "timing: rst_arrival [get_full_name $pin] [get_property $pin arrival_max_fall] [get_property $pin slew_max_fall]"
}

# List the unconstrained endpoints as OpenSTA counts them
puts "timing: unconstrained list starts"
check_setup -verbose -unconstrained_endpoints
puts "timing: unconstrained list ends"
