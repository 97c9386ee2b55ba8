# Tour check scenarios

set here [file dirname [file normalize [info script]]]
set tour [file join $here .. .. blocks tour]
set platform $::env(FLOW_HOME)/platforms/sky130hd
set scenario $::env(SCENARIO)
set limit [expr {[info exists ::env(TAP_LIMIT)] ? $::env(TAP_LIMIT) : 14.0}]

source $tour/taps.tcl
source $tour/pdn.tcl

# Load one proc from a script that cannot be sourced whole
proc load_proc {path name} {
  set chan [open $path]
  set lines [split [read $chan] \n]
  close $chan
  set command ""
  foreach line $lines {
    if {$command eq "" && ![string match "proc $name *" $line]} {
      continue
    }
    append command $line \n
    if {[info complete $command]} {
      uplevel #0 $command
      return
    }
  }
  error "no proc $name in $path"
}

# Take check_signal_nets from flow.tcl, which runs the whole flow when sourced
load_proc $tour/flow.tcl check_signal_nets

# Read the kit and the ovr cells
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_verilog $here/tour_checks.v

# Link a netlist on the tour floorplan of three double-height rows
proc floorplan {module} {
  link_design $module
  initialize_floorplan -site unithd -additional_sites ovr_dh \
    -die_area {0 0 55.2 27.2} -core_area {4.6 5.44 50.6 21.76}
}

# Return the rows of a site from the bottom up
proc rows_of {site} {
  set rows {}
  foreach row [[ord::get_db_block] getRows] {
    if {[[$row getSite] getName] eq $site} {
      lappend rows [list [lindex [$row getOrigin] 1] $row]
    }
  }
  return [lmap entry [lsort -integer -index 0 $rows] {lindex $entry 1}]
}

# Place an instance at a site of a row, raised by a number of unit rows
proc put {name site row {site_name ovr_dh} {raise 0}} {
  set block [ord::get_db_block]
  set inst [$block findInst $name]
  set row [lindex [rows_of $site_name] $row]
  lassign [$row getOrigin] x y
  set unit [[lindex [rows_of unithd] 0] getSite]
  $inst setOrient [$row getOrient]
  $inst setLocation [expr {$x + $site * [$row getSpacing]}] \
    [expr {$y + $raise * [$unit getHeight]}]
  $inst setPlacementStatus PLACED
}

# Create an instance of a master without placing it
proc add {master name} {
  set block [ord::get_db_block]
  odb::dbInst_create $block [[ord::get_db] findMaster $master] $name
}

# Create a tap and place it
proc tap {name site row {raise 0}} {
  add ovr_tap_2h $name
  put $name $site $row ovr_dh $raise
  [[ord::get_db_block] findInst $name] setPlacementStatus FIRM
}

proc report_cells {} {
  set names [lmap inst [[ord::get_db_block] getInsts] {$inst getName}]
  puts "Cells in order: $names"
}

# Tap distance

# The n-well line of the middle row has only the far tap, while taps in the rows above and below cover both substrate lines
proc scenario_tap_nwell {} {
  floorplan single
  put left 70 1
  tap far 99 1
  tap below 80 0
  tap above 80 2
  check_tap_distance ovr_tap_2h unithd $::limit
}

# Raise the near tap by one unit row so that it covers the lower substrate line and the n-well line but not the upper substrate line
proc scenario_tap_substrate {} {
  floorplan single
  put left 70 1
  tap far 99 1
  tap near 80 0 1
  check_tap_distance ovr_tap_2h unithd $::limit
}

proc tap_order {first second} {
  floorplan empty
  tap middle 50 0
  foreach name [list $first $second] {
    add ovr_dxor2_1 $name
  }
  put near 30 0
  put far 60 0
  report_cells
  check_tap_distance ovr_tap_2h unithd $::limit
}

proc scenario_tap_near_first {} {
  tap_order near far
}

proc scenario_tap_far_first {} {
  tap_order far near
}

proc scenario_tap_none {} {
  floorplan single
  put left 10 0
  check_tap_distance ovr_tap_2h unithd $::limit
}

proc scenario_tap_only {} {
  floorplan empty
  tap first 0 0
  tap last 99 0
  check_tap_distance ovr_tap_2h unithd $::limit
}

proc scenario_tap_unplaced {} {
  floorplan chain
  tap middle 50 0
  put left 30 0
  check_tap_distance ovr_tap_2h unithd $::limit
}

# Power rails

proc scenario_rails_grid {} {
  floorplan single
  connect_supplies
  build_power_grid ovr_dh
  check_rails unithd
}

# Draw the tour grid with the double-height rows left in place
proc scenario_rails_r13 {} {
  floorplan single
  connect_supplies
  set_voltage_domain -name CORE -power VPWR -ground VGND
  define_pdn_grid -name grid -voltage_domains CORE -pins met4
  add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
  add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
  add_pdn_connect -grid grid -layers {met1 met4}
  pdngen
  check_rails unithd
}

proc scenario_rails_none {} {
  floorplan single
  connect_supplies
  check_rails unithd
}

proc cell_rails {raise} {
  floorplan chain
  tap first 0 0
  tap second 0 1
  put left 20 0
  put right 20 1 ovr_dh $raise
  connect_supplies
  check_cell_rails unithd
}

proc scenario_cell_rails_placed {} {
  cell_rails 0
}

proc scenario_cell_rails_raised {} {
  cell_rails 1
}

# Signal nets

proc route {} {
  source $::platform/make_tracks.tcl
  place_pins -hor_layers met3 -ver_layers met2
  set_routing_layers -signal met1-met5
  global_route
  detailed_route -droute_end_iter 1
}

proc scenario_signal_clean {} {
  floorplan chain
  put left 10 0
  put right 60 1
  route
  check_signal_nets
}

proc scenario_signal_kit {} {
  floorplan buffered
  put left 10 0
  put kit 40 0 unithd
  put right 60 1
  route
  check_signal_nets
}

proc scenario_signal_unrouted {} {
  floorplan chain
  put left 10 0
  put right 60 1
  check_signal_nets
}

puts "Scenario $scenario"
scenario_$scenario
puts "Scenario $scenario finished"
