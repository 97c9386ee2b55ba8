# Power grid and rail checks

# Tie supplies and body pins to the two power nets
proc connect_supplies {} {
  add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
  add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
  add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
  add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
  global_connect
}

# Return the met4 strap pitch and offset for the core width, in um
proc strap_pitch {width max_pitch} {
  set block [ord::get_db_block]
  set units [$block getDbUnitsPerMicron]
  set core [[$block getCoreArea] dx]
  set strap [expr {round($width * $units)}]

  # Split the core into equal spans no wider than the kit pitch, with a strap a quarter and three quarters across each
  set spans [expr {int(ceil($core / ($max_pitch * $units)))}]

  # Round the pitch down to 0.02 um so that its quarter stays on the 0.005 um manufacturing grid
  set grid [expr {round(0.02 * $units)}]
  set pitch [expr {$core / $spans / $grid * $grid}]
  set offset [expr {$pitch / 4}]

  # Refuse a core where the pair would break met4 spacing or overrun the core, as pdngen measures it
  set rule [[[ord::get_db_tech] findLayer met4] getSpacing]
  if {$pitch / 2 - $strap < $rule || $offset + $pitch / 2 + $strap > $core} {
    error [format "floorplan refused: core width %.2f um leaves no room for a VPWR and a VGND met4 strap of %.2f um" \
      [expr {$core / double($units)}] $width]
  }
  puts [format "Power grid: %d VPWR and %d VGND met4 straps of %.2f um, pitch %.2f um and offset %.3f um in a core %.2f um wide" \
    $spans $spans $width [expr {$pitch / double($units)}] [expr {$offset / double($units)}] [expr {$core / double($units)}]]
  return [list [expr {$pitch / double($units)}] [expr {$offset / double($units)}]]
}

# Define met1 followpins and met4 straps
proc define_power_grid {} {
  lassign [strap_pitch 1.6 27.14] pitch offset
  set_voltage_domain -name CORE -power VPWR -ground VGND
  define_pdn_grid -name grid -voltage_domains CORE -pins met4
  add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
  add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch $pitch -offset $offset
  add_pdn_connect -grid grid -layers {met1 met4}
}

