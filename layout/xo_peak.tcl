# xo_peak layout, drawn from circuits/xo_peak.spice

set output build/layout/xo_peak.gds
file mkdir [file dirname $output]

drc off
load xo_peak
units microns
box 0 0 0 0


# drawing helpers, in um on the 5 nm grid

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.35
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

proc mcon {x y} {
    square locali $x $y 0.085
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    square viali $x $y 0.085
}


# device placement
# The generator draws about the origin, so each cell is made first and then placed by its origin.

proc place {instance device x y orient parameters} {
    units internal
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    units microns
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $instance
}


# trunks and spines
# Pins drop in metal1 to metal2 trunks beside their row, and metal3 spines at the left edge join
# the trunks of one net. A bank is a stack of trunks at a 1 um pitch, the first nearest its row.

set pitch 1.0
set spine_nets {VSS VDD NB ENH ENL PRE PREB XOUT VPK VREF VB PG VREP GATE VB1 VPU}
set ports {VDD VSS XOUT NB ENH ENL PRE PREB VPK VREF}
set probes {VB PG VREP GATE}

proc spine_x {net} {
    global spine_nets
    return [expr {2.0 + 1.2 * [lsearch -exact $spine_nets $net]}]
}

proc bank {name first step nets} {
    global banks pitch
    set index 0
    foreach net $nets {
        dict set banks $name $net [expr {$first + $step * $pitch * $index}]
        incr index
    }
}

proc reach {net y x} {
    global spans
    set key "$net $y"
    if {[dict exists $spans $key]} {
        set x [expr {max($x, [dict get $spans $key])}]
    }
    dict set spans $key $x
}

# metal1 drop from a device pin at (x, y) into its net's trunk
proc drop {bank net x y} {
    global banks
    set trunk [dict get $banks $bank $net]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $trunk)}] [expr {$x + 0.115}] [expr {max($y, $trunk)}]
    via1 $x $trunk
    reach $net $trunk $x
}

# metal1 stub from a pin at (x, y) leftwards to a via, then metal2 to the net's spine
proc stub {net x y xvia} {
    rect metal1 $xvia [expr {$y - 0.125}] $x [expr {$y + 0.125}]
    via1 $xvia $y
    reach $net $y $xvia
}

set banks [dict create]
set spans [dict create]


# MOS with a guard ring
# S and D drop to the bank below, the gate rises to the bank above and the ring's lower left
# corner drops to the bank below. The generator shifts the device 0.155 um (nfet) or 0.18 um
# (pfet) below the ring's centre when only the top gate contact is drawn.

proc mos {instance device w l x y source gate drain body {guard 1}} {
    global below above
    place $instance $device $x $y 0 \
        [list w $w l $l nf 1 guard $guard topc 1 botc 0]
    if {[string match *pfet* $device]} {
        set shift -0.18
        set gate_y [expr {$y + $w / 2.0 + 0.14}]
        set ring_y [expr {$y - $w / 2.0 - 0.655}]
    } else {
        set shift -0.155
        set gate_y [expr {$y + $w / 2.0 + 0.12}]
        set ring_y [expr {$y - $w / 2.0 - 0.63}]
    }
    set strip [expr {$l / 2.0 + 0.145}]
    set middle [expr {$y + $shift}]
    if {$source ne ""} { drop $below $source [expr {$x - $strip}] $middle }
    if {$drain ne ""} { drop $below $drain [expr {$x + $strip}] $middle }
    if {$gate ne ""} { drop $above $gate $x $gate_y }
    if {$guard && $body ne ""} {
        set corner [expr {$x - $l / 2.0 - 0.715}]
        mcon $corner $ring_y
        drop $below $body $corner $ring_y
    }
}

# half width of a MOS guard ring
proc ring {l} {
    return [expr {$l / 2.0 + 0.8}]
}

# series link from one NB unit's drain strip to the next one's source strip
proc link {x0 x1 y} {
    rect metal1 [expr {$x0 + 1.03}] [expr {$y - 0.355}] [expr {$x1 - 1.03}] [expr {$y + 0.045}]
}

