# xo_core layout from circuits/xo_core.spice, written to build/layout/xo_core.gds
drc off

# device cells from the kit's generators
proc device {type args} {
    return [magic::gencell_makecell sky130::$type {*}$args]
}
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set amp_cell    [device $nfet w 4 l 0.5 nf 15 guard 1 topc 0 botc 1 viagl 100]
set source_cell [device $pfet w 16 l 1 guard 0 topc 1 botc 0]
set switch_cell [device $nfet w 1 l 0.15 guard 1 topc 1 botc 0]
set inv_n_cell  [device $nfet w 0.5 l 0.15 guard 1 topc 1 botc 0]
set control_cell [device $nfet w 4 l 1 guard 1 topc 1 botc 0]
set load_cell   [device $nfet w 2 l 2 guard 1 topc 1 botc 0]
set floor_cell  [device $nfet w 2 l 12 guard 1 topc 1 botc 0]
set mirror_cell [device $nfet w 4 l 2 guard 1 topc 1 botc 0]
set clamp_cell  [device $nfet w 5 l 0.15 nf 2 guard 1 topc 1 botc 1]
set pass_p_cell [device $pfet w 2 l 0.35 guard 1 topc 1 botc 0]
set small_p_cell [device $pfet w 1 l 0.35 guard 1 topc 1 botc 0]
set lvt_cell    [device ${pfet}_lvt w 8 l 1 guard 1 topc 1 botc 0]
set leg_cell    [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 134 nx 8 guard 1 viagl 100]
set short_leg_cell [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 44.6 nx 2 guard 1 viagl 100]
# The generator stops a MIM side at 30 um by default. The kit's rules set no such limit,
# so the limit is raised to draw the schematic's 38.7 um.
set cap_cell    [device sky130_fd_pr__cap_mim_m3_1 w 38.7 l 38.7 wmax 40 lmax 40]

load xo_core
units microns
box values 0 0 0 0

