# Block flow

set flow_start [clock milliseconds]

foreach name {DESIGN VERILOG OUT LEFS RULES} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "flow: $name is not set"
    exit 2
  }
}
set design $::env(DESIGN)
set out $::env(OUT)
file mkdir $out

set tap_master drape_tap
set fill_masters {drape_fill_1 drape_fill_2}
set seed 42
set route_iterations 64

# Read a setting, an empty one taking the default
proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}
set rows [setting ROWS 4]
set utilisation [setting UTILISATION 0.5]
set every_cell [setting EVERY_CELL 0]
if {$rows < 2} {
  puts stderr "flow: every cell must sit in rows of both orientations, which $rows row cannot give: use 2 rows or more"
  exit 1
}

# Die, core and tracks share a 3.36 um grid, the least common multiple of the
# 0.48 um site and Metal2 pitch and the 0.42 um Metal1 pitch. initialize_floorplan
# snaps the core's bottom to whole rows, so it sits on a multiple of 10.08 um.
set grid 3.36
set core_margin_x 6.72
set core_margin_y 10.08

source [file join [file dirname [info script]] legalise.tcl]
source [file join [file dirname [info script]] inputs.tcl]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc step {name} {
  puts "flow: $name ([expr {([clock milliseconds] - $::flow_start) / 1000.0}] s)"
}

proc round_up {value pitch} {
  return [expr {ceil($value / $pitch - 1e-9) * $pitch}]
}

# Read the views
step "read views"
foreach lef $::env(LEFS) {
  if {![file exists $lef]} {
    fail "missing LEF $lef"
  }
  read_lef $lef
}
read_verilog $::env(VERILOG)
link_design $design

# Check the power-clocked input rule
if {[llength [check_power_clocked_inputs [ord::get_db_block]]] > 0} {
  fail "power-clocked inputs break the input rule, listed above"
}

set db [ord::get_db]
set block [ord::get_db_block]
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]

foreach name [concat $tap_master $fill_masters] {
  if {[$db findMaster $name] eq "NULL"} {
    fail "master $name is not in the LEFs read"
  }
}

# Read the latch-up distance from the kit's rule deck
set rules_file [open $::env(RULES)]
set rules_text [read $rules_file]
close $rules_file
set latchup {}
foreach rule {LU_a LU_b} {
  if {![regexp "\"$rule\":\\s*(\[0-9.\]+)" $rules_text -> value]} {
    fail "rule $rule not found in $::env(RULES)"
  }
  lappend latchup $value
}
set latchup [tcl::mathfunc::min {*}$latchup]
puts "flow: latch-up distance $latchup um (LU.a, LU.b)"