# eight NB units in series, from net top down to VSS, on shared guard rings
proc stack {name top x y} {
    set step [expr {2 * [ring 2] - 0.17}]
    for {set k 1} {$k <= 8} {incr k} {
        set source [expr {$k == 1 ? $top : ""}]
        set drain [expr {$k == 8 ? "VSS" : ""}]
        mos X$name$k sky130_fd_pr__nfet_01v8 2 2 $x $y $source NB $drain VSS
        if {$k < 8} { link $x [expr {$x + $step}] $y }
        set x [expr {$x + $step}]
    }
    return [expr {$x - $step}]
}


# rows and banks, bottom to top

set x_start 24.0
set nmos_y 10.0
set iso_y 30.5
set pmos_y 52.0

bank A [expr {$nmos_y - 2.6}] -1 {VSS PG VPK VREP VB VB1}
bank B [expr {$nmos_y + 2.4}] 1 {NB VB1 PRE ENL}
bank C [expr {$iso_y - 7.8}] -1 {VPK VDD VREP VB VB1 GATE XOUT}
bank D [expr {$iso_y + 7.8}] 1 {VPK GATE VREP VB}
bank E [expr {$pmos_y - 3.6}] -1 {VDD PG VB VREF VPU VPK VREP}
bank F [expr {$pmos_y + 3.6}] 1 {PG ENH PREB}
bank G -1.0 -1 {VB VSS VPK}


# NMOS sinks on the substrate
# The NB stacks share their guard rings, and the small devices keep a gap to them.

set below A
set above B
set x [expr {$x_start + [ring 2]}]
set step [expr {2 * [ring 2] - 0.17}]
foreach {name top} {BD PG BF VPK BRA VREP BRB VREP BRC VREP} {
    set x [expr {[stack $name $top $x $nmos_y] + $step}]
}

set x [expr {$x - $step + [ring 2] + 0.5}]
foreach {instance w l source gate drain} {
    XMD1 1 2 VSS VB1 VB1
    XMS1 1 0.5 VSS ENL VB
    XMS2 1 0.5 VSS ENL VPK
    XHN 1 0.15 VREP PRE VPK
} {
    set x [expr {$x + [ring $l]}]
    mos $instance sky130_fd_pr__nfet_01v8 $w $l $x $nmos_y $source $gate $drain VSS
    set x [expr {$x + [ring $l] + 0.5}]
}


# follower, replica and upper diode in isolated p-wells over one deep n-well
# Each p-well has its own tap ring on the body net. The followers and their dummies sit side by
# side in one orientation, source on the left. Dummies are shorted to the body.

proc tapring {x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 0.41}] \
                            $x0 [expr {$y1 - 0.41}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + 0.41}] $y1 \
                            [expr {$x1 - 0.41}] $y0 $x1 $y1] {
        rect psubdiff $a $b $c $d
        rect locali $a $b $c $d
    }
    rect psubdiffcont [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y0 + 0.29}]
    rect psubdiffcont [expr {$x0 + 0.12}] [expr {$y1 - 0.29}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect psubdiffcont [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x0 + 0.29}] [expr {$y1 - 0.12}]
    rect psubdiffcont [expr {$x1 - 0.29}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
}

set below C
set above D
set device_pitch 2.2
set ring_in 1.6
set ring_top 5.0
set hole_gap 0.81
set divider 2.0
set dnwell_margin 1.2

set hole_x [expr {$x_start + 0.5 + $dnwell_margin}]
set hole_y0 [expr {$iso_y - $ring_top - $hole_gap}]
set hole_y1 [expr {$iso_y + $ring_top + $hole_gap}]
set holes {}

