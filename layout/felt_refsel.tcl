proc draw_felt_refsel {} {
    load felt_refsel
    set yn 3.4   ;# nfet diffusion tops
    set yc 4.15  ;# lowest channel track
    set yp 9.85  ;# pfet diffusion bottoms
    set h 14.1
    set p 1.8
    set i 0
    foreach net {PHA PHB SEL SELB FBB PHAB PHBB Y} {
        set t($net) [expr {$yc + 0.7 * $i}]
        incr i
    }
    set t(FBA) $t(SEL)
    set t(A) $t(SELB)
    # TRANSMISSION GATES: A or B on the left diffusion, Y on the right, pfets in a well on B
    set g 1.2
    foreach {s pt nt gp gn} {A MPTA MNTA PHAB PHA B MPTB MNTB PHBB PHB} {
        fetat sky130_fd_pr__pfet_01v8_lvt X$pt $g $yp 1 0.35
        fetat sky130_fd_pr__nfet_01v8_lvt X$nt $g $yn 1 0.15
        foreach d {-1 1} {
            cut12 [expr {$g + 0.32 * $d}] [expr {$yp + 0.5}]
            cut12 [expr {$g + 0.22 * $d}] [expr {$yn - 0.5}]
            set xa [expr {$g + 0.27 * $d}]
            rect m2 [expr {$xa - 0.19}] [expr {$yn - 0.5}] [expr {$xa + 0.19}] [expr {$yp + 0.5}]
        }
        rect m1 [expr {$g - 0.145}] [expr {$yn + 0.16}] [expr {$g + 0.145}] $t($gn)
        rect m1 [expr {$g - 0.155}] $t($gp) [expr {$g + 0.155}] [expr {$yp - 0.205}]
        lappend x($gn) [gland $g $t($gn)]
        lappend x($gp) [gland $g $t($gp)]
        cut23 [expr {$g + 0.27}] $t(Y)
        lappend x(Y) [expr {$g + 0.27}]
        set xs($s) $g
        set g [expr {$g + $p}]
    }
    # B WELL AND ITS TAP
    set yb [expr {$yp + 1.6}]
    rect nwell 0 [expr {$yp - 0.6}] 3.9 [expr {$yb + 0.6}]
    tapline nsub 0.4 3.6 $yb
    rect m2 [expr {$xs(B) - 0.46}] $yp [expr {$xs(B) - 0.08}] [expr {$yb + 0.14}]
    foreach xv {1.0 2.2} { cut12 $xv $yb }
    pin m2 0 [expr {$yb - 0.14}] [expr {$xs(B) - 0.08}] [expr {$yb + 0.14}] B
    pin m2 0 [expr {$t(A) - 0.14}] [expr {$xs(A) - 0.08}] [expr {$t(A) + 0.14}] A
    # LOGIC: inverter SEL, NOR A, two inverters, NOR B, two inverters
    # columns: pfet, W, nfet, gate, its track (hop: from the left column), drain net
    set g 6.2
    set cols {
        MP0 1 MN0 SEL SEL SELB
        MPAA 2 MNAA SEL SEL -
        MPBA 2 MNBA FBB FBB PHA
        MP1 1 MN1 PHA hop PHAB
        MP2 1 MN2 PHAB hop FBA
        MPAB 2 MNAB SELB SELB -
        MPBB 2 MNBB FBA FBA PHB
        MP3 1 MN3 PHB hop PHBB
        MP4 1 MN4 PHBB hop FBB
    }
    foreach {pm wp nm gate tr dn} $cols {
        fetat sky130_fd_pr__pfet_01v8 X$pm $g $yp $wp 0.15
        fetat sky130_fd_pr__nfet_01v8 X$nm $g $yn 0.5 0.15
        set ytp [expr {$yp + $wp}]
        set ycp [expr {$yp + $wp / 2.0}]
        set ycn [expr {$yn - 0.25}]
        # gate column
        rect m1 [expr {$g - 0.145}] [expr {$yn + 0.16}] [expr {$g + 0.145}] [expr {$yp - 0.205}]
        if {$tr eq "hop"} {
            set xl [gland $g $t($gate) m2]
            rect m2 $xd [expr {$t($gate) - 0.14}] $xl [expr {$t($gate) + 0.14}]
        } else {
            lappend x($gate) [gland $g $t($gate)]
        }
        # sources to the rails (the second pfet of a NOR sits on mA or mB)
        rect m1 [expr {$g - 0.335}] 2 [expr {$g - 0.105}] [expr {$yn - 0.5}]
        if {$pm ne "MPBA" && $pm ne "MPBB"} {
            rect m1 [expr {$g - 0.335}] $ytp [expr {$g - 0.105}] [expr {$h - 2}]
        }
        set xd [expr {$g + 0.22}]
        if {$dn eq "-"} {
            # first NOR column: mA or mB joined on m1, output on m2 to the next nfet
            rect m1 [expr {$g + 0.105}] [expr {$ycp - 0.15}] [expr {$g + $p - 0.105}] [expr {$ycp + 0.15}]
            cut12 $xd $ycn
            rect m2 $xd [expr {$ycn - 0.14}] [expr {$xd + $p}] [expr {$ycn + 0.14}]
        } else {
            cut12 $xd $ycn
            cut12 $xd $ycp
            rect m2 [expr {$xd - 0.14}] $ycn [expr {$xd + 0.14}] $ycp
            if {[info exists t($dn)]} {
                cut23 $xd $t($dn)
                lappend x($dn) $xd
            }
        }
        set g [expr {$g + $p}]
    }
    set w [expr {$g - $p + 1.3}]
    # SEL FROM THE BOTTOM, Y TO THE RIGHT
    set xsel [lindex $x(SEL) 0]
    rect m2 [expr {$xsel - 0.14}] 0.6 [expr {$xsel + 0.14}] $t(SEL)
    pin m2 [expr {$xsel - 0.14}] 0 [expr {$xsel + 0.14}] 0.6 SEL
    cut23 [expr {$w - 0.4}] $t(Y)
    lappend x(Y) [expr {$w - 0.4}]
    pin m2 [expr {$w - 0.54}] [expr {$t(Y) - 0.185}] $w [expr {$t(Y) + 0.185}] Y
    # TRACKS
    foreach net [array names x] {
        set xx [lsort -real $x($net)]
        rect m3 [expr {[lindex $xx 0] - 0.2}] [expr {$t($net) - 0.2}] \
            [expr {[lindex $xx end] + 0.2}] [expr {$t($net) + 0.2}]
    }
    # RAILS, TAPS AND THE VDDA WELL
    rect nwell 5.2 [expr {$yp - 0.6}] $w $h
    tapline psub 0.3 [expr {$w - 0.3}] 1.0
    tapline nsub 5.5 [expr {$w - 0.3}] [expr {$h - 1.0}]
    pin m1 0 0 $w 2 VSS
    pin m1 0 [expr {$h - 2}] $w $h VDDA
}
