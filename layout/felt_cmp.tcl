
# A transistor with its gate contacts on top (t) or bottom (b); records its strips and gate pads
proc fet {n kind x y w l nf g} {
    set bb [device sky130_fd_pr__$kind $n $x $y w $w l $l nf $nf guard 0 \
        topc [expr {$g eq "t"}] botc [expr {$g eq "b"}]]
    lassign [meas [expr {[string match n* $kind] ? "ndc" : "pdc"}] $bb] x1 y1 x2 y2
    set ::D($n) [list [expr {$x1 + 0.085}] [expr {$l + 0.29}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}] $g]
    lassign [meas pc $bb] x1 y1 x2 y2
    set ::G($n) [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
}

# Centre of source/drain strip k
proc colx {n k} {
    lassign $::D($n) x0 p
    expr {$x0 + $k * $p}
}

proc v1 {x y} {
    foreach m {m1 m2} { rect $m [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
    via m1 m2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc v2 {x y} {
    foreach m {m2 m3} { rect $m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    via m2 m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Horizontal met2 track, vertical met3 line
proc hw {y x1 x2} { rect m2 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}] }
proc vw {x y1 y2} { rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}] }

# Strip k of a device extended to a met2 track at y
proc sd {n k y} {
    lassign $::D($n) - - y1 y2
    set x [colx $n $k]
    if {$y < $y1} { rect m1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $y1 }
    if {$y > $y2} { rect m1 [expr {$x - 0.115}] $y2 [expr {$x + 0.115}] [expr {$y + 0.16}] }
    v1 $x $y
}

# Strip k of a device extended on met1 to y (a rail)
proc sr {n k y} {
    lassign $::D($n) - - y1 y2
    set x [colx $n $k]
    rect m1 [expr {$x - 0.115}] [expr {min($y, $y1)}] [expr {$x + 0.115}] [expr {max($y, $y2)}]
}

# Gate pads joined and taken to a met2 track at y; returns the x of the stub
proc gt {n y} {
    lassign $::G($n) x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2}]
    rect m1 [expr {$x - 0.16}] [expr {min($y - 0.16, $y1)}] [expr {$x + 0.16}] [expr {max($y + 0.16, $y2)}]
    v1 $x $y
    return $x
}

# Dummy: gate and both strips joined
proc tie {n} {
    lassign $::D($n) - - y1 y2 g
    lassign $::G($n) - gy1 - gy2
    set a [expr {[colx $n 0] - 0.115}]
    set b [expr {[colx $n 1] + 0.115}]
    if {$g eq "t"} { rect m1 $a [expr {$y2 - 0.4}] $b $gy2 } else { rect m1 $a $gy1 $b [expr {$y1 + 0.4}] }
}

# Substrate (p) or well (n) tap strip, with met1 unless m is 0
proc tap {t x1 y1 x2 y2 {m 1}} {
    rect ${t}sd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    set c [list [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]]
    rect ${t}sc {*}$c
    if {$m} {
        rect m1 $x1 $y1 $x2 $y2
        rect mcon {*}$c
    }
}