foreach {body devices} {
    VPK {XDFA1 {VPK VPK VPK} XMF {VPK GATE VDD} XDFA2 {VPK VPK VPK}}
    VREP {XDRA1 {VREP VREP VREP} XMR {VREP VB VDD} XDRA2 {VREP VREP VREP}}
    VB1 {XMD2 {VB1 VB VB}}
} {
    set count [expr {[llength $devices] / 2}]
    set x [expr {$hole_x + $hole_gap + $ring_in}]
    set ring_x0 [expr {$hole_x + $hole_gap}]
    set ring_x1 [expr {$x + $device_pitch * ($count - 1) + $ring_in}]
    foreach {instance pins} $devices {
        lassign $pins source gate drain
        mos $instance sky130_fd_pr__nfet_01v8 8 1 $x $iso_y $source $gate $drain "" 0
        set x [expr {$x + $device_pitch}]
    }
    tapring $ring_x0 [expr {$iso_y - $ring_top}] $ring_x1 [expr {$iso_y + $ring_top}]
    set tie_x [expr {$ring_x0 + 0.205}]
    set tie_y [expr {$iso_y - $ring_top + 0.205}]
    mcon $tie_x $tie_y
    drop $below $body $tie_x $tie_y
    set hole_x1 [expr {$ring_x1 + $hole_gap}]
    lappend holes [list $hole_x $hole_x1]
    set hole_x [expr {$hole_x1 + $divider}]
}

# deep n-well, with the n-well ring over its edge
set dnwell_x0 [expr {[lindex $holes 0 0] - $dnwell_margin}]
set dnwell_x1 [expr {[lindex $holes end 1] + $dnwell_margin}]
set dnwell_y0 [expr {$hole_y0 - $dnwell_margin}]
set dnwell_y1 [expr {$hole_y1 + $dnwell_margin}]
rect dnwell $dnwell_x0 $dnwell_y0 $dnwell_x1 $dnwell_y1
rect nwell [expr {$dnwell_x0 - 0.5}] [expr {$dnwell_y0 - 0.5}] \
    [expr {$dnwell_x1 + 0.5}] [expr {$dnwell_y1 + 0.5}]
foreach hole $holes {
    lassign $hole x0 x1
    box values [grid $x0] [grid $hole_y0] [grid $x1] [grid $hole_y1]
    erase nwell
    paint pwell
}

# n-well ring tap to VDD, along the bottom of the deep n-well
set tap_y [expr {($hole_y0 + $dnwell_y0 - 0.5) / 2.0}]
set tap_x0 [expr {$dnwell_x0 + 0.3}]
set tap_x1 [expr {$dnwell_x1 - 0.3}]
rect nsubdiff $tap_x0 [expr {$tap_y - 0.205}] $tap_x1 [expr {$tap_y + 0.205}]
rect locali $tap_x0 [expr {$tap_y - 0.205}] $tap_x1 [expr {$tap_y + 0.205}]
rect nsubdiffcont [expr {$tap_x0 + 0.12}] [expr {$tap_y - 0.085}] \
    [expr {$tap_x1 - 0.12}] [expr {$tap_y + 0.085}]
mcon [expr {$tap_x0 + 0.205}] $tap_y
drop $below VDD [expr {$tap_x0 + 0.205}] $tap_y


# PMOS: the PG mirror side by side in one orientation, then the switches

set below E
set above F
set x [expr {$x_start + [ring 16]}]
set mirror_step [expr {2 * [ring 16] - 0.17}]
foreach {instance drain} {XMP0 PG XMP1 VB XMP2 VREF XMP3 VREF} {
    mos $instance sky130_fd_pr__pfet_01v8_lvt 4 16 $x $pmos_y VDD PG $drain VDD
    set x [expr {$x + $mirror_step}]
}
set x [expr {$x - $mirror_step + [ring 16] + 0.5}]
foreach {instance w l source gate drain} {
    XMS0 1 0.5 VDD ENH PG
    XPU 1 0.35 VDD PREB VPU
    XHP 2 0.35 VREP PREB VPK
} {
    set x [expr {$x + [ring $l]}]
    mos $instance sky130_fd_pr__pfet_01v8 $w $l $x $pmos_y $source $gate $drain VDD
    set x [expr {$x + [ring $l] + 0.5}]
}
rect nwell $x_start [expr {$pmos_y - 3.0}] [expr {$x - 0.5}] [expr {$pmos_y + 3.0}]


# poly resistor chains
# Four bars of one generator cell, turned to lie along x and joined in series at alternate
# ends, so both ends of the chain and the ring tie leave on the left.

