# floorplan, bottom to top: the filter resistor, the poly folding sinks with
# the nulling resistor, the nmos cascodes, the nmos bias mirror with the
# output driver, the pmos bias mirror, the output load, the lvt cascode
# mirror, and the input pair in its own well at tail. every row has its gate
# buses below and its source and drain buses above on metal2, and the nets run
# between rows on metal3 spines at the left edge, where the ports are labelled.
# the mim capacitors stand in a column at the right edge and the compensation
# capacitor is a row of units along the top edge.

set cellname bruinputmux_buffer
load $cellname

# sizes in um
set spine_pitch 1.6
set spine_width 0.8
set bus_pitch 1.0
set bus_width 0.5
set row_gap 1.5
set spines {vss vdd inp inn out ibias en enb tail foldp foldn vbp vbn vcn vcp stage1 mirror zero fast fs_kick
    fs_gate fs_cn fs_cp fs_cpx fs_cpd vclamp}
set row_x [expr {1.0 + [llength $spines] * $spine_pitch + 1.0}]
set ports {inp inn out ibias en fast vdd vss}

# compensation capacitor
set cc_units 4
set cc_side 17.4

# gate contact offset of a single finger drawn with its poly contact below
set nmos_offset {0.155 0.275}
set pmos_offset {0.18 0.32}

set cells [dict create]
set extent_right 0.0

source [file join [file dirname [info script]] common draw.tcl]

# bounding box in um of one layer of a generated cell, about its origin
proc extent {name layer} {
    global cellname
    load $name
    select top cell
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    load $cellname
    return [lmap value $bbox {expr {$value / 200.0}}]
}

proc pitch {l} {
    return [expr {max(1.8, $l + 1.1)}]
}

# metal1 drops of one row to its buses, gate buses below and the others above
proc buses {drops gate_nets below drain_nets above} {
    global bus_pitch bus_y
    set index 0
    foreach net $gate_nets {
        set y [expr {$below - $index * $bus_pitch}]
        set xs {}
        foreach {x_drop y_drop kind} [dict get $drops $net] {
            if {$kind ne "gate"} {continue}
            rect metal1 [expr {$x_drop - 0.115}] $y [expr {$x_drop + 0.115}] $y_drop
            via1 $x_drop $y
            lappend xs $x_drop
        }
        bus $net $y $xs
        incr index
    }
    set index 0
    foreach net $drain_nets {
        set y [expr {$above + $index * $bus_pitch}]
        set xs {}
        foreach {x_drop y_drop kind} [dict get $drops $net] {
            if {$kind eq "gate"} {continue}
            rect metal1 [expr {$x_drop - 0.115}] $y_drop [expr {$x_drop + 0.115}] $y
            via1 $x_drop $y
            lappend xs $x_drop
        }
        bus $net $y $xs
        set bus_y($net) $y
        incr index
    }
    return [expr {$above + ([llength $drain_nets] - 1) * $bus_pitch + 0.5}]
}

