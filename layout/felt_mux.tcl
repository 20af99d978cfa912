# felt_mux: four channel switches (T-switch ON path, PARK gate) with their junction cancellers,
# the 24 gate drivers, the drivers' RC supply filter and the summing node's hold capacitor CH.
# Four identical channel columns on the left, stepped copies; the drivers, RF and CF on the
# right. SNS_IN runs along the top of the columns between VSS shields, CH's two units lie above
# it; SNS_IN and VPK have their pins on the top edge, SNS0..3, VSS, VDDA and the ON and PARK
# inputs on the bottom edge. Gate lines run on met4 along the bottom from the drivers to each
# column's risers on met3.

# A 0.15 um lvt NMOS with strips 0.29 um wide, as its ad and pd are given. The kit generator
# stretches the finger pitch to 0.48 um under L 0.185 for its alternating gate heads; here the
# pitch stays 0.44 um and poly bars over the heads, above and below the fingers, join them
# (the heads alone would be closer than poly.2). A met1 strap over the lower heads. Returns
# what mos returns.
proc mux_lvt {name x y w nf} {
    lassign [device sky130_fd_pr__nfet_01v8_lvt $name $x $y w $w l 0.15 nf $nf guard 0 \
        topc 1 botc 1 min_effl 0.15 viagate 0] x1 y1 x2 y2
    set x1 [r5 $x1]; set y1 [r5 $y1]; set x2 [r5 $x2]; set y2 [r5 $y2]
    rect poly [expr {$x1 + 0.2}] $y1 [expr {$x2 - 0.2}] [expr {$y1 + 0.34}]
    rect poly [expr {$x1 + 0.2}] [expr {$y2 - 0.34}] [expr {$x2 - 0.2}] $y2
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [r5 [expr {$x1 + 0.145 + 0.44 * $k}]] }
    for {set k 0} {$k < $nf} {incr k 2} {
        box2 mcon [expr {[lindex $xs $k] + 0.22}] [expr {$y1 + 0.165}] 0.085 0.085
    }
    set d [dict create xs $xs d0 [r5 [expr {$y1 + 0.44}]] d1 [r5 [expr {$y1 + 0.44 + $w}]] \
        po 0.16 x1 $x1 x2 $x2]
    gates $d 0 [expr {$nf - 1}] bot [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]
    return $d
}

# A canceller: pfet_01v8, L 0.5, two fingers with the gate contacts below, its strips on li
# only (no met1 along them, so that the source strip on VDDA lies beside the drains as li
# alone). Returns what mos returns.
proc mux_canc {name x y w} {
    set bb [device sky130_fd_pr__pfet_01v8 $name $x $y w $w l 0.5 nf 2 guard 0 \
        topc 0 botc 1 viasrc 0 viadrn 0]
    lassign [meas pdiff $bb] x1 d0 x2 d1
    set xs [list [r5 [expr {$x1 + 0.145}]] [r5 [expr {$x1 + 0.935}]] [r5 [expr {$x1 + 1.725}]]]
    return [dict create xs $xs d0 [r5 $d0] d1 [r5 $d1] po 0.205 x1 $x x2 [lindex $bb 2]]
}

# A drain strip of a canceller taken up to met2 at height y
proc mux_dv {d k y} {
    box2 mcon [sx $d $k] $y 0.085 0.085
    cut12 [sx $d $k] $y
}

# Via1 on strip k of a device at height y
proc mux_v1 {d k y} { cut12 [sx $d $k] $y }

# Strip k carried on met1 from the diffusion to height y
proc mux_ext {d k y} {
    set x [sx $d $k]
    set a [expr {min($y - 0.16, [dict get $d d0])}]
    set b [expr {max($y + 0.16, [dict get $d d1])}]
    rect m1 [expr {$x - 0.115}] $a [expr {$x + 0.115}] $b
}

