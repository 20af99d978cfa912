# felt_ota: the integrator's OTA, drawn with its dummies, taps and guard rings

# GATE VIA
proc gvia {d f1 f2 side x} {
    gates $d $f1 $f2 $side
    if {$side eq "top"} {
        set b [expr {[dict get $d d1] + [dict get $d po]}]
        rect m1 [expr {$x - 0.235}] $b [expr {$x + 0.235}] [expr {$b + 0.685}]
        vv m1 m2 [expr {$x - 0.15}] [expr {$b + 0.285}] [expr {$x + 0.15}] [expr {$b + 0.585}]
    } else {
        set b [expr {[dict get $d d0] - [dict get $d po]}]
        rect m1 [expr {$x - 0.235}] [expr {$b - 0.685}] [expr {$x + 0.235}] $b
        vv m1 m2 [expr {$x - 0.15}] [expr {$b - 0.585}] [expr {$x + 0.15}] [expr {$b - 0.285}]
    }
}

# GATE BUS
proc gbus {d side} {
    set po [dict get $d po]
    if {$side eq "top"} {
        set b [expr {[dict get $d d1] + $po}]
        return [list [expr {$b + 0.185}] [expr {$b + 0.685}]]
    }
    set b [expr {[dict get $d d0] - $po}]
    return [list [expr {$b - 0.685}] [expr {$b - 0.185}]]
}

# DUMMY GATE
proc dummy {d k} {
    set x [sx $d $k]
    set y [expr {[dict get $d d1] + [dict get $d po] + 0.23}]
    if {$k == 0} {
        rect m1 [expr {$x - 0.115}] [expr {[dict get $d d1] - 0.3}] [expr {$x + 0.5}] $y
    } else {
        rect m1 [expr {$x - 0.5}] [expr {[dict get $d d1] - 0.3}] [expr {$x + 0.115}] $y
    }
}

# LANE
proc lane {d ks y1 y2 {xa ""} {xb ""}} {
    set xl {}
    foreach k $ks { lappend xl [sx $d $k] }
    if {$xa ne ""} { lappend xl $xa }
    if {$xb ne ""} { lappend xl $xb }
    set xl [lsort -real $xl]
    rect m2 [expr {[lindex $xl 0] - 0.2}] $y1 [expr {[lindex $xl end] + 0.2}] $y2
    foreach k $ks {
        vv m1 m2 [expr {[sx $d $k] - 0.15}] $y1 [expr {[sx $d $k] + 0.15}] $y2
    }
}

# STRIPE EXTENSION
proc drop {d ks y} {
    foreach k $ks {
        set x [sx $d $k]
        if {$y < [dict get $d d0]} {
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [dict get $d d0]
        } else {
            rect m1 [expr {$x - 0.115}] [dict get $d d1] [expr {$x + 0.115}] $y
        }
    }
}

