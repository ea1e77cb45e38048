# every Metal3 pin of a lipipe cell on a Metal3 track, in every row and flip

set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set metal3 [[ord::get_db_tech] findLayer Metal3]
set grid [$block findTrackGrid $metal3]
if { $grid == "NULL" } {
  error "no Metal3 track grid"
}
foreach y [$grid getGridY] {
  set track($y) 1
}

set checked 0
set missed {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if { ![string match lipipe_* [$master getName]] } {
      continue
    }
    set height [$master getHeight]
    foreach mterm [$master getMTerms] {
      foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
          if { [$box getTechLayer] != $metal3 } {
            continue
          }
          set centre [expr { ([$box yMin] + [$box yMax]) / 2 }]
          foreach row [$block getRows] {
            set origin [lindex [$row getOrigin] 1]
            foreach y [list [expr { $origin + $centre }] [expr { $origin + $height - $centre }]] {
              incr checked
              if { ![info exists track($y)] } {
                set place "[expr { double($y) / $micron }] um in [$row getName]"
                lappend missed "[$master getName]/[$mterm getName] at y $place"
              }
            }
          }
        }
      }
    }
  }
}

if { $checked == 0 } {
  error "no Metal3 pin of a lipipe cell was found"
}
if { [llength $missed] > 0 } {
  error "Metal3 pins off the track grid:\n[join $missed \n]"
}
puts "Metal3 grid: $checked pin positions on a track"
