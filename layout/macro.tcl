# Placement and wiring shared by the macro scripts felt.tcl and felt4.tcl. Coordinates in um.
# A macro has its signal pins on its bottom edge, a VSS ring outside a VDDA ring on met4,
# a channel of met3 tracks and rows of drawn parts whose pin edges face the channel.

# A part: its instance, the x and y of its lower-left corner, the y half a micron inside its
# pin edge in the macro, and how it lies:
#   up    as drawn (pins keep their x)
#   flip  upside down (pins on its top edge face down; x unchanged)
#   turn  turned by 180 degrees (x mirrored)
#   mirror  mirrored left to right (x mirrored, pins keep their edge)
# Its pins' x in its own coordinates are in the array named by pins. The part's drawn
# shapes fix its corner: x and y are those of its bounding box, wherever its origin lies.
proc part {name inst cell x y orient edge pins} {
    box 0um 0um 0um 0um
    getcell $cell child 0 0
    identify $inst
    select cell $inst
    set um [cif scale out]
    lassign [lmap v [select bbox] {expr {$v * $um}}] bx1 by1 bx2 by2
    move to ${x}um ${y}um
    switch $orient {
        flip { upsidedown }
        turn { upsidedown; sideways }
        mirror { sideways }
        up   {}
        default { error "part $name: no orientation $orient" }
    }
    select clear
    set ::parts($name) [dict create x $x orient $orient edge $edge pins $pins bx1 $bx1 bx2 $bx2]
}

# A pin's x in macro coordinates
proc at {name net} {
    set p $::parts($name)
    upvar #0 [dict get $p pins] pins
    if {![info exists pins($net)]} { error "part $name has no pin $net" }
    if {[dict get $p orient] in {turn mirror}} {
        return [expr {[dict get $p x] + [dict get $p bx2] - $pins($net)}]
    }
    return [expr {[dict get $p x] + $pins($net) - [dict get $p bx1]}]
}

# The y half a micron inside a part's pin edge
proc edge {name} { dict get $::parts($name) edge }

# A part's pin straight to its track on met2, with the via onto the track
proc drop {name net {track ""}} {
    if {$track eq ""} { set track $net }
    set x [at $name $net]
    vwire m2 $x [edge $name] $::t($track) 0.5
    cut m2 m3 $x $::t($track)
    return $x
}

# A net's track between its outermost drops, w wide, over past them
proc track {net xs {w 0.6} {over 0.25}} {
    set xs [lsort -real $xs]
    hwire m3 [expr {[lindex $xs 0] - $over}] [expr {[lindex $xs end] + $over}] $::t($net) $w
}

# The channel's tracks, from y0 up at pitch; returns the y above the last
proc tracks {y0 pitch nets} {
    set k 0
    foreach net $nets {
        set ::t($net) [expr {$y0 + $k * $pitch}]
        incr k
    }
    return [expr {$y0 + $k * $pitch}]
}

# The boundary from (0, 0), its sides on the stock flow's placement grid (0.46 um sites,
# 2.72 um rows); the VSS ring's outer edge draws it
proc boundary {w h} {
    set ::width [expr {ceil($w / 0.46 - 1e-6) * 0.46}]
    set ::height [expr {ceil($h / 2.72 - 1e-6) * 2.72}]
}

# RINGS
# VSS outside, VDDA inside, on met4, each drawn as its pin: four sides labelled with its name.
# The signal pins pass under them on met2 and met3.
proc ring {net inset w} {
    set x1 $inset
    set y1 $inset
    set x2 [expr {$::width - $inset}]
    set y2 [expr {$::height - $inset}]
    set use [expr {$net eq "VSS" ? "ground" : "power"}]
    foreach r [list [list $x1 $y1 $x2 [expr {$y1 + $w}]] [list $x1 [expr {$y2 - $w}] $x2 $y2] \
                   [list $x1 [expr {$y1 + $w}] [expr {$x1 + $w}] [expr {$y2 - $w}]] \
                   [list [expr {$x2 - $w}] [expr {$y1 + $w}] $x2 [expr {$y2 - $w}]]] {
        pin m4 {*}$r $net inout $use
    }
}

