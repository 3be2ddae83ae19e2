proc clock_gate_instance {} {
  set gates {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {[string match sky130_fd_sc_hd__dlclkp_* [[$inst getMaster] getName]]} {
      lappend gates $inst
    }
  }
  if {[llength $gates] != 1} {
    error "expected one clock gate, found [llength $gates]"
  }
  return [lindex $gates 0]
}

proc box_center {box} {
  return [list [expr {([$box xMin] + [$box xMax]) / 2}] [expr {([$box yMin] + [$box yMax]) / 2}]]
}

proc overlaps {inst x0 y0 x1 y1} {
  set box [$inst getBBox]
  return [expr {[$box xMin] < $x1 && [$box xMax] > $x0 && [$box yMin] < $y1 && [$box yMax] > $y0}]
}

# the gate takes the first free site of the row nearest the clk pin, fixed before global placement
proc place_clock_gate {} {
  set block [ord::get_db_block]
  set gate [clock_gate_instance]
  set pin_y [lindex [box_center [[$block findBTerm clk] getBBox]] 1]

  set best {}
  foreach row [$block getRows] {
    set row_box [$row getBBox]
    set distance [expr {abs([lindex [box_center $row_box] 1] - $pin_y)}]
    if {$best eq {} || $distance < $best_distance} {
      set best $row
      set best_distance $distance
    }
  }
  set row_box [$best getBBox]
  set width [[$gate getMaster] getWidth]
  set step [[$best getSite] getWidth]
  set y0 [$row_box yMin]
  set y1 [$row_box yMax]

  set fixed {}
  foreach inst [$block getInsts] {
    if {$inst ne $gate && [$inst isFixed]} {
      lappend fixed $inst
    }
  }

  for {set x [$row_box xMin]} {$x + $width <= [$row_box xMax]} {incr x $step} {
    set free 1
    foreach inst $fixed {
      if {[overlaps $inst $x $y0 [expr {$x + $width}] $y1]} {
        set free 0
        break
      }
    }
    if {$free} {
      $gate setOrient [$best getOrient]
      $gate setLocation $x $y0
      $gate setPlacementStatus FIRM
      [[$block findBTerm clk] getNet] setDoNotTouch 1
      puts "clock gate [$gate getName] placed at [expr {$x / double([$block getDbUnitsPerMicron])}] um in row [$best getName]"
      return
    }
  }
  error "no free site for the clock gate in row [$best getName]"
}

# clk must reach the gate's CLK pin and nothing else, with the gate beside the pin
proc check_clock_gate {{reach_um 20}} {
  set block [ord::get_db_block]
  set gate [clock_gate_instance]
  set port [$block findBTerm clk]
  set loads [[$port getNet] getITerms]
  if {[llength $loads] != 1} {
    error "clk drives [llength $loads] pins, expected the clock gate alone"
  }
  set load [lindex $loads 0]
  if {[$load getInst] ne $gate || [[$load getMTerm] getName] ne "CLK"} {
    error "clk drives [[$load getInst] getName]/[[$load getMTerm] getName], not the clock gate"
  }
  lassign [box_center [$port getBBox]] pin_x pin_y
  lassign [box_center [$gate getBBox]] gate_x gate_y
  set distance [expr {(abs($pin_x - $gate_x) + abs($pin_y - $gate_y)) / double([$block getDbUnitsPerMicron])}]
  if {$distance > $reach_um} {
    error "clock gate is [format %.1f $distance] um from the clk pin, more than $reach_um um"
  }
  puts "clk drives the clock gate [$gate getName] alone, [format %.1f $distance] um from the pin"
}
