# Column c of the unit row: its centre
proc ladder_xc {c} { expr {6.5 + 2.48 * $c} }

# TAP BAND: p+ substrate strip with li and its contacts, no metal
proc ladder_band {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]
    }
}

# Met1 on a stretch of band, with its contacts
proc ladder_m1 {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect mcon [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect mcon [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]
    }
}

# Via1 over an area, both metals 0.1 around it
proc ladder_v12 {x1 y1 x2 y2} {
    foreach m {m1 m2} {
        rect $m [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    via m1 m2 $x1 $y1 $x2 $y2
}

# JUMPER: heads of columns a and b joined over (top) or under (bottom) the row, on
# met1 stubs and a met2 track; every jumper has the same stubs and via arrays
proc ladder_jump {a b side far} {
    set T $::ladder_T
    set B $::ladder_B
    if {$side eq "top"} {
        set y1 [expr {$T + 0.5 + ($far ? 1.0 : 0.0)}]
        set y2 [expr {$y1 + 0.6}]
        set ya [expr {$T - 0.5}]
        set yb $y2
    } else {
        set y2 [expr {$B - 0.5 - ($far ? 1.0 : 0.0)}]
        set y1 [expr {$y2 - 0.6}]
        set ya $y1
        set yb [expr {$B + 0.5}]
    }
    foreach c [list $a $b] {
        set x [ladder_xc $c]
        rect m1 [expr {$x - 0.5}] $ya [expr {$x + 0.5}] $yb
        via m1 m2 [expr {$x - 0.35}] [expr {$y1 + 0.12}] [expr {$x + 0.35}] [expr {$y2 - 0.12}]
    }
    rect m2 [expr {[ladder_xc $a] - 0.5}] $y1 [expr {[ladder_xc $b] + 0.5}] $y2
}

# Heads of neighbouring columns a, b joined on met1 (top or bottom)
proc ladder_bridge {a b side} {
    set T $::ladder_T
    set B $::ladder_B
    if {$side eq "top"} { set y1 [expr {$T - 1.9}] } else { set y1 [expr {$B + 0.25}] }
    rect m1 [ladder_xc $a] $y1 [ladder_xc $b] [expr {$y1 + 1.65}]
}

# CAP HOOKUP: the top plate's met4 tab up to a met3 island above the plate, down to met2
proc ladder_stack {x ycap} {
    set y [expr {$ycap + 41.6}] ;# 1.2 from the plates' met3, 1.4 from their MIM
    rect m4 $x [expr {$ycap + 39.0}] [expr {$x + 2.0}] [expr {$y + 1.6}]
    rect m3 $x $y [expr {$x + 2.0}] [expr {$y + 1.6}]
    rect m2 $x $y [expr {$x + 2.0}] [expr {$y + 1.6}]
    via m2 m4 [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 1.6}] [expr {$y + 1.2}]
}

# Risers: met1 from a column's top head (or from y0) to the pin, via1 onto its track and the pin
proc ladder_riser {x y0 ytrack name} {
    set H $::ladder_H
    rect m1 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] [expr {$H - 0.9}]
    via m1 m2 [expr {$x - 0.13}] [expr {$ytrack - 0.13}] [expr {$x + 0.13}] [expr {$ytrack + 0.13}]
    via m1 m2 [expr {$x - 0.13}] [expr {$H - 1.4}] [expr {$x + 0.13}] [expr {$H - 1.14}]
    pin m2 [expr {$x - 0.3}] [expr {$H - 1.6}] [expr {$x + 0.3}] $H $name
}

