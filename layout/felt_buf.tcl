# felt_buf: the two-stage sensor-drive buffer. First stage under the first Miller unit on the
# left, zero-nulling resistor in the middle, the 12 + 12 output devices, then the second
# Miller unit at the right end. Every pin on the top edge, on met2.

# Strip k carried on met1 to height y, with a via to met2 there unless nv
proc buf_strip {d k y {nv 0}} {
    set x [sx $d $k]
    set a [expr {min($y - 0.16, [dict get $d d0])}]
    set b [expr {max($y + 0.16, [dict get $d d1])}]
    rect m1 [expr {$x - 0.115}] $a [expr {$x + 0.115}] $b
    if {!$nv} { cut12 $x $y }
}

# Gate strap to a met2 lane at height y: a met1 stub at x and a via
proc buf_gstub {d side x y} {
    set po [dict get $d po]
    if {$side eq "top"} {
        set b [expr {[dict get $d d1] + $po}]
        rect m1 [expr {$x - 0.15}] $b [expr {$x + 0.15}] [expr {$y + 0.16}]
    } else {
        set b [expr {[dict get $d d0] - $po}]
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] $b
    }
    cut12 $x $y
}

# Horizontal met2 lane centred on y
proc buf_lane {x1 x2 y {h 0.5}} {
    rect m2 $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}]
}