# A part's supply pin joined to its ring on met2, with the stack up to met4
proc join_rail {x net {ytop ""}} {
    set y [expr {($net eq "VSS" ? $::yvss : $::yvdd) + $::ringw / 2.0}]
    if {$ytop eq ""} { set ytop [expr {$::ybase + 0.5}] }
    vwire m2 $x $y $ytop 1.6
    via m2 m4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    box2 m3 $x $y 0.8 0.8
}

# A signal pin at the bottom edge, 1 um deep, on the wire that reaches it
proc edgepin {layer x w net class use} {
    pin $layer [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] 1.0 $net $class $use
}

# The macro's GDS, and its LEF with every pin's class and use: pins only on their
# labelled shapes, the rest as obstruction
proc write_macro {name} {
    select top cell
    gds write $name.gds
    file mkdir ../lef
    lef write ../lef/$name.lef -hide -pinonly
}

# FELT'S PARTS
# x of each pin on a part's pin edge, in the part's own coordinates; the core's pins are on
# its bottom edge, the leaves' on their top edge, which faces down once placed.
array set core {PB 133.0 NB 134.6 VSTOP 137.14 VSTART 138.34 SEL 146.74
                RST 207.34 DLY1 208.34 DLY0 209.34 VSS 238.34 VDDA 241.34}
array set ladder {VSTART 11.46 VG 13.94 VSTOP 56.1 VSR 58.58 VREF 77.1 VSS 42.5}
array set bias {VDDA 3.0 PB 10.41 NB 28.06 VSS 45.0}
array set buf {INN 2.95 NB 33.0 INP 36.0 PB 39.0 OUT 80.0 VDDA 94.5 VSS 98.5}
set core_w 242.34
set core_h 129.0
set ladder_w 85.0
set ladder_h 118.0
set bias_w 59.13
set bias_h 25.3
set buf_w 148.8
set buf_h 48.03

# One row with its pin edge at ybase, from xl: ladder, bias, buffer (turned so that its
# output stage faces the bias, 60 um and more from the ladder and Cint), then the core,
# gap um after the buffer. Ladder and bias lie upside down, so that every pin edge faces
# the channel below.
proc felt_row {xl gap} {
    global ybase
    set ::xl $xl
    set ::xbias [expr {$xl + $::ladder_w + 6.0}]
    set ::xbuf [expr {$::xbias + $::bias_w + 6.0}]
    set ::xcore [expr {$::xbuf + $::buf_w + $gap}]
    set yp [expr {$ybase + 0.5}]
    part ladder xlad felt_ladder $xl $ybase flip $yp ladder
    part bias xbias felt_bias $::xbias $ybase flip $yp bias
    part buf xbuf felt_buf $::xbuf $ybase turn $yp buf
    part core xcore felt_core $::xcore $ybase up $yp core
}

# Tracks of the bias lines and the ramp's reference levels, each between its outermost
# drops; more holds the x of other parts' drops onto them (net x ...)
proc felt_tracks {{more {}}} {
    foreach {net parts} {PB {bias buf core} NB {bias buf core} VSTART {ladder core} VSTOP {ladder core}} {
        set xs [lmap p $parts {drop $p $net}]
        if {[dict exists $more $net]} { lappend xs {*}[dict get $more $net] }
        track $net $xs
    }
}

# The OTA's INN meets SNS_IN beside the reset switch, inside the core's channel; returns the
# height of SNS_IN's joint there
proc felt_inn_joint {} {
    set xi [expr {$::xcore + 138.74}]
    set ysn [expr {$::ybase + 6.0 + 59.79}]
    vwire m2 $xi [expr {$ysn - 0.185}] [expr {$::ybase + 6.0 + 62.5}] 0.5
    hwire m2 [expr {$xi - 0.25}] [expr {$::xcore + 140.04}] $ysn 0.37
    return $ysn
}