proc draw_felt_cmp {} {
    load felt_cmp
    set cw 38.7
    set ch 37.2
    # TRACK LEVELS
    set yNB 2.55
    lassign {9.9 10.5 11.1 11.7} l1 l2 l3 l4
    lassign {14.2 14.8 15.4} a1 a2 a3
    lassign {23.1 23.7} yINP yINN
    lassign {26.6 27.2} yYg yXg
    lassign {32.8 33.4 34.0} t1 t2 t3
    set xX 2.4
    set xY 21.24

    # LOWER NMOS ROW
    fet XMT nfet_01v8 9.385 2.8 6 2 2 b
    fet MHA nfet_01v8 22.2 2.8 0.62 1.5 1 b
    fet MHB nfet_01v8 24.9 2.8 0.62 1.5 1 b
    fet M9 nfet_01v8 27.6 2.8 2 2 1 b
    fet M10 nfet_01v8 30.8 2.8 2 2 1 b
    # INPUT PAIR
    set x 3.0
    foreach {n nf} {DL 1 M1a 2 M2a 2 M2b 2 M1b 2 DR 1} {
        fet $n nfet_01v8_lvt $x 12.0 10 1 $nf t
        set x [expr {$x + $nf * 1.29 + 0.89}]
    }
    fet MHX nfet_01v8 22.2 12.0 0.5 0.15 1 t
    fet MHY nfet_01v8 23.4 12.0 0.5 0.15 1 t
    fet M12 nfet_01v8 34.0 12.0 1 0.15 1 t
    fet M14 nfet_01v8 35.4 12.0 1 0.15 1 t
    # LOADS AND SECOND STAGE
    set x 4.43
    foreach {n nf} {DPL 1 M7 1 M3 2 M5 1 M6 1 M4 2 M8 1 DPR 1} {
        fet $n pfet_01v8_lvt $x 27.75 4 0.5 $nf b
        set x [expr {$x + $nf * 0.79 + 0.89}]
    }
    fet M11 pfet_01v8 33.7 27.75 0.42 0.15 1 b
    fet M13 pfet_01v8 34.9 27.75 2 0.15 1 b
    set xZ [colx M9 0]
    set xW [colx M10 0]
    set xZB [colx M12 1]
    set xOUT [colx M14 1]

    # RAILS AND TAPS
    pin m1 0 0 $cw 2.0 VSS
    pin m1 0 35.0 $cw $ch VDDA
    tap p 0.4 0.7 [expr {$cw - 0.4}] 1.3
    tap p 0.4 24.2 [expr {$cw - 0.4}] 24.7
    tap p 21.8 16.0 [expr {$cw - 0.4}] 16.5
    tap p 0.4 36.5 [expr {$cw - 0.4}] 37.0 0
    foreach x1 [list 0.4 [expr {$cw - 0.9}]] {
        tap p $x1 0.7 [expr {$x1 + 0.5}] 34.6
        tap p $x1 34.6 [expr {$x1 + 0.5}] 37.0 0
    }
    rect nwell 3.2 25.3 [expr {$cw - 1.5}] 36.0
    tap n 3.4 25.5 [expr {$cw - 1.7}] 26.0
    tap n 3.4 35.3 [expr {$cw - 1.7}] 35.8
    tap n 3.4 25.5 3.9 35.8
    tap n [expr {$cw - 2.2}] 25.5 [expr {$cw - 1.7}] 35.8

    # DUMMIES
    foreach n {DL DR} {
        tie $n
        foreach k {0 1} { sr $n $k 1.9; v1 [colx $n $k] $l1 }
    }
    foreach n {DPL DPR} {
        tie $n
        foreach k {0 1} { sr $n $k 35.1 }
    }
    # VSS
    foreach {n k} {XMT 0 XMT 2 MHB 1 M9 1 M10 1} { sd $n $k $l1 }
    hw $l1 [colx DL 0] [colx M10 1]
    foreach n {M12 M14} { sr $n 0 1.9 }
    # VDDA
    foreach {n k} {M7 0 M3 0 M3 2 M5 1 M6 0 M4 0 M4 2 M8 1 M11 0 M13 0} { sr $n $k 35.1 }
    # TAIL
    foreach n {M1a M2a M2b M1b} { sd $n 0 $l2; sd $n 2 $l2 }
    sd XMT 1 $l2
    rect m1 [colx M2a 2] [expr {$l2 - 0.16}] [colx M2b 0] [expr {$l2 + 0.16}]
    hw $l2 [colx M1a 0] [colx M1b 2]
    # X AND Y
    foreach {n k y} [list M1a 1 $l4 M1b 1 $l4 MHX 0 $l4 M2a 1 $l3 M2b 1 $l3 MHY 1 $l3 \
            M3 1 $t1 M5 0 $t1 M4 1 $t1 M6 1 $t1] { sd $n $k $y }
    hw $l4 $xX [colx MHX 0]
    hw $l3 [colx M2a 1] [colx MHY 1]
    hw $t1 $xX [colx M5 0]
    hw $t1 [colx M6 1] $xY
    foreach n {M7 M3} { gt $n $yXg }
    hw $yXg $xX [gt M6 $yXg]
    foreach n {M4 M8} { gt $n $yYg }
    hw $yYg [gt M5 $yYg] $xY
    vw $xX $l4 $t1
    vw $xY $l3 $t1
    foreach y [list $l4 $yXg $t1] { v2 $xX $y }
    foreach y [list $l3 $yYg $t1] { v2 $xY $y }
    # HYSTERESIS
    foreach {n k} {MHX 1 MHY 0 MHA 0} { sd $n $k $l2 }
    rect m1 [colx MHA 0] [expr {$l2 - 0.16}] [colx MHX 1] [expr {$l2 + 0.16}]
    hw $l2 [colx MHA 0] [colx MHY 0]
    sd MHA 1 $l2
    sd MHB 0 $l2
    hw $l2 [colx MHA 1] [colx MHB 0]
    # NB
    set xa [gt XMT $yNB]
    gt MHA $yNB
    hw $yNB $xa [gt MHB $yNB]
    pin m2 15.6 0 16.2 [expr {$yNB + 0.16}] NB
    pin m2 7.0 0 7.6 [expr {$yNB + 0.16}] PB
    # W
    hw $yNB [gt M9 $yNB] [gt M10 $yNB]
    sd M8 0 $t3
    hw $t3 [colx M8 0] $xW
    vw $xW $yNB $t3
    foreach y [list $yNB 4.2 $t3] { v2 $xW $y }
    v1 $xW 4.2
    # Z
    sd M7 1 $t2
    hw $t2 [colx M7 1] $xZ
    hw $a3 $xZ [gt M12 $a3]
    hw $yXg $xZ [gt M11 $yXg]
    vw $xZ 4.2 $t2
    foreach y [list 4.2 $a3 $yXg $t2] { v2 $xZ $y }
    v1 $xZ 4.2
    # ZB
    sd M11 1 $t1
    hw $t1 [colx M11 1] $xZB
    hw $a2 [gt MHY $a2] [gt M14 $a2]
    hw $yYg $xZB [gt M13 $yYg]
    vw $xZB 12.6 $t1
    foreach y [list 12.6 $a2 $yYg $t1] { v2 $xZB $y }
    v1 $xZB 12.6
    # OUT
    sd M13 1 $t3
    hw $t3 [colx M13 1] $xOUT
    hw $a1 [gt MHX $a1] $xOUT
    vw $xOUT 12.6 $t3
    foreach y [list 12.6 $a1 $t3] { v2 $xOUT $y }
    v1 $xOUT 12.6
    rect m2 $xOUT 12.44 $cw 12.76
    pin m2 [expr {$cw - 1.0}] 12.44 $cw 12.76 OUT
    # INPUTS
    gt M1a $yINP
    hw $yINP 1.5 [gt M1b $yINP]
    v2 1.5 $yINP
    pin m3 0 22.9 1.7 23.3 INP
    gt M2a $yINN
    rect m2 0 [expr {$yINN - 0.16}] [expr {[gt M2b $yINN] + 0.16}] [expr {$yINN + 0.16}]
    pin m2 0 [expr {$yINN - 0.16}] 1.0 [expr {$yINN + 0.16}] INN
}