proc draw_felt_buf {} {
    load felt_buf
    set W 148.8
    set H 48.03
    set r0 0.125               ;# outer ring: its implant ends on the boundary
    set yd2 2.8                ;# D2 lane from the mirror to the resistor and output gates
    set xinn 2.95              ;# INN column (met1 inside the pair well, met2 stub above)
    set xd1 3.65               ;# D1 column
    set xd2 48.45              ;# D2 column
    set xinp 49.15             ;# INP column
    set xtl 50.05              ;# TAIL column, on the pair well's right band
    set xr 52.0                ;# resistor
    set xg 61.15               ;# output gates (D2) and PB
    set ypb 35.05              ;# PB lane
    set yo 38.0                ;# OUT lane to the capacitor
    set xo 80.0                ;# OUT column and pin

    # OUTER RING (VSS)
    bandring p $r0 $r0 [expr {$W - $r0}] [expr {$H - $r0}] 1

    # MIRROR: A B B A, W 3 L 6 fingers, sources shared; drains S1 (outer) and S2 (middle)
    set dm [mos nfet_01v8 XMN 5.0 1.2 3 6 4 top]
    set ys1 3.6
    foreach k {1 3} { buf_strip $dm $k [expr {$r0 + 0.25}] 1 }
    foreach k {0 4} { buf_strip $dm $k $ys1 }
    buf_strip $dm 2 $yd2

    # CASCODES: MC1 and MC2, two W 3 L 1 fingers each, drains outside; gates (VBC) below
    set c1 [mos nfet_01v8 XMC1 33.0 0.9 3 1 2 bot]
    set c2 [mos nfet_01v8 XMC2 38.6 0.9 3 1 2 bot]
    gates $c1 0 1 bot
    gates $c2 0 1 bot
    set yvb [expr {[dict get $c1 d0] - 0.16 - 0.115}]
    rect m1 [expr {[sx $c1 0] + 0.165}] [expr {$yvb - 0.115}] 51.15 [expr {$yvb + 0.115}]
    buf_strip $c1 1 $ys1
    buf_strip $c2 1 $yd2
    foreach k {0 2} { buf_strip $c1 $k $ys1 1 }
    foreach k {0 2} { buf_strip $c2 $k $yd2 1 }
    cut12 [sx $c2 2] $yd2
    # D1: the cascode's drains joined to the mirror's gates; D2 likewise over MC2
    set yg [gates $dm 0 3 top [expr {$xd1 - 0.15}] [expr {[sx $c1 2] + 0.115}]]
    foreach k {0 2} { rect m1 [expr {[sx $c1 $k] - 0.115}] [dict get $c1 d1] [expr {[sx $c1 $k] + 0.115}] $yg }
    rect m1 [expr {[sx $c2 0] - 0.115}] [expr {$yg - 0.23}] [expr {[sx $c2 2] + 0.115}] $yg
    foreach k {0 2} { rect m1 [expr {[sx $c2 $k] - 0.115}] [dict get $c2 d1] [expr {[sx $c2 $k] + 0.115}] $yg }
    buf_lane [expr {[sx $dm 0] - 0.2}] [expr {[sx $c1 1] + 0.2}] $ys1
    buf_lane [expr {[sx $dm 2] - 0.2}] [expr {[sx $c2 1] + 0.2}] $yd2
    buf_lane [expr {[sx $c2 2] - 0.2}] [expr {$xg + 0.15}] $yd2
    # VBC up the channel between the tail column and the resistor
    rect m1 50.85 [expr {$yvb - 0.115}] 51.15 31.15
    band p 31.2 [expr {$r0 + 0.5}] 31.7 5.4
    band p [expr {$r0 + 0.5}] 5.4 51.2 5.9

    # INPUT PAIR: rows A A B B B B A A / B B A A A A B B, W 2.5 L 4, dummies at the ends
    # Row 2 (gates below) and row 1 (gates above) share a channel of five met2 lanes.
    set r2 [mos pfet_01v8 XMP2 4.3 9.435 2.5 4 10 bot]
    set r1 [mos pfet_01v8 XMP1 4.3 16.39 2.5 4 10 top]
    rect nwell 1.5 6.5 50.6 22.6
    bandring n 1.8 6.8 50.3 22.3
    set L1 16.15; set L2 15.35; set L3 14.55; set L4 13.75; set L5 12.95
    foreach k {0 1 3 5 7 9 10} {
        set x [sx $r1 $k]
        rect m1 [expr {$x - 0.115}] [dict get $r2 d1] [expr {$x + 0.115}] [dict get $r1 d0]
        cut12 $x $L3
    }
    foreach k {2 8} { buf_strip $r1 $k $L1 }
    foreach k {4 6} { buf_strip $r1 $k $L2 }
    foreach k {2 8} { buf_strip $r2 $k $L4 }
    foreach k {4 6} { buf_strip $r2 $k $L5 }
    buf_lane [expr {$xd1 - 0.2}] [expr {[sx $r1 8] + 0.2}] $L1
    buf_lane [expr {[sx $r1 4] - 0.2}] [expr {$xd2 + 0.2}] $L2
    buf_lane [expr {[sx $r1 0] - 0.2}] [expr {$xtl + 0.2}] $L3
    buf_lane [expr {[sx $r2 2] - 0.2}] [expr {$xd2 + 0.2}] $L4
    buf_lane [expr {$xd1 - 0.2}] [expr {[sx $r2 6] + 0.2}] $L5
    foreach r [list $r1 $r2] s {top bot} {
        tiedummy $r 0 $s
        tiedummy $r 10 $s
    }
    # Row 1 gates: A (INN) on the near lane, B (INP) on the far one
    gates $r1 1 2 top
    gates $r1 3 6 top
    gates $r1 7 8 top
    set yn1 20.385; set yf1 21.085
    buf_lane [expr {$xinn - 0.15}] [expr {[sx $r1 8] + 0.2}] $yn1
    buf_lane [expr {[sx $r1 5] - 0.2}] [expr {$xinp + 0.15}] $yf1
    foreach k {2 8} { buf_gstub $r1 top [sx $r1 $k] $yn1 }
    buf_gstub $r1 top [sx $r1 5] $yf1
    # Row 2 gates: B (INP) on the near lane, A (INN) on the far one
    gates $r2 1 2 bot
    gates $r2 3 6 bot
    gates $r2 7 8 bot
    set yn2 8.75; set yf2 8.05
    buf_lane [expr {[sx $r2 2] - 0.2}] [expr {$xinp + 0.15}] $yn2
    buf_lane [expr {$xinn - 0.15}] [expr {[sx $r2 5] + 0.2}] $yf2
    foreach k {2 8} { buf_gstub $r2 bot [sx $r2 $k] $yn2 }
    buf_gstub $r2 bot [sx $r2 5] $yf2
    # Columns at the row ends
    rect m1 [expr {$xinn - 0.15}] [expr {$yf2 - 0.16}] [expr {$xinn + 0.15}] [expr {$yn1 + 0.16}]
    cut12 $xinn $yf2
    cut12 $xinn $yn1
    rect m1 [expr {$xd1 - 0.15}] [expr {$yg - 0.23}] [expr {$xd1 + 0.15}] [expr {$L1 + 0.16}]
    cut12 $xd1 $L1
    cut12 $xd1 $L5
    rect m1 [expr {$xd2 - 0.15}] [expr {$yd2 - 0.16}] [expr {$xd2 + 0.15}] [expr {$L2 + 0.16}]
    foreach y [list $yd2 $L2 $L4] { cut12 $xd2 $y }
    rect m1 [expr {$xinp - 0.15}] [expr {$yn2 - 0.16}] [expr {$xinp + 0.15}] [expr {$yf1 + 0.16}]
    cut12 $xinp $yn2
    cut12 $xinp $yf1
    # Body to TAIL: met1 over the ring's right band, up to the tail devices
    rect m1 [expr {$xtl - 0.25}] 7.3 [expr {$xtl + 0.25}] 42.86
    rect mcon [expr {$xtl - 0.085}] 7.5 [expr {$xtl + 0.085}] 21.6
    cut12 $xtl $L3

    # TAIL: two W 4 L 2 fingers on PB, VDDA in the middle
    set dt [mos pfet_01v8_lvt XMT 43.0 41.0 4 2 2 bot]
    rect nwell 41.8 39.6 49.4 46.98
    band n 42.1 39.9 42.6 46.2
    band n 48.6 39.9 49.1 46.2
    band n 42.6 39.9 48.6 40.4
    band n 42.1 46.2 49.1 46.8 1
    buf_strip $dt 1 46.5 1
    foreach k {0 2} { buf_strip $dt $k 42.7 }
    buf_lane [expr {[sx $dt 0] - 0.2}] [expr {$xtl + 0.15}] 42.7 1.0
    cut12 $xtl 42.7
    gates $dt 0 1 bot 38.85
    cut12 39.0 [expr {[dict get $dt d0] - 0.205 - 0.115}]
    rect m2 38.75 [expr {$ypb - 0.25}] 39.25 $H
    buf_lane 38.75 66.5 $ypb

    # ZERO RESISTOR: 3 units of W 2 L 40.247 in series (2 x 60.37); D2 at unit 0's foot, Z at unit 2's head
    device sky130_fd_pr__res_high_po_1p41 XRZ $xr 1.2 w 2.0 wmin 2.0 wmax 2.0 l 40.247 nx 3 guard 0
    rect m1 [expr {$xr + 0.05}] 43.475 [expr {$xr + 4.43}] 45.58
    rect m1 [expr {$xr + 2.53}] 1.23 [expr {$xr + 6.91}] 3.335
    cut12 [expr {$xr + 1.0}] $yd2

    # MILLER CAPACITOR, FIRST UNIT: 45 x 45 over the first stage; bottom plate OUT, top plate Z
    device sky130_fd_pr__cap_mim_m3_1 XCC 1.0 1.0 w 45 l 45 wmax 45 lmax 45
    # Top plate over the bottom plate's top edge to an island 1.2 um clear, down to met2
    rect m4 44.0 45.5 46.0 47.5
    rect m4 44.0 46.7 50.6 47.5
    rect m3 49.4 45.9 50.6 47.6
    via m3 m4 49.6 46.85 50.4 47.35
    via m2 m3 49.7 45.95 50.3 46.55
    rect m2 49.65 44.1 50.35 46.6
    buf_lane 49.65 [expr {$xr + 6.2}] 44.4 0.6
    cut12 [expr {$xr + 5.96}] 44.4
    # Bottom plate to the OUT lane, beside the plate's own contact strip
    buf_lane 46.4 [expr {$xo + 1.0}] $yo 1.0
    via m2 m3 46.45 37.6 47.2 38.4

    # SECOND MILLER UNIT at the right end: OUT on met3 along the OUT lane, Z on met4 along the top
    device sky130_fd_pr__cap_mim_m3_1 XCC2 102.0 1.0 w 45 l 45 wmax 45 lmax 45
    rect m3 46.4 37.5 103.0 38.5
    rect m4 [expr {$W - 4.8}] 45.5 [expr {$W - 2.8}] 47.5
    rect m4 50.6 46.7 [expr {$W - 2.8}] 47.5

    # CASCODE BIAS: MB, one PB unit, in a well above the output source's; MBC, the long diode.
    # VBC leaves MB's drain (strip 0) on met1 to the left and on met2 to MBC on the right.
    rect nwell 62.2 26.6 69.0 33.6
    set db [mos pfet_01v8_lvt XMB 63.6 27.6 4 2 1 top]
    buf_strip $db 0 30.4
    buf_strip $db 1 [expr {[dict get $db d0] - 0.2}] 1
    rect m1 [expr {[sx $db 1] - 0.115}] 26.05 [expr {[sx $db 1] + 0.115}] [dict get $db d0]
    gates $db 0 0 top
    buf_gstub $db top [expr {([sx $db 0] + [sx $db 1]) / 2.0}] $ypb
    rect m1 50.85 30.85 [expr {[sx $db 0] + 0.115}] 31.15
    set dd [mos nfet_01v8 XMBC 69.5 29.4 0.6 8 1 top]
    band p 69.4 28.0 79.0 28.5 1
    rect m1 79.0 28.1 [expr {$W - $r0}] 28.4
    buf_strip $dd 0 [expr {[dict get $dd d0] - 0.2}] 1
    rect m1 [expr {[sx $dd 0] - 0.115}] 28.25 [expr {[sx $dd 0] + 0.115}] [dict get $dd d0]
    set ygd [gates $dd 0 0 top "" [expr {[sx $dd 1] + 0.115}]]
    rect m1 [expr {[sx $dd 1] - 0.115}] [dict get $dd d0] [expr {[sx $dd 1] + 0.115}] $ygd
    cut12 [sx $dd 1] 30.4
    buf_lane [expr {[sx $db 0] - 0.2}] [expr {[sx $dd 1] + 0.2}] 30.4

    # OUTPUT SINK: 12 x W 6 L 6 in two rows of six; shared strips through a two-lane channel
    set na [mos nfet_01v8 XMN3a 61.8 1.3 6 6 6 bot]
    set nb [mos nfet_01v8 XMN3b 61.8 9.47 6 6 6 top]
    set yv 8.25; set yu 9.05
    for {set k 0} {$k <= 6} {incr k} {
        set x [sx $na $k]
        rect m1 [expr {$x - 0.115}] [dict get $na d1] [expr {$x + 0.115}] [dict get $nb d0]
        cut12 $x [expr {$k % 2 ? $yu : $yv}]
    }
    buf_lane [expr {[sx $na 0] - 0.2}] [expr {$W - 0.375}] $yv
    cut12 [expr {$W - 0.375}] $yv
    buf_lane [expr {[sx $na 1] - 0.2}] [expr {[sx $na 5] + 0.2}] $yu
    gates $na 0 5 bot [expr {$xg - 0.15}]
    gates $nb 0 5 top [expr {$xg - 0.15}]
    rect m1 [expr {$xg - 0.15}] [expr {[dict get $na d0] - 0.39}] [expr {$xg + 0.15}] [expr {[dict get $nb d1] + 0.39}]
    cut12 $xg $yd2
    band p 60.0 [expr {$r0 + 0.5}] 60.5 17.2
    band p 60.5 16.7 [expr {$W - $r0 - 0.5}] 17.2

    # OUTPUT SOURCE: 12 x W 4 L 2 on PB, one row; sources up to the well's VDDA band
    set dp [mos pfet_01v8_lvt XMO 63.8 19.6 4 2 12 bot]
    rect nwell 62.2 18.0 96.5 26.6
    bandring n 62.5 18.3 96.2 26.3
    band n 63.0 25.8 95.7 26.3 1
    for {set k 0} {$k <= 12} {incr k 2} { buf_strip $dp $k 26.05 1 }
    for {set k 1} {$k <= 12} {incr k 2} { buf_strip $dp $k 22.1 }
    buf_lane [expr {[sx $dp 1] - 0.2}] [expr {[sx $dp 11] + 0.2}] 22.1 1.2
    set yq [gates $dp 0 11 bot [expr {$xg - 0.15}]]
    cut12 $xg [expr {$yq + 0.115}]
    rect m2 [expr {$xg - 0.25}] [expr {$yq - 0.05}] [expr {$xg + 0.25}] [expr {$ypb + 0.25}]

    # VDDA RAIL: the tail well's band carried over to the output well
    rect m1 49.1 46.2 96.5 46.8

    # PINS
    rect m2 [expr {$xo - 1.0}] [expr {$yu - 0.25}] [expr {$xo + 1.0}] [expr {$H - 2.0}]
    pin m2 [expr {$xo - 1.0}] [expr {$H - 2.0}] [expr {$xo + 1.0}] $H OUT
    rect m2 93.5 25.8 95.5 [expr {$H - 2.0}]
    via m1 m2 93.6 25.85 95.4 26.25
    via m1 m2 93.6 46.3 95.4 46.7
    pin m2 93.5 [expr {$H - 2.0}] 95.5 $H VDDA
    via m1 m2 97.6 [expr {$H - 0.58}] 99.4 [expr {$H - 0.17}]
    pin m2 97.5 [expr {$H - 2.0}] 99.5 $H VSS
    rect m2 [expr {$xinn - 0.25}] [expr {$yn1 - 0.25}] [expr {$xinn + 0.25}] [expr {$H - 1.5}]
    pin m2 [expr {$xinn - 0.25}] [expr {$H - 1.5}] [expr {$xinn + 0.25}] $H INN
    rect m2 35.75 [expr {$yf1 - 0.25}] 36.25 [expr {$H - 1.5}]
    pin m2 35.75 [expr {$H - 1.5}] 36.25 $H INP
    pin m2 38.75 [expr {$H - 1.5}] 39.25 $H PB
    pin m2 32.75 [expr {$H - 1.5}] 33.25 $H NB
    return [list $W $H]
}
