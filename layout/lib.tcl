# Drawing procedures shared by the felt layout scripts. Coordinates are in um.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A port: a labelled rectangle of metal, made a port of the edit cell
proc pin {layer x1 y1 x2 y2 name} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A kit device from its generator, its origin at (x, y); returns its bounding box in um
proc device {kind name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$kind $name {*}$args
    set out {}
    foreach v [select bbox] { lappend out [expr {$v * [cif scale out]}] }
    select clear
    return $out
}

# Place an instance of a drawn cell with its lower-left corner at (x, y)
proc place {cell name x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
    if {$orient ne "0"} { rotate $orient }
    box ${x}um ${y}um ${x}um ${y}um
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# Contacts between two metal levels over one rectangle: li m1 m2 m3 m4
proc via {from to x1 y1 x2 y2} {
    set levels {li m1 m2 m3 m4}
    set cuts {mcon m2c m3c via3}
    set i [lsearch $levels $from]
    set j [lsearch $levels $to]
    if {$i < 0 || $j < 0 || $i == $j} { error "via: no stack from $from to $to" }
    if {$i > $j} { set t $i; set i $j; set j $t }
    for {set k $i} {$k < $j} {incr k} {
        rect [lindex $cuts $k] $x1 $y1 $x2 $y2
    }
}

# A kit MOS with its gate (or gates) centred on x: an nfet has its diffusion top at y and
# its gate contact above, a pfet its diffusion bottom at y and its gate contact below
proc fetat {kind name x y w l args} {
    set nf [expr {[dict exists $args nf] ? [dict get $args nf] : 1}]
    set hw [expr {($nf * $l + ($nf + 1) * 0.29) / 2}]
    if {[string match *nfet* $kind]} {
        set y0 [expr {$y - $w - 0.13}]
        set c {topc 1 botc 0}
    } else {
        set y0 [expr {$y - 0.5}]
        set hw [expr {$hw + 0.18}]
        set c {topc 0 botc 1}
    }
    device $kind $name [expr {$x - $hw}] $y0 w $w l $l guard 0 {*}$c {*}$args
}

proc box2 {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Via1 or via2 centred on (x, y), with its metal pads
proc cut12 {x y} {
    box2 m1 $x $y 0.13 0.16
    box2 m2 $x $y 0.14 0.16
    box2 m2c $x $y 0.13 0.13
}

proc cut23 {x y} {
    box2 m2 $x $y 0.14 0.185
    box2 m3 $x $y 0.2 0.2
    box2 m3c $x $y 0.14 0.14
}

# A gate at x reached at height y from the left, through a via stack to m2 or m3
proc gland {x y {top m3}} {
    set xl [expr {$x - 0.8}]
    rect m1 [expr {$xl - 0.13}] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    cut12 $xl $y
    if {$top eq "m3"} { cut23 $xl $y }
    return $xl
}

# A substrate (psub) or well (nsub) tap line from x1 to x2 centred on y, up to m1
proc tapline {kind x1 x2 y} {
    if {$kind eq "psub"} { set d psubdiff; set c psc } else { set d nsubdiff; set c nsc }
    rect $d $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.17}] [expr {$x2 - 0.04}] [expr {$y + 0.17}]
    rect $c [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.16}] [expr {$x2 - 0.1}] [expr {$y + 0.16}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# A cut between two metals on a 0.5 um square centred on (x, y)
proc cut {from to x y} {
    via $from $to [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# A wire of width w along x or y between two centre points
proc hwire {layer x1 x2 y w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}
