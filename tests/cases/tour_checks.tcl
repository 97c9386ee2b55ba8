# Tour check scenarios

set here [file dirname [file normalize [info script]]]
set tour [file join $here .. .. blocks tour]
set platform $::env(FLOW_HOME)/platforms/sky130hd
set scenario $::env(SCENARIO)
set limit [expr {[info exists ::env(TAP_LIMIT)] ? $::env(TAP_LIMIT) : 14.0}]

source $tour/taps.tcl
source $tour/pdn.tcl
source $tour/checks.tcl

# Read the kit and the ovr cells
read_libraries $platform $::env(SITE_LEF) $::env(CELL_LEFS)
read_verilog $here/tour_checks.v

# Link a netlist on a core of unit rows and sites, by default three double-height rows of 100 sites
proc floorplan {module {rows 6} {sites 100}} {
  link_design $module
  set width [expr {$sites * 0.46}]
  set height [expr {$rows * 2.72}]
  initialize_floorplan -site unithd -additional_sites ovr_dh \
    -die_area [list 0 0 [expr {$width + 9.2}] [expr {$height + 10.88}]] \
    -core_area [list 4.6 5.44 [expr {$width + 4.6}] [expr {$height + 5.44}]]
}


proc unit_height {} {
  [[lindex [site_rows unithd] 0] getSite] getHeight
}