# VG and VSR: a pair between two VSS shields from the ladder. VSR ends at the buffer's INP;
# VG goes on to the core's channel, where it rises on met5 over the core to the OTA's
# input, and on to the drops in more, of parts that take it there.
proc felt_vg {{more {}}} {
    global t
    set xvg [expr {$::xcore + 134.0}]
    track VSR [list [drop ladder VSR] [drop buf INP VSR]]
    set xs [list [drop ladder VG] $xvg {*}$more]
    track VG $xs
    set yvg [expr {$::ybase + 6.0 + 80.66}]
    foreach y [list $t(VG) $yvg] {
        cut m3 m4 $xvg $y
        box2 m4 $xvg $y 0.8 0.8
        box2 via4 $xvg $y 0.8 0.8
    }
    vwire m5 $xvg $t(VG) $yvg 1.6
    set xs1 [expr {[at ladder VG] - 2.0}]
    set xs2 [expr {[lindex [lsort -real $xs] end] + 2.0}]
    foreach net {SHIELD_LOW SHIELD_HIGH} {
        hwire m3 $xs1 $xs2 $t($net) 0.6
    }
    # The shields end on VSS at their left ends.
    foreach net {SHIELD_LOW SHIELD_HIGH} {
        cut m2 m3 [expr {$xs1 + 0.3}] $t($net)
    }
    vwire m2 [expr {$xs1 + 0.3}] [expr {$::yvss + $::ringw / 2.0}] $t(SHIELD_HIGH) 0.5
    via m2 m4 [expr {$xs1 - 0.3}] [expr {$::yvss + 0.65}] [expr {$xs1 + 0.9}] [expr {$::yvss + 1.85}]
    box2 m3 [expr {$xs1 + 0.3}] [expr {$::yvss + $::ringw / 2.0}] 0.8 0.8
}

# SNS_DRV: the buffer's output straight down to its pin. The buffer's INN senses the
# drive on a line of its own, so that no metal carrying the sensor currents lies inside
# the loop: joined at the pin (sense "") or brought out as the pin named by sense, beside
# SNS_DRV, for a Kelvin connection outside.
proc felt_drive {sense} {
    global t
    set xdrv [at buf OUT]
    vwire m2 $xdrv 0 [expr {$::ybase + 0.5}] 2.0
    set xinn [expr {$xdrv + 2.2}]
    drop buf INN
    hwire m3 [expr {[at buf INN] + 0.25}] [expr {$xinn - 0.25}] $t(INN) 0.6
    cut m2 m3 $xinn $t(INN)
    if {$sense eq ""} {
        vwire m2 $xinn 0.5 $t(INN) 0.5
        rect m2 [expr {$xdrv + 0.9}] 0 [expr {$xinn + 0.25}] 0.8
    } else {
        set xinn [expr {$xinn + 0.5}]
        hwire m3 [expr {$xinn - 0.75}] $xinn $t(INN) 0.6
        cut m2 m3 $xinn $t(INN)
        vwire m2 $xinn 0 $t(INN) 0.5
        edgepin m2 $xinn 0.5 $sense input analog
    }
    edgepin m2 $xdrv 2.0 SNS_DRV output analog
    return $xdrv
}

# VREF from the ladder's top straight down
proc felt_vref {} {
    set x [at ladder VREF]
    vwire m2 $x 0 [expr {$::ybase + 0.5}] 0.5
    edgepin m2 $x 0.5 VREF input analog
}

# The controls from the core straight down, and CMP from the comparator's right side
proc felt_controls {} {
    foreach net {SEL RST DLY1 DLY0} {
        set x [at core $net]
        vwire m2 $x 0 [expr {$::ybase + 0.5}] 0.28
        edgepin m2 $x 0.28 $net input signal
    }
    set ycmp [expr {$::ybase + 6.0 + 12.6}]
    set xcmp [expr {$::xcore + 205.8}]
    hwire m2 [expr {$::xcore + 204.8}] $xcmp $ycmp 0.32
    vwire m2 $xcmp 0 $ycmp 0.32
    edgepin m2 $xcmp 0.32 CMP output signal
}

# The parts' rails to the rings; the core's supply straps come down from its bottom edge.
proc felt_rails {} {
    join_rail [at ladder VSS] VSS
    foreach p {bias buf} {
        join_rail [at $p VSS] VSS
        join_rail [at $p VDDA] VDDA
    }
    foreach net {VSS VDDA} {
        set x [at core $net]
        vwire m2 $x [expr {$::ybase + 6.0}] [expr {$::ybase + 0.5}] 2.0
        join_rail $x $net
    }
}
