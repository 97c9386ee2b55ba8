# Tour block place and route

set here [file dirname [info script]]
set platform $::env(FLOW_HOME)/platforms/sky130hd
set out $::env(RUN_DIR)
source $here/taps.tcl
source $here/pdn.tcl
source $here/checks.tcl
source $here/place.tcl

set tap_limit 14.0
set kit_tap sky130_fd_sc_hd__tapvpwrvgnd_1
set taps [list ovr_tap_2h $kit_tap]
set fillers {
  sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4
  sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1
}

proc step {name} {
  puts "\n== $name [clock format [clock seconds] -format %H:%M:%S]"
}

proc setting {name default} {
  expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default}
}

set stop_after [setting STOP_AFTER routing]
if {$stop_after ni {placement routing}} {
  error "STOP_AFTER is $stop_after, not placement or routing"
}

step "read design"
read_libraries $platform $::env(SITE_LEF) $::env(CELL_LEFS)
read_verilog $here/tour.v
link_design tour

step "floorplan"
# Default to five double-height rows of 130 sites, with room for pins around the core
set die_area [setting DIE_AREA {0 0 69.0 38.08}]
set core_area [setting CORE_AREA {4.6 5.44 64.4 32.64}]
initialize_floorplan -site unithd -additional_sites ovr_dh -die_area $die_area -core_area $core_area
source $platform/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2

step "taps"
set single_rows [check_rows unithd ovr_dh]
place_double_taps ovr_tap_2h ovr_dh $tap_limit
place_single_taps $kit_tap $single_rows $tap_limit

step "power grid"
connect_supplies
build_power_grid ovr_dh
check_rails unithd

step "placement"
# Leave a fifth of the free space above the utilisation
global_placement -density [placement_density 0.2]
detailed_placement
check_placement -verbose

# Fill the gaps with kit spacers and tie them to the rails
filler_placement $fillers
global_connect
check_placement -verbose
check_cell_rails unithd
check_tap_distance $taps unithd $tap_limit

# Stop here when asked, for quick runs of other floorplans
if {$stop_after eq "placement"} {
  write_db $out/3_place.odb
  puts "Stopped after placement"
  exit
}

step "routing"
set_routing_layers -signal met1-met5
set_global_routing_layer_adjustment met1-met5 0.2
global_route -guide_file $out/route.guide
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64
set violations [detailed_route_num_drvs]
puts "Detailed routing left $violations violations"
if {$violations != 0} {
  error "detailed routing left $violations violations, see $out/route_drc.rpt"
}

step "final checks"
check_signal_nets
check_rails unithd
check_cell_rails unithd
check_tap_distance $taps unithd $tap_limit

step "write results"
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v

# Report the die and the cells by master
report_design_area
puts "Die [ord::get_die_area], core [ord::get_core_area]"
set counts {}
foreach inst [[ord::get_db_block] getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
dict for {master count} $counts {
  puts [format "Cells: %-26s %4d" $master $count]
}