# a row of single fingers {name device w l drain gate source}, or a tap
# {tap net}; gate contacts share one line and diffusions grow up. well is
# psub, nwell, or well for pmos whose n-well is drawn by the caller
proc row {bottom well gate_nets drain_nets fingers} {
    global nmos_offset pmos_offset bus_pitch row_gap row_x extent_right last_row
    if {$well eq "psub"} {
        lassign $nmos_offset offset contact
    } else {
        lassign $pmos_offset offset contact
    }
    set contact_y [expr {$bottom + 0.9 + ([llength $gate_nets] - 1) * $bus_pitch + 0.6}]
    set diffusion_y [expr {$contact_y + $contact}]
    set tallest 0.0
    foreach finger $fingers {
        if {[lindex $finger 0] ne "tap"} {
            set tallest [expr {max($tallest, [lindex $finger 2])}]
        }
    }
    set drops [dict create]
    set x $row_x
    set first $x
    foreach finger $fingers {
        if {[lindex $finger 0] eq "tap"} {
            set x [expr {$x + 0.6}]
            if {$well eq "psub"} {
                tap psubdiff psubdiffcont $x $diffusion_y [expr {$diffusion_y + $tallest}]
            } else {
                tap nsubdiff nsubdiffcont $x $diffusion_y [expr {$diffusion_y + $tallest}]
            }
            dict lappend drops [lindex $finger 1] $x [expr {$diffusion_y + 0.5}] tap
            set x [expr {$x + 0.6}]
            continue
        }
        lassign $finger name device w l drain gate source
        set step [pitch $l]
        set x [expr {$x + $step / 2.0}]
        set center [expr {$contact_y + $contact + $w / 2.0 - $offset}]
        place $name $device $x $center 0 w $w l $l nf 1 guard 0 topc 0 botc 1
        set side [expr {$l / 2.0 + 0.145}]
        set middle [expr {$diffusion_y + $w / 2.0}]
        dict lappend drops $drain [expr {$x - $side}] $middle drain
        dict lappend drops $source [expr {$x + $side}] $middle source
        dict lappend drops $gate $x $contact_y gate
        set x [expr {$x + $step / 2.0}]
    }
    set last $x

    set top [buses $drops $gate_nets [expr {$contact_y - 1.5}] $drain_nets \
        [expr {$diffusion_y + $tallest + 0.9}]]
    if {$well eq "nwell"} {
        rect nwell [expr {$first - 0.2}] [expr {$diffusion_y - 0.6}] [expr {$last + 0.2}] \
            [expr {$diffusion_y + $tallest + 0.6}]
    }
    set last_row [list $first [expr {$diffusion_y - 0.6}] $last [expr {$diffusion_y + $tallest + 0.6}]]
    set extent_right [expr {max($extent_right, $last)}]
    return [expr {$top + $row_gap}]
}

# the fingers of an interdigitated pattern; every device must get its full width
proc pattern {slots devices finger_w l} {
    set fingers {}
    set count [dict create]
    foreach slot $slots {
        if {$slot eq "T"} {
            lappend fingers [list tap [dict get $devices T]]
            continue
        }
        lassign [dict get $devices $slot] name device total drain gate source
        dict incr count $slot
        lappend fingers [list ${name}_[dict get $count $slot] $device $finger_w $l $drain $gate $source]
    }
    dict for {slot entry} $devices {
        if {$slot in {D T}} {continue}
        set drawn [expr {[dict get $count $slot] * $finger_w}]
        if {abs($drawn - [lindex $entry 2]) > 1e-6} {
            error "pattern $slots gives [lindex $entry 0] $drawn um instead of [lindex $entry 2] um"
        }
    }
    return $fingers
}

# a row of upright poly resistors {name device w l top_net bottom_net}
proc bars {bottom below above resistors} {
    global bus_pitch row_gap row_x extent_right
    set body_y [expr {$bottom + ([llength $below] - 1) * $bus_pitch + 1.5}]
    set tallest 0.0
    foreach resistor $resistors {
        set tallest [expr {max($tallest, [lindex $resistor 3])}]
    }
    set drops [dict create]
    set x $row_x
    foreach resistor $resistors {
        lassign $resistor name device w l top_net bottom_net
        set x [expr {$x + $w / 2.0 + 1.25}]
        set half [expr {$l / 2.0 + 2.1}]
        place $name $device $x [expr {$body_y + $half}] 0 w $w l $l guard 0
        dict lappend drops $bottom_net $x [expr {$body_y + 0.6}] gate
        dict lappend drops $top_net $x [expr {$body_y + 2 * $half - 0.6}] drain
        set x [expr {$x + $w / 2.0 + 1.25}]
    }
    set extent_right [expr {max($extent_right, $x)}]
    set top [buses $drops $below [expr {$bottom + ([llength $below] - 1) * $bus_pitch}] \
        $above [expr {$body_y + $tallest + 4.2 + 0.8}]]
    return [expr {$top + $row_gap}]
}

