# bias pin access after detailed routing

# The router keeps one preferred access point per instance pin. Each VBN and VBP access point is
# printed into the route log, and the step fails if one is missing or lies off a Metal3 track.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set grid [$block findTrackGrid [[ord::get_db_tech] findLayer Metal3]]
foreach y [$grid getGridY] {
  set track($y) 1
}

set total 0
set faults 0
foreach name {VBN VBP} {
  set net [$block findNet $name]
  if { $net == "NULL" } {
    error "net $name is missing"
  }
  foreach iterm [$net getITerms] {
    set pin "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
    set points [$iterm getPrefAccessPoints]
    if { [llength $points] == 0 } {
      puts "bias pin access: $pin has no access point"
      incr faults
      continue
    }
    set corner [[$iterm getInst] getBBox]
    foreach point $points {
      lassign [$point getPoint] dx dy
      set x [expr { [$corner xMin] + $dx }]
      set y [expr { [$corner yMin] + $dy }]
      set layer [[$point getLayer] getName]
      if { $layer == "Metal3" && [info exists track($y)] } {
        set place "on a Metal3 track"
      } else {
        set place "off the Metal3 tracks"
        incr faults
      }
      puts [format "bias pin access: %s at (%.2f, %.2f) um on %s, %s" \
        $pin [expr { double($x) / $micron }] [expr { double($y) / $micron }] $layer $place]
      incr total
    }
  }
}

puts "bias pin access: $total access points, $faults faults"
if { $faults > 0 } {
  error "VBN or VBP is reached off the Metal3 tracks"
}