# Size the core from the logic area
step floorplan
set logic_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set logic_area [expr {$logic_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set site NULL
foreach lib [$db getLibs] {
  if {[$lib findSite DrapeSite] ne "NULL"} {
    set site [$lib findSite DrapeSite]
  }
}
if {$site eq "NULL"} {
  fail "site DrapeSite is not in the LEFs read"
}
set row_height [expr {double([$site getHeight]) / $dbu}]
set core_height [expr {$rows * $row_height}]
set core_width [round_up [expr {$logic_area / $utilisation / $core_height}] $grid]
set widest 0.0
foreach inst [$block getInsts] {
  set widest [expr {max($widest, double([[$inst getMaster] getWidth]) / $dbu)}]
}
if {$widest > $core_width} {
  fail "a $rows-row core is $core_width um wide, narrower than a $widest um cell: use fewer rows"
}
set die_width [expr {$core_width + 2 * $core_margin_x}]
set die_height [round_up [expr {$core_height + 2 * $core_margin_y}] $grid]
initialize_floorplan -site DrapeSite \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $core_margin_x $core_margin_y [expr {$core_margin_x + $core_width}] [expr {$core_margin_y + $core_height}]]
if {[llength [$block getRows]] != $rows} {
  fail "floorplan made [llength [$block getRows]] rows, not $rows"
}

# Make tracks on the cells' own grid
# The platform's track script puts Metal2 at 0.42 um, where two pin landings
# 0.48 um apart are never both on a track, so every layer is set here from the
# technology LEF, across the preferred direction on the site and Metal1 pitches.
set site_width [expr {double([$site getWidth]) / $dbu}]
set metal1_pitch [expr {double([[$tech findLayer Metal1] getPitch]) / $dbu}]
set metal2_pitch [expr {double([[$tech findLayer Metal2] getPitch]) / $dbu}]
if {$metal2_pitch != $site_width} {
  fail "Metal2 pitch $metal2_pitch um differs from the $site_width um site"
}
foreach layer [$tech getLayers] {
  if {[$layer getType] ne "ROUTING"} {
    continue
  }
  set pitch [expr {double([$layer getPitch]) / $dbu}]
  set offset [expr {double([$layer getOffset]) / $dbu}]
  if {[$layer getDirection] eq "HORIZONTAL"} {
    make_tracks [$layer getName] -y_pitch $pitch -y_offset $offset -x_pitch $site_width -x_offset 0
  } else {
    make_tracks [$layer getName] -x_pitch $pitch -x_offset $offset -y_pitch $metal1_pitch -y_offset 0
  }
}

# Insert taps
# tapcell staggers its taps between rows and doubles them in the first and last rows,
# while the latch-up check wants a tie in each cell's own row, so every row gets its
# own evenly spread taps. The row check after placement measures the result.
step taps
set tap_cell [$db findMaster $tap_master]
set tap_sites [expr {[$tap_cell getWidth] / [$site getWidth]}]
set widest_sites [expr {round($widest / $site_width)}]
set limit_sites [expr {int(floor($latchup / $site_width + 1e-9))}]
set row_index 0
foreach row [$block getRows] {
  set box [$row getBBox]
  set row_sites [expr {([$box xMax] - [$box xMin]) / [$site getWidth]}]
  set positions [tap_positions $row_sites $tap_sites $widest_sites $limit_sites]
  if {$positions eq {}} {
    fail "no spread of taps keeps a $widest_sites-site cell within $latchup um of a tie in a row of $row_sites sites"
  }
  foreach x $positions {
    set inst [odb::dbInst_create $block $tap_cell "TAP_${row_index}_$x"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {[$box xMin] + $x * [$site getWidth]}] [$box yMin]
    $inst setPlacementStatus LOCKED
  }
  incr row_index
}

# Build the supply grid
step "power grid"
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.84 -pitch 10.08 -offset 2.4 -spacing 1.56 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

set core_box [$block getCoreArea]
set row_dbu [$site getHeight]

# Check that the cells pack between the taps
# Taps split every row into segments, and a segment narrower than a cell cannot take it
# at any density, so first-fit packing of the widths decides before placement starts.
step "segment packing"
set logic_widths {}
set logic_sites 0
foreach inst [$block getInsts] {
  if {[$inst getPlacementStatus] ni {FIRM LOCKED COVER}} {
    lappend logic_widths [[$inst getMaster] getWidth]
    incr logic_sites [expr {[[$inst getMaster] getWidth] / [$site getWidth]}]
  }
}
set segments [row_segments $block]
set tap_count [llength [lsearch -all -exact [lmap inst [$block getInsts] {[$inst getMaster] getName}] $tap_master]]
set free_sites 0
set widest_segment 0
foreach segment $segments {
  set sites [expr {([lindex $segment 2] - [lindex $segment 1]) / [$site getWidth]}]
  incr free_sites $sites
  set widest_segment [expr {max($widest_segment, $sites)}]
}
puts "flow: $logic_sites sites of logic in $free_sites free sites, [llength $segments] segments of at most $widest_segment sites"
if {[first_fit $logic_widths $segments] eq {}} {
  set widest_cell [expr {[tcl::mathfunc::max {*}$logic_widths] / [$site getWidth]}]
  if {$widest_cell > $widest_segment} {
    fail "a $widest_cell-site cell is wider than every segment between taps ($widest_segment sites at most): use fewer rows"
  }
  fail "$logic_sites sites of logic do not pack into the [llength $segments] segments that $tap_count taps leave ($free_sites free sites): lower UTILISATION (now $utilisation) or change ROWS (now $rows)"
}

# Legalise by segments
# detailed_placement can leave a wide cell out where the gaps between taps are fragmented,
# and the cells it leaves out change from run to run. Each cell therefore goes first to
# the nearest segment with room, widest cells first, and is packed there in the order of
# its wanted place, and detailed_placement then only checks and keeps that placement.
proc place_by_segments {} {
  set segments [row_segments $::block]
  set cells {}
  set insts {}
  foreach inst [$::block getInsts] {
    if {[$inst getPlacementStatus] in {FIRM LOCKED COVER}} {
      continue
    }
    set box [$inst getBBox]
    lappend insts $inst
    lappend cells [list [[$inst getMaster] getWidth] [expr {([$box xMin] + [$box xMax]) / 2}] [expr {([$box yMin] + [$box yMax]) / 2}]]
  }
  set rows [$::block getRows]
  set row_ys {}
  foreach row $rows {
    lappend row_ys [[$row getBBox] yMin]
  }
  set chosen [nearest_fit $cells $segments $row_ys $::row_dbu]
  if {$chosen eq {}} {
    puts "flow: nearest segments leave a cell out, taking first fit"
    set widths {}
    foreach cell $cells {
      lappend widths [lindex $cell 0]
    }
    set chosen [first_fit $widths $segments]
  }
  if {$chosen eq {}} {
    fail "the cells no longer pack between the fixed cells: lower UTILISATION (now $::utilisation) or change ROWS (now $::rows)"
  }
  set by_segment [dict create]
  foreach inst $insts cell $cells segment $chosen {
    dict lappend by_segment $segment [list $inst [lindex $cell 0] [expr {[lindex $cell 1] - [lindex $cell 0] / 2}]]
  }
  dict for {segment members} $by_segment {
    lassign [lindex $segments $segment] row low high
    set row_box [[lindex $rows $row] getBBox]
    foreach placed [pack_segment $members $low $high [$::site getWidth]] {
      lassign $placed inst x
      $inst setOrient [[lindex $rows $row] getOrient]
      $inst setLocation $x [$row_box yMin]
      $inst setPlacementStatus PLACED
    }
  }
  puts "flow: [llength $insts] cells placed by segments"
}

proc legalise {} {
  place_by_segments
  if {[catch {detailed_placement} message]} {
    fail "detailed_placement after placing by segments: $message"
  }
}

# Place cells and pins
# The density target stays a little above the cells' share of the free area, which
# global placement would otherwise raise itself with a warning.
step placement
set_routing_layers -signal Metal2-Metal5
set density [format %.2f [expr {min(1.0, max(0.7, double($logic_sites) / $free_sites + 0.03))}]]
puts "flow: global placement density $density"
global_placement -skip_io -density $density
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $density
legalise

# Put every logic master into both row orientations
# Placement may leave all instances of a master in rows of one orientation, so one of them
# is moved into the next row of the other orientation and the rows are legalised again.
proc row_of {inst} {
  return [expr {round(double([lindex [$inst getLocation] 1] - [$::core_box yMin]) / $::row_dbu)}]
}
# Legalising after a move can push another instance of a master into a row of the same
# orientation as its siblings, so the moves repeat, a fixed number of rounds at most.
# Find the leftmost x from the given one at which a cell of this width meets no fixed cell or tap in the row
proc free_x_from {row x width} {
  set moved 1
  while {$moved} {
    set moved 0
    foreach other [$::block getInsts] {
      if {[$other getPlacementStatus] ni {FIRM LOCKED} || [row_of $other] != $row} {
        continue
      }
      set left [lindex [$other getLocation] 0]
      set right [expr {$left + [[$other getMaster] getWidth]}]
      if {$x < $right && $x + $width > $left} {
        set x $right
        set moved 1
      }
    }
  }
  return $x
}
# Take that x, or where none is left before the row's end the leftmost from the row's start, or -1 for none
proc free_x {row x width} {
  set found [free_x_from $row $x $width]
  if {$found + $width > [$::core_box xMax]} {
    set found [free_x_from $row [$::core_box xMin] $width]
  }
  if {$found + $width > [$::core_box xMax]} {
    return -1
  }
  return $found
}

proc orientation_moves {} {
  set by_master [dict create]
  foreach inst [$::block getInsts] {
    set name [[$inst getMaster] getName]
    if {$name ne $::tap_master && $name ni $::fill_masters} {
      dict lappend by_master $name $inst
    }
  }
  set moved 0
  foreach name [lsort [dict keys $by_master]] {
    set insts [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [dict get $by_master $name]]
    set parities {}
    foreach inst $insts {
      lappend parities [expr {[row_of $inst] % 2}]
    }
    if {[llength [lsort -unique $parities]] > 1} {
      continue
    }
    if {[llength $insts] < 2} {
      fail "$name is used once, so it cannot sit in both row orientations"
    }
    # Move a sibling that is not fixed yet into a row of the other orientation, on a site and in that row's orientation
    set inst {}
    foreach candidate [lreverse $insts] {
      if {[$candidate getPlacementStatus] ne "FIRM"} {
        set inst $candidate
        break
      }
    }
    if {$inst eq {}} {
      fail "every $name is fixed in rows of one orientation"
    }
    # Take the nearest row of the other orientation with room, the one above first
    set row [row_of $inst]
    set row_count [llength [$::block getRows]]
    lassign [$inst getLocation] x y
    set site_dbu [$::site getWidth]
    set x [expr {[$::core_box xMin] + ($x - [$::core_box xMin]) / $site_dbu * $site_dbu}]
    set target -1
    for {set step 1} {$step < $row_count && $target < 0} {incr step 2} {
      foreach candidate [list [expr {$row + $step}] [expr {$row - $step}]] {
        if {$candidate < 0 || $candidate >= $row_count} {
          continue
        }
        set found [free_x $candidate $x [[$inst getMaster] getWidth]]
        if {$found >= 0} {
          set target $candidate
          set x $found
          break
        }
      }
    }
    if {$target < 0} {
      fail "no row of the other orientation has room for [$inst getName] ($name) as a fixed cell"
    }
    $inst setOrient [[lindex [$::block getRows] $target] getOrient]
    $inst setLocation $x [expr {[$::core_box yMin] + $target * $::row_dbu}]
    $inst setPlacementStatus FIRM
    puts "flow: [$inst getName] ($name) moved from row $row to row $target"
    incr moved
  }
  return $moved
}
set orientation_rounds 4
for {set round 0} {$round < $orientation_rounds} {incr round} {
  if {[orientation_moves] == 0} {
    break
  }
  legalise
}
if {[catch {check_placement -verbose} message]} {
  fail "check_placement: $message"
}

# Check row orientations of every logic master used, and after filling of every row cell used
# A block that must hold every cell of the LEFs read sets EVERY_CELL.
proc check_orientations {with_fill} {
  set orientations [dict create]
  foreach inst [$::block getInsts] {
    dict lappend orientations [[$inst getMaster] getName] [$inst getOrient]
  }
  foreach lib [$::db getLibs] {
    foreach master [$lib getMasters] {
      set name [$master getName]
      set filler [expr {$name eq $::tap_master || $name in $::fill_masters}]
      if {![string match CORE* [$master getType]] || $filler != $with_fill} {
        continue
      }
      if {![dict exists $orientations $name]} {
        if {$::every_cell} {
          fail "$name is not used in $::design"
        }
        continue
      }
      set seen [dict get $orientations $name]
      foreach {orient row} {R0 N MX FS} {
        set count [llength [lsearch -all -exact $seen $orient]]
        if {$count == 0} {
          fail "no $name is placed in an $row row"
        }
        puts "flow: $name placed $count times in $row rows"
      }
    }
  }
}
check_orientations 0

# Check every row for a tie within the latch-up distance
set latchup_dbu [expr {round($latchup * $dbu)}]
foreach row [$block getRows] {
  set taps {}
  set cells {}
  foreach inst [row_insts $block $row] {
    set box [$inst getBBox]
    set span [list [$box xMin] [$box xMax]]
    if {[[$inst getMaster] getName] eq $tap_master} {
      lappend taps $span
    } else {
      lappend cells [list [$inst getName] {*}$span]
    }
  }
  if {[llength $taps] == 0} {
    fail "row [$row getName] holds no $tap_master"
  }
  set worst 0
  foreach cell $cells {
    lassign $cell name low high
    # Take the span from the tap's far side to the cell's far side, which bounds
    # the distance from any device of the cell to the tap's ties.
    set nearest {}
    foreach tap $taps {
      lassign $tap tap_low tap_high
      set span [expr {max($high, $tap_high) - min($low, $tap_low)}]
      if {$nearest eq "" || $span < $nearest} {
        set nearest $span
      }
    }
    if {$nearest > $latchup_dbu} {
      fail "$name in row [$row getName] is [expr {double($nearest) / $dbu}] um from a tie, over $latchup um"
    }
    set worst [expr {max($worst, $nearest)}]
  }
  puts "flow: row [$row getName] [llength $taps] taps, [llength $cells] cells, farthest [expr {double($worst) / $dbu}] um"
}

# Save the placed block for signoff's early checks
write_db $out/placed.odb

# Route
step "global route"
global_route -verbose

step "detailed route"
set drc_report $out/route_drc.rpt
file delete -force $drc_report
detailed_route -output_drc $drc_report -droute_end_iter $route_iterations -or_seed $seed -verbose 1
set violations [drt::detailed_route_num_drvs]

# Fill every gap
# An empty gap leaves NW.b1 notches between the cells' NWell overhangs.
step fill
filler_placement -prefix FILL_ $fill_masters
if {[catch {check_placement -verbose} message]} {
  fail "check_placement after filling: $message"
}
foreach row [$block getRows] {
  set covered 0
  foreach inst [row_insts $block $row] {
    incr covered [[$inst getMaster] getWidth]
  }
  set width [expr {[[$row getBBox] xMax] - [[$row getBBox] xMin]}]
  if {$covered != $width} {
    fail "row [$row getName] is [expr {double($width - $covered) / $dbu}] um short of full after filling"
  }
}
check_orientations 1

# Sum the cell areas
foreach kind {logic tap fill} {
  set area($kind) 0.0
  set instances($kind) 0
}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if {$name eq $tap_master} {
    set kind tap
  } elseif {$name in $fill_masters} {
    set kind fill
  } else {
    set kind logic
  }
  set area($kind) [expr {$area($kind) + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  incr instances($kind)
}
set core_area [expr {$core_width * $core_height}]

# Count wire and vias
# drt::route_layer_lengths gives one figure per technology layer, the length in
# database units on a routing layer and the number of cuts on a cut layer.
set wire_length 0
set via_count 0
set layers [$tech getLayers]
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set wire [$net getWire]
  if {$wire eq "NULL"} {
    continue
  }
  foreach layer $layers figure [drt::route_layer_lengths $wire] {
    switch -- [$layer getType] {
      ROUTING { incr wire_length $figure }
      CUT { incr via_count $figure }
    }
  }
}

# Write the report
proc percent {part whole} {
  return [format "%.1f %%" [expr {100.0 * $part / $whole}]]
}
set report [open $out/report.txt w]
puts $report "design            $design"
puts $report "views             [join $::env(LEFS) { }]"
puts $report "die               [format {%.2f x %.2f um} $die_width $die_height]"
puts $report "core              [format {%.2f x %.2f um} $core_width $core_height], $rows rows"
puts $report "cells             $instances(logic) logic, $instances(tap) taps, $instances(fill) fillers"
puts $report "utilisation       [percent [expr {$area(logic) + $area(tap)}] $core_area] (logic [percent $area(logic) $core_area], taps [percent $area(tap) $core_area])"
puts $report "signal wire       [format {%.2f um} [expr {double($wire_length) / $dbu}]]"
puts $report "signal vias       $via_count"
puts $report "route violations  $violations"
puts $report "route iterations  $route_iterations at most, seed $seed"
puts $report "flow time         [format {%.1f s} [expr {([clock milliseconds] - $flow_start) / 1000.0}]]"
close $report
set report [open $out/report.txt]
puts [read $report]
close $report

# Write the block
if {$violations != 0} {
  write_db $out/failed.odb
  fail "$violations detailed-route violations, listed in $drc_report"
}
step write
write_db $out/final.odb
write_def $out/final.def
step done
