# felt_park: the parking amplifier. Left: the limiter banks and the PB devices in the VDDA
# well (top), the mirror, the pass device and RZ in the SL well (bottom), CZ over both.
# Right: the NB row, the input pair, the cascodes and the detector in the substrate, C0
# over them. Every pin on the top edge, on met2.

# Strips ks carried on met1 to height y
proc park_strips {d ks y} {
    foreach k $ks {
        set x [sx $d $k]
        rect m1 [expr {$x - 0.115}] [expr {min($y, [dict get $d d0])}] [expr {$x + 0.115}] [expr {max($y, [dict get $d d1])}]
    }
}

# Horizontal met2 lane at y from xa to xb, with a via on each strip in ks
proc park_lane {d ks y xa xb} {
    hwire m2 $xa $xb $y 0.5
    foreach k $ks { cut12 [sx $d $k] $y }
}

# Strip k joined to the gate strap on its side (a diode)
proc park_diode {d k side} {
    set x [sx $d $k]
    set po [dict get $d po]
    if {$side eq "top"} {
        rect m1 [expr {$x - 0.115}] [expr {[dict get $d d1] - 0.1}] [expr {$x + 0.115}] [expr {[dict get $d d1] + $po + 0.1}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {[dict get $d d0] - $po - 0.1}] [expr {$x + 0.115}] [expr {[dict get $d d0] + 0.1}]
    }
}

# Centre height of a gate strap on one side
proc park_gy {d side} {
    if {$side eq "top"} { return [expr {[dict get $d d1] + [dict get $d po] + 0.115}] }
    return [expr {[dict get $d d0] - [dict get $d po] - 0.115}]
}

# Odd and even strip numbers from a to b
proc park_seq {a b {step 2}} {
    set l {}
    for {set k $a} {$k <= $b} {incr k $step} { lappend l $k }
    return $l
}

