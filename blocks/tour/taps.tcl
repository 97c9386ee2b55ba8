# Double-height well taps

# Place tap columns in every row of the double-height site
proc place_double_taps {master_name site_name max_distance} {
  set block [ord::get_db_block]
  set master [[ord::get_db] findMaster $master_name]
  if {$master eq "NULL"} {
    error "tap master $master_name is not loaded"
  }
  set units [$block getDbUnitsPerMicron]
  set width [$master getWidth]
  set limit [expr {round($max_distance * $units)}]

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
    set step [$row getSpacing]
    set sites [$row getSiteCount]
    lassign [$row getOrigin] x0 y0

    # Spread the columns evenly so that no gap between two taps exceeds twice the limit
    set reach [expr {($limit * 2 + $width) / $step}]
    set columns [expr {int(ceil(double($sites - 1) / $reach)) + 1}]
    for {set column 0} {$column < $columns} {incr column} {
      set site [expr {round(double($column) * ($sites - 1) / ($columns - 1))}]
      set name "tap_[$row getName]_$column"
      set inst [odb::dbInst_create $block $master $name]
      $inst setOrient [$row getOrient]
      $inst setLocation [expr {$x0 + $site * $step}] $y0
      $inst setPlacementStatus FIRM
      incr count
    }
  }
  puts "Placed $count $master_name taps in [llength $rows] $site_name rows"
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
proc check_tap_distance {tap_master unit_site max_distance} {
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
    if {[[$inst getMaster] getName] eq $tap_master} {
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