# drawing helpers, in um on the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y {height 0.26}} {
    set h [expr {$height / 2.0}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $h}] [expr {$x + 0.13}] [expr {$y + $h}]
    rect m1 [expr {$x - 0.13}] [expr {$y - $h - 0.05}] [expr {$x + 0.13}] [expr {$y + $h + 0.05}]
    rect m2 [expr {$x - 0.18}] [expr {$y - $h}] [expr {$x + 0.18}] [expr {$y + $h}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# first metal up to metal4
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

proc place {name cell x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
    identify $name
}

proc mark {name layer x y {index 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# guard ring centre line, half width and half height, read from a probe instance
proc ring {cell} {
    place probe $cell 0 0
    select cell probe
    set extent [box values]
    delete
    return [list [expr {[lindex $extent 2] - 0.265}] [expr {[lindex $extent 3] - 0.265}]]
}

# one metal2 track a net in each channel, metal3 trunks at the right
array set track {
    ln,VSS 82.8  ln,PA 82.0  ln,SC 81.2  ln,SL 80.4  ln,NC 79.6  ln,RNGL4 78.8  ln,PG 78.0  ln,PG4 77.2
    un,RNGH 90.0  un,VCTL 90.8  un,NB 91.6  un,NC 92.4  un,ENL 93.2
    lp,VDD 98.6  lp,PA 97.8  lp,PG 97.0  lp,PG4 96.2  lp,RNGL4 95.4  lp,NC 94.6
    up,PA 109.9  up,ENH 110.7  up,RNGH 111.5  up,RNGL4 112.3
}
array set trunk {
    VSS 71.5  VDD 72.5  PG 73.5  PG4 74.5  NC 75.5  PA 76.5  RNGL4 77.5  RNGH 78.5  ENL 79.5
}
array set reach {}
array set span {}

proc tap {channel net x} {
    lappend ::reach($channel,$net) $x
}

proc trunk_at {net y} {
    lappend ::span($net) $y
}

# metal1 stub from a terminal to its track
proc stub {channel net x y} {
    set target $::track($channel,$net)
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $target
    via1 $x $target
    tap $channel $net $x
}

# one-finger MOS in a row, drain strip left, source strip right, gate contact on top
# An empty gate net ties the gate to the drain.
proc mos {name cell type w l x y drain gate source below above} {
    place $name $cell $x $y

    # contact positions as the generator draws them
    set offset [expr {$type eq "n" ? -0.155 : -0.18}]
    set contact [expr {$type eq "n" ? 0.275 : 0.32}]
    set side [expr {$l / 2.0 + 0.145}]
    set middle [expr {$y + $offset}]
    set top [expr {$middle + $w / 2.0}]
    set pad [expr {$top + $contact}]
    set pad_half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]

    stub $below $drain [expr {$x - $side}] $middle
    stub $below $source [expr {$x + $side}] $middle
    if {$gate eq ""} {
        rect m1 [expr {$x - $side - 0.115}] [expr {$top - 0.2}] [expr {$x - $pad_half + 0.1}] [expr {$pad + 0.115}]
    } else {
        stub $above $gate $x $pad
    }

    # the guard ring takes its rail from a source on that rail
    if {$source eq "VSS" || $source eq "VDD"} {
        set ring_x [lindex [ring $cell] 0]
        rect li [expr {$x + $side}] [expr {$middle - 0.085}] [expr {$x + $ring_x + 0.085}] [expr {$middle + 0.085}]
    }
}

# a row of guard rings, bottoms aligned, joined along their bottom sides
proc row {type bottom x below above devices} {
    set gap 0.6
    set start $x
    foreach {name cell w l drain gate source} $devices {
        lassign [ring [set ::$cell]] half_width half_height
        if {$x > $start} {
            rect li [expr {$x - $gap - 0.085}] [expr {$bottom - 0.085}] [expr {$x + 0.085}] [expr {$bottom + 0.085}]
        }
        set x [expr {$x + $half_width}]
        mos $name [set ::$cell] $type $w $l $x [expr {$bottom + $half_height}] $drain $gate $source $below $above
        set x [expr {$x + $half_width + $gap}]
    }
    return [expr {$x - $gap}]
}

# resistor legs in series, both ends at the bottom
proc ladder {name cell x y legs length} {
    place $name $cell $x $y
    set pitch 0.83
    set first [expr {$x - ($legs - 1) * $pitch / 2.0}]
    set pad [expr {$length / 2.0 + 1.0}]
    for {set k 0} {$k < $legs - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? $y + $pad : $y - $pad}]
        set left [expr {$first + $k * $pitch}]
        rect m1 [expr {$left - 0.125}] [expr {$end - 0.5}] [expr {$left + $pitch + 0.125}] [expr {$end + 0.5}]
    }
    return [list $first [expr {$first + ($legs - 1) * $pitch}]]
}


# MIM coupling capacitor, top plate G on metal4 and bottom plate XIN on metal3 with a metal4 strip
place XCG $cap_cell 48 21

# gate resistor Rg beside Cg, G end at the right leg, VGB end at the left
lassign [ladder XRG $leg_cell 22.5 70 8 134] rg_vgb rg_g
stack $rg_g 2.0
rect m4 13.48 1.9 28.8 3.1
mark G m4 20.0 2.5

# precharge switch, G on its left strip and VGB on its right
place XPG $switch_cell 14.0 7.0
stack 13.78 2.5
rect m1 13.665 2.3 13.895 6.85
rect m1 14.105 4.5 14.335 6.85
via1 14.22 4.5
rect m2 14.04 4.37 [expr {$rg_vgb + 0.18}] 4.63
via1 $rg_vgb 4.5
rect m1 [expr {$rg_vgb - 0.125}] 2.9 [expr {$rg_vgb + 0.125}] 4.5
rect m1 13.885 7.5 14.115 9.0
rect li 14.705 6.9 [expr {22.5 - 3.56}] 7.1
mark VGB m2 17.0 4.5 7
mark PRE m1 14.0 8.8 11


# NMOS amplifier, 15 fingers in one array, sources on the even strips
# The array has no dummies because every finger is on the same three nets, so an edge
# finger's offset does not matter.
place XN $amp_cell 48 47
for {set k 0} {$k < 16} {incr k} {
    set x [expr {48 - 5.925 + 0.79 * $k}]
    if {$k % 2 == 0} {
        via1 $x 45.95 1.1
    } else {
        via1 $x 48.25 1.1
    }
}