# mim capacitor with its top plate and bottom plate strapped to their spines
# on metal4, the top strap across the middle and the bottom one below a tab
proc capacitor {name x y side top_net bottom_net} {
    set cell [place $name cap_mim_m3_1 $x $y 0 w $side l $side]
    lassign [extent $cell mimcap] mx1 my1 mx2 my2
    lassign [extent $cell metal3] px1 py1 px2 py2
    set middle [expr {$y + ($my1 + $my2) / 2.0}]
    set spine [spine_x $top_net]
    rect metal4 [expr {$spine - 0.25}] [expr {$middle - 0.5}] [expr {$x + $mx1 + 1.0}] [expr {$middle + 0.5}]
    via3 $spine $middle
    set left [expr {$x + $px1}]
    set low [expr {$y + $py1}]
    rect metal3 $left [expr {$low - 1.4}] [expr {$left + 1.2}] [expr {$low + 0.5}]
    set spine [spine_x $bottom_net]
    rect metal4 [expr {$spine - 0.25}] [expr {$low - 1.05}] [expr {$left + 0.85}] [expr {$low - 0.55}]
    via3 $spine [expr {$low - 0.8}]
    via3 [expr {$left + 0.6}] [expr {$low - 0.8}]
    return [list [expr {$x + $px1}] [expr {$y + $py1}] [expr {$x + $px2}] [expr {$y + $py2}]]
}

# filter resistor, turned to lie along the bottom
set length 94
set resistor_x [expr {$row_x + $length / 2.0 + 2.5}]
set resistor_y 4.2
place RF res_high_po_0p69 $resistor_x $resistor_y 90 w 0.69 l $length guard 1
set reach [expr {$length / 2.0 + 1.0}]
foreach {net x index} [list vbp [expr {$resistor_x - $reach}] 1 ibias [expr {$resistor_x + $reach}] 0] {
    set y [expr {1.0 + $index * $bus_pitch}]
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $resistor_y
    via1 $x $y
    bus $net $y [list $x]
}
set extent_right [expr {$resistor_x + $reach + 2.0}]

# clamp level resistor in three series segments above it, joined end to end
# on metal1 so that the extractor sees one resistor
set segment [expr {220.0 / 3}]
set segment_x [expr {$row_x + $segment / 2.0 + 2.5}]
set reach [expr {$segment / 2.0 + 1.0}]
set left [expr {$segment_x - $reach}]
set right [expr {$segment_x + $reach}]
set segment_y {}
for {set index 0} {$index < 3} {incr index} {
    set y [expr {$resistor_y + 2.6 + $index * 2.0}]
    place RCL[expr {$index + 1}] res_high_po_0p35 $segment_x $y 90 w 0.35 l $segment guard 0
    lappend segment_y $y
}
lassign $segment_y y1 y2 y3
rect metal1 [expr {$right - 0.115}] $y1 [expr {$right + 0.115}] $y2
rect metal1 [expr {$left - 0.115}] $y2 [expr {$left + 0.115}] $y3
via1 $left $y1
bus vss $y1 [list $left]
via1 $right $y3
bus vclamp $y3 [list $right]
set extent_right [expr {max($extent_right, $right + 2.0)}]
set y [expr {$y3 + 1.0 + $row_gap}]

# folding sinks in two series halves, interdigitated, and the nulling resistor
set sink 19.36
set y [bars $y {vss midp midn zero} {foldp foldn vss stage1} [list \
    [list RD1 res_high_po_2p85 2.85 $sink vss vss] \
    [list RSP1 res_high_po_2p85 2.85 $sink foldp midp] \
    [list RSN1 res_high_po_2p85 2.85 $sink foldn midn] \
    [list RSN2 res_high_po_2p85 2.85 $sink vss midn] \
    [list RSP2 res_high_po_2p85 2.85 $sink vss midp] \
    [list RD2 res_high_po_2p85 2.85 $sink vss vss] \
    {RZ res_high_po_0p69 0.69 8.5 stage1 zero}]]

