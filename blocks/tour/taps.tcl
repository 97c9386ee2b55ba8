# Row check and well taps

# Place a row's tap columns so that no gap between two taps exceeds twice the limit
proc place_tap_columns {row master limit} {
  set block [ord::get_db_block]
  set width [$master getWidth]
  set step [$row getSpacing]
  set sites [$row getSiteCount]
  lassign [$row getOrigin] x0 y0

  # Columns as far apart as the limit allows, so that the gaps hold the widest cells,
  # and a last one at the row's end
  set reach [expr {($limit * 2 + $width) / $step}]
  set places {}
  for {set site 0} {$site < $sites - 1} {incr site $reach} {
    lappend places $site
  }
  lappend places [expr {$sites - 1}]
  set column 0
  foreach site $places {
    set inst [odb::dbInst_create $block $master "tap_[$row getName]_$column"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {$x0 + $site * $step}] $y0
    $inst setPlacementStatus FIRM
    incr column
  }
  return $column
}

# Place tap columns in every row of the double-height site
proc place_double_taps {master_name site_name max_distance} {
  set block [ord::get_db_block]
  set master [[ord::get_db] findMaster $master_name]
  if {$master eq "NULL"} {
    error "tap master $master_name is not loaded"
  }
  set limit [expr {round($max_distance * [$block getDbUnitsPerMicron])}]

  set rows {}
  foreach row [$block getRows] {
    if {[[$row getSite] getName] eq $site_name} {
      lappend rows $row
    }
  }
  if {[llength $rows] == 0} {
    error "no row of site $site_name to tap"
  }

  set count 0
  foreach row $rows {
    incr count [place_tap_columns $row $master $limit]
  }
  puts "Placed $count $master_name taps in [llength $rows] $site_name rows"
  return $count
}

# Return the rows of a site from the bottom up
proc site_rows {site_name} {
  set rows {}
  foreach row [[ord::get_db_block] getRows] {
    if {[[$row getSite] getName] eq $site_name} {
      lappend rows [list [lindex [$row getOrigin] 1] $row]
    }
  }
  return [lmap entry [lsort -integer -index 0 $rows] {lindex $entry 1}]
}

# Name a row and its height above the die origin
proc row_label {row} {
  set units [[ord::get_db_block] getDbUnitsPerMicron]
  format "%s (y = %.2f um)" [$row getName] [expr {[lindex [$row getOrigin] 1] / double($units)}]
}

# Check the rows before placement and return the unit rows that hold no double-height row
proc check_rows {unit_site double_site} {
  set units [site_rows $unit_site]
  set doubles [site_rows $double_site]
  if {[llength $units] == 0 || [llength $doubles] == 0} {
    error "row check: found [llength $units] $unit_site rows and [llength $doubles] $double_site rows"
  }
  set pitch [[[lindex $units 0] getSite] getHeight]
  set base [lindex [[lindex $units 0] getOrigin] 1]

  # Refuse double-height rows that start on a VPWR boundary or leave the unit rows
  set top [expr {$base + [llength $units] * $pitch}]
  set covered {}
  set faults {}
  foreach row $doubles {
    set y [lindex [$row getOrigin] 1]
    set offset [expr {$y - $base}]
    set height [[$row getSite] getHeight]
    if {$offset < 0 || $offset % (2 * $pitch) != 0 || $height != 2 * $pitch || $y + $height > $top} {
      lappend faults [row_label $row]
      continue
    }
    lappend covered $y [expr {$y + $pitch}]
  }
  if {[llength $faults] > 0} {
    error "floorplan refused: $double_site rows [join $faults {, }] do not sit on two $unit_site rows above a VGND boundary"
  }

  set leftover [lmap row $units {
    if {[lindex [$row getOrigin] 1] in $covered} continue
    set row
  }]
  puts "Row check: [llength $units] $unit_site rows, [llength $doubles] $double_site rows"
  set line "Row check: [llength $leftover] $unit_site rows outside the $double_site rows"
  if {[llength $leftover] > 0} {
    append line ": [join [lmap row $leftover {row_label $row}] {, }]"
  }
  puts $line
  return $leftover
}

