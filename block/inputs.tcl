# Power-clocked input rule

# Pins of a power-clocked master that carry no data. MODE, MODE_N and CLK come
# from static nets by design, so only its other signal inputs are data inputs.
set power_clock_pins {VPC VPCB}
set static_control_pins {MODE MODE_N CLK}

# Return the phase of a master, VPC or VPCB, or "" for a static cell
proc power_clock_phase {master} {
  set phases {}
  foreach pin $::power_clock_pins {
    if {[$master findMTerm $pin] ne "NULL"} {
      lappend phases $pin
    }
  }
  if {[llength $phases] > 1} {
    error "master [$master getName] has both [join $phases { and }] pins"
  }
  return [lindex $phases 0]
}

proc pin_label {iterm} {
  set inst [$iterm getInst]
  return "[$inst getName]/[[$iterm getMTerm] getName] ([[$inst getMaster] getName])"
}

# Judge one driver of a data input on a gate of the given phase
proc driver_fault {driver phase} {
  if {[string match *dbBTerm* $driver]} {
    return ""
  }
  set master [[$driver getInst] getMaster]
  set source_phase [power_clock_phase $master]
  set mterm [$driver getMTerm]
  if {$source_phase eq "" || [$mterm getIoType] ne "OUTPUT" || [$mterm getSigType] ne "SIGNAL"} {
    return "a static output"
  }
  if {$source_phase eq $phase} {
    return "an output of its own phase $phase"
  }
  return ""
}

# Check every data input of every power-clocked instance
proc check_power_clocked_inputs {block} {
  if {$block eq "NULL" || $block eq ""} {
    error "no linked block to check"
  }
  set offences {}
  set checked 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[catch {power_clock_phase $master} phase]} {
      lappend offences "[$inst getName]: $phase, so its phase is unknown"
      continue
    }
    if {$phase eq ""} {
      continue
    }
    foreach iterm [$inst getITerms] {
      set mterm [$iterm getMTerm]
      set pin [$mterm getName]
      if {[$mterm getIoType] ne "INPUT" || [$mterm getSigType] ne "SIGNAL"
          || $pin in $::power_clock_pins || $pin in $::static_control_pins} {
        continue
      }
      incr checked
      set input "power-clocked input [pin_label $iterm]"
      set net [$iterm getNet]
      if {$net eq "NULL"} {
        lappend offences "$input is unconnected, no driver"
        continue
      }

      # Collect the net's drivers, block input pins and instance outputs
      set drivers {}
      foreach bterm [$net getBTerms] {
        if {[$bterm getIoType] in {INPUT INOUT}} {
          lappend drivers $bterm
        }
      }
      foreach other [$net getITerms] {
        if {[[$other getMTerm] getIoType] in {OUTPUT INOUT}} {
          lappend drivers $other
        }
      }

      # Judge the single driver
      if {[llength $drivers] == 0} {
        if {[$net getSigType] in {POWER GROUND}} {
          lappend offences "$input has no driver, its net [$net getName] is a constant"
        } else {
          lappend offences "$input has no driver on net [$net getName]"
        }
        continue
      }
      set names {}
      foreach driver $drivers {
        if {[string match *dbBTerm* $driver]} {
          lappend names "block pin [$driver getName]"
        } else {
          lappend names [pin_label $driver]
        }
      }
      if {[llength $drivers] > 1} {
        lappend offences "$input is driven by [join $names {, }], more than one driver"
        continue
      }
      if {[catch {driver_fault [lindex $drivers 0] $phase} fault]} {
        set fault "a cell whose phase is unknown ($fault)"
      }
      if {$fault ne ""} {
        lappend offences "$input is driven by [lindex $names 0], $fault"
      }
    }
  }

  # Report every offence
  foreach offence $offences {
    puts stderr "flow: $offence"
  }
  set count [llength $offences]
  puts "flow: $checked power-clocked data inputs checked, $count [expr {$count == 1 ? "offence" : "offences"}]"
  return $offences
}