# gate contacts joined and taken down to the top plate
rect m1 42.24 44.765 53.76 44.995
rect m1 47.75 42.3 48.25 44.995
stack 48 42.6
rect m4 47.7 40.0 48.3 42.9
via1 41.505 45.95 1.1

# pin clamps, XCX on XOUT at the left and XCI on XIN at the right
# At L = 0.15 the generator puts one finger's gate contact at the top and the other's at the
# bottom, so ENL wraps round the left side to reach both.
foreach {name x} {XCX 37.0 XCI 59.0} {
    place $name $clamp_cell $x 47
    via1 [expr {$x - 0.48}] 45.95 1.1
    via1 [expr {$x + 0.48}] 45.95 1.1
    rect li [expr {$x - 1.135}] 46.915 [expr {$x - 0.48}] 47.085
    rect li [expr {$x + 0.48}] 46.915 [expr {$x + 1.135}] 47.085
    rect m1 [expr {$x - 1.7}] 44.11 [expr {$x - 0.095}] 44.34
    rect m1 [expr {$x - 1.7}] 44.11 [expr {$x - 1.45}] 49.89
    rect m1 [expr {$x - 1.7}] 49.66 [expr {$x + 0.385}] 49.89
    rect m1 [expr {$x + 0.125}] 49.66 [expr {$x + 0.355}] 51.68
    via1 [expr {$x + 0.24}] 51.5
}

# clamp drains
via1 37.0 48.25 1.1
via1 59.0 47.1
via2 59.0 47.1
via3 59.0 47.1
rect m4 58.7 46.8 68.26 47.4
rect m4 67.78 40.3 68.26 47.4
mark XIN m4 63.0 47.1 3

# rails and pin wires of the amplifier
rect m2 18.6 45.3 84.1 46.6
rect m2 36.7 47.6 92.8 48.9
rect m2 36.7 51.3 79.7 51.7
via1 [expr {22.5 - 3.645}] 45.95 1.1
trunk_at VSS 45.95
trunk_at ENL 51.5
mark VSS m2 30.0 45.95 2
mark XOUT m2 70.0 48.25 4
mark ENL m2 45.0 51.5 10


# PMOS sources with dummies at the ends, the diode XPD in the middle and segment 4 placed symmetrically
set slots {dummy PG PG PG4 PG PG PG4 PG diode PG PG PG4 PG PG PG4 PG PG dummy}
set unit 1
set unit4 12
for {set i 0} {$i < 18} {incr i} {
    set role [lindex $slots $i]
    set x [expr {31 + 2.0 * $i}]
    switch $role {
        dummy { set name XDUMMY[expr {$i == 0 ? 1 : 2}] }
        diode { set name XPD }
        PG4   { set name XP$unit4; incr unit4 }
        default { set name XP$unit; incr unit }
    }
    place $name $source_cell $x 64
    via1 [expr {$x + 0.645}] 66.0 1.7
    switch $role {
        dummy {
            via1 [expr {$x - 0.645}] 66.0 1.7
            rect m1 [expr {$x + 0.38}] 71.62 [expr {$x + 0.76}] 72.255
        }
        diode {
            rect m1 [expr {$x - 0.76}] 71.62 [expr {$x - 0.38}] 72.255
            rect m1 [expr {$x - 0.115}] 72.14 [expr {$x + 0.115}] 74.0
            via1 $x 74.0
        }
        default {
            via1 [expr {$x - 0.645}] 62.0 1.7
            set bus [expr {$role eq "PG" ? 74.0 : 73.2}]
            rect m1 [expr {$x - 0.115}] 72.14 [expr {$x + 0.115}] $bus
            via1 $x $bus
        }
    }
}
rect m2 30.5 61.0 65.5 63.0
rect m2 30.5 65.0 72.7 67.0
rect m2 30.5 73.0 74.7 73.4
rect m2 30.5 73.8 73.7 74.2
foreach x {44 48 52} {
    via2 $x 48.25
    via2 $x 62.0
    rect m3 [expr {$x - 0.3}] 48.25 [expr {$x + 0.3}] 62.0
}
trunk_at VDD 66.0
trunk_at PG4 73.2
trunk_at PG 74.0
mark VDD m2 40.0 66.0 1
mark PG m2 40.0 74.0