proc chain {name length first last y} {
    global x_start
    set drawn [expr {$length - 0.16}]
    set half [expr {$drawn / 2.0 + 2.81}]
    set x [expr {$x_start + $half}]
    place X$name sky130_fd_pr__res_high_po_0p35 $x $y 90 [list w 0.35 l $length nx 4]
    set bars {}
    foreach offset {1.245 0.415 -0.415 -1.245} { lappend bars [expr {$y + $offset}] }
    set left [expr {$x - $drawn / 2.0 - 1.1}]
    set right [expr {$x + $drawn / 2.0 + 1.1}]
    foreach {end a b} [list $right 0 1 $left 1 2 $right 2 3] {
        rect metal1 [expr {$end - 0.6}] [expr {[lindex $bars $b] - 0.125}] \
            [expr {$end + 0.6}] [expr {[lindex $bars $a] + 0.125}]
    }
    set via_x [expr {$x - $half - 0.8}]
    stub $first $left [lindex $bars 0] $via_x
    stub $last $left [lindex $bars 3] $via_x
    set ring_x [expr {$x - $drawn / 2.0 - 2.725}]
    mcon $ring_x $y
    stub VSS $ring_x $y $via_x
}

chain RB 130 VB GATE 65.0
chain RS 169 VREF VREP 71.0
chain RU 269 VPU VB 77.0


# MIM capacitors, plates dropped in metal4 to the bank below
# The coupling capacitor sits beside the follower to keep GATE short, because GATE's wiring
# divides the swing with it. The others fill the space right of the NMOS row.

proc mim {instance size top bottom x bank} {
    global banks
    set nearest [lindex [dict values [dict get $banks $bank]] 0]
    set y [expr {$nearest + 2.5 + $size / 2.0}]
    place $instance sky130_fd_pr__cap_mim_m3_1 $x $y 0 [list w $size l $size wmax 0 lmax 0]
    set plate_x [expr {$x - $size / 2.0 + 1.5}]
    set strip_x [expr {$x + $size / 2.0 + 0.67}]
    foreach {net drop_x from} [list $top $plate_x [expr {$y - $size / 2.0 + 1.0}] \
                                   $bottom $strip_x [expr {$y - $size / 2.0 + 0.5}]] {
        set trunk [dict get $banks $bank $net]
        rect metal4 [expr {$drop_x - 0.24}] [expr {$trunk - 0.25}] [expr {$drop_x + 0.24}] $from
        via3 $drop_x $trunk
        via2 $drop_x $trunk
        reach $net $trunk $drop_x
    }
}

mim XCC 14 GATE XOUT 65.0 C
mim XCB 32 VB VSS 218.0 G
mim XCH 57 VPK VSS 268.0 G


# metal2 trunks, metal3 spines and labels

set reaches [dict create]
dict for {key x_end} $spans {
    lassign $key net y
    set x0 [spine_x $net]
    rect metal2 [expr {$x0 - 0.2}] [expr {$y - 0.2}] [expr {$x_end + 0.16}] [expr {$y + 0.2}]
    via2 $x0 $y
    dict lappend reaches $net $y
}

set tops [dict create]
dict for {net levels} $reaches {
    set x0 [spine_x $net]
    set y0 [tcl::mathfunc::min {*}$levels]
    set y1 [expr {max([tcl::mathfunc::max {*}$levels], $y0 + 2.0)}]
    rect metal3 [expr {$x0 - 0.25}] [expr {$y0 - 0.25}] [expr {$x0 + 0.25}] [expr {$y1 + 0.25}]
    dict set tops $net $y1
}

# labels at the top of each spine, ports numbered in the schematic's order
proc tag {net} {
    global tops
    set x0 [spine_x $net]
    set y1 [dict get $tops $net]
    box values [grid [expr {$x0 - 0.25}]] [grid [expr {$y1 - 1.0}]] [grid [expr {$x0 + 0.25}]] [grid $y1]
    label $net FreeSans 0.3 90 0 0 c metal3
}

set index 1
foreach net $ports {
    tag $net
    port make $index
    incr index
}
foreach net $probes {
    tag $net
}


# output, then Magic's own DRC as a quick look
# The DRC run loads a CIF style of its own, so the GDS is written first.

gds write $output

select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "xo_peak: [drc list count total] Magic DRC errors"
quit -noprompt
