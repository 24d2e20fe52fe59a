# Row segments and packing

# Find the instances whose box sits in a row
proc row_insts {block row} {
  set box [$row getBBox]
  set found {}
  foreach inst [$block getInsts] {
    set inst_box [$inst getBBox]
    if {[$inst_box yMin] == [$box yMin] && [$inst_box xMin] >= [$box xMin] && [$inst_box xMax] <= [$box xMax]} {
      lappend found $inst
    }
  }
  return $found
}

# List the free spans of every row between its fixed instances
# Each segment is {row_index x_low x_high} in database units.
proc row_segments {block} {
  set segments {}
  set index 0
  foreach row [$block getRows] {
    set box [$row getBBox]
    set fixed {}
    foreach inst [row_insts $block $row] {
      if {[$inst getPlacementStatus] in {FIRM LOCKED COVER}} {
        set inst_box [$inst getBBox]
        lappend fixed [list [$inst_box xMin] [$inst_box xMax]]
      }
    }
    set x [$box xMin]
    foreach span [lsort -integer -index 0 $fixed] {
      lassign $span low high
      if {$low > $x} {
        lappend segments [list $index $x $low]
      }
      set x [expr {max($x, $high)}]
    }
    if {[$box xMax] > $x} {
      lappend segments [list $index $x [$box xMax]]
    }
    incr index
  }
  return $segments
}

# Choose a segment for each width, widest first, the cheapest with room, or {} when one does not fit
# Widths are in database units, and the cost command takes the width's index and the segment's.
proc fit {widths segments cost} {
  set room {}
  foreach segment $segments {
    lappend room [expr {[lindex $segment 2] - [lindex $segment 1]}]
  }
  set chosen [lrepeat [llength $widths] {}]
  foreach index [lsort -integer -decreasing -indices $widths] {
    set width [lindex $widths $index]
    set best {}
    set best_cost {}
    for {set segment 0} {$segment < [llength $segments]} {incr segment} {
      if {[lindex $room $segment] < $width} {
        continue
      }
      set value [{*}$cost $index $segment]
      if {$best_cost eq {} || $value < $best_cost} {
        set best $segment
        set best_cost $value
      }
    }
    if {$best eq {}} {
      return {}
    }
    lset room $best [expr {[lindex $room $best] - $width}]
    lset chosen $index $best
  }
  return $chosen
}

# Choose the first segment with room for each width
proc first_fit {widths segments} {
  return [fit $widths $segments {apply {{index segment} {return $segment}}}]
}

# Choose the segment nearest each cell, given as {width x y} of its centre
proc nearest_fit {cells segments row_ys row_height} {
  set widths {}
  foreach cell $cells {
    lappend widths [lindex $cell 0]
  }
  set distance {{cells segments row_ys row_height index segment} {
    lassign [lindex $cells $index] width x y
    lassign [lindex $segments $segment] row low high
    set centre_y [expr {[lindex $row_ys $row] + $row_height / 2}]
    set dx [expr {$x < $low + $width / 2 ? $low + $width / 2 - $x : ($x > $high - $width / 2 ? $x - $high + $width / 2 : 0)}]
    return [expr {$dx + abs($y - $centre_y)}]
  }}
  return [fit $widths $segments [list apply $distance $cells $segments $row_ys $row_height]]
}

# Pack cells into one segment in the order of their wanted x
# Each cell is {name width x}, x of its left edge wanted; the result is a list of {name x}.
proc pack_segment {cells low high site} {
  set remaining 0
  foreach cell $cells {
    incr remaining [lindex $cell 1]
  }
  if {$remaining > $high - $low} {
    error "cells of [expr {$remaining}] units do not fit in a segment of [expr {$high - $low}]"
  }
  set placed {}
  set cursor $low
  foreach cell [lsort -integer -index 2 $cells] {
    lassign $cell name width wanted
    set latest [expr {$high - $remaining}]
    set x [expr {max($cursor, min($wanted, $latest))}]
    set x [expr {$low + ($x - $low) / $site * $site}]
    lappend placed [list $name $x]
    set cursor [expr {$x + $width}]
    incr remaining -$width
  }
  return $placed
}

# Spread the fewest taps over a row that keep every cell in reach, as left edges in sites
# A cell is judged from the far side of its nearest tap to its own far side. At a row's
# end that span is the gap plus a tap, and between two taps the widest cell is worst
# placed midway, where the span is a tap plus half the gap and half the cell.
proc tap_positions {row_sites tap_sites widest_sites limit_sites} {
  for {set count 1} {$count * $tap_sites <= $row_sites} {incr count} {
    set positions {}
    for {set index 0} {$index < $count} {incr index} {
      lappend positions [expr {int(floor(($index + 0.5) * $row_sites / $count - $tap_sites / 2.0))}]
    }
    set spans [list [expr {[lindex $positions 0] + $tap_sites}] [expr {$row_sites - [lindex $positions end]}]]
    for {set index 1} {$index < $count} {incr index} {
      set gap [expr {[lindex $positions $index] - [lindex $positions $index-1] - $tap_sites}]
      set width [expr {min($widest_sites, $gap)}]
      lappend spans [expr {$tap_sites + ($gap + $width + 1) / 2}]
    }
    if {[tcl::mathfunc::max {*}$spans] <= $limit_sites} {
      return $positions
    }
  }
  return {}
}