proc draw_felt_ladder {} {
    load felt_ladder
    set W 85.0
    set B 92.3              ;# row bottom
    set T [expr {$B + 18.33}] ;# row top
    set H [expr {$T + 7.37}]
    set ::ladder_T $T
    set ::ladder_B $B
    set ::ladder_H $H
    set yl1 [expr {$T + 4.0}] ;# top channel tracks, centres
    set yl2 [expr {$T + 5.0}]

    # UNITS
    # 27 columns of one 2.5 kOhm unit, pitch 2.48, all drawn by one generator call:
    # 0 dummy, 1 unit 15, 2..21 B16 A14 B17 A13 ... B25 A5, 22..25 units 4..1, 26 dummy.
    # A on odd columns 3..21 (VG at 3, VSR at 21), B on even 2..20 (VSTART at 2, VSTOP at 20);
    # every segment end is a top head.
    device sky130_fd_pr__res_high_po_1p41 RU 5.5 $B w 2 wmin 2 wmax 2 l 14.165 nx 27 guard 0
    # RLINK beside the row, its top head (VSTOP) level with the row's
    device sky130_fd_pr__res_high_po_5p73 RLINK 72.98 [expr {$T - 5.16}] w 5 wmin 5 wmax 5 l 1 guard 0

    # JUMPERS
    # Clusters in x order: B on (c, c+2), A on (c+1, c+3); the far track alternates
    # between the segments cluster by cluster (A takes it once more: 0.25 Ohm, 10 ppm).
    set i 0
    foreach {side c} {bottom 2 top 4 bottom 6 top 8 bottom 10 top 12 bottom 14 top 16 bottom 18} {
        set afar [expr {$i % 2 == 0}]
        ladder_jump $c [expr {$c + 2}] $side [expr {!$afar}]
        ladder_jump [expr {$c + 1}] [expr {$c + 3}] $side $afar
        incr i
    }
    # Units 1-4 and the segments' current feeds on neighbouring heads
    ladder_bridge 21 22 top
    ladder_bridge 22 23 bottom
    ladder_bridge 23 24 top
    ladder_bridge 24 25 bottom
    ladder_bridge 25 26 top
    ladder_bridge 1 2 top
    # Unit 15's bottom to VG's head: met2 over unit 15
    set x1 [ladder_xc 1]
    set x3 [ladder_xc 3]
    via m1 m2 [expr {$x1 - 0.35}] [expr {$B + 0.6}] [expr {$x1 + 0.35}] [expr {$B + 1.6}]
    rect m2 [expr {$x1 - 0.45}] [expr {$B + 0.5}] [expr {$x1 + 0.45}] [expr {$T - 0.7}]
    rect m2 [expr {$x1 - 0.45}] [expr {$T - 1.4}] [expr {$x3 + 0.45}] [expr {$T - 0.7}]
    via m1 m2 [expr {$x3 - 0.35}] [expr {$T - 1.3}] [expr {$x3 + 0.35}] [expr {$T - 0.8}]
    # RLINK's VSTOP head to VSTOP's head, the same way
    set x20 [ladder_xc 20]
    rect m2 [expr {$x20 - 0.45}] [expr {$T - 1.4}] 74.4 [expr {$T - 0.7}]
    via m1 m2 [expr {$x20 - 0.35}] [expr {$T - 1.3}] [expr {$x20 + 0.35}] [expr {$T - 0.8}]
    via m1 m2 73.3 [expr {$T - 1.3}] 74.3 [expr {$T - 0.8}]

    # GUARD RING
    set gx1 4.0
    set gx2 79.48
    set gy1 [expr {$B - 3.1}]
    set gy2 [expr {$T + 3.1}]
    ladder_band $gx1 $gy1 $gx2 [expr {$gy1 + 0.5}]
    ladder_band $gx1 [expr {$gy2 - 0.5}] $gx2 $gy2
    ladder_band $gx1 [expr {$gy1 + 0.5}] [expr {$gx1 + 0.5}] [expr {$gy2 - 0.5}]
    ladder_band [expr {$gx2 - 0.5}] [expr {$gy1 + 0.5}] $gx2 [expr {$gy2 - 0.5}]
    ladder_m1 $gx1 $gy1 $gx2 [expr {$gy1 + 0.5}]
    ladder_m1 $gx1 [expr {$gy1 + 0.5}] [expr {$gx1 + 0.5}] [expr {$gy2 - 0.5}]
    ladder_m1 [expr {$gx2 - 0.5}] [expr {$gy1 + 0.5}] $gx2 [expr {$gy2 - 0.5}]
    # top side: metal only between the risers
    set yt1 [expr {$gy2 - 0.5}]
    ladder_m1 $gx1 $yt1 [expr {[ladder_xc 2] - 0.75}] $gy2
    ladder_m1 [expr {$x3 + 0.75}] $yt1 [expr {$x20 - 0.75}] $gy2
    ladder_m1 [expr {[ladder_xc 21] + 0.75}] $yt1 76.4 $gy2
    ladder_m1 77.8 $yt1 $gx2 $gy2
    # DUMMIES: both heads to the ring
    foreach c {0 26} {
        set x [ladder_xc $c]
        rect m1 [expr {$x - 0.5}] [expr {$T - 0.5}] [expr {$x + 0.5}] $gy2
        rect m1 [expr {$x - 0.5}] $gy1 [expr {$x + 0.5}] [expr {$B + 0.5}]
    }

    # CAPACITORS
    # 40 x 40 plates (the generator's 30 um limit raised), 2 x 2; bottom plates (VSS)
    # joined on met3 down the middle, top plates to met2 islands above each plate
    set xr 43.14
    set yu 44.4
    device sky130_fd_pr__cap_mim_m3_1 C2 0 0 w 40 l 40 wmax 40 lmax 40
    device sky130_fd_pr__cap_mim_m3_1 C3 0 $yu w 40 l 40 wmax 40 lmax 40
    device sky130_fd_pr__cap_mim_m3_1 C1 $xr 0 w 40 l 40 wmax 40 lmax 40
    device sky130_fd_pr__cap_mim_m3_1 C4 $xr $yu w 40 l 40 wmax 40 lmax 40
    rect m3 41.86 0 $xr [expr {$yu + 40.4}]
    # VSS: the middle strip up to the ring
    rect m3 40.5 [expr {$yu + 40.4}] 44.5 [expr {$yu + 43.6}]
    via m2 m3 41.0 [expr {$yu + 41.5}] 44.0 [expr {$yu + 43.2}]
    rect m2 40.8 [expr {$yu + 41.3}] 44.2 [expr {$gy1 + 0.5}]
    via m1 m2 41.0 [expr {$gy1 + 0.12}] 44.0 [expr {$gy1 + 0.38}]
    # top plates: C2 VSTART, C3 VG on the left, C1 VSTOP, C4 VSR on the right
    foreach {x y} [list 3.5 0 3.5 $yu 79.14 0 79.14 $yu] { ladder_stack $x $y }
    # LANES: met2 up the sides (under the upper plates) to the top channel
    rect m2 0.8 41.8 5.5 43.0
    rect m2 0.8 41.8 1.6 [expr {$yl2 + 0.3}]
    rect m2 2.2 [expr {$yu + 41.6}] 5.5 [expr {$yu + 42.8}]
    rect m2 2.2 [expr {$yu + 41.6}] 3.0 [expr {$yl1 + 0.3}]
    rect m2 79.14 41.8 84.2 43.0
    rect m2 83.4 41.8 84.2 [expr {$yl2 + 0.3}]
    rect m2 79.14 [expr {$yu + 41.6}] 82.6 [expr {$yu + 42.8}]
    rect m2 81.8 [expr {$yu + 41.6}] 82.6 [expr {$yl1 + 0.3}]

    # TOP CHANNEL AND PINS
    set x2 [ladder_xc 2]
    set x21 [ladder_xc 21]
    rect m2 0.8 [expr {$yl2 - 0.3}] [expr {$x2 + 0.3}] [expr {$yl2 + 0.3}]
    rect m2 2.2 [expr {$yl1 - 0.3}] [expr {$x3 + 0.3}] [expr {$yl1 + 0.3}]
    rect m2 [expr {$x20 - 0.3}] [expr {$yl2 - 0.3}] 84.2 [expr {$yl2 + 0.3}]
    rect m2 [expr {$x21 - 0.3}] [expr {$yl1 - 0.3}] 82.6 [expr {$yl1 + 0.3}]
    # sense risers straight from the segment ends' heads
    set yh [expr {$T - 0.5}]
    ladder_riser $x2 $yh $yl2 VSTART
    ladder_riser $x3 $yh $yl1 VG
    ladder_riser $x20 $yh $yl2 VSTOP
    ladder_riser $x21 $yh $yl1 VSR
    # VREF: met2 from RLINK's bottom head over RLINK, then a riser
    set xv 77.1
    via m1 m2 [expr {$xv - 0.2}] [expr {$T - 4.5}] [expr {$xv + 0.2}] [expr {$T - 3.7}]
    rect m2 [expr {$xv - 0.3}] [expr {$T - 4.6}] [expr {$xv + 0.3}] [expr {$T + 2.2}]
    ladder_riser $xv [expr {$T + 1.6}] [expr {$T + 1.9}] VREF
    # VSS: 2 um of met2 from the top edge to the ring
    via m1 m2 41.7 [expr {$gy2 - 0.38}] 43.3 [expr {$gy2 - 0.12}]
    pin m2 41.5 [expr {$gy2 - 0.5}] 43.5 $H VSS
}