# Build the grid with the double-height rows out of sight
proc build_power_grid {hidden_site} {
  set block [ord::get_db_block]

  # Remove the double-height rows, which make pdngen draw VPWR followpins on VGND boundaries
  set saved {}
  foreach row [$block getRows] {
    if {[[$row getSite] getName] eq $hidden_site} {
      lappend saved [list [$row getName] [$row getSite] {*}[$row getOrigin] \
        [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
      odb::dbRow_destroy $row
    }
  }
  if {[llength $saved] == 0} {
    error "no $hidden_site row to hide"
  }
  puts "Hid [llength $saved] $hidden_site rows for pdngen"

  define_power_grid
  pdngen

  # Restore the rows as they were
  foreach entry $saved {
    lassign $entry name site x y orient direction count spacing
    odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
  }
  puts "Restored [llength $saved] $hidden_site rows"
}

# Return the VGND boundary that the rails are counted from
proc rail_base {unit_site} {
  set base ""
  foreach row [[ord::get_db_block] getRows] {
    if {[[$row getSite] getName] eq $unit_site} {
      set y [lindex [$row getOrigin] 1]
      if {$base eq "" || $y < $base} {
        set base $y
        set orient [$row getOrient]
      }
    }
  }
  if {$base eq ""} {
    error "rail check: no $unit_site row"
  }
  if {$orient ne "R0"} {
    error "rail check: the lowest $unit_site row is $orient, not R0"
  }
  return $base
}

# Check that each met1 followpin sits on a boundary of its own net
proc check_rails {unit_site} {
  set block [ord::get_db_block]
  set units [$block getDbUnitsPerMicron]
  set base [rail_base $unit_site]
  set pitch ""
  set boundaries 0
  foreach row [$block getRows] {
    if {[[$row getSite] getName] eq $unit_site} {
      set pitch [[$row getSite] getHeight]
      incr boundaries
    }
  }
  # One more boundary than rows, as the rows are stacked without gaps
  incr boundaries

  array set found {}
  set faults 0
  set rails 0
  foreach name {VPWR VGND} {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
      error "rail check: no net $name"
    }
    foreach swire [$net getSWires] {
      foreach wire [$swire getWires] {
        if {[$wire isVia] || [[$wire getTechLayer] getName] ne "met1"} {
          continue
        }
        set height [expr {[$wire yMax] - [$wire yMin]}]
        set length [expr {[$wire xMax] - [$wire xMin]}]
        if {$length <= $height} {
          puts "Rail check: $name has a met1 shape that is not a followpin at [$wire xMin] [$wire yMin]"
          incr faults
          continue
        }
        set middle [expr {([$wire yMin] + [$wire yMax]) / 2}]
        set offset [expr {$middle - $base}]
        set step [expr {$offset / double($pitch)}]
        set expected [expr {$name eq "VGND" ? 0 : 1}]
        if {$offset % $pitch != 0 || (round($step) % 2) != $expected} {
          puts "Rail check: $name followpin at y = [expr {double($offset) / $units}] um from the first row is on the wrong boundary"
          incr faults
          continue
        }
        set boundary [expr {$offset / $pitch}]
        if {$boundary < 0 || $boundary >= $boundaries} {
          puts "Rail check: $name followpin at y = [expr {double($offset) / $units}] um from the first row lies outside the rows"
          incr faults
          continue
        }
        set found($boundary) $name
        incr rails
      }
    }
  }
  if {[array size found] != $boundaries} {
    puts "Rail check: followpins cover [array size found] of $boundaries row boundaries"
    incr faults
  }
  if {$faults > 0 || $rails == 0} {
    error "rail check failed: $faults faults in $rails met1 followpins"
  }
  set pair [expr {2.0 * $pitch / $units}]
  puts [format "Rail check passed: %d met1 followpins on %d boundaries, VGND on y = %gk and VPWR on y = %g + %gk um" \
    $rails $boundaries $pair [expr {$pitch / double($units)}] $pair]
}

# Check that every placed cell has its met1 supply pins on rails of the same net
proc check_cell_rails {unit_site} {
  set block [ord::get_db_block]
  set units [$block getDbUnitsPerMicron]
  set base [rail_base $unit_site]
  set pitch ""
  foreach row [$block getRows] {
    if {[[$row getSite] getName] eq $unit_site} {
      set pitch [[$row getSite] getHeight]
    }
  }

  set faults 0
  set pins 0
  foreach inst [$block getInsts] {
    set box [$inst getBBox]
    set orient [$inst getOrient]
    set master [$inst getMaster]
    foreach name {VPWR VGND} {
      set mterm [$master findMTerm $name]
      if {$mterm eq "NULL"} {
        continue
      }
      set net [[$inst getITerm $mterm] getNet]
      if {$net eq "NULL" || [$net getName] ne $name} {
        puts "Rail check: [$inst getName]/$name is not on net $name"
        incr faults
        continue
      }
      foreach mpin [$mterm getMPins] {
        foreach shape [$mpin getGeometry] {
          if {[$shape getTechLayer] eq "NULL" || [[$shape getTechLayer] getName] ne "met1"} {
            continue
          }
          set middle [expr {([$shape yMin] + [$shape yMax]) / 2}]
          switch $orient {
            R0 - MY {set y [expr {[$box yMin] + $middle}]}
            MX - R180 {set y [expr {[$box yMax] - $middle}]}
            default {error "rail check: [$inst getName] is turned $orient"}
          }
          set offset [expr {$y - $base}]
          set expected [expr {$name eq "VGND" ? 0 : 1}]
          if {$offset % $pitch != 0 || (($offset / $pitch) % 2) != $expected} {
            puts "Rail check: [$inst getName]/$name lies at y = [expr {double($offset) / $units}] um, off its rail"
            incr faults
          }
          incr pins
        }
      }
    }
  }
  if {$faults > 0 || $pins == 0} {
    error "cell rail check failed: $faults faults in $pins supply pin shapes"
  }
  puts "Rail check passed: $pins supply pin shapes of [llength [$block getInsts]] cells sit on their own rails"
}
