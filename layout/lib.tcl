# Drawing procedures shared by the felt layout scripts. Coordinates are in um.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A port: a labelled rectangle of metal, made a port of the edit cell, with its class
# (input output inout) and use (signal analog power ground) when given
proc pin {layer x1 y1 x2 y2 name {class ""} {use ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    if {$class ne ""} { port $name class $class }
    if {$use ne ""} { port $name use $use }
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

# Bounding box (um) of one layer's material inside a box
proc meas {layer bb} {
    box {*}[lmap v $bb {format %.3fum $v}]
    select clear
    select area $layer
    set r [lmap v [select bbox] {expr {round($v * [cif scale out] * 1000) / 1000.0}}]
    select clear
    return $r
}

# A value on the 5 nm grid
proc r5 {v} { return [expr {round($v * 200) / 200.0}] }

# A kit MOS with gate contacts on top, bottom or both; returns its strips' x (xs), its
# diffusion bottom and top (d0 d1), its gate overhang (po) and its outline's x (x1 x2)
proc mos {model name x y w l nf {pads both}} {
    set top [expr {$pads ne "bot"}]
    set bot [expr {$pads ne "top"}]
    lassign [device sky130_fd_pr__$model $name $x $y w $w l $l nf $nf guard 0 \
        topc $top botc $bot] x1 y1 x2 y2
    set x1 [r5 $x1]; set y1 [r5 $y1]; set x2 [r5 $x2]; set y2 [r5 $y2]
    set p [string match p* $model]
    set m [expr {$p ? 0.5 : 0.44}]
    if {$top && $bot} {
        set d0 [expr {($y1 + $y2 - $w) / 2.0}]
    } elseif {$top} {
        set d0 [expr {$y2 - $m - $w}]
    } else {
        set d0 [expr {$y1 + $m}]
    }
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [r5 [expr {($x1 + $x2) / 2.0 + ($k - $nf / 2.0) * ($l + 0.29)}]]
    }
    return [dict create xs $xs d0 [r5 $d0] d1 [r5 [expr {$d0 + $w}]] \
        po [expr {$p ? 0.205 : 0.16}] x1 $x1 x2 $x2]
}

# x of strip k of a MOS from mos
proc sx {d k} { return [lindex [dict get $d xs] $k] }

# Gate strap over fingers f1..f2 on the contact side, from xa to xb when given; returns
# its outer edge
proc gates {d f1 f2 side {xa ""} {xb ""}} {
    set po [dict get $d po]
    if {$side eq "top"} {
        set y1 [expr {[dict get $d d1] + $po}]
        set y2 [expr {$y1 + 0.23}]
        set yo $y2
    } else {
        set y2 [expr {[dict get $d d0] - $po}]
        set y1 [expr {$y2 - 0.23}]
        set yo $y1
    }
    set a [expr {$xa eq "" ? [sx $d $f1] + 0.165 : $xa}]
    set b [expr {$xb eq "" ? [sx $d [expr {$f2 + 1}]] - 0.165 : $xb}]
    rect m1 $a $y1 $b $y2
    return $yo
}

# Tap band: p (substrate) or n (well) on li with contacts; met1 and mcon too when m
proc band {t x1 y1 x2 y2 {m 0}} {
    rect ${t}sd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        set cb [list [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        set cb [list [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]]
    }
    rect ${t}sc {*}$cb
    if {$m} {
        rect m1 $x1 $y1 $x2 $y2
        rect mcon {*}$cb
    }
}

# A ring of 0.5 um tap bands inside a rectangle
proc bandring {t x1 y1 x2 y2 {m 0}} {
    band $t $x1 $y1 $x2 [expr {$y1 + 0.5}] $m
    band $t $x1 [expr {$y2 - 0.5}] $x2 $y2 $m
    band $t $x1 [expr {$y1 + 0.5}] [expr {$x1 + 0.5}] [expr {$y2 - 0.5}] $m
    band $t [expr {$x2 - 0.5}] [expr {$y1 + 0.5}] $x2 [expr {$y2 - 0.5}] $m
}

# A MOS from mos: its end finger next to strip k (0 or nf) a dummy, its gate pad tied to
# that strip on met1, on the gate contacts' side
proc tiedummy {d k side} {
    set x [sx $d $k]
    set po [dict get $d po]
    if {$k == 0} { set a [expr {$x - 0.115}]; set b [expr {$x + 0.5}] } else { set a [expr {$x - 0.5}]; set b [expr {$x + 0.115}] }
    if {$side eq "top"} {
        rect m1 $a [expr {[dict get $d d1] - 0.3}] $b [expr {[dict get $d d1] + $po + 0.23}]
    } else {
        rect m1 $a [expr {[dict get $d d0] - $po - 0.23}] $b [expr {[dict get $d d0] + 0.3}]
    }
}