# One channel column at xc; T is the top of its rings. Returns the x of its risers
proc mux_channel {k xc T} {
    foreach {n r} {GB 0.6 GA 1.4 GP 2.2 GT 3.0 VPK 3.8 MID 13.0 SNS 13.8} { set x($n) [expr {$xc + $r}] }

    # NMOS: MB under the top band, MA below the level of CI, MP and MT at the bottom
    set ring_b [expr {$T - 40.0}]
    bandring p $xc $ring_b [expr {$xc + 14.8}] $T
    band p [expr {$xc + 0.5}] [expr {$T - 0.5}] [expr {$xc + 14.3}] $T 1
    band p [expr {$xc + 0.5}] $ring_b [expr {$xc + 14.3}] [expr {$ring_b + 0.5}] 1
    set mb [mux_lvt XMB$k [expr {$xc + 5.0}] [expr {$T - 8.0}] 5.5 16]
    set ma [mux_lvt XMA$k [expr {$xc + 5.0}] [expr {$T - 30.0}] 5.5 16]
    set mp [mux_lvt XMP$k [expr {$xc + 5.0}] [expr {$T - 39.0}] 5.0 2]
    set mt [mos nfet_01v8_lvt XMT$k [expr {$xc + 7.5}] [expr {$T - 39.0}] 1.0 0.15 1 bot]

    # MB: SNS_IN on the odd strips (upper lane), MID on the even strips (lower lane)
    set ysi [expr {$T - 3.0}]
    set ymb [expr {$T - 6.0}]
    for {set s 0} {$s <= 16} {incr s} { mux_v1 $mb $s [expr {$s % 2 ? $ysi : $ymb}] }
    # MA: MID on the odd strips (upper lane), SNS on the even strips (lower lane)
    set yma [expr {$T - 25.0}]
    set ysa [expr {$T - 28.5}]
    for {set s 0} {$s <= 16} {incr s} { mux_v1 $ma $s [expr {$s % 2 ? $yma : $ysa}] }
    # MP: VPK on the outer strips, SNS on the middle one; MT: MID on strip 0, VPK on strip 1
    set yvp [expr {$T - 34.3}]
    set ymt [expr {$T - 36.0}]
    set ysp [expr {$T - 37.5}]
    mux_v1 $mp 0 $yvp
    mux_v1 $mp 2 $yvp
    mux_v1 $mp 1 $ysp
    mux_ext $mt 1 $yvp
    mux_v1 $mt 1 $yvp
    mux_ext $mt 0 $ymt
    mux_v1 $mt 0 $ymt

    # CANCELLERS: pfet_01v8, gate, source and well on VDDA, drains on the two outer strips
    set xw [expr {$xc + 15.3}]
    rect nwell $xw [expr {$T - 51.0}] [expr {$xc + 25.4}] $T
    bandring n [expr {$xw + 0.3}] [expr {$T - 50.7}] [expr {$xc + 25.1}] [expr {$T - 0.3}] 1
    set ci [mux_canc XCI$k [expr {$xc + 16.8}] [expr {$T - 22.0}] 20.0]
    set cm [mux_canc XCM$k [expr {$xc + 19.4}] [expr {$T - 49.5}] 47.5]
    set cs [mux_canc XCS$k [expr {$xc + 22.0}] [expr {$T - 30.5}] 28.5]
    foreach d [list $ci $cm $cs] {
        # source strip up to the ring's top band on li
        set xs1 [sx $d 1]
        rect li [expr {$xs1 - 0.085}] [expr {[dict get $d d1] - 0.5}] [expr {$xs1 + 0.085}] [expr {$T - 0.55}]
    }
    # Gates on VDDA: CI's strap to the ring's left band, CM's to its bottom band, CS's to its right band
    gates $ci 0 1 bot [expr {$xw + 0.55}]
    set yg [gates $cm 0 1 bot]
    rect m1 [expr {[sx $cm 0] + 0.165}] [expr {$T - 50.45}] [expr {[sx $cm 2] - 0.165}] [expr {$yg + 0.1}]
    gates $cs 0 1 bot "" [expr {$xc + 24.85}]
    foreach s {0 2} {
        mux_dv $ci $s $ysi
        mux_dv $cm $s $yma
        mux_dv $cs $s $ysa
    }

    # LANES on met2
    hwire m2 [expr {[sx $mb 1] - 0.14}] [expr {[sx $ci 2] + 0.14}] $ysi 0.3
    hwire m2 [expr {[sx $mb 0] - 0.14}] [expr {$x(MID) + 0.2}] $ymb 0.3
    hwire m2 [expr {[sx $ma 1] - 0.14}] [expr {[sx $cm 2] + 0.14}] $yma 0.3
    hwire m2 [expr {[sx $ma 0] - 0.14}] [expr {[sx $cs 2] + 0.14}] $ysa 0.3
    hwire m2 [expr {$x(VPK) - 0.2}] [expr {[sx $mt 1] + 0.14}] $yvp 0.3
    hwire m2 [sx $mt 0] [expr {$x(MID) + 0.2}] $ymt 0.3
    hwire m2 [expr {[sx $mp 1] - 0.14}] [expr {$x(SNS) + 0.2}] $ysp 0.3

    # MID on met3 from MT to MB, SNS from the bottom pin to MA, SNS_IN up to the trunk
    vwire m3 $x(MID) $ymt $ymb 0.4
    foreach y [list $ymt $yma $ymb] { cut23 $x(MID) $y }
    vwire m3 $x(SNS) 0.75 $ysa 0.4
    foreach y [list $ysp $ysa] { cut23 $x(SNS) $y }
    cut m2 m3 $x(SNS) 1.0
    pin m2 [expr {$x(SNS) - 0.25}] 0 [expr {$x(SNS) + 0.25}] 1.5 SNS$k
    vwire m3 $x(SNS) $ysi [expr {$::mux_ytr + 0.25}] 0.4
    cut23 $x(SNS) $ysi
    cut m3 m4 $x(SNS) $::mux_ytr

    # GATES: straps out to the risers, down to the gate lines
    set yb [expr {[dict get $mb d0] - 0.16 - 0.115}]
    set ya [expr {[dict get $ma d0] - 0.16 - 0.115}]
    set yp [expr {[dict get $mp d0] - 0.16 - 0.115}]
    rect m1 [expr {$x(GB) - 0.13}] [expr {$yb - 0.115}] [expr {[sx $mb 0] + 0.3}] [expr {$yb + 0.115}]
    rect m1 [expr {$x(GA) - 0.13}] [expr {$ya - 0.115}] [expr {[sx $ma 0] + 0.3}] [expr {$ya + 0.115}]
    rect m1 [expr {$x(GP) - 0.13}] [expr {$yp - 0.115}] [expr {[sx $mp 0] + 0.3}] [expr {$yp + 0.115}]
    foreach {n y} [list GB $yb GA $ya GP $yp] {
        cut12 $x($n) $y
        cut23 $x($n) $y
    }
    # MT's gate pad carried below MP's strap, then on met2 under it to the GT riser
    set xgt [expr {([sx $mt 0] + [sx $mt 1]) / 2.0}]
    set yt [expr {$yp - 0.165}]
    rect m1 [expr {$xgt - 0.145}] [expr {$yt - 0.16}] [expr {$xgt + 0.145}] [expr {$yp + 0.115}]
    cut12 $xgt $yt
    hwire m2 [expr {$x(GT) - 0.14}] [expr {$xgt + 0.14}] $yt 0.32
    cut23 $x(GT) $yt
    foreach {n y} [list GB $yb GA $ya GP $yp GT $yt] {
        set yl $::mux_line($n$k)
        vwire m3 $x($n) [expr {$yl - 0.25}] [expr {$y + 0.2}] 0.4
        cut m3 m4 $x($n) $yl
    }
    vwire m3 $x(VPK) [expr {$::mux_line(VPK) - 0.25}] [expr {$yvp + 0.2}] 0.4
    cut23 $x(VPK) $yvp
    cut m3 m4 $x(VPK) $::mux_line(VPK)

    # SUPPLIES: the p ring to the VSS shield above and the VSS rail below, the n ring to VDDA
    set xv [expr {$xc + 10.0}]
    cut m1 m4 $xv [expr {$T - 0.25}]
    rect m4 [expr {$xv - 0.25}] [expr {$T - 0.5}] [expr {$xv + 0.25}] [expr {$T + 0.8}]
    cut m1 m2 $xv [expr {$ring_b + 0.25}]
    vwire m2 $xv $::mux_yvss [expr {$ring_b + 0.5}] 0.5
    rect m1 [expr {$xw + 0.3}] $::mux_yvdd [expr {$xc + 25.1}] [expr {$T - 50.2}]
    return [list $x(GB) $x(GA) $x(GP) $x(GT) $x(VPK) $x(SNS)]
}

