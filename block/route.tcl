# Place and route of idcap

# Expect the environment to name the platform settings, the SDC, the RC rules and
# the output folder. The script runs the standard steps without the resizer and
# clock-tree synthesis, since neither library has a buffer cell, so it adds no
# cell but taps, end cells and fill.
source $::env(BLOCK_PLATFORM)
set out $::env(BLOCK_OUT)
file mkdir $out

# Run on one thread, so that a run shares the cores with the others of CI
set_thread_count 1

proc step {name} {
    puts "route: $name"
}

# Read the libraries and the netlist
step "read [llength $platform(lefs)] LEF files and the netlist"
foreach lef $platform(lefs) {
    read_lef $lef
}
foreach liberty $platform(liberty) {
    read_liberty $liberty
}
read_verilog $platform(netlist)
link_design idcap
read_sdc $::env(BLOCK_SDC)

# Make the floorplan and its tracks
step "floorplan at $platform(utilisation) % on site $platform(site)"
initialize_floorplan -utilization $platform(utilisation) -aspect_ratio 1 -core_space 4 -site $platform(site)
make_platform_tracks
place_pins -hor_layers met3 -ver_layers met2

# Insert taps, and end cells where the row needs them
step "taps every $platform(tap_distance) um"
if {$platform(endcap) ne ""} {
    tapcell -distance $platform(tap_distance) -tapcell_master $platform(tap) -endcap_master $platform(endcap)
} else {
    tapcell -distance $platform(tap_distance) -tapcell_master $platform(tap)
}

# Build the power grid on the cells' met1 rails, with sky130hd's straps above
step "power grid"
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width $platform(rail_width) -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 13.6
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen

# Place the cells, then fill every gap
step "placement"
global_placement -density [expr {$platform(utilisation) / 100.0 + 0.1}]
detailed_placement
filler_placement $platform(fill)
check_placement -verbose

# Route the signals on met1 to met4, from pins on li1
step "routing"
set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc $out/route_drc.rpt

# Stop on a routing violation, which the router writes to its report but does not fail on
if {![file exists $out/route_drc.rpt] || [file size $out/route_drc.rpt] > 0} {
    error "route: the router left violations, or no report of them, in $out/route_drc.rpt"
}

# Extract parasitics with sky130hd's RC rules, which hold the same metal stack
step "parasitics"
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(BLOCK_RC_RULES)
write_spef $out/idcap.spef

# Write the block
step "write the database and DEF"
write_db $out/idcap.odb
write_def $out/idcap.def
step "done"
