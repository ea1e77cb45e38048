# pin access of every lipipe instance after detailed routing

# Each signal pin of each lipipe instance is printed into the route log with its master, orientation,
# net and the number of access points the router found for it. The step fails if such a pin has no
# net, no routed wire, no access point or no preferred one, if a VBN or VBP pin is reached off the
# Metal3 tracks, or if a lipipe row cell no longer stands in all four orientations.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set grid [$block findTrackGrid [[ord::get_db_tech] findLayer Metal3]]
if { $grid == "NULL" } {
  error "pin access: no Metal3 track grid"
}
foreach y [$grid getGridY] {
  set track($y) 1
}

proc signal_mterms { master } {
  set mterms {}
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] ni {POWER GROUND} } {
      lappend mterms $mterm
    }
  }
  return $mterms
}

proc mpin_counts { block } {
  set counts [dict create]
  foreach point [$block getAccessPoints] {
    set mpin [$point getMPin]
    if { $mpin != "NULL" } {
      dict incr counts $mpin
    }
  }
  return $counts
}

# access points per master pin and instance class
# The router keeps them for each unique instance in the database, but Tcl cannot read that list.
# We therefore write the block to a scratch file, read it into a second database and count each
# class of a pin by clearing it there. The routed database itself is left alone.
set scratch [file tempfile scratch_path .odb]
close $scratch
write_db $scratch_path
set copy [odb::dbDatabase_create]
odb::read_db $copy $scratch_path
file delete $scratch_path
set copy_block [[$copy getChip] getBlock]

foreach inst [$copy_block getInsts] {
  set master [$inst getMaster]
  if { [string match lipipe_* [$master getName]] } {
    set index [$inst getPinAccessIdx]
    if { ![info exists classes($master)] || $classes($master) <= $index } {
      set classes($master) [expr { $index + 1 }]
    }
  }
}
foreach master [array names classes] {
  foreach mterm [signal_mterms $master] {
    foreach mpin [$mterm getMPins] {
      for { set index 0 } { $index < $classes($master) } { incr index } {
        set before [mpin_counts $copy_block]
        $mpin clearPinAccess $index
        set after [mpin_counts $copy_block]
        set was [expr { [dict exists $before $mpin] ? [dict get $before $mpin] : 0 }]
        set now [expr { [dict exists $after $mpin] ? [dict get $after $mpin] : 0 }]
        set key "[$master getName]/[$mterm getName]/$index"
        dict incr points $key [expr { $was - $now }]
      }
    }
  }
}
odb::dbDatabase_destroy $copy

# every signal pin of every lipipe instance
set instances 0
set pins 0
set total 0
set faults {}
foreach inst [lsort -command {apply {{a b} { string compare [$a getName] [$b getName] }}} [$block getInsts]] {
  set master [$inst getMaster]
  set cell [$master getName]
  if { ![string match lipipe_* $cell] } {
    continue
  }
  incr instances
  set orient [$inst getOrient]
  lappend orients($cell) $orient
  set corner [$inst getBBox]
  set index [$inst getPinAccessIdx]
  foreach mterm [signal_mterms $master] {
    incr pins
    set name [$mterm getName]
    set pin "[$inst getName]/$name"
    set iterm [$inst findITerm $name]
    set net [$iterm getNet]
    if { $net == "NULL" } {
      lappend faults "$pin is on no net"
      puts [format "pin access: %-12s %-16s %-4s %-5s no net" [$inst getName] $cell $orient $name]
      continue
    }
    if { [$net getWire] == "NULL" } {
      lappend faults "$pin is on [$net getName], which has no routed wire"
    }
    set key "$cell/$name/$index"
    set count [expr { $index >= 0 && [dict exists $points $key] ? [dict get $points $key] : 0 }]
    incr total $count
    if { $count == 0 } {
      lappend faults "$pin has no access point"
    }

    set preferred [$iterm getPrefAccessPoints]
    set chosen "none preferred"
    if { [llength $preferred] == 0 } {
      lappend faults "$pin has no preferred access point"
    }
    foreach point $preferred {
      lassign [$point getPoint] dx dy
      set x [expr { [$corner xMin] + $dx }]
      set y [expr { [$corner yMin] + $dy }]
      set layer [[$point getLayer] getName]
      set chosen [format "preferred on %s at (%.2f, %.2f) um" $layer \
        [expr { double($x) / $micron }] [expr { double($y) / $micron }]]
      if { $name in {VBN VBP} && !($layer == "Metal3" && [info exists track($y)]) } {
        lappend faults "$pin is reached off the Metal3 tracks"
        append chosen ", off the Metal3 tracks"
      }
    }
    puts [format "pin access: %-12s %-16s %-4s %-5s %-8s %3d access points, %s" \
      [$inst getName] $cell $orient $name [$net getName] $count $chosen]
  }
}

# orientations after placement and routing
if { $instances == 0 } {
  error "pin access: the block has no lipipe instance"
}
foreach cell [lsort [array names orients]] {
  foreach orient {R0 MY MX R180} {
    if { [lsearch -exact $orients($cell) $orient] < 0 } {
      lappend faults "$cell stands in no $orient instance"
    }
  }
}

puts "pin access: $instances lipipe instances, $pins signal pins, $total access points, [llength $faults] faults"
if { [llength $faults] > 0 } {
  error "pin access:\n[join $faults \n]"
}