# An inverter with its gate at g: nfet (diffusion top at yn) under pfet (diffusion bottom at
# yp), sources to the rails, drains joined on met2 at the returned x
proc mux_inv {name g yn yp wn wp} {
    fetat sky130_fd_pr__nfet_01v8 XN$name $g $yn $wn 0.5
    fetat sky130_fd_pr__pfet_01v8 XP$name $g $yp $wp 0.5
    set xsrc [expr {$g - 0.395}]
    set xd [expr {$g + 0.395}]
    rect m1 [expr {$xsrc - 0.115}] $::mux_dvss [expr {$xsrc + 0.115}] [expr {$yn - $wn + 0.1}]
    rect m1 [expr {$xsrc - 0.115}] [expr {$yp + $wp - 0.1}] [expr {$xsrc + 0.115}] $::mux_dvf
    rect m1 [expr {$g - 0.1}] [expr {$yn + 0.16}] [expr {$g + 0.1}] [expr {$yp - 0.205}]
    set y1 [expr {$yn - min($wn, 0.5) / 2.0}]
    set y2 [expr {$yp + min($wp, 0.84) / 2.0}]
    cut12 $xd $y1
    cut12 $xd $y2
    vwire m2 $xd [expr {$y1 - 0.16}] [expr {$y2 + 0.16}] 0.28
    return $xd
}

