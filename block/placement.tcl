# fixed placement from our table, and the orientation check of the lipipe row cells

# The table in LIPIPE_PLACEMENT holds one instance a line with its row, site and orientation, and
# this script places those instances FIRM so that neither placer moves or mirrors them. It then
# fails the flow unless every lipipe row cell of the netlist stands in all four orientations.
# Rows and sites count from 0 at the lower left of the core, and "#" starts a comment.

set orientations {R0 MY MX R180}
array set row_allows {R0 {R0 MY} MX {MX R180}}

if { ![info exists ::env(LIPIPE_PLACEMENT)] || $::env(LIPIPE_PLACEMENT) == "" } {
  error "placement table: LIPIPE_PLACEMENT names no file"
}
set table $::env(LIPIPE_PLACEMENT)
if { ![file isfile $table] } {
  error "placement table: $table does not exist"
}

set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]

# rows from the bottom
# A row cut in two would give two rows at one height, and a site number would then be ambiguous.
set rows [lsort -command {apply {{a b} {
  expr { [lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1] }
}}} [$block getRows]]
if { [llength $rows] == 0 } {
  error "placement table: the block has no rows"
}
set previous ""
foreach row $rows {
  set y [lindex [$row getOrigin] 1]
  if { $y == $previous } {
    error "placement table: two rows start at y [expr { double($y) / $micron }] um"
  }
  set previous $y
}

# table lines
set faults {}
set entries {}
set number 0
set channel [open $table]
while { [gets $channel line] >= 0 } {
  incr number
  set text [string trim [lindex [split $line "#"] 0]]
  if { $text == "" } {
    continue
  }
  set where "$table:$number"
  set fields [regexp -all -inline {\S+} $text]
  if { [llength $fields] != 4 } {
    lappend faults "$where: expected instance, row, site and orientation, found '$text'"
    continue
  }
  lassign $fields name row_index site orient
  if { ![string is digit -strict $row_index] || ![string is digit -strict $site] } {
    lappend faults "$where: row and site must be whole numbers from 0, found '$row_index' and '$site'"
    continue
  }
  if { [lsearch -exact $orientations $orient] < 0 } {
    lappend faults "$where: orientation $orient is not one of $orientations"
    continue
  }
  if { [info exists line_of($name)] } {
    lappend faults "$where: $name is already placed on line $line_of($name)"
    continue
  }
  set line_of($name) $number
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    lappend faults "$where: the netlist has no instance $name"
    continue
  }

  # row, orientation and sites
  set row_index [scan $row_index %d]
  set site [scan $site %d]
  if { $row_index >= [llength $rows] } {
    lappend faults "$where: row $row_index is off the core, which has [llength $rows] rows"
    continue
  }
  set row [lindex $rows $row_index]
  set row_orient [$row getOrient]
  if { ![info exists row_allows($row_orient)] } {
    lappend faults "$where: row $row_index has orientation $row_orient, which takes no row cell"
    continue
  }
  if { [lsearch -exact $row_allows($row_orient) $orient] < 0 } {
    lappend faults "$where: $name cannot stand $orient in row $row_index, which takes $row_allows($row_orient)"
    continue
  }
  set pitch [$row getSpacing]
  set width [[$inst getMaster] getWidth]
  if { $width % $pitch != 0 } {
    lappend faults "$where: [[$inst getMaster] getName] is not a whole number of sites wide"
    continue
  }
  set last [expr { $site + $width / $pitch - 1 }]
  if { $last >= [$row getSiteCount] } {
    lappend faults "$where: $name would take sites $site to $last, off the core's [$row getSiteCount] sites"
    continue
  }
  lappend entries [list $name $inst $row_index $row $site $last $orient $where]
}
close $channel

if { [llength $entries] == 0 && [llength $faults] == 0 } {
  lappend faults "$table holds no instance"
}

# overlaps within a row
set sorted [lsort -integer -index 2 [lsort -integer -index 4 $entries]]
foreach entry $sorted {
  lassign $entry name inst row_index row site last orient where
  if { [info exists end_of($row_index)] && $site <= [lindex $end_of($row_index) 0] } {
    lappend faults "$where: $name overlaps [lindex $end_of($row_index) 1] in row $row_index"
  }
  if { ![info exists end_of($row_index)] || $last > [lindex $end_of($row_index) 0] } {
    set end_of($row_index) [list $last $name]
  }
}

if { [llength $faults] > 0 } {
  error "placement table:\n[join $faults \n]"
}

# placing
foreach entry $entries {
  lassign $entry name inst row_index row site last orient where
  lassign [$row getOrigin] x y
  $inst setOrient $orient
  $inst setLocation [expr { $x + $site * [$row getSpacing] }] $y
  $inst setPlacementStatus FIRM
}
puts "placement table: [llength $entries] instances placed FIRM from $table"

# orientations of our row cells
# Only placed instances count, so at the floorplan these are the table's.
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { ![string match lipipe_* [$master getName]] || [$master getType] != "CORE" } {
    continue
  }
  set cell [$master getName]
  if { ![info exists seen($cell)] } {
    set seen($cell) {}
  }
  if { [$inst getPlacementStatus] ni {NONE UNPLACED} } {
    lappend seen($cell) [$inst getOrient]
  }
}
if { [array size seen] == 0 } {
  error "placement table: the netlist has no lipipe row cell"
}
set missing {}
foreach cell [lsort [array names seen]] {
  set absent {}
  foreach orient $orientations {
    if { [lsearch -exact $seen($cell) $orient] < 0 } {
      lappend absent $orient
    }
  }
  if { [llength $absent] > 0 } {
    lappend missing "$cell is not placed in [join $absent {, }]"
  } else {
    puts "placement table: $cell stands in [join $orientations {, }]"
  }
}
if { [llength $missing] > 0 } {
  error "placement table: every lipipe row cell must stand in all four orientations\n[join $missing \n]"
}
