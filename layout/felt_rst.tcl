# A p+ tap box, its contacts up to li, and up to m1 when asked
proc tapbox {x1 y1 x2 y2 {metal 0}} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.035}] [expr {$y1 + 0.035}] [expr {$x2 - 0.035}] [expr {$y2 - 0.035}]
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    if {$metal} {
        rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.09}] [expr {$x2 - 0.1}] [expr {$y2 - 0.09}]
        rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.12}] [expr {$x2 - 0.2}] [expr {$y2 - 0.12}]
    }
}

# A poly resistor lying along x from x, centred on y
proc hres {name x y w l} {
    device sky130_fd_pr__res_high_po_0p35 $name 0 0 w $w l $l guard 0
    select cell $name
    rotate 90
    set y0 [expr {$y - $w / 2}]
    box ${x}um ${y0}um ${x}um ${y0}um
    select cell $name
    move to ${x}um ${y0}um
    select clear
}

# An inverter column at g: pfet wp over nfet 0.42, gate joined on m1, drains on m2
proc invcol {i g yn yp h wp} {
    fetat sky130_fd_pr__pfet_01v8 XMP$i $g $yp $wp 0.15
    fetat sky130_fd_pr__nfet_01v8 XMN$i $g $yn 0.42 0.15
    rect m1 [expr {$g - 0.145}] [expr {$yn + 0.16}] [expr {$g + 0.145}] [expr {$yp - 0.205}]
    rect m1 [expr {$g - 0.335}] 2 [expr {$g - 0.105}] [expr {$yn - 0.42}]
    rect m1 [expr {$g - 0.335}] [expr {$yp + $wp}] [expr {$g - 0.105}] [expr {$h - 2}]
    set xd [expr {$g + 0.22}]
    cut12 $xd [expr {$yn - 0.21}]
    cut12 $xd [expr {$yp + $wp / 2.0}]
    rect m2 [expr {$xd - 0.14}] [expr {$yn - 0.21}] [expr {$xd + 0.14}] [expr {$yp + $wp / 2.0}]
    return $xd
}

