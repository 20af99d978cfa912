# Placement and wiring shared by the macro scripts felt.tcl and felt4.tcl. Coordinates in um.
# A macro has its signal pins on its bottom edge, a VSS ring outside a VDDA ring on met4,
# a channel of met3 tracks and rows of drawn parts whose pin edges face the channel.

# A part: its instance, the x of its lower-left corner, its width, the y of its pin edge in
# the macro, and how it lies:
#   up    as drawn (pins keep their x)
#   flip  upside down (pins on its top edge face down; x unchanged)
#   turn  turned by 180 degrees (x mirrored)
# Its pins' x in its own coordinates are in the array named by pins.
proc part {name inst cell x y w h orient edge pins} {
    set ::parts($name) [dict create inst $inst x $x w $w orient $orient edge $edge pins $pins]
    place $cell $inst $x $y
    select cell $inst
    switch $orient {
        flip { upsidedown }
        turn { upsidedown; sideways }
        up   {}
        default { error "part $name: no orientation $orient" }
    }
    select clear
}

# A pin's x in macro coordinates
proc at {name net} {
    set p $::parts($name)
    upvar #0 [dict get $p pins] pins
    if {![info exists pins($net)]} { error "part $name has no pin $net" }
    if {[dict get $p orient] eq "turn"} {
        return [expr {[dict get $p x] + [dict get $p w] - $pins($net)}]
    }
    return [expr {[dict get $p x] + $pins($net)}]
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

# A net's track between its outermost drops
proc track {net xs} {
    set xs [lsort -real $xs]
    hwire m3 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $::t($net) 0.6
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
