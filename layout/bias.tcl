# floorplan, bottom to top: the poly resistor, the nmos output mirror, the
# lvt device of the beta multiplier, the small nmos (enable, clamps, start-up),
# the pmos mirror in its own well at vdi, and the pmos on vdd with the mim cap
# beside them. every row has its gate buses below and its source and drain
# buses above on metal2, and the nets run between rows on metal3 spines at the
# left edge, where the ports are labelled.

set cellname bruinputmux_bias
load $cellname

# sizes in um
set spine_pitch 1.6
set spine_width 0.8
set bus_pitch 1.0
set bus_width 0.5
set row_gap 1.5
set spines {vss vdd vdi en enb p1 n1 s ibias nr}
set row_x 18.0
set ports {ibias en vdd vss}

# gate contact offset of a single finger drawn with its poly contact below
set nmos_offset {0.155 0.275}
set pmos_offset {0.18 0.32}

set cells [dict create]
set extent_top 0.0

source [file join [file dirname [info script]] common draw.tcl]

# a row of single fingers {name device w l pitch drain gate source}, or a tap
# {tap - 0 0 pitch net}; gate contacts share one line and diffusions grow up
proc row {bottom well gate_nets drain_nets fingers} {
    global nmos_offset pmos_offset bus_pitch row_gap row_x extent_top
    if {$well eq "nwell"} {
        lassign $pmos_offset offset contact
    } else {
        lassign $nmos_offset offset contact
    }
    set contact_y [expr {$bottom + 0.9 + ([llength $gate_nets] - 1) * $bus_pitch + 0.6}]
    set diffusion_y [expr {$contact_y + $contact}]
    set tallest 0.0
    foreach finger $fingers {
        set tallest [expr {max($tallest, [lindex $finger 2])}]
    }
    set drain_y [expr {$diffusion_y + $tallest + 0.9}]
    set drops [dict create]
    set x $row_x
    set first $x
    foreach finger $fingers {
        lassign $finger name device w l pitch drain gate source
        set x [expr {$x + $pitch / 2}]
        if {$name eq "tap"} {
            if {$well eq "nwell"} {
                tap nsubdiff nsubdiffcont $x $diffusion_y [expr {$diffusion_y + $tallest}]
            } else {
                tap psubdiff psubdiffcont $x $diffusion_y [expr {$diffusion_y + $tallest}]
            }
            dict lappend drops $drain $x [expr {$diffusion_y + 0.5}]
        } else {
            set center [expr {$contact_y + $contact + $w / 2 - $offset}]
            place $name $device $x $center 0 w $w l $l nf 1 guard 0 topc 0 botc 1
            set side [expr {$l / 2 + 0.145}]
            set middle [expr {$diffusion_y + $w / 2}]
            dict lappend drops $drain [expr {$x - $side}] $middle
            dict lappend drops $source [expr {$x + $side}] $middle
            dict lappend drops $gate $x $contact_y
        }
        set x [expr {$x + $pitch / 2}]
    }
    set last $x

    # drops to the buses
    set index 0
    foreach net $gate_nets {
        set y [expr {$contact_y - 1.5 - $index * $bus_pitch}]
        set xs {}
        foreach {x_drop y_drop} [dict get $drops $net] {
            if {$y_drop != $contact_y} {continue}
            rect metal1 [expr {$x_drop - 0.115}] $y [expr {$x_drop + 0.115}] $y_drop
            via1 $x_drop $y
            lappend xs $x_drop
        }
        bus $net $y $xs
        incr index
    }
    set index 0
    foreach net $drain_nets {
        set y [expr {$drain_y + $index * $bus_pitch}]
        set xs {}
        foreach {x_drop y_drop} [dict get $drops $net] {
            if {$y_drop == $contact_y} {continue}
            rect metal1 [expr {$x_drop - 0.115}] $y_drop [expr {$x_drop + 0.115}] $y
            via1 $x_drop $y
            lappend xs $x_drop
        }
        bus $net $y $xs
        set ::bus_y($net) $y
        incr index
    }

    if {$well eq "nwell"} {
        rect nwell [expr {$first - 0.2}] [expr {$diffusion_y - 0.6}] [expr {$last + 0.2}] \
            [expr {$diffusion_y + $tallest + 0.6}]
    }
    set top [expr {$drain_y + ([llength $drain_nets] - 1) * $bus_pitch + 0.5}]
    set extent_top [expr {max($extent_top, $last)}]
    return [expr {$top + $row_gap}]
}

# the fingers of an interdigitated pattern; every device must get its full width
proc pattern {slots devices finger_w l pitch} {
    set fingers {}
    set count [dict create]
    foreach slot $slots {
        lassign [dict get $devices $slot] name device total drain gate source
        dict incr count $slot
        lappend fingers [list ${name}_[dict get $count $slot] $device $finger_w $l $pitch $drain $gate $source]
    }
    dict for {slot entry} $devices {
        set drawn [expr {[dict get $count $slot] * $finger_w}]
        if {$slot ne "D" && abs($drawn - [lindex $entry 2]) > 1e-6} {
            error "pattern $slots gives [lindex $entry 0] $drawn um instead of [lindex $entry 2] um"
        }
    }
    return $fingers
}

