# Placement density

# Return a target density that leaves a share of the free space above the utilisation
proc placement_density {margin} {
  set block [ord::get_db_block]
  set core [$block getCoreArea]
  set free [expr {double([$core dx]) * [$core dy]}]
  set cells 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {double([$master getWidth]) * [$master getHeight]}]
    if {[$inst isFixed]} {
      set free [expr {$free - $area}]
    } else {
      set cells [expr {$cells + $area}]
    }
  }

  # Measure the area here, as gpl::get_global_placement_uniform_density fails with GPL-0304 on some legal
  # floorplans (82 sites by 11 rows)
  set utilisation [expr {$cells / $free}]
  if {$utilisation >= 1.0} {
    error [format "floorplan refused: the cells need %.3f of the free core area" $utilisation]
  }
  set density [expr {min(1.0, ceil(($utilisation + (1.0 - $utilisation) * $margin) * 100) / 100.0)}]
  puts [format "Placement density %.2f from utilisation %.3f" $density $utilisation]
  return $density
}
