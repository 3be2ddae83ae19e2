# drawing primitives shared by the layout scripts of the macro's cells: paint
# and via stacks at um coordinates, the kit's device generators placed once per
# parameter set, substrate and well taps, and metal2 buses from a net's metal3
# spine. Each script sets spines, spine_pitch, bus_width and cells before it
# draws; the placement and wiring of each cell stay in its own script.

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc spine_x {net} {
    global spines spine_pitch
    set index [lsearch $spines $net]
    if {$index < 0} {return ""}
    return [expr {1.0 + $index * $spine_pitch}]
}

# one kit device cell per parameter set, placed with its origin at x y
proc place {name device x y orient args} {
    global cells
    set key [list $device {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    box values 0 0 0 0
    getcell [dict get $cells $key] $orient child 0 0 parent [um $x] [um $y]
    identify $name
    return [dict get $cells $key]
}

proc tap {diffusion contact x y1 y2} {
    rect $diffusion [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x - 0.115}] [expr {$y1 + 0.14}] [expr {$x + 0.115}] [expr {$y2 - 0.14}]
}

# metal2 bus from its spine (or its first drop) to its last drop
proc bus {net y xs} {
    global bus_width
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    set spine [spine_x $net]
    if {$spine ne ""} {
        set x1 $spine
        via2 $spine $y
    }
    set half [expr {$bus_width / 2.0}]
    rect metal2 [expr {$x1 - 0.2}] [expr {$y - $half}] [expr {$x2 + 0.2}] [expr {$y + $half}]
}