# resistor, turned to lie along the bottom
set resistor_x [expr {$row_x + 28.0}]
set resistor_y 4.2
place R1 res_high_po_0p69 $resistor_x $resistor_y 90 w 0.69 l 48 guard 1
foreach {net x index} [list vss [expr {$resistor_x - 25.0}] 1 nr [expr {$resistor_x + 25.0}] 0] {
    set y [expr {1.0 + $index * $bus_pitch}]
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $resistor_y
    via1 $x $y
    bus $net $y [list $x]
}
set y [expr {$resistor_y + 1.2 + $row_gap}]

# output mirror, m1 against m5 at 1:2
set nmos_mirror {
    A {M1 nfet_01v8 40 n1 n1 vss}
    B {M5 nfet_01v8 80 ibias n1 vss}
    D {DN nfet_01v8 0 vss vss vss}
}
set fingers [pattern {D B A B B A B B A B B A B D} $nmos_mirror 10 2 3.2]
set y [row $y psub {n1 vss} {vss n1 ibias} \
    [list {tap - 0 0 1.2 vss} {*}$fingers {tap - 0 0 1.2 vss}]]

# lvt device of the beta multiplier
set lvt_device {
    A {M2 nfet_01v8_lvt 80 p1 n1 nr}
    D {DL nfet_01v8_lvt 0 vss vss vss}
}
# the middle tap keeps every finger within 15 um of the substrate contact
set fingers [pattern {D A A A A A A A A D} $lvt_device 10 2 3.2]
set y [row $y psub {n1 vss} {vss p1 nr} [list {tap - 0 0 1.2 vss} {*}[lrange $fingers 0 4] \
    {tap - 0 0 1.2 vss} {*}[lrange $fingers 5 end] {tap - 0 0 1.2 vss}]]

# enable inverter, clamp and start-up devices
set y [row $y psub {en enb s n1} {vss enb n1 p1 mid s} {
    {tap - 0 0 1.2 vss}
    {MI2 nfet_01v8 0.5 0.5 1.8 enb en vss}
    {MC1 nfet_01v8 1 0.5 1.8 n1 enb vss}
    {MS nfet_01v8 1 0.5 1.8 p1 s mid}
    {ME nfet_01v8 1 0.5 1.8 mid en vss}
    {MD nfet_01v8 2 2 3.2 s n1 vss}
    {MK nfet_01v8 0.42 8 9.2 n1 s vss}
    {tap - 0 0 1.2 vss}
}]

# pmos mirror and its clamp in the well at vdi
set pmos_mirror {
    A {M3 pfet_01v8 16 p1 p1 vdi}
    B {M4 pfet_01v8 16 n1 p1 vdi}
    D {DP pfet_01v8 0 vdi vdi vdi}
}
set fingers [pattern {D A B B A D} $pmos_mirror 8 2 3.2]
set y [row $y nwell {p1 vdi en} {vdi p1 n1} \
    [list {tap - 0 0 1.2 vdi} {*}$fingers {MC2 pfet_01v8 1 0.5 1.8 p1 en vdi} {tap - 0 0 1.2 vdi}]]

# enable inverter, header and start-up arming device on vdd
set top [row $y nwell {en enb} {vdd enb vdi s} {
    {tap - 0 0 1.2 vdd}
    {MI1 pfet_01v8 1 0.5 1.8 enb en vdd}
    {MH pfet_01v8 4 0.5 1.8 vdi enb vdd}
    {MP pfet_01v8 1 0.5 1.8 s en vdd}
    {tap - 0 0 1.2 vdd}
}]

# mim cap above the vdd row, top plate to vdd and bottom plate to s
set cap_x 34.0
set cap_y [expr {$bus_y(s) + 5.0}]
place CS cap_mim_m3_1 $cap_x $cap_y 0 w 5 l 5
foreach {net x} [list vdd [expr {$cap_x - 2.0}] s [expr {$cap_x + 3.17}]] {
    set y $bus_y($net)
    rect metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$cap_y - 1.0}]
    via3 $x $y
    via2 $x $y
    bus $net $y [list $x]
}
set top [expr {max($top, $cap_y + 3.5)}]

# spines and ports
foreach net $spines {
    set x [spine_x $net]
    rect metal3 [expr {$x - $spine_width / 2}] 0.5 [expr {$x + $spine_width / 2}] $top
}
set index 0
foreach net $ports {
    set x [spine_x $net]
    box values [um [expr {$x - $spine_width / 2}]] [um [expr {$top - 1.0}]] [um [expr {$x + $spine_width / 2}]] [um $top]
    label $net n metal3
    port make [incr index]
}

gds write $cellname.gds
quit -noprompt
