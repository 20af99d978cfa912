# felt_bias: the constant-gm beta multiplier, its start-up and decoupling

# A kit MOS, gate contacts on top (t) or bottom (b); records its strips and gate pads
proc bias_fet {n kind x y w l nf g} {
    set bb [device sky130_fd_pr__$kind $n $x $y w $w l $l nf $nf guard 0 \
        topc [expr {$g eq "t"}] botc [expr {$g eq "b"}]]
    lassign [meas [expr {[string match n* $kind] ? "ndc" : "pdc"}] $bb] x1 y1 x2 y2
    set ::bias_D($n) [list [expr {$x1 + 0.085}] [expr {$l + 0.29}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
    lassign [meas pc $bb] x1 y1 x2 y2
    set ::bias_G($n) [list [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]]
}

# Centre of strip k, diffusion bottom and top, gate pad centre height
proc bias_x {n k} {
    lassign $::bias_D($n) x0 p
    expr {$x0 + $k * $p}
}
proc bias_d0 {n} { lindex $::bias_D($n) 2 }
proc bias_d1 {n} { lindex $::bias_D($n) 3 }
proc bias_gy {n} {
    lassign $::bias_G($n) - y1 - y2
    expr {($y1 + $y2) / 2.0}
}

# Cuts with their metal pads, centred on (x, y)
proc bias_v1 {x y} {
    foreach m {m1 m2} { box2 $m $x $y 0.16 0.16 }
    box2 m2c $x $y 0.13 0.13
}
proc bias_v2 {x y} {
    foreach m {m2 m3} { box2 $m $x $y 0.2 0.2 }
    box2 m3c $x $y 0.14 0.14
}
proc bias_v3 {x y} {
    foreach m {m3 m4} { box2 $m $x $y 0.3 0.3 }
    box2 via3 $x $y 0.2 0.2
}

# Strip k run on met1 to height y (a rail or a strap)
proc bias_sr {n k y} {
    set x [bias_x $n $k]
    rect m1 [expr {$x - 0.115}] [expr {min($y, [bias_d0 $n])}] [expr {$x + 0.115}] [expr {max($y, [bias_d1 $n])}]
}

# Gate pads joined by a met1 strap, from pad f1 to pad f2 (default all)
proc bias_strap {n {x1 ""} {x2 ""}} {
    lassign $::bias_G($n) a y1 b y2
    if {$x1 eq ""} { set x1 $a }
    if {$x2 eq ""} { set x2 $b }
    rect m1 $x1 $y1 $x2 $y2
}

# Dummy: gate pad tied to both strips
proc bias_tie {n} {
    lassign $::bias_G($n) - gy1 - gy2
    set a [expr {[bias_x $n 0] - 0.115}]
    set b [expr {[bias_x $n 1] + 0.115}]
    if {$gy1 > [bias_d1 $n]} {
        rect m1 $a [expr {[bias_d1 $n] - 0.3}] $b $gy2
    } else {
        rect m1 $a $gy1 $b [expr {[bias_d0 $n] + 0.3}]
    }
}

proc draw_felt_bias {} {
    load felt_bias
    set W 59.13
    set H 25.3
    set yT 18.1    ;# top of the guard ring
    set yn 3.23    ;# nfet diffusion tops
    set yc 24.85   ;# top of the cap plate extensions
    set yi 24.05   ;# met3 islands: 1.2 um off the plates, 1.34 um off capm
    set yv 24.45

    # NFET ROW: D | 4 x NR unit | 2 NB diodes | 4 x NR unit | D, common centroid
    set x 1.2
    foreach {n nf} {XDN1 1 XM20 4 XM10 2 XM24 4 XDN2 1} {
        bias_fet $n nfet_01v8 $x [expr {$yn - 2.13}] 2 2 $nf t
        set x [expr {$x + $nf * 2.29 + 0.29 + 0.6}]
    }
    # Start kick and start sense at the row's right end, diffusion tops level
    bias_fet XMS3 nfet_01v8_lvt 33.33 [expr {$yn - 1.13}] 1 1 1 t
    bias_fet XMS2 nfet_01v8 35.71 [expr {$yn - 0.55}] 0.42 4 1 t

    # START-UP CHAIN: six L=10 pfets in two rows of three, gate pads shared
    bias_fet XMS1a pfet_01v8 2.1 6.19 0.42 10 3 t
    bias_fet XMS1d pfet_01v8 2.1 7.06 0.42 10 3 b

    # PFET MIRROR ROW: D | M40 | M30 | M31 | M41 | D (ABBA)
    set x 5.5
    foreach {n w} {XDP1 4 XM40 4 XM30 3.78 XM31 3.78 XM41 4 XDP2 4} {
        bias_fet $n pfet_01v8_lvt $x 8.435 $w 2 1 b
        set x [expr {$x + 3.44}]
    }

    # RESISTOR: 8 x 10.68 um in series, a snake; NR at segment 0's foot, VSS at 7's
    set xr 42.0
    set yr 1.2    ;# 0.48 um off the taps (poly.9)
    device sky130_fd_pr__res_high_po_1p41 XR1 $xr $yr w 1.0 wmin 1.0 wmax 1.0 l 10.68 nx 8 guard 0
    set ytop [expr {$yr + 15.86 - 1.08}]
    set ybot [expr {$yr + 1.08}]
    foreach k {0 2 4 6} { rect m1 [expr {$xr + $k * 1.48 + 0.5}] [expr {$ytop - 0.4}] [expr {$xr + $k * 1.48 + 1.98}] [expr {$ytop + 0.4}] }
    foreach k {1 3 5} { rect m1 [expr {$xr + $k * 1.48 + 0.5}] [expr {$ybot - 0.4}] [expr {$xr + $k * 1.48 + 1.98}] [expr {$ybot + 0.4}] }
    rect m1 [expr {$xr + 7 * 1.48 + 0.05}] 0.3 [expr {$xr + 7 * 1.48 + 0.95}] [expr {$ybot}]

    # GUARD RINGS: p+ around everything (met1 VSS), bands between sections, n ring in the well
    # (0.13 um in from the edges, where the taps' implant ends)
    set r0 0.13
    set r1 [expr {$W - 0.13}]
    band p $r0 $r0 $r1 0.63 1
    band p $r0 [expr {$yT - 0.5}] $r1 $yT 1
    band p $r0 0.63 0.63 [expr {$yT - 0.5}] 1
    band p [expr {$r1 - 0.5}] 0.63 $r1 [expr {$yT - 0.5}] 1
    band p 0.63 4.3 40.9 4.8
    band p 40.9 0.63 41.4 [expr {$yT - 0.5}]
    rect nwell 1.15 5.2 34.7 14.25
    band n 1.45 5.5 34.4 6.0
    band n 1.45 13.45 34.4 13.95 1
    band n 1.45 6.0 1.95 13.45
    band n 33.9 6.0 34.4 13.45

    # VSS: diode and dummy sources, kick and sense sources to the bottom rail
    foreach {n k} {XDN1 0 XDN1 1 XDN2 0 XDN2 1 XM10 0 XM10 2 XMS3 0 XMS2 0} { bias_sr $n $k 0.3 }
    bias_tie XDN1
    bias_tie XDN2

    # NB: nfet gates and diode drains, strap over the row
    bias_strap XM20 [lindex $::bias_G(XM20) 0] [lindex $::bias_G(XM24) 2]
    bias_sr XM10 1 [bias_gy XM10]
    set xnb [expr {([bias_x XM24 3] + [bias_x XM24 4]) / 2.0}]
    set yg [bias_gy XM20]
    bias_v1 $xnb $yg
    # Chain gates: one strap on both rows, on to the sense device's gate
    set ys [bias_gy XMS1a]
    set xs2 [expr {([bias_x XMS2 0] + [bias_x XMS2 1]) / 2.0}]
    bias_strap XMS1a "" [expr {$xs2 + 0.16}]
    bias_v1 $xnb $ys
    bias_v1 $xs2 $ys
    bias_v1 $xs2 [bias_gy XMS2]
    rect m2 [expr {$xs2 - 0.14}] [bias_gy XMS2] [expr {$xs2 + 0.14}] $ys
    # Mirror drains of M30 and M31 on a met2 lane
    set yl [expr {[bias_d0 XM30] + 0.7}]
    foreach {n k} {XM30 0 XM31 1} { bias_v1 [bias_x $n $k] $yl }
    rect m2 [expr {[bias_x XM30 0] - 0.16}] [expr {$yl - 0.16}] [expr {$xnb + 0.15}] [expr {$yl + 0.16}]
    # Trunk up to the pin
    rect m2 [expr {$xnb - 0.15}] [expr {$yg - 0.16}] [expr {$xnb + 0.15}] 22.0

    # NR: unit sources on a met2 lane to the resistor
    set ynr [expr {$yn - 1.68}]
    foreach n {XM20 XM24} {
        foreach k {0 2 4} { bias_v1 [bias_x $n $k] $ynr }
    }
    bias_v1 [expr {$xr + 0.5}] $ynr
    rect m2 [expr {[bias_x XM20 0] - 0.16}] [expr {$ynr - 0.16}] [expr {$xr + 0.66}] [expr {$ynr + 0.16}]

    # PB: unit drains, kick drain, chain head on a met2 lane; the diodes' gate strap
    set ypb [expr {$yn - 0.33}]
    foreach n {XM20 XM24} {
        foreach k {1 3} { bias_v1 [bias_x $n $k] $ypb }
    }
    bias_v1 [bias_x XMS3 1] $ypb
    rect m2 [expr {[bias_x XM20 1] - 0.16}] [expr {$ypb - 0.16}] [expr {[bias_x XMS3 1] + 0.16}] [expr {$ypb + 0.16}]
    set xc [bias_x XMS1a 3]
    set ya [expr {([bias_d0 XMS1a] + [bias_d1 XMS1a]) / 2.0}]
    bias_v1 $xc $ya
    rect m2 [expr {$xc - 0.14}] $ypb [expr {$xc + 0.14}] $ya
    bias_strap XM40 [lindex $::bias_G(XM40) 0] [lindex $::bias_G(XM41) 2]
    bias_sr XM40 1 [bias_gy XM40]
    bias_sr XM41 0 [bias_gy XM40]
    set xpb [expr {([bias_x XM40 0] + [bias_x XM40 1]) / 2.0}]
    bias_v1 $xpb [bias_gy XM40]
    rect m2 [expr {$xpb - 0.15}] [expr {$ypb - 0.16}] [expr {$xpb + 0.15}] 22.0

    # S3: the two chain rows joined at their left ends
    set xc [bias_x XMS1a 0]
    set yb [expr {([bias_d0 XMS1d] + [bias_d1 XMS1d]) / 2.0}]
    bias_v1 $xc $ya
    bias_v1 $xc $yb
    rect m2 [expr {$xc - 0.14}] $ya [expr {$xc + 0.14}] $yb

    # X: chain tail, sense drain, kick gate, up to C3
    set xx [bias_x XMS2 1]
    set yx [expr {([bias_d0 XMS2] + [bias_d1 XMS2]) / 2.0}]
    bias_v1 $xx $yx
    lassign $::bias_G(XMS3) gx1 - gx2 gy2
    set gx [expr {($gx1 + $gx2) / 2.0}]
    rect m1 [expr {$gx - 0.15}] $gy2 [expr {$gx + 0.15}] 4.75
    rect m1 [expr {$gx - 0.15}] 4.45 [expr {$xx + 0.16}] 4.75
    bias_v1 $xx 4.6
    set xc [bias_x XMS1d 3]
    rect m1 [expr {$xc - 0.115}] [bias_d1 XMS1d] [expr {$xc + 0.115}] 8.75
    rect m1 [expr {$xc - 0.115}] 8.45 [expr {$xx + 0.16}] 8.75
    bias_v1 $xx 8.6
    bias_v1 $xx 20.0
    rect m2 [expr {$xx - 0.14}] $yx [expr {$xx + 0.14}] 20.0
    rect m1 [expr {$xx - 0.16}] 19.8 53.06 20.2
    bias_v1 52.9 20.0
    rect m2 52.76 20.0 53.04 $yv

    # VDDA: pfet sources and dummies to the well ring's met1 rail
    foreach {n k} {XDP1 0 XDP1 1 XDP2 0 XDP2 1 XM40 0 XM30 1 XM31 0 XM41 1} { bias_sr $n $k 13.7 }
    bias_tie XDP1
    bias_tie XDP2
    via m1 m2 2.1 13.55 3.9 13.85
    rect m2 2.0 13.45 4.0 $H
    bias_v1 3.0 19.0
    rect m1 2.84 18.8 58.06 19.2
    bias_v1 57.9 19.0
    rect m2 57.76 19.0 58.04 $yv

    # MIM CAPACITORS over the devices, 1.4 um apart (capm.11); plates taken up to met2 above the ring
    device sky130_fd_pr__cap_mim_m3_1 XC1 0.4 0.4 w 22 l 22
    device sky130_fd_pr__cap_mim_m3_1 XC2 25.46 0.4 w 22 l 22
    device sky130_fd_pr__cap_mim_m3_1 XC3 50.72 16.4 w 6 l 6
    # Bottom plates: C1 and C3 to VDDA, C2 to VSS
    rect m3 2.0 22.8 4.0 $yc
    via m2 m3 2.1 $yi 3.9 [expr {$yc - 0.1}]
    rect m3 57.5 22.8 58.3 $yc
    bias_v2 57.9 $yv
    rect m3 44.0 22.8 46.0 $yc
    via m2 m3 44.1 $yi 45.9 [expr {$yc - 0.1}]
    # Top plates: C1 to PB, C2 to NB, C3 to X, each through a met3 island
    foreach xt [list $xpb $xnb 52.9] {
        rect m4 [expr {$xt - 0.4}] 22.0 [expr {$xt + 0.4}] $yc
        rect m3 [expr {$xt - 0.4}] $yi [expr {$xt + 0.4}] $yc
        bias_v3 $xt $yv
        bias_v2 $xt $yv
    }

    # PINS: all on the top edge, met2
    via m1 m2 44.1 17.7 45.9 18.0
    rect m2 44.0 17.6 46.0 $H
    pin m2 44.0 [expr {$H - 1.2}] 46.0 $H VSS
    pin m2 2.0 [expr {$H - 1.2}] 4.0 $H VDDA
    foreach {xt net} [list $xpb PB $xnb NB] {
        rect m2 [expr {$xt - 0.3}] 22.0 [expr {$xt + 0.3}] $H
        pin m2 [expr {$xt - 0.3}] [expr {$H - 1.2}] [expr {$xt + 0.3}] $H $net
    }
    return [list $W $H]
}