# Place an instance at a site of a row, raised by a number of unit rows
proc put {name site row {site_name ovr_dh} {raise 0}} {
  set inst [[ord::get_db_block] findInst $name]
  set row [lindex [site_rows $site_name] $row]
  lassign [$row getOrigin] x y
  $inst setOrient [$row getOrient]
  $inst setLocation [expr {$x + $site * [$row getSpacing]}] [expr {$y + $raise * [unit_height]}]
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

# Print the cells in database order
proc report_cells {} {
  set names [lmap inst [[ord::get_db_block] getInsts] {$inst getName}]
  puts "Cells in order: $names"
}

# Tap distance

# Leave the n-well line of the middle row to the far tap, as the taps above and below reach only its substrate lines
proc scenario_tap_nwell {} {
  floorplan single
  put left 70 1
  tap far 99 1
  tap below 80 0
  tap above 80 2
  check_tap_distance ovr_tap_2h unithd $::limit
}

# Raise the near tap by one unit row, so that it reaches the lower substrate line and the n-well line but not the upper
# substrate line. No legal placement of double-height taps leaves a substrate line farther from a tap than an n-well line.
proc scenario_tap_substrate {} {
  floorplan single
  put left 70 1
  tap far 99 1
  tap near 80 0 1
  check_tap_distance ovr_tap_2h unithd $::limit
}

# Keep near between two abutting taps and leave far a gap of five sites to its right tap, so that
# far lies 10.12 um and near 8.97 um from a tap
proc tap_order {first second} {
  floorplan empty
  tap left 10 0
  tap middle 50 0
  tap right 95 0
  foreach name [list $first $second] {
    add ovr_dxor2_1 $name
  }
  put near 11 0
  put far 51 0
  report_cells
  check_tap_distance ovr_tap_2h unithd $::limit
}

proc scenario_tap_near_first {} {
  tap_order near far
}

proc scenario_tap_far_first {} {
  tap_order far near
}

# Place a cell and no tap
proc scenario_tap_none {} {
  floorplan single
  put left 10 0
  check_tap_distance ovr_tap_2h unithd $::limit
}

# Place taps and no cell
proc scenario_tap_only {} {
  floorplan empty
  tap first 0 0
  tap last 99 0
  check_tap_distance ovr_tap_2h unithd $::limit
}

# Leave the right cell unplaced
proc scenario_tap_unplaced {} {
  floorplan chain
  tap middle 50 0
  put left 30 0
  check_tap_distance ovr_tap_2h unithd $::limit
}

# Power rails

# Print the double-height rows
proc report_rows {when} {
  foreach row [site_rows ovr_dh] {
    puts "Rows $when: [$row getName] [$row getOrigin] [$row getOrient] [$row getSiteCount] [$row getSpacing]"
  }
}

proc scenario_rails_grid {} {
  floorplan single
  connect_supplies
  report_rows before
  build_power_grid ovr_dh
  report_rows after
  check_rails unithd
}

# Draw the tour grid with the double-height rows left in place
proc scenario_rails_r13 {} {
  floorplan single
  connect_supplies
  define_power_grid
  pdngen
  check_rails unithd
}

# Move the VGND followpin off the middle boundary to the die top, two boundaries above the top row
proc scenario_rails_stray {} {
  floorplan single
  connect_supplies
  build_power_grid ovr_dh
  set block [ord::get_db_block]
  set units [$block getDbUnitsPerMicron]
  set base [rail_base unithd]
  set from [expr {2 * [unit_height]}]
  set to [expr {8 * [unit_height]}]
  foreach swire [[$block findNet VGND] getSWires] {
    foreach wire [$swire getWires] {
      if {[$wire isVia] || [[$wire getTechLayer] getName] ne "met1"} {
        continue
      }
      if {([$wire yMin] + [$wire yMax]) / 2 != $base + $from} {
        continue
      }
      set layer [$wire getTechLayer]
      set xlo [$wire xMin]
      set xhi [$wire xMax]
      set half [expr {([$wire yMax] - [$wire yMin]) / 2}]
      odb::dbSBox_destroy $wire
      odb::dbSBox_create $swire $layer $xlo [expr {$base + $to - $half}] $xhi [expr {$base + $to + $half}] FOLLOWPIN
      puts "Moved VGND followpin from y = [expr {double($from) / $units}] to [expr {double($to) / $units}] um from the first row"
    }
  }
  check_rails unithd
}

proc scenario_rails_none {} {
  floorplan single
  connect_supplies
  check_rails unithd
}

# Place two cells and taps, raising the right cell by a number of unit rows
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

# Rows outside the double-height rows

set kit_tap sky130_fd_sc_hd__tapvpwrvgnd_1

# Place a cell and taps on seven unit rows, fill the gaps and run the rail and tap checks
proc odd_rows {single_tap} {
  floorplan single 7
  set leftover [check_rows unithd ovr_dh]
  place_double_taps ovr_tap_2h ovr_dh $::limit
  if {$single_tap ne ""} {
    place_single_taps $single_tap $leftover $::limit
  }
  put left 30 1
  filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
  connect_supplies
  build_power_grid ovr_dh
  check_rails unithd
  check_cell_rails unithd
  check_tap_distance [list ovr_tap_2h $::kit_tap] unithd $::limit
}

proc scenario_rows_even {} {
  floorplan empty
  check_rows unithd ovr_dh
}

proc scenario_rows_odd_tapped {} {
  odd_rows $::kit_tap
}

proc scenario_rows_odd_untapped {} {
  odd_rows ""
}

proc scenario_rows_odd_refused {} {
  odd_rows ovr_tap_2h
}

# Move the top double-height row up by one unit row, onto a VPWR boundary
proc scenario_rows_vpwr {} {
  floorplan empty 7
  set block [ord::get_db_block]
  set row [lindex [site_rows ovr_dh] end]
  lassign [$row getOrigin] x y
  set fields [list [$row getName] [$row getSite] $x [expr {$y + [unit_height]}] \
    [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
  odb::dbRow_destroy $row
  odb::dbRow_create $block {*}$fields
  check_rows unithd ovr_dh
}

# Power straps

# Print the met4 straps of both nets with the core, in um from the core edge
proc scenario_straps {} {
  floorplan empty 6 $::env(SITES)
  connect_supplies
  build_power_grid ovr_dh
  check_rails unithd
  set block [ord::get_db_block]
  set units [$block getDbUnitsPerMicron]
  set core [$block getCoreArea]
  puts [format "Core: %.3f um" [expr {[$core dx] / double($units)}]]
  foreach name {VPWR VGND} {
    foreach swire [[$block findNet $name] getSWires] {
      foreach wire [$swire getWires] {
        if {[$wire isVia] || [[$wire getTechLayer] getName] ne "met4"} {
          continue
        }
        puts [format "Strap: %s %.3f %.3f" $name \
          [expr {([$wire xMin] - [$core xMin]) / double($units)}] [expr {([$wire xMax] - [$core xMin]) / double($units)}]]
      }
    }
  }
}

# Signal nets

# Route the signal nets in one pass, as the check looks for wires and not for clean ones
proc route {} {
  set_thread_count [cpu_count]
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