# CONTACTS
proc vv {from to x1 y1 x2 y2} {
    via $from $to $x1 $y1 $x2 $y2
    set on 0
    foreach m {li m1 m2 m3 m4} {
        if {$m eq $from} { set on 1 }
        if {$on && $m ne "li"} {
            rect $m [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
        }
        if {$m eq $to} { set on 0 }
    }
}

proc v23 {x y1 y2} { vv m2 m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }

proc draw_felt_ota {} {
    load felt_ota
    set yn 3.2
    set xd 10.0
    set xx 22.0
    set xt 16.5

    # MIRROR
    set dm [mos nfet_01v8 MM 2.0 $yn 4 3 10 top]
    set m0 [dict get $dm d0]
    drop $dm {0 1 3 5 7 9 10} 2.4
    lane $dm {4 6} [expr {$m0 + 0.5}] [expr {$m0 + 1.2}] "" $xx
    lane $dm {2 8} [expr {$m0 + 2.3}] [expr {$m0 + 3.0}]
    set yg [gates $dm 1 8 top]
    dummy $dm 0
    dummy $dm 10
    rect m1 [expr {$xd - 0.25}] [expr {$yg - 0.23}] [expr {$xd + 0.25}] [expr {$yg + 0.4}]
    vv m1 m3 [expr {$xd - 0.2}] [expr {$yg - 0.05}] [expr {$xd + 0.2}] [expr {$yg + 0.35}]
    v23 $xd [expr {$m0 + 2.45}] [expr {$m0 + 2.85}]
    v23 $xx [expr {$m0 + 0.65}] [expr {$m0 + 1.05}]

    # INPUT PAIR
    set r2 [mos pfet_01v8_lvt MP2 3.0 10.8 10 2.5 10]
    set r1 [mos pfet_01v8_lvt MP1 3.0 [expr {[dict get $r2 d1] + 1.8}] 10 2.5 10]
    set yt [dict get $r1 d1]
    rect nwell 1.4 9.6 33.15 [expr {$yt + 2.1}]
    bandring n 1.7 9.9 32.85 [expr {$yt + 1.8}]
    foreach r [list $r1 $r2] dr {{2 8} {4 6}} xr {{4 6} {2 8}} {
        set d0 [dict get $r d0]
        lane $r {0 1 3 5 7 9 10} [expr {$d0 + 1.0}] [expr {$d0 + 1.8}] "" 32.6
        vv li m2 32.45 [expr {$d0 + 1.0}] 32.75 [expr {$d0 + 1.8}]
        v23 $xt [expr {$d0 + 1.2}] [expr {$d0 + 1.6}]
        lane $r $dr [expr {$d0 + 4.0}] [expr {$d0 + 4.8}] $xd
        v23 $xd [expr {$d0 + 4.2}] [expr {$d0 + 4.6}]
        lane $r $xr [expr {$d0 + 7.0}] [expr {$d0 + 7.8}] "" $xx
        v23 $xx [expr {$d0 + 7.2}] [expr {$d0 + 7.6}]
        dummy $r 0
        dummy $r 10
    }
    rect m3 [expr {$xd - 0.3}] [expr {$m0 + 2.3}] [expr {$xd + 0.3}] [expr {[dict get $r1 d0] + 4.8}]
    rect m3 [expr {$xx - 0.3}] [expr {$m0 + 0.5}] [expr {$xx + 0.3}] [expr {[dict get $r1 d0] + 7.8}]
    gvia $r1 1 2 top [sx $r1 2]
    gvia $r1 7 8 top [sx $r1 8]
    gvia $r1 3 6 bot [sx $r1 5]
    gvia $r2 3 6 top [sx $r2 5]
    gvia $r2 1 2 bot [sx $r2 2]
    gvia $r2 7 8 bot [sx $r2 8]
    foreach {r side x0 x1 xv} [list $r1 top 2.3 [sx $r1 8] 2.6 $r2 top 0 [sx $r2 5] 2.6 \
            $r1 bot 1.0 [sx $r1 5] 1.3 $r2 bot 0 [sx $r2 8] 1.3] {
        lassign [gbus $r $side] y1 y2
        rect m2 $x0 $y1 [expr {$x1 + 0.2}] $y2
        v23 $xv [expr {$y1 + 0.05}] [expr {$y2 - 0.05}]
    }
    lassign [gbus $r2 top] y1 y2
    pin m2 0 $y1 1.0 $y2 INN
    set yi1 $y1
    lassign [gbus $r1 top] y1 y2
    rect m3 2.3 $yi1 2.9 $y2
    lassign [gbus $r2 bot] y1 y2
    pin m2 0 $y1 1.0 $y2 INP
    set yp1 $y1
    lassign [gbus $r1 bot] y1 y2
    rect m3 1.0 $yp1 1.6 $y2

    # LOAD AND TAIL
    set yl [expr {$yt + 3.6}]
    set mt [mos pfet_01v8_lvt MT 2.0 $yl 8 2 14 bot]
    set ml [mos pfet_01v8_lvt ML [expr {[dict get $mt x2] + 1.0}] $yl 8 2 24 bot]
    set l0 [dict get $mt d0]
    set H [expr {[dict get $mt d1] + 3.0}]
    set W [expr {[dict get $ml x2] + 2.0}]
    set xp [expr {([dict get $mt x2] + [dict get $ml x1]) / 2.0}]
    rect nwell 1.4 $yl [expr {$W - 1.4}] [expr {$H - 1.35}]
    set ev {}
    set od {}
    for {set k 0} {$k <= 24} {incr k} { lappend [expr {$k % 2 ? "od" : "ev"}] $k }
    drop $mt [lrange $ev 0 7] [expr {$H - 2.4}]
    drop $ml $ev [expr {$H - 2.4}]
    lane $mt [lrange $od 0 6] [expr {$l0 + 1.0}] [expr {$l0 + 1.8}]
    v23 $xt [expr {$l0 + 1.2}] [expr {$l0 + 1.6}]
    rect m3 [expr {$xt - 0.3}] [expr {[dict get $r2 d0] + 1.1}] [expr {$xt + 0.3}] [expr {$l0 + 1.7}]
    lane $ml $od [expr {$l0 + 1.0}] [expr {$l0 + 1.8}] "" [expr {$W - 0.5}]
    set yb [gates $mt 0 13 bot]
    rect m1 [expr {[sx $mt 0] + 0.165}] $yb [expr {[sx $ml 24] - 0.165}] [expr {$yb + 0.23}]
    rect m1 [expr {$xp - 0.25}] [expr {$yb - 0.45}] [expr {$xp + 0.25}] [expr {$yb + 0.23}]
    vv m1 m3 [expr {$xp - 0.2}] [expr {$yb - 0.4}] [expr {$xp + 0.2}] $yb
    rect m3 [expr {$xp - 0.3}] 0.9 [expr {$xp + 0.3}] [expr {$yb + 0.05}]
    v23 $xp 1.0 1.4
    pin m2 [expr {$xp - 0.4}] 0 [expr {$xp + 0.4}] 3.0 PB

    # SECOND STAGE
    set d6 [mos nfet_01v8 M6 37.0 $yn 10 0.5 4 top]
    set dc [mos nfet_01v8_lvt MC 41.5 $yn 10 0.5 12 bot]
    set c0 [dict get $dc d0]
    drop $d6 {0 2 4} 2.4
    lane $d6 {1 3} [expr {$yn + 1.0}] [expr {$yn + 1.8}] "" [sx $dc 0]
    lane $dc {0 2 4 6 8 10 12} [expr {$yn + 1.0}] [expr {$yn + 1.8}]
    lane $dc {1 3 5 7 9 11} [expr {$yn + 7.0}] [expr {$yn + 8.0}] "" [expr {$W - 0.5}]
    set yg [gates $d6 0 3 top]
    set x6 [sx $d6 2]
    rect m1 [expr {$x6 - 0.2}] [expr {$yg - 0.23}] [expr {$x6 + 0.2}] [expr {$yg + 0.45}]
    vv m1 m2 [expr {$x6 - 0.15}] [expr {$yg + 0.05}] [expr {$x6 + 0.15}] [expr {$yg + 0.35}]
    rect m2 [expr {$x6 - 0.2}] 8.3 [expr {$x6 + 0.2}] [expr {$yg + 0.45}]
    set yg [gates $dc 0 11 bot]
    set xn [sx $dc 6]
    rect m1 [expr {$xn - 0.25}] [expr {$yn - 0.25}] [expr {$xn + 0.25}] [expr {$yg + 0.23}]
    vv m1 m2 [expr {$xn - 0.15}] [expr {$yn - 0.15}] [expr {$xn + 0.15}] [expr {$yn + 0.15}]
    pin m2 [expr {$xn - 0.4}] 0 [expr {$xn + 0.4}] [expr {$yn + 0.25}] NB

    # ZERO RESISTOR AND MILLER CAP
    set xm [expr {$W - 26.4}]
    set xr [expr {$xm - 8.22}]
    set yr 7.0
    set lr 11.0
    set hr [expr {$lr + 4.16}]
    # The kit draws no 1 um wide high-po resistor: its 1.41 um generator is narrowed.
    device sky130_fd_pr__res_high_po_1p41 RZ $xr $yr w 1.0 wmin 1.0 wmax 1.0 l $lr nx 5 guard 0
    foreach k {0 2 1 3} y [list [expr {$yr + $hr - 1.08}] [expr {$yr + $hr - 1.08}] [expr {$yr + 1.08}] [expr {$yr + 1.08}]] {
        rect m1 [expr {$xr + $k * 1.48 + 0.5}] [expr {$y - 0.4}] [expr {$xr + $k * 1.48 + 1.98}] [expr {$y + 0.4}]
    }
    rect m2 [expr {$xx - 0.2}] 8.3 [expr {$xr + 0.85}] 8.9
    v23 $xx 8.4 8.8
    vv m1 m2 [expr {$xr + 0.35}] 8.45 [expr {$xr + 0.65}] 8.75
    set xy [expr {$xr + 4 * 1.48 + 0.5}]
    set yy [expr {$yr + $hr - 1.08}]
    vv m1 m4 [expr {$xy - 0.25}] [expr {$yy - 0.25}] [expr {$xy + 0.25}] [expr {$yy + 0.25}]
    device sky130_fd_pr__cap_mim_m3_1 CC1 $xm 15.2 w 22 l 22
    rect m4 [expr {$xy - 0.3}] [expr {$yy - 0.4}] [expr {$xm + 3.0}] [expr {$yy + 0.4}]

    # OUTPUT
    foreach y [list [expr {$yn + 7.5}] [expr {$l0 + 1.4}]] {
        v23 [expr {$W - 1.0}] [expr {$y - 0.2}] [expr {$y + 0.2}]
        v23 [expr {$W - 2.0}] [expr {$y - 0.2}] [expr {$y + 0.2}]
    }
    pin m3 [expr {$W - 3.0}] [expr {$yn + 6.8}] $W [expr {$l0 + 2.0}] OUT

    # TAPS AND RAILS
    band p 35.9 0.75 36.4 [expr {$yn + 10.2}]
    band p 52.0 0.75 52.5 [expr {$yn + 10.2}]
    band n 1.7 [expr {$H - 2.1}] [expr {$W - 1.7}] [expr {$H - 1.6}]
    via li m1 2.0 [expr {$H - 1.935}] [expr {$W - 2.0}] [expr {$H - 1.765}]
    bandring p 0.25 0.25 [expr {$W - 0.25}] [expr {$H - 0.25}]
    via li m1 1.0 0.415 [expr {$W - 1.0}] 0.585
    pin m1 0 0 $W 2.5 VSS
    pin m1 0 [expr {$H - 2.5}] $W $H VDDA
    return [list $W $H]
}