# nmos cascodes, one dimension of common centroid
set cascodes {
    A {MCASP nfet_01v8 40 stage1 vcn foldp}
    B {MCASN nfet_01v8 40 mirror vcn foldn}
    D {DC nfet_01v8 0 vss vss vss}
    T vss
}
set fingers [pattern {T D A B B A T B A A B D T} $cascodes 10 1]
set y [row $y psub {vcn vss} {vss foldp foldn stage1 mirror vcn} \
    [list {*}$fingers {MCN nfet_01v8 1.4 5 vcn vcn vss} {tap vss}]]

# nmos bias mirror, output driver, enable inverter and clamps
set nmos_mirror {
    A {MBN nfet_01v8 16 vbn vbn vss}
    B {MSRCP nfet_01v8 16 vcp vbn vss}
    D {DB nfet_01v8 0 vss vss vss}
    T vss
}
set driver {
    A {MDRV nfet_01v8 44 out stage1 vss}
    D {DD nfet_01v8 0 vss vss vss}
    T vss
}
set y [row $y psub {vbn stage1 en enb vss} {vss vbn vcp out enb vcn stage1} [list \
    {*}[pattern {T D A B T B A D T} $nmos_mirror 8 4] \
    {*}[pattern {D A A A A T A A A A D T} $driver 5.5 0.5] \
    {MENN nfet_01v8 0.5 0.15 enb en vss} \
    {MOFFBN nfet_01v8 1 0.5 vbn enb vss} \
    {MOFFCN nfet_01v8 1 0.5 vcn enb vss} \
    {MOFFST nfet_01v8 1 0.5 stage1 enb vss} \
    {MCLST nfet_01v8 1 1 stage1 stage1 out} \
    {tap vss}]]

# fast start: rf bypass, kick and replica switches, extra vcn and vcp legs
set y [row $y psub {fast vcn vbn} {vss vbp ibias fs_gate fs_kick vcn fs_cn vcp fs_cp fs_cpd} [list \
    {tap vss} \
    {MFBYP nfet_01v8 1 0.15 vbp fast ibias} \
    {MFGATE nfet_01v8 0.42 0.15 vbp fast fs_gate} \
    {MFKBPS nfet_01v8 1 0.15 fs_kick fast vss} \
    {MFCN_1 nfet_01v8 1.4 5 vcn vcn fs_cn} \
    {MFCN_2 nfet_01v8 1.4 5 vcn vcn fs_cn} \
    {MFCN_3 nfet_01v8 1.4 5 vcn vcn fs_cn} \
    {MFCN_4 nfet_01v8 1.4 5 vcn vcn fs_cn} \
    {MFCNS nfet_01v8 8 0.15 fs_cn fast vss} \
    {tap vss} \
    {MFSNK_1 nfet_01v8 8 4 vcp vbn fs_cp} \
    {MFSNK_2 nfet_01v8 8 4 vcp vbn fs_cp} \
    {MFSNKS nfet_01v8 8 0.15 fs_cp fast vss} \
    {MFCPS nfet_01v8 1 0.15 vcp fast fs_cpd} \
    {tap vss}]]

# pmos bias mirror: reference, tail and the two bias sources
set pmos_mirror {
    R {MREF pfet_01v8 20 ibias ibias vdd}
    A {MTAIL pfet_01v8 120 tail vbp vdd}
    N {MSRCN pfet_01v8 10 vbn vbp vdd}
    C {MSRCC pfet_01v8 5 vcn vbp vdd}
    D {DM pfet_01v8 0 vdd vdd vdd}
    T vdd
}
set fingers [pattern {
    T D A A A R A A A N A A T A R A A A C A A A R A T A A N A A A R A A A D T
} $pmos_mirror 5 1]
set y [row $y nwell {ibias vbp vdd fs_gate} {vdd tail ibias vbn vcn vclamp} [list {*}$fingers \
    {MFSRC_1 pfet_01v8 5 1 vcn fs_gate vdd} \
    {MFSRC_2 pfet_01v8 5 1 vcn fs_gate vdd} \
    {MFSRC_3 pfet_01v8 5 1 vcn fs_gate vdd} \
    {MFSRC_4 pfet_01v8 5 1 vcn fs_gate vdd} \
    {MCLREF_1 pfet_01v8 5 1 vclamp vbp vdd} \
    {MCLREF_2 pfet_01v8 5 1 vclamp vbp vdd} \
    {tap vdd}]]