# A driver output: its drain line carried to gate line y on met2, up to met4 and along it
# to the channel's riser at xr
proc mux_out {xd y1 y2 y xr} {
    vwire m2 $xd [expr {min($y, $y1)}] [expr {max($y, $y2)}] 0.28
    cut m2 m4 $xd $y
    hwire m4 [expr {$xr - 0.25}] [expr {$xd + 0.25}] $y 0.5
}

proc draw_felt_mux {} {
    load felt_mux
    set W 226.5
    set H 127.0
    set T 70.5                  ;# top of the channel columns
    set P 26.4                  ;# channel pitch
    set X0 1.6                  ;# column 0
    set ::mux_ytr 71.95         ;# SNS_IN trunk
    set ::mux_yvss 18.0         ;# VSS rail (met2)
    set ::mux_yvdd 18.9         ;# VDDA rail (met1) bottom
    set ::mux_dvss 2.25         ;# drivers' VSS band
    set ::mux_dvf 16.75         ;# drivers' VF band
    # GATE LINES on met4, 0.8 um apart: channel k's GB GA GP GT, VPK on top
    for {set k 0} {$k < 4} {incr k} {
        foreach n {GB GA GP GT} i {0 1 2 3} { set ::mux_line($n$k) [expr {2.8 + 0.8 * (4 * $k + $i)}] }
    }
    set ::mux_line(VPK) 15.6

    # CHANNELS
    for {set k 0} {$k < 4} {incr k} {
        set xr($k) [mux_channel $k [expr {$X0 + $P * $k}] $T]
    }
    set xend [expr {$X0 + 3 * $P + 25.4}]

    # SNS_IN TRUNK between VSS shields, its pin in the middle
    set xa [lindex $xr(0) 5]
    set xb [lindex $xr(3) 5]
    hwire m4 [expr {$xa - 0.25}] [expr {$xb + 0.25}] $::mux_ytr 0.5
    rect m4 $X0 [expr {$T + 0.3}] [expr {$xend - 0.4}] [expr {$T + 0.8}]
    rect m4 $X0 [expr {$T + 2.1}] [expr {$xend - 0.4}] [expr {$T + 2.6}]
    rect m4 $X0 [expr {$T + 0.3}] [expr {$X0 + 0.5}] [expr {$T + 2.6}]
    rect m4 [expr {$xend - 0.9}] [expr {$T + 0.3}] [expr {$xend - 0.4}] [expr {$T + 2.6}]
    set xsi [r5 [expr {($xa + $xb) / 2.0}]]
    vwire m2 $xsi [expr {$::mux_ytr - 0.25}] $H 0.5
    cut m2 m4 $xsi $::mux_ytr
    pin m2 [expr {$xsi - 0.25}] [expr {$H - 1.5}] [expr {$xsi + 0.25}] $H SNS_IN

    # CH: two 50 x 50 units above the shields, either side of SNS_IN's riser to its pin. Each
    # top plate joins the trunk through a met3 jumper under the upper shield and a met4 tongue;
    # the bottom plates sit on the upper shield through via3 tabs, and their met4 strips carry
    # a VSS line along the top edge, open over the SNS_IN pin
    set yh [expr {$T + 4.7}]
    set xh1 2.3
    set xh2 [expr {$xh1 + 51.86 + 1.5}]
    device sky130_fd_pr__cap_mim_m3_1 XCH1 $xh1 $yh w 50 l 50 wmax 50 lmax 50
    device sky130_fd_pr__cap_mim_m3_1 XCH2 $xh2 $yh w 50 l 50 wmax 50 lmax 50
    foreach xj {28.6 81.4} {
        via m3 m4 [expr {$xj - 0.5}] [expr {$::mux_ytr - 0.25}] [expr {$xj + 0.5}] [expr {$::mux_ytr + 0.25}]
        rect m3 [expr {$xj - 0.5}] [expr {$::mux_ytr - 0.25}] [expr {$xj + 0.5}] [expr {$T + 3.5}]
        via m3 m4 [expr {$xj - 0.5}] [expr {$T + 3.0}] [expr {$xj + 0.5}] [expr {$T + 3.5}]
        rect m4 [expr {$xj - 1.0}] [expr {$T + 3.0}] [expr {$xj + 1.0}] [expr {$yh + 1.0}]
    }
    foreach xt {8.0 48.0 62.0 102.0} {
        rect m3 [expr {$xt - 0.5}] [expr {$T + 2.1}] [expr {$xt + 0.5}] [expr {$yh + 0.5}]
        via m3 m4 [expr {$xt - 0.5}] [expr {$T + 2.1}] [expr {$xt + 0.5}] [expr {$T + 2.6}]
    }
    foreach xm [list $xh1 $xh2] {
        rect m4 [expr {$xm + 51.36}] [expr {$yh + 50.3}] [expr {$xm + 51.84}] [expr {$yh + 50.95}]
        rect m4 $xm [expr {$yh + 50.45}] [expr {$xm + 51.84}] [expr {$yh + 50.95}]
    }

    # VPK: the gate band's top line to the pin at the top left
    set xvp 0.8
    hwire m4 [expr {$xvp - 0.25}] [expr {[lindex $xr(3) 4] + 0.25}] $::mux_line(VPK) 0.5
    cut m3 m4 $xvp $::mux_line(VPK)
    vwire m3 $xvp $::mux_line(VPK) [expr {$H - 0.5}] 0.4
    cut m2 m3 $xvp [expr {$H - 0.75}]
    pin m2 [expr {$xvp - 0.25}] [expr {$H - 1.5}] [expr {$xvp + 0.25}] $H VPK

    # RAILS: VSS on met2, VDDA on met1, under the columns; VSS and VDDA pins after SNS3
    set xvss 108.0
    set xvdd 111.0
    rect m2 $X0 [expr {$::mux_yvss - 0.4}] [expr {$xvss + 1.0}] [expr {$::mux_yvss + 0.4}]
    rect m2 [expr {$xvss - 1.0}] 0 [expr {$xvss + 1.0}] [expr {$::mux_yvss + 0.4}]
    pin m2 [expr {$xvss - 1.0}] 0 [expr {$xvss + 1.0}] 1.5 VSS
    rect m1 $X0 $::mux_yvdd 114.0 [expr {$::mux_yvdd + 0.9}]
    rect m2 [expr {$xvdd - 1.0}] 0 [expr {$xvdd + 1.0}] [expr {$::mux_yvdd + 0.9}]
    via m1 m2 [expr {$xvdd - 0.9}] [expr {$::mux_yvdd + 0.1}] [expr {$xvdd + 0.9}] [expr {$::mux_yvdd + 0.8}]
    pin m2 [expr {$xvdd - 1.0}] 0 [expr {$xvdd + 1.0}] 1.5 VDDA

    # DRIVERS: per channel GT, NON, GA, GB, NPK, GP; ON k and PARK k pins between them
    set yn 5.0
    set yp 11.5
    set x1 113.2
    set x2 [expr {$x1 + 62.0}]
    bandring p $x1 [expr {$::mux_dvss - 0.25}] $x2 9.1
    band p $x1 [expr {$::mux_dvss - 0.25}] $x2 [expr {$::mux_dvss + 0.25}] 1
    rect m1 [expr {$xvss - 0.9}] [expr {$::mux_dvss - 0.16}] $x1 [expr {$::mux_dvss + 0.16}]
    cut12 $xvss $::mux_dvss
    rect nwell $x1 9.6 $x2 17.3
    bandring n [expr {$x1 + 0.3}] 9.9 [expr {$x2 - 0.3}] 17.0
    band n [expr {$x1 + 0.3}] [expr {$::mux_dvf - 0.25}] [expr {$x2 - 0.3}] [expr {$::mux_dvf + 0.25}] 1
    for {set k 0} {$k < 4} {incr k} {
        set g0 [expr {$x1 + 2.0 + 15.0 * $k}]
        foreach n {T N A B Q P} i {0 1 2 3 4 5} wn {0.42 0.42 2 2 0.42 0.42} wp {0.84 0.84 4 4 0.84 0.84} {
            set g($n) [expr {$g0 + 2.5 * $i}]
            set xd($n) [mux_inv $n$k $g($n) $yn $yp $wn $wp]
            set ya($n) [expr {$yn - min($wn, 0.5) / 2.0 - 0.16}]
            set yb($n) [expr {$yp + min($wp, 0.84) / 2.0 + 0.16}]
        }
        # ON to the T and N gates, PARK to Q's
        foreach {pn a b c} [list ON T T N PARK B Q Q] {
            set xp [expr {$g($a) + 1.25}]
            vwire m2 $xp 0 6.66 0.5
            pin m2 [expr {$xp - 0.25}] 0 [expr {$xp + 0.25}] 1.5 $pn$k
            cut12 $xp 6.5
            hwire m1 [expr {min($g($b) - 0.1, $xp)}] [expr {$g($c) + 0.1}] 6.5 0.3
        }
        # NON to the A and B gates, NPK to P's
        foreach {a b c} {N A B Q P P} {
            hwire m2 $xd($a) [expr {$xd($a) + 0.6}] 7.6 0.32
            cut12 [expr {$xd($a) + 0.5}] 7.6
            hwire m1 [expr {$xd($a) + 0.37}] [expr {$g($c) + 0.1}] 7.6 0.3
        }
        # outputs to the gate lines
        foreach {n l i} {T GT 3 A GA 1 B GB 0 P GP 2} {
            mux_out $xd($n) $ya($n) $yb($n) $::mux_line($l$k) [lindex $xr($k) $i]
        }
    }

    # SUPPLY FILTER: RF 4 x 38.75 um in series, VDDA at segment 0's foot, VF at segment 3's
    set xrf 113.0
    set yrf 20.6
    device sky130_fd_pr__res_high_po_1p41 XRF $xrf $yrf w 1.0 wmin 1.0 wmax 1.0 l 38.75 nx 4 guard 0
    set rbb [meas xpc [list $xrf $yrf [expr {$xrf + 8}] [expr {$yrf + 50}]]]
    set ytop [expr {[lindex $rbb 3] - 1.08}]
    set ybot [expr {$yrf + 1.08}]
    foreach k {0 2} { rect m1 [expr {$xrf + $k * 1.48 + 0.5}] [expr {$ytop - 0.4}] [expr {$xrf + $k * 1.48 + 1.98}] [expr {$ytop + 0.4}] }
    rect m1 [expr {$xrf + 1.48 + 0.5}] [expr {$ybot - 0.4}] [expr {$xrf + 2 * 1.48 + 0.5}] [expr {$ybot + 0.4}]
    rect m1 [expr {$xrf + 0.05}] $::mux_yvdd [expr {$xrf + 0.95}] $ybot
    set xvf 119.5
    rect m1 [expr {$xrf + 3 * 1.48 + 0.05}] [expr {$ybot - 0.4}] [expr {$xvf + 0.25}] [expr {$ybot + 0.4}]
    cut m1 m2 $xvf $ybot
    vwire m2 $xvf $::mux_dvf [expr {$ybot + 0.25}] 0.5
    cut m1 m2 $xvf $::mux_dvf

    # CF: two 50 x 50 units; top plates (VF) joined on met4 below them, bottom plates to VSS on met3
    set xc1 120.8
    set xc2 [expr {$xc1 + 51.86 + 1.5}]
    set yc 23.1
    device sky130_fd_pr__cap_mim_m3_1 XCF1 $xc1 $yc w 50 l 50 wmax 50 lmax 50
    device sky130_fd_pr__cap_mim_m3_1 XCF2 $xc2 $yc w 50 l 50 wmax 50 lmax 50
    set yvb 22.15
    cut m2 m4 $xvf $yvb
    hwire m4 [expr {$xvf - 0.25}] [expr {$xc2 + 27.0}] $yvb 0.5
    foreach xm [list $xc1 $xc2] {
        rect m4 [expr {$xm + 24.0}] $yvb [expr {$xm + 27.0}] [expr {$yc + 1.0}]
    }
    rect m3 [expr {$xc1 + 51.86}] [expr {$yc + 20.0}] $xc2 [expr {$yc + 22.0}]
    rect m3 [expr {$xc1 + 3.0}] 17.0 [expr {$xc1 + 5.0}] [expr {$yc + 0.5}]
    hwire m3 [expr {$xvss - 0.25}] [expr {$xc1 + 5.0}] 17.3 0.6
    cut m2 m3 $xvss 17.3

    return [list $W $H]
}
