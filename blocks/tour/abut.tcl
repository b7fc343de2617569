# Detailed placement leaves the row cells a site or more from their neighbours, so the tour would
# show them only beside fillers. Each row cell slides along its rows, through empty sites only,
# until it touches the nearest kit cell on one side. A cell's neighbours are all cells whose rows
# overlap its own, so a double-height cell stops at the nearest cell in either of its rows. The
# placement stays legal, and check_placement confirms it.

proc kit_cell { inst } {
  string match "sg13g2_*" [[$inst getMaster] getName]
}

proc row_cell { inst } {
  string match "ebp_*" [[$inst getMaster] getName]
}

# NEAREST CELLS
# The smallest gap on one side of a span {xMin yMin xMax yMax}, and the cells at that gap
proc nearest { block inst span side } {
  lassign $span x_min y_min x_max y_max
  set best ""
  set found {}
  foreach other [$block getInsts] {
    if { $other == $inst } { continue }
    set box [$other getBBox]
    if { [$box yMin] >= $y_max || [$box yMax] <= $y_min } { continue }
    if { $side == "left" && [$box xMax] <= $x_min } {
      set gap [expr { $x_min - [$box xMax] }]
    } elseif { $side == "right" && [$box xMin] >= $x_max } {
      set gap [expr { [$box xMin] - $x_max }]
    } else {
      continue
    }
    if { $best == "" || $gap < $best } {
      set best $gap
      set found [list $other]
    } elseif { $gap == $best } {
      lappend found $other
    }
  }
  return [list $best $found]
}

proc span { inst } {
  set box [$inst getBBox]
  list [$box xMin] [$box yMin] [$box xMax] [$box yMax]
}

proc slide { inst side distance } {
  lassign [$inst getLocation] x y
  if { $side == "left" } {
    $inst setLocation [expr { $x - $distance }] $y
  } else {
    $inst setLocation [expr { $x + $distance }] $y
  }
}

proc touches { block inst span test } {
  foreach side {left right} {
    lassign [nearest $block $inst $span $side] gap others
    if { $gap != 0 } { continue }
    foreach other $others {
      if { [$test $other] } { return 1 }
    }
  }
  return 0
}

# ROW CELLS TO KIT CELLS
proc abut_row_cell { block inst } {
  foreach side {left right} {
    lassign [nearest $block $inst [span $inst] $side] gap others
    if { $gap == "" } { continue }
    set kit 0
    foreach other $others {
      if { [kit_cell $other] } { set kit 1 }
    }
    if { !$kit } { continue }
    slide $inst $side $gap
    return
  }
}

# KIT CELLS TO TALL ROW CELLS
# A cell taller than a row touches a kit cell in one row at most after its own slide. In each
# other row, the nearest kit cell of one row's height slides up to it, unless that kit cell
# already touches a row cell, whose abutment the slide would undo.
proc abut_other_rows { block inst row_height } {
  lassign [span $inst] x_min y_min x_max y_max
  for { set y $y_min } { $y < $y_max } { incr y $row_height } {
    set row [list $x_min $y $x_max [expr { $y + $row_height }]]
    if { [touches $block $inst $row kit_cell] } { continue }
    foreach side {left right} {
      lassign [nearest $block $inst $row $side] gap others
      if { $gap == "" || [llength $others] != 1 } { continue }
      set other [lindex $others 0]
      set box [$other getBBox]
      if { ![kit_cell $other] || [$box yMin] != $y || [$box yMax] != $y + $row_height } { continue }
      if { [touches $block $other [span $other] row_cell] } { continue }
      slide $other [expr { $side == "left" ? "right" : "left" }] $gap
      break
    }
  }
}

set block [ord::get_db_block]
set row_height ""
foreach row [$block getRows] {
  set height [[$row getSite] getHeight]
  if { $row_height == "" || $height < $row_height } { set row_height $height }
}

foreach inst [$block getInsts] {
  if { [row_cell $inst] } { abut_row_cell $block $inst }
}
foreach inst [$block getInsts] {
  if { [row_cell $inst] && [[$inst getMaster] getHeight] > $row_height } {
    abut_other_rows $block $inst $row_height
  }
}

check_placement -verbose