proc draw_felt_park {} {
    load felt_park
    set W 99.0
    set H 54.0
    set r0 0.125               ;# outer ring: its implant ends on the boundary
    set xpb 41.5               ;# PB trunk (met1)
    set xsl 42.5               ;# SL trunk (met1) from the limiter banks to the SL well
    set xg 43.6                ;# G column beside the pass device
    set xfb 46.5               ;# FB column from the detector load to the detector
    set xnb 50.25              ;# NB pin and trunk
    set xin 51.25              ;# INP pin and trunk
    set xca 76.6               ;# CA column
    set xcb 77.6               ;# CB column
    set xo 79.0                ;# OUT column and pin
    set xt 80.0                ;# TAIL column
    set xvc 65.0               ;# VCN column

    # OUTER RING (VSS)
    bandring p $r0 $r0 [expr {$W - $r0}] [expr {$H - $r0}] 1

    # ---- VDDA WELL: limiter banks A (31) and B (12), the bank switch, the PB loads ----
    rect nwell 1.2 33.3 44.1 52.875
    band n 1.5 52.075 43.8 52.575 1
    band n 1.5 33.6 1.99 52.075 1
    band n 43.3 33.6 43.8 52.075
    band n 1.99 33.6 43.3 34.1
    band n 1.99 40.0 43.3 40.5
    rect m1 1.99 40.0 40.9 40.5
    rect mcon 2.2 40.165 40.7 40.335
    # Bank A, 16 units, gates below, sources up to the top band; drains on SL
    set v1 [mos pfet_01v8_lvt XLA1 2.6 46.5 4 2 16 bot]
    park_strips $v1 [park_seq 0 16] 52.3
    park_lane $v1 [park_seq 1 15] 49.0 [expr {[sx $v1 1] - 0.2}] [expr {$xsl + 0.15}]
    # Bank A, 15 units, gates above, sources down to the middle band
    set v2 [mos pfet_01v8_lvt XLA2 2.6 41.29 4 2 15 top]
    park_strips $v2 [park_seq 0 14] 40.25
    park_lane $v2 [park_seq 1 15] 43.6 [expr {[sx $v2 1] - 0.2}] [expr {$xsl + 0.15}]
    gates $v1 0 15 bot
    gates $v2 0 14 top
    rect m1 [expr {[sx $v1 0] + 0.165}] [expr {[dict get $v2 d1] + 0.205}] [expr {$xpb + 0.15}] [expr {[dict get $v1 d0] - 0.205}]
    # Bank B, 12 units, gates below, sources up to the middle band; drains on SB
    set v3 [mos pfet_01v8_lvt XLB 2.6 34.5 4 2 12 bot]
    park_strips $v3 [park_seq 0 12] 40.25
    # Bank switch (gate FB above), detector load and cascode-bias source (gates PB below)
    set sw [mos pfet_01v8 XMSW 31.5 34.69 4 0.5 1 top]
    set fl [mos pfet_01v8_lvt XMFL 33.7 34.5 0.42 2 1 bot]
    set ki [mos pfet_01v8_lvt XMKI 37.4 34.5 0.42 2 1 bot]
    park_strips $fl 0 40.25
    park_strips $ki 0 40.25
    gates $v3 0 11 bot "" [expr {$xpb + 0.15}]
    set ysb 38.25; set yss 37.35; set yvc 35.21; set yfb 39.32
    park_lane $v3 [park_seq 1 11] $ysb [expr {[sx $v3 1] - 0.2}] [expr {[sx $sw 0] + 0.2}]
    cut12 [sx $sw 0] $ysb
    hwire m2 [expr {[sx $sw 1] - 0.2}] [expr {$xsl + 0.15}] $yss 0.5
    cut12 [sx $sw 1] $yss
    park_strips $fl 1 [expr {$yfb + 0.16}]
    set xswg [expr {([sx $sw 0] + [sx $sw 1]) / 2.0}]
    cut12 $xswg $yfb
    cut12 [sx $fl 1] $yfb
    hwire m2 [expr {$xswg - 0.2}] [expr {$xfb + 0.15}] $yfb 0.5
    cut12 [sx $ki 1] $yvc
    hwire m2 [expr {[sx $ki 1] - 0.2}] [expr {$xvc + 0.15}] $yvc 0.5
    # PB trunk from the pin down to bank B's strap
    vwire m1 $xpb [park_gy $v3 bot] 51.7 0.3
    cut12 $xpb 51.7
    # SL trunk down to the SL well's band
    vwire m1 $xsl 31.05 49.16 0.3
    cut12 $xsl 49.0
    cut12 $xsl 43.6
    cut12 $xsl $yss

    # P BAND between the wells
    band p $r0 32.2 47.9 32.7

    # ---- SL WELL: mirror, pass device, RZ ----
    rect nwell 1.2 1.2 45.0 31.6
    band n 1.5 30.8 44.7 31.3 1
    band n 1.5 1.5 44.7 2.0
    band n 1.5 2.0 2.0 30.8
    band n 44.2 2.0 44.7 30.8
    # Mirror: D A A B B B B A A D, W 4 L 3 fingers, gates D1 below
    set ml [mos pfet_01v8_lvt XML 2.3 25.3 4 3 10 bot]
    set yd1 26.4; set ygl 29.2; set yol 28.2
    park_strips $ml {0 1 3 5 7 9 10} 31.05
    gates $ml 1 8 bot
    park_diode $ml 2 bot
    park_diode $ml 8 bot
    tiedummy $ml 0 bot
    tiedummy $ml 10 bot
    cut12 [sx $ml 2] $yd1
    hwire m2 [expr {[sx $ml 2] - 0.2}] 67.6 $yd1 0.5
    foreach k {4 6} { cut12 [sx $ml $k] $ygl }
    hwire m2 [expr {[sx $ml 4] - 0.2}] 71.6 $ygl 0.5
    # Pass device: 4 x W 4 L 1, gates G below, drains OUT
    set mp [mos pfet_01v8_lvt XMP 36.85 25.3 4 1 4 bot]
    park_strips $mp {0 2 4} 31.05
    gates $mp 0 3 bot "" [expr {$xg + 0.15}]
    foreach k {1 3} { cut12 [sx $mp $k] $yol }
    hwire m2 [expr {[sx $mp 1] - 0.2}] [expr {$xo + 0.15}] $yol 0.5
    # RZ: 15 x 16 um of W 1 res_high_po in series, a snake over the well; Z at segment 0's
    # foot, G at segment 14's head beside the pass device
    set xr 20.6; set yr 3.6; set lr 16.0
    device sky130_fd_pr__res_high_po_1p41 XRZ $xr $yr w 1.0 wmin 1.0 wmax 1.0 l $lr nx 15 guard 0
    set yrt [expr {$yr + $lr + 4.16 - 1.08}]
    set yrb [expr {$yr + 1.08}]
    foreach k {0 2 4 6 8 10 12} { rect m1 [expr {$xr + $k * 1.48 + 0.5}] [expr {$yrt - 0.4}] [expr {$xr + $k * 1.48 + 1.98}] [expr {$yrt + 0.4}] }
    foreach k {1 3 5 7 9 11 13} { rect m1 [expr {$xr + $k * 1.48 + 0.5}] [expr {$yrb - 0.4}] [expr {$xr + $k * 1.48 + 1.98}] [expr {$yrb + 0.4}] }
    rect m1 [expr {$xr + 14 * 1.48 + 0.5}] [expr {$yrt - 0.15}] [expr {$xg + 0.15}] [expr {$yrt + 0.15}]
    vwire m1 $xg [expr {$yrt - 0.15}] [expr {$ygl + 0.16}] 0.3
    cut12 $xg $ygl

    # ---- SUBSTRATE: NB row, input pair, cascodes, cascode bias, detector ----
    band p 49.2 48.4 [expr {$W - $r0}] 48.9
    band p 49.2 33.3 [expr {$W - $r0}] 33.8
    # NB row: tail (T) and sink (S), W 2 L 2: T T T T S S S S S S T, sources up to the ring
    set n1 [mos nfet_01v8 XMTS 52.0 49.86 2 2 11 bot]
    park_strips $n1 [park_seq 0 10] [expr {$H - 0.5}]
    gates $n1 0 10 bot [expr {$xnb - 0.15}]
    cut12 $xnb [park_gy $n1 bot]
    set yt1 [expr {[dict get $n1 d0] + 0.45}]
    set yo1 [expr {[dict get $n1 d0] + 1.55}]
    park_lane $n1 {1 3 11} $yt1 [expr {[sx $n1 1] - 0.2}] [expr {$xt + 0.15}]
    park_lane $n1 {5 7 9} $yo1 [expr {[sx $n1 5] - 0.2}] [expr {$xo + 0.25}]
    # Input pair: D A A B B B B A A D, W 8 L 2 fingers; A (OUT) gates above, B (INP) below
    set n2 [mos nfet_01v8_lvt XM1 52.5 38.76 8 2 10 both]
    set d0 [dict get $n2 d0]
    park_lane $n2 {0 1 3 5 7 9 10} [expr {$d0 + 7.0}] [expr {[sx $n2 0] - 0.2}] [expr {$xt + 0.15}]
    park_lane $n2 {2 8} [expr {$d0 + 4.0}] [expr {[sx $n2 2] - 0.2}] [expr {$xca + 0.15}]
    park_lane $n2 {4 6} [expr {$d0 + 1.0}] [expr {[sx $n2 4] - 0.2}] [expr {$xcb + 0.15}]
    tiedummy $n2 0 top
    tiedummy $n2 10 top
    gates $n2 1 2 top
    gates $n2 7 8 top
    gates $n2 3 6 bot
    set ya [park_gy $n2 top]
    set yb [park_gy $n2 bot]
    set xa1 [expr {([sx $n2 1] + [sx $n2 2]) / 2.0}]
    set xa2 [expr {([sx $n2 8] + [sx $n2 9]) / 2.0}]
    set xb1 [expr {([sx $n2 4] + [sx $n2 5]) / 2.0}]
    cut12 $xa1 $ya
    cut12 $xa2 $ya
    hwire m2 [expr {$xa1 - 0.2}] [expr {$xo + 0.15}] $ya 0.4
    cut12 $xb1 $yb
    hwire m2 [expr {$xin - 0.25}] [expr {$xb1 + 0.2}] $yb 0.4
    # Cascodes MKA (CA to D1) and MKB (CB to G), 2 x W 5 L 1 each, gates VCN above
    set ka [mos nfet_01v8_lvt XMKA 66.0 24.87 5 1 2 top]
    set kb [mos nfet_01v8_lvt XMKB 70.0 24.87 5 1 2 top]
    set yca 27.3; set ycb 25.5
    cut12 [sx $ka 1] $yd1
    cut12 [sx $kb 1] $ygl
    park_lane $ka {0 2} $yca [expr {[sx $ka 0] - 0.2}] [expr {$xca + 0.15}]
    park_lane $kb {0 2} $ycb [expr {[sx $kb 0] - 0.2}] [expr {$xcb + 0.15}]
    gates $ka 0 1 top $xvc [expr {[sx $kb 2] - 0.165}]
    # Cascode bias diode MKD, W 1 L 12, on TAIL; VCN from bank B's row and to the cascodes
    set kd [mos nfet_01v8 XMKD 81.5 28.87 1 12 1 top]
    gates $kd 0 0 top
    tiedummy $kd 1 top
    park_strips $kd 0 28.45
    rect m1 [expr {$xt - 0.15}] 28.45 [expr {[sx $kd 0] + 0.115}] 28.75
    set yv2 30.8
    set xkd [expr {[sx $kd 0] + 5.0}]
    rect m1 [expr {$xkd - 0.15}] [expr {[dict get $kd d1] + 0.16}] [expr {$xkd + 0.15}] [expr {$yv2 + 0.16}]
    cut12 $xkd $yv2
    vwire m1 $xvc [expr {[park_gy $ka top] - 0.115}] [expr {$yvc + 0.16}] 0.3
    cut12 $xvc $yv2
    cut12 $xvc $yvc
    hwire m2 [expr {$xvc - 0.2}] [expr {$xkd + 0.2}] $yv2 0.5
    # Detector MFD, lvt W 1 L 1: gate OUT, drain FB, source to the bottom ring
    set fd [mos nfet_01v8_lvt XMFD 84.5 21.87 1 1 1 top]
    gates $fd 0 0 top [expr {$xo - 0.15}]
    park_strips $fd 0 0.4
    set yf2 22.5
    cut12 [sx $fd 1] $yf2
    vwire m1 $xfb [expr {$yf2 - 0.16}] [expr {$yfb + 0.16}] 0.3
    cut12 $xfb $yfb
    cut12 $xfb $yf2
    hwire m2 [expr {$xfb - 0.2}] [expr {[sx $fd 1] + 0.2}] $yf2 0.5
    # Columns
    vwire m1 $xca [expr {$yca - 0.16}] [expr {$d0 + 4.16}] 0.3
    cut12 $xca $yca
    cut12 $xca [expr {$d0 + 4.0}]
    vwire m1 $xcb [expr {$ycb - 0.16}] [expr {$d0 + 1.16}] 0.3
    cut12 $xcb $ycb
    cut12 $xcb [expr {$d0 + 1.0}]
    vwire m1 $xt 28.45 [expr {$yt1 + 0.16}] 0.3
    cut12 $xt $yt1
    cut12 $xt [expr {$d0 + 7.0}]
    vwire m1 $xo [park_gy $fd top] [expr {$yo1 + 0.16}] 0.3
    foreach y [list $yo1 $ya $yol] { cut12 $xo $y }

    # RS: 1 x 8 um res_high_po from OUT to C0's top plate
    set xs 88.0; set ys 35.5
    device sky130_fd_pr__res_high_po_1p41 XRS $xs $ys w 1.0 wmin 1.0 wmax 1.0 l 8 nx 1 guard 0
    set ysb0 [expr {$ys + 1.08}]
    set yst [expr {$ys + 8 + 4.16 - 1.08}]
    cut12 [expr {$xs + 0.5}] $ysb0
    cut12 $xo $ysb0
    hwire m2 [expr {$xo - 0.2}] [expr {$xs + 0.7}] $ysb0 0.5
    cut12 [expr {$xs + 0.5}] $yst

    # ---- MIM CAPACITORS over both halves ----
    # CZ: 42 x 42, bottom plate SL, top plate Z to an island below it and RZ's foot
    device sky130_fd_pr__cap_mim_m3_1 XCZ 1.0 9.1 w 42 l 42 wmax 42 lmax 42
    cut12 $xsl 32.45
    hwire m2 [expr {$xsl - 0.15}] 44.4 32.45 0.7
    via m2 m3 43.55 32.2 44.25 32.7
    set xz [expr {$xr + 0.5}]
    rect m4 [expr {$xz - 0.5}] 6.0 [expr {$xz + 0.5}] 10.0
    rect m3 [expr {$xz - 0.7}] 5.3 [expr {$xz + 0.7}] 7.0
    via m3 m4 [expr {$xz - 0.4}] 6.3 [expr {$xz + 0.4}] 6.8
    via m2 m3 [expr {$xz - 0.3}] 5.4 [expr {$xz + 0.3}] 6.0
    vwire m2 $xz [expr {$yrb - 0.16}] 6.05 0.6
    cut12 $xz $yrb
    # C0: 50 x 50, bottom plate VSS, top plate OS0 to an island above it and RS's head
    device sky130_fd_pr__cap_mim_m3_1 XC0 46.3 0.7 w 50 l 50 wmax 50 lmax 50
    rect m4 88.0 50.5 89.0 53.6
    rect m3 87.8 52.3 89.2 53.8
    via m3 m4 88.1 53.0 88.9 53.5
    via m2 m3 88.2 52.35 88.8 52.95
    vwire m2 88.5 [expr {$yst - 0.16}] 52.95 0.6

    # PINS
    via m1 m2 1.6 52.15 3.4 52.5
    pin m2 1.5 [expr {$H - 2.0}] 3.5 $H VDDA
    vwire m2 $xpb 51.54 [expr {$H - 1.5}] 0.5
    pin m2 [expr {$xpb - 0.25}] [expr {$H - 1.5}] [expr {$xpb + 0.25}] $H PB
    vwire m2 $xnb [expr {[park_gy $n1 bot] - 0.16}] [expr {$H - 1.5}] 0.5
    pin m2 [expr {$xnb - 0.25}] [expr {$H - 1.5}] [expr {$xnb + 0.25}] $H NB
    vwire m2 $xin [expr {$yb - 0.2}] [expr {$H - 1.5}] 0.5
    pin m2 [expr {$xin - 0.25}] [expr {$H - 1.5}] [expr {$xin + 0.25}] $H INP
    vwire m2 $xo [expr {$yo1 - 0.25}] [expr {$H - 1.5}] 0.5
    pin m2 [expr {$xo - 0.25}] [expr {$H - 1.5}] [expr {$xo + 0.25}] $H OUT
    via m1 m2 96.6 53.45 98.4 53.8
    rect m2 96.75 49.7 97.45 [expr {$H - 2.0}]
    via m2 m3 96.8 49.8 97.4 50.4
    pin m2 96.5 [expr {$H - 2.0}] 98.5 $H VSS
    return [list $W $H]
}