# well and its taps
rect nwell 29.6 53.9 66.4 75.8
foreach y {54.6 75.2} {
    rect nsd 30.0 [expr {$y - 0.085}] 66.0 [expr {$y + 0.085}]
    rect nsc 30.2 [expr {$y - 0.085}] 65.8 [expr {$y + 0.085}]
    rect li 30.0 [expr {$y - 0.085}] 66.0 [expr {$y + 0.085}]
    rect mcon 30.4 [expr {$y - 0.085}] 65.6 [expr {$y + 0.085}]
    rect m1 30.0 [expr {$y - 0.115}] 66.0 [expr {$y + 0.115}]
    via1 65.6 $y
    rect m2 65.4 [expr {$y - 0.2}] 72.7 [expr {$y + 0.2}]
    trunk_at VDD $y
}


# range switch, current control and mirrors in an NMOS row and a PMOS row, each between two channels
set right [row n 83.8 27.5 ln un {
    XS4N switch_cell 1 0.15 PG RNGH PG4
    XI4N inv_n_cell 0.5 0.15 RNGL4 RNGH VSS
    XNM mirror_cell 4 2 PG NC VSS
    XFL floor_cell 2 12 PG NB VSS
    XNC mirror_cell 4 2 NC {} VSS
    XUC switch_cell 1 0.15 NC ENL VSS
    XML1 load_cell 2 2 SL NB VSS
    XML2 load_cell 2 2 SL NB VSS
    XML3 load_cell 2 2 SL NB VSS
    XMC control_cell 4 1 PA VCTL SC
}]
set top [row p 99.6 27.5 lp up {
    XS4P pass_p_cell 2 0.35 PG RNGL4 PG4
    XS4U small_p_cell 1 0.35 PG4 RNGH VDD
    XI4P small_p_cell 1 0.35 RNGL4 RNGH VDD
    XUG small_p_cell 1 0.35 PG ENH VDD
    XUA small_p_cell 1 0.35 PA ENH VDD
    XPA lvt_cell 8 1 PA {} VDD
    XPB lvt_cell 8 1 NC PA VDD
}]
rect pwell 27.2 83.5 [expr {$right + 0.3}] 89.4
rect nwell 27.2 98.9 [expr {$top + 0.4}] 109.7

# current-control resistor, SC at the left leg and SL at the right
lassign [ladder XRS $short_leg_cell 81.5 104.1 2 44.6] rs_sc rs_sl
via1 $rs_sc $track(ln,SC)
via1 $rs_sl $track(ln,SL)
via1 [expr {81.5 - 1.155}] $track(ln,VSS)
tap ln SC $rs_sc
tap ln SL $rs_sl
tap ln VSS [expr {81.5 - 1.155}]

# XIN to XOUT bias resistor, XIN at the left leg and XOUT at the right
lassign [ladder XRX $leg_cell 87.5 70 8 134] rx_xin rx_xout
stack $rx_xin 2.0
rect m4 67.78 1.6 [expr {$rx_xin + 0.3}] 2.4
via1 $rx_xout 2.0
via2 $rx_xout 2.0
rect m3 [expr {$rx_xout - 0.3}] 1.7 92.8 2.3
rect m3 92.2 1.7 92.8 48.25
via2 92.5 48.25
via1 [expr {87.5 - 3.645}] 45.95 1.1


# channel tracks out to their trunks, trunks across their channels
foreach key [array names reach] {
    lassign [split $key ,] channel net
    set xs $reach($key)
    if {[info exists trunk($net)]} {
        lappend xs $trunk($net)
        trunk_at $net $track($key)
    }
    set y $track($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.2}]
}
foreach net [array names span] {
    set x $trunk($net)
    foreach y $span($net) {
        via2 $x $y
    }
    rect m3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$span($net)] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$span($net)]
}
mark NB m2 [expr {[lindex $reach(un,NB) 0] - 0.22}] $track(un,NB) 5
mark VCTL m2 [expr {[lindex $reach(un,VCTL) 0] - 0.22}] $track(un,VCTL) 6
mark RNGH m2 [expr {[lindex $reach(un,RNGH) 0] - 0.22}] $track(un,RNGH) 8
mark ENH m2 [expr {[lindex $reach(up,ENH) 0] - 0.22}] $track(up,ENH) 9

file mkdir build/layout
gds write build/layout/xo_core.gds
quit -noprompt
