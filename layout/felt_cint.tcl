proc draw_felt_cint {} {
    load felt_cint
    # A unit's bottom plate spans 19.39 x 17.93 from its origin; its top plate contact
    # covers 0.4 to 17.53 in both directions, its bottom plate contact is on the right.
    set px 20.59 ;# column pitch: plates 1.2 apart
    set py 20.33 ;# row pitch: plates 2.4 apart, room for a TOP channel
    set x0 5.0
    set n 6
    # ARRAY: 4 x 4 units inside a ring of dummies
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set x [expr {$x0 + $i * $px}]
            set y [expr {$j * $py}]
            device sky130_fd_pr__cap_mim_m3_1 C${i}_$j $x $y w 17.53 l 17.53
            # BOT: plates of a row joined on met3
            if {$i < $n - 1} { rect m3 [expr {$x + 19}] $y [expr {$x + $px + 0.4}] [expr {$y + 17.93}] }
            if {$i == 0 || $j == 0 || $i == $n - 1 || $j == $n - 1} {
                # DUMMY: top plate to the bottom plate contact
                rect m4 [expr {$x + 17.3}] [expr {$y + 6}] [expr {$x + 19.1}] [expr {$y + 12}]
            } else {
                # TOP: stub up to the channel
                rect m4 [expr {$x + 6.965}] [expr {$y + 17}] [expr {$x + 10.965}] [expr {$y + 18.83}]
            }
        }
    }
    # TOP CHANNELS AND SPINE
    set xr [expr {$x0 + ($n - 1) * $px + 19.39}]
    for {set j 0} {$j < $n - 1} {incr j} {
        set yc [expr {$j * $py + 18.53}]
        rect m4 0 $yc $xr [expr {$yc + 1.2}]
    }
    rect m4 0 18.53 2 [expr {4 * $py + 19.73}]
    # BOT SPINE
    rect m3 2.6 0 [expr {$x0 + 0.4}] [expr {($n - 1) * $py + 17.93}]
    # PINS
    set yc [expr {2 * $py + 18.53}]
    pin m4 0 $yc 2 [expr {$yc + 1.2}] TOP
    pin m3 0 [expr {$yc - 4}] 2.6 [expr {$yc - 2.8}] BOT
}