# Tap rows that hold no double-height row with a single-height tap, or refuse the floorplan
proc place_single_taps {master_name rows max_distance} {
  if {[llength $rows] == 0} {
    return 0
  }
  set block [ord::get_db_block]
  set units [$block getDbUnitsPerMicron]
  set master [[ord::get_db] findMaster $master_name]
  set reason ""
  if {$master eq "NULL"} {
    set reason "$master_name is not loaded"
  } else {
    foreach row $rows {
      set height [[$row getSite] getHeight]
      if {[$master getHeight] != $height} {
        set reason [format "%s is %.2f um high and %s %.2f um" $master_name \
          [expr {[$master getHeight] / double($units)}] [$row getName] [expr {$height / double($units)}]]
        break
      }
    }
  }
  if {$reason ne ""} {
    error "floorplan refused: rows [join [lmap row $rows {row_label $row}] {, }]\
      hold no double-height row and cannot be tapped, as $reason"
  }
  set limit [expr {round($max_distance * $units)}]

  set count 0
  foreach row $rows {
    incr count [place_tap_columns $row $master $limit]
  }
  puts "Placed $count $master_name taps in [llength $rows] [[[lindex $rows 0] getSite] getName] rows"
  return $count
}

# Return the rail lines that a box crosses or touches
proc rail_lines {ylo yhi base pitch} {
  set lines {}
  set first [expr {int(ceil(double($ylo - $base) / $pitch))}]
  for {set k $first} {$base + $k * $pitch <= $yhi} {incr k} {
    lappend lines $k
  }
  return $lines
}

# Return the farthest distance from any point of a span to the nearest tap
proc farthest_from_taps {xlo xhi taps} {
  set points [list $xlo $xhi]
  foreach left [lrange $taps 0 end-1] right [lrange $taps 1 end] {
    set middle [expr {([lindex $left 1] + [lindex $right 0]) / 2.0}]
    if {$middle > $xlo && $middle < $xhi} {
      lappend points $middle
    }
  }
  set worst 0
  foreach x $points {
    set nearest Inf
    foreach tap $taps {
      lassign $tap tlo thi
      set gap [expr {max($tlo - $x, $x - $thi, 0)}]
      set nearest [expr {min($nearest, $gap)}]
    }
    set worst [expr {max($worst, $nearest)}]
  }
  return $worst
}

# Check that every cell lies within the limit of a tap on each well it touches
proc check_tap_distance {tap_masters unit_site max_distance} {
  set block [ord::get_db_block]
  set units [$block getDbUnitsPerMicron]

  # Rail lines run every unit row height from the bottom of the lowest unit row
  set base ""
  set pitch ""
  foreach row [$block getRows] {
    if {[[$row getSite] getName] ne $unit_site} {
      continue
    }
    set y [lindex [$row getOrigin] 1]
    if {$base eq "" || $y < $base} {
      set base $y
    }
    set pitch [[$row getSite] getHeight]
  }
  if {$base eq ""} {
    error "tap check: no $unit_site row to measure from"
  }

  # Collect the tap spans on each rail line
  array set taps {}
  set cells {}
  foreach inst [$block getInsts] {
    if {![$inst isPlaced]} {
      error "tap check: [$inst getName] is not placed"
    }
    set box [$inst getBBox]
    if {[[$inst getMaster] getName] in $tap_masters} {
      foreach line [rail_lines [$box yMin] [$box yMax] $base $pitch] {
        lappend taps($line) [list [$box xMin] [$box xMax]]
      }
    } else {
      lappend cells $inst
    }
  }
  if {[array size taps] == 0 || [llength $cells] == 0} {
    error "tap check: found [array size taps] tapped rail lines and [llength $cells] cells"
  }
  foreach line [array names taps] {
    set taps($line) [lsort -integer -index 0 $taps($line)]
  }

  # Measure each cell along every line it touches
  array set worst {n-well 0 substrate 0}
  array set where {n-well "" substrate ""}
  set failures 0
  foreach inst $cells {
    set box [$inst getBBox]
    set lines [rail_lines [$box yMin] [$box yMax] $base $pitch]
    if {[llength $lines] < 2} {
      error "tap check: [$inst getName] does not span a row"
    }
    foreach line $lines {
      # VGND lines lie at even multiples of the row height, VPWR lines at odd ones
      set well [expr {$line % 2 ? "n-well" : "substrate"}]
      if {![info exists taps($line)]} {
        set distance Inf
      } else {
        set distance [expr {[farthest_from_taps [$box xMin] [$box xMax] $taps($line)] / double($units)}]
      }
      if {$distance > $max_distance} {
        puts "Tap check: [$inst getName] lies [format %.2f $distance] um from a $well tap"
        incr failures
      }
      if {$distance >= $worst($well)} {
        set worst($well) $distance
        set where($well) [$inst getName]
      }
    }
  }

  foreach well {n-well substrate} {
    puts [format "Tap check: worst %s distance %.2f um (%s), limit %.2f um" \
      $well $worst($well) $where($well) $max_distance]
  }
  if {$failures > 0 || $where(n-well) eq "" || $where(substrate) eq ""} {
    error "tap check failed: $failures cell wells too far from a tap"
  }
  puts "Tap check passed for [llength $cells] cells"
}