proc draw_felt_rst {} {
    load felt_rst
    set yn 6.6    ;# nfet diffusion tops
    set yc 7.35   ;# lowest channel track
    set yp 15.15  ;# pfet diffusion bottoms
    set h 21.45
    set w 64.0
    # TRACKS: part of them shared by nets left and right of the capacitors
    set i 0
    foreach set {{A1 B1 DLY1B GN} {A2 B2 M01 BS} {A3 B3 DLY0B GP} {RST M23} MS T0 T1 T2 T3 DLY0 DLY1} {
        foreach net $set { set t($net) [expr {$yc + 0.7 * $i}] }
        incr i
    }
    # RC DELAY RESISTORS: A ends on the left, B ends below the capacitors
    set lr 20.0   ;# sized on the extracted cell, whose tap wiring adds a quarter to the delay
    for {set k 1} {$k <= 3} {incr k} {
        set x0 [expr {0.4 + 0.45 * ($k - 1)}]
        set yr [expr {1.9 + 0.9 * $k}]
        hres XRD$k $x0 $yr 0.35 $lr
        foreach {net xv} [list A$k [expr {$x0 + 0.6}] B$k [expr {$x0 + $lr + 3.56}]] {
            cut12 $xv $yr
            rect m2 [expr {$xv - 0.14}] $yr [expr {$xv + 0.14}] $t($net)
            cut23 $xv $t($net)
            lappend x($net) $xv
        }
    }
    # INVERTER CHAIN: RST, RSTB, then each tap's driver and receiver
    set g 5.2
    set xd [invcol I0 $g $yn $yp $h 0.84]
    set xl [gland $g $t(RST) m2]
    rect m2 [expr {$xl - 0.14}] 0.6 [expr {$xl + 0.14}] $t(RST)
    pin m2 [expr {$xl - 0.14}] 0 [expr {$xl + 0.14}] 0.6 RST
    foreach {i in out} {I1 RSTB T0 D1a T0 A1 D1b B1 T1 D2a T1 A2 D2b B2 T2 D3a T2 A3 D3b B3 T3} {
        set g [expr {$g + 1.8}]
        set xp $xd
        set xd [invcol $i $g $yn $yp $h 0.84]
        if {[info exists x($in)]} {
            lappend x($in) [gland $g $t($in)]
        } else {
            set y [expr {[info exists t($in)] ? $t($in) : $t(RST)}]
            rect m2 $xp [expr {$y - 0.14}] [gland $g $y m2] [expr {$y + 0.14}]
        }
        cut23 $xd $t($out)
        lappend x($out) $xd
    }
    # MOS CAPACITORS on B1 to B3
    set g 21.0
    for {set k 1} {$k <= 3} {incr k} {
        fetat sky130_fd_pr__pfet_01v8 XMC$k $g $yp 4 4
        rect m1 [expr {$g - 0.145}] $t(B$k) [expr {$g + 0.145}] [expr {$yp - 0.205}]
        lappend x(B$k) [gland $g $t(B$k)]
        foreach d {-1 1} {
            set xs [expr {$g + 2.145 * $d}]
            rect m1 [expr {$xs - 0.115}] [expr {$yp + 4}] [expr {$xs + 0.115}] [expr {$h - 2}]
        }
        set g [expr {$g + 5.2}]
    }
    # SELECT INVERTERS: DLY0 and DLY1 come up on the left
    set g 34.8
    foreach {i in out xv} {S0 DLY0 DLY0B 3.1 S1 DLY1 DLY1B 3.8} {
        set xd [invcol $i $g $yn $yp $h 0.84]
        lappend x($in) [gland $g $t($in)]
        cut23 $xd $t($out)
        lappend x($out) $xd
        rect m2 [expr {$xv - 0.14}] 0.6 [expr {$xv + 0.14}] $t($in)
        cut23 $xv $t($in)
        lappend x($in) $xv
        pin m2 [expr {$xv - 0.14}] 0 [expr {$xv + 0.14}] 0.6 $in
        set g [expr {$g + 1.8}]
    }
    # MUX: transmission gates, left net, right net, nfet gate, pfet gate
    set g 39.0
    foreach {i l r gn gp} {
        M0 T0 M01 DLY0B DLY0   M1 T1 M01 DLY0 DLY0B
        M2 T2 M23 DLY0B DLY0   M3 T3 M23 DLY0 DLY0B
        M4 M01 MS DLY1B DLY1   M5 M23 MS DLY1 DLY1B
    } {
        fetat sky130_fd_pr__pfet_01v8 XMP$i $g $yp 0.42 0.15
        fetat sky130_fd_pr__nfet_01v8 XMN$i $g $yn 0.42 0.15
        foreach d {-1 1} net [list $l $r] {
            set xa [expr {$g + 0.27 * $d}]
            cut12 [expr {$g + 0.22 * $d}] [expr {$yp + 0.21}]
            cut12 [expr {$g + 0.22 * $d}] [expr {$yn - 0.21}]
            rect m2 [expr {$xa - 0.19}] [expr {$yn - 0.21}] [expr {$xa + 0.19}] [expr {$yp + 0.21}]
            cut23 $xa $t($net)
            lappend x($net) $xa
        }
        # nfet gate out to the left, pfet gate out to the right
        rect m1 [expr {$g - 0.93}] [expr {$yn + 0.16}] [expr {$g + 0.145}] [expr {$yn + 0.39}]
        rect m1 [expr {$g - 0.93}] [expr {$yn + 0.16}] [expr {$g - 0.67}] [expr {$t($gn) + 0.16}]
        cut12 [expr {$g - 0.8}] $t($gn)
        cut23 [expr {$g - 0.8}] $t($gn)
        lappend x($gn) [expr {$g - 0.8}]
        rect m1 [expr {$g - 0.145}] [expr {$yp - 0.435}] [expr {$g + 0.93}] [expr {$yp - 0.205}]
        rect m1 [expr {$g + 0.67}] [expr {$t($gp) - 0.16}] [expr {$g + 0.93}] [expr {$yp - 0.205}]
        cut12 [expr {$g + 0.8}] $t($gp)
        cut23 [expr {$g + 0.8}] $t($gp)
        lappend x($gp) [expr {$g + 0.8}]
        set g [expr {$g + 2.4}]
    }
    # GATE DRIVERS: MS to MSB, GN, GP
    set g 53.2
    set xd [invcol G0 $g $yn $yp $h 0.84]
    lappend x(MS) [gland $g $t(MS)]
    foreach {i in out} {G1 MSB GN G2 GN GP} {
        set g [expr {$g + 1.8}]
        set xp $xd
        set xd [invcol $i $g $yn $yp $h 0.84]
        set y [expr {[info exists t($in)] ? $t($in) : $t(RST)}]
        rect m2 $xp [expr {$y - 0.14}] [gland $g $y m2] [expr {$y + 0.14}]
        cut23 $xd $t($out)
        lappend x($out) $xd
    }
    # SWITCH RESISTOR: B below, BS above
    set xr 58.8
    device sky130_fd_pr__res_high_po_0p35 XXRS [expr {$xr - 1}] 2.6 w 2 l 3 guard 0 wmax 2
    cut12 $xr 3.5
    cut23 $xr 3.5
    rect m3 [expr {$xr - 0.2}] 3.3 $w 3.7
    pin m3 [expr {$w - 0.6}] 3.3 $w 3.7 B
    cut12 $xr $t(BS)
    cut23 $xr $t(BS)
    lappend x(BS) $xr
    # SWITCH: two fingers each, A on the shared middle diffusion, BS outside
    set gs 62.0
    set hn 1.25
    set ym [expr {$yn - $hn}]
    device sky130_fd_pr__nfet_01v8_lvt XMSN [expr {$gs - 0.685}] [expr {$ym - $hn - 0.44}] \
        w [expr {2 * $hn}] l 0.25 nf 2 guard 0 topc 1 botc 0
    fetat sky130_fd_pr__pfet_01v8 XMSP $gs $yp 1 0.35 nf 2
    foreach d {-1 1} {
        cut12 [expr {$gs + 0.54 * $d}] $ym
        cut12 [expr {$gs + 0.64 * $d}] [expr {$yp + 0.5}]
        set xa [expr {$gs + 0.59 * $d}]
        rect m2 [expr {$xa - 0.19}] $ym [expr {$xa + 0.19}] [expr {$yp + 0.5}]
        cut23 $xa $t(BS)
        lappend x(BS) $xa
    }
    cut12 $gs $ym
    cut12 $gs [expr {$yp + 0.5}]
    rect m2 [expr {$gs - 0.14}] $ym [expr {$gs + 0.14}] [expr {$yp + 0.5}]
    # GN: the nfet's gate contacts alternate, joined by a loop round the left finger
    rect m1 [expr {$gs - 0.965}] [expr {$ym - $hn - 0.39}] [expr {$gs - 0.125}] [expr {$ym - $hn - 0.16}]
    rect m1 [expr {$gs - 0.965}] [expr {$ym + $hn + 0.16}] [expr {$gs + 0.415}] [expr {$ym + $hn + 0.39}]
    rect m1 [expr {$gs - 0.965}] [expr {$ym - $hn - 0.39}] [expr {$gs - 0.815}] [expr {$t(GN) + 0.16}]
    rect m1 [expr {$gs - 1.43}] [expr {$t(GN) - 0.16}] [expr {$gs - 0.815}] [expr {$t(GN) + 0.16}]
    # GP: both pfet gate contacts joined below
    rect m1 [expr {$gs - 0.475}] [expr {$yp - 0.435}] [expr {$gs + 0.475}] [expr {$yp - 0.205}]
    rect m1 [expr {$gs - 0.43}] [expr {$t(GP) - 0.16}] [expr {$gs - 0.17}] [expr {$yp - 0.205}]
    rect m1 [expr {$gs - 1.43}] [expr {$t(GP) - 0.16}] [expr {$gs - 0.17}] [expr {$t(GP) + 0.16}]
    foreach net {GN GP} {
        cut12 [expr {$gs - 1.3}] $t($net)
        cut23 [expr {$gs - 1.3}] $t($net)
        lappend x($net) [expr {$gs - 1.3}]
    }
    # GUARD RING round the switch nfet, tied to VSS below
    set r1 [expr {$gs - 1.675}]
    set r2 [expr {$gs + 1.395}]
    tapbox $r1 3.0 $r2 3.41 1
    tapbox $r1 7.2 $r2 7.61
    tapbox $r1 3.0 [expr {$r1 + 0.41}] 7.61
    tapbox [expr {$r2 - 0.41}] 3.0 $r2 7.61
    rect m1 [expr {$r1 + 0.1}] 2 [expr {$r2 - 0.1}] 3.25
    # A: out on m3 above the switch to an m2 pin at the right edge
    set ya [expr {$yp + 0.5}]
    cut23 $gs $ya
    rect m3 [expr {$gs - 0.2}] [expr {$ya - 0.2}] [expr {$w - 0.2}] [expr {$ya + 0.2}]
    cut23 [expr {$w - 0.4}] $ya
    pin m2 [expr {$w - 0.54}] [expr {$ya - 0.185}] $w [expr {$ya + 0.185}] A
    # TRACKS
    foreach net [array names x] {
        set xx [lsort -real $x($net)]
        rect m3 [expr {[lindex $xx 0] - 0.2}] [expr {$t($net) - 0.2}] \
            [expr {[lindex $xx end] + 0.2}] [expr {$t($net) + 0.2}]
    }
    # RAILS, TAPS AND THE WELL
    rect nwell 0 [expr {$yp - 0.6}] $w $h
    tapline psub 0.3 [expr {$w - 0.3}] 1.0
    tapline psub 0.3 57.3 5.5
    tapline nsub 0.3 [expr {$w - 0.3}] [expr {$h - 1.0}]
    tapline nsub 4.2 18.2 [expr {$yp + 1.5}]
    tapline nsub 34.0 [expr {$w - 0.3}] [expr {$yp + 1.5}]
    pin m1 0 0 $w 2 VSS
    pin m1 0 [expr {$h - 2}] $w $h VDDA
}