# output load and power-down clamps
set load {
    A {MLOAD pfet_01v8 48 out vbp vdd}
    D {DL pfet_01v8 0 vdd vdd vdd}
    T vdd
}
set y [row $y nwell {vbp en vdd fast} {vdd out ibias vcp mirror vbp enb fs_gate} [list \
    {*}[pattern {T D A A A A T A A A A D T} $load 6 0.5] \
    {MOFFREF pfet_01v8 1 0.5 ibias en vdd} \
    {MOFFCP pfet_01v8 1 0.5 vcp en vdd} \
    {MOFFMIR pfet_01v8 1 0.5 mirror en vdd} \
    {MOFFBP pfet_01v8 1 0.5 vbp en vdd} \
    {MENP pfet_01v8 1 0.15 enb en vdd} \
    {MFGOFF pfet_01v8 0.42 0.15 fs_gate fast vdd} \
    {tap vdd}]]

# lvt cascode mirror and the bias of its cascodes
set mirror {
    A {MMIRP pfet_01v8_lvt 5 topp mirror vdd}
    B {MMIRN pfet_01v8_lvt 5 topn mirror vdd}
    D {DR pfet_01v8_lvt 0 vdd vdd vdd}
    T vdd
}
set cascodes {
    A {MPCP pfet_01v8_lvt 10 stage1 vcp topp}
    B {MPCN pfet_01v8_lvt 10 mirror vcp topn}
    D {DP pfet_01v8_lvt 0 vdd vdd vdd}
    T vdd
}
set y [row $y nwell {mirror vcp vdd vcn} {vdd topp topn stage1 mirror vcp vcpx fs_kick vbp fs_cp fs_cpx fs_cpd} [list \
    {*}[pattern {T D A B B A D} $mirror 2.5 2.5] \
    {*}[pattern {T D A B B A D T} $cascodes 5 0.5] \
    {MCP pfet_01v8_lvt 5 0.5 vcp vcp vcpx} \
    {MCPT pfet_01v8_lvt 3 8 vcpx vcp vdd} \
    {MFKBP pfet_01v8_lvt 2 0.5 fs_kick vcn vbp} \
    {MFKCP pfet_01v8_lvt 2 0.5 fs_cp vcn vcp} \
    {MFCPT pfet_01v8_lvt 3 8 fs_cpx vcp vdd} \
    {MFCP pfet_01v8_lvt 5 0.5 fs_cpd vcp fs_cpx} \
    {tap vdd}]]

# input pair, ABBA over BAAB in groups of six fingers, one well at tail
set pair {
    A {MINP pfet_01v8_lvt 150 foldp inp tail}
    B {MINN pfet_01v8_lvt 150 foldn inn tail}
    D {DI pfet_01v8_lvt 0 tail tail tail}
    T tail
}
set upper {T D A A A A A A B B B B B B T B B B B B B A A A A A A D T}
set lower {T D B B B B B B A A A A A A T A A A A A A B B B B B B D T}
set lower_fingers [pattern $lower $pair 12.5 0.8]
set upper_fingers [pattern $upper $pair 12.5 0.8]
set y [expr {$y + 0.6}]
# input clamp, one finger at the end of each row, outside the dummies
set clamp {{MCLAMP_1 pfet_01v8_lvt 12.5 0.8 foldp vclamp tail} {tap tail}}
set y [row $y well {inp inn tail vclamp} {tail foldp foldn} [list {*}$lower_fingers {*}$clamp]]
lassign $last_row well_x1 well_y1
lset clamp 0 0 MCLAMP_2
set y [row $y well {inp inn tail vclamp} {tail foldp foldn} [list {*}$upper_fingers {*}$clamp]]
lassign $last_row - - well_x2 well_y2
rect nwell [expr {$well_x1 - 0.2}] $well_y1 [expr {$well_x2 + 0.2}] $well_y2
set y [expr {$y + 0.6}]

