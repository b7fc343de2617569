# Detailed placement leaves the row cells a site or more from their neighbours, so the tour would
# show them only beside fillers. Each row cell slides along its row, through empty sites only,
# until it touches the nearest kit cell on one side. The placement stays legal, and
# check_placement confirms it.

proc row_neighbour { block inst side } {
  set box [$inst getBBox]
  set best ""
  set best_gap ""
  foreach other [$block getInsts] {
    if { $other == $inst } { continue }
    set other_box [$other getBBox]
    if { [$other_box yMin] != [$box yMin] } { continue }
    if { $side == "left" && [$other_box xMax] <= [$box xMin] } {
      set gap [expr { [$box xMin] - [$other_box xMax] }]
    } elseif { $side == "right" && [$other_box xMin] >= [$box xMax] } {
      set gap [expr { [$other_box xMin] - [$box xMax] }]
    } else {
      continue
    }
    if { $best_gap == "" || $gap < $best_gap } {
      set best $other
      set best_gap $gap
    }
  }
  return [list $best $best_gap]
}

set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { ![string match "ebp_*" $master] } { continue }
  foreach side {left right} {
    lassign [row_neighbour $block $inst $side] other gap
    if { $other == "" || ![string match "sg13g2_*" [[$other getMaster] getName]] } { continue }
    lassign [$inst getLocation] x y
    if { $side == "left" } {
      $inst setLocation [expr { $x - $gap }] $y
    } else {
      $inst setLocation [expr { $x + $gap }] $y
    }
    break
  }
}

check_placement -verbose
