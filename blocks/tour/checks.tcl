# Library reading and signal net check

# Read the kit's technology and cells, then the site and cells of the library
proc read_libraries {platform site_lef cell_lefs} {
  read_lef $platform/lef/sky130_fd_sc_hd.tlef
  read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
  read_lef $site_lef
  foreach lef $cell_lefs {
    read_lef $lef
  }
}

# Fail on any signal net that is unrouted or reaches a kit cell
proc check_signal_nets {} {
  set faults 0
  set nets 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
      continue
    }
    incr nets
    foreach iterm [$net getITerms] {
      set master [[$iterm getInst] getMaster]
      if {[string match sky130_fd_sc_* [$master getName]]} {
        puts "Net [$net getName] reaches kit cell [[$iterm getInst] getName]"
        incr faults
      }
    }
    set ends [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$ends > 1 && [$net getWire] eq "NULL"} {
      puts "Net [$net getName] has no wire"
      incr faults
    }
  }
  if {$faults > 0 || $nets == 0} {
    error "signal net check failed: $faults faults in $nets nets"
  }
  puts "Signal nets: $nets routed, none on a kit cell"
}