# mim column at the right edge: output load, cascode gate filters, bias filter
set column_x [expr {$extent_right + 3.0}]
set cap_y 3.0
set right 0.0
foreach {name side top_net bottom_net} {
    COUT 20 out vss
    CVCP 30 vcp vdd
    CVCN 30 vcn vss
    CF1 19.9 vbp vdd
    CF2 19.9 vbp vdd
    CF3 19.9 vbp vdd
    CF4 19.9 vbp vdd
} {
    set x [expr {$column_x + $side / 2.0 + 1.0}]
    set bottom [expr {$cap_y + 2.0}]
    lassign [capacitor $name $x [expr {$bottom + $side / 2.0}] $side $top_net $bottom_net] - - x2 y2
    set cap_y [expr {$y2 + 1.5}]
    set right [expr {max($right, $x2)}]
}
set y [expr {max($y, $cap_y)}]

# compensation capacitor along the top edge: bottom plates joined on metal3,
# top plates risen to a metal4 bar
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side]
lassign [extent $cell mimcap] mx1 my1 mx2 my2
lassign [extent $cell metal3] px1 py1 px2 py2
set unit_y [expr {$y + 2.0 - $py1}]
set x [expr {$row_x - $px1 + 1.5}]
set step [expr {$px2 - $px1 + 2.0}]
set cc_cells {}
for {set unit 1} {$unit <= $cc_units} {incr unit} {
    place CC$unit cap_mim_m3_1 $x $unit_y 0 w $cc_side l $cc_side
    if {$unit == 1} {
        set left [expr {$x + $px1}]
        set low [expr {$unit_y + $py1}]
    } else {
        rect metal3 [expr {$x + $px1 - 2.0}] [expr {$unit_y - 1.0}] [expr {$x + $px1}] [expr {$unit_y + 1.0}]
    }
    rect metal4 [expr {$x + $mx1 + 2.0}] [expr {$unit_y + $my2 - 1.0}] [expr {$x + $mx2 - 2.0}] \
        [expr {$unit_y + $py2 + 1.5}]
    set last [expr {$x + $mx2 - 2.0}]
    set x [expr {$x + $step}]
}
set right [expr {max($right, $x)}]
set bar [expr {$unit_y + $py2 + 1.0}]
rect metal4 [expr {[spine_x zero] - 0.25}] $bar $last [expr {$bar + 1.0}]
via3 [spine_x zero] [expr {$bar + 0.5}]
rect metal3 $left [expr {$low - 1.4}] [expr {$left + 1.2}] [expr {$low + 0.5}]
rect metal4 [expr {[spine_x out] - 0.25}] [expr {$low - 1.05}] [expr {$left + 0.85}] [expr {$low - 0.55}]
via3 [spine_x out] [expr {$low - 0.8}]
via3 [expr {$left + 0.6}] [expr {$low - 0.8}]
set top [expr {$bar + 2.0}]

# spines and ports
foreach net $spines {
    set x [spine_x $net]
    rect metal3 [expr {$x - $spine_width / 2.0}] 0.5 [expr {$x + $spine_width / 2.0}] $top
}
set index 0
foreach net $ports {
    set x [spine_x $net]
    box values [um [expr {$x - $spine_width / 2.0}]] [um [expr {$top - 1.0}]] [um [expr {$x + $spine_width / 2.0}]] [um $top]
    label $net n metal3
    port make [incr index]
}

gds write $cellname.gds
quit -noprompt
