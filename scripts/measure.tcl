namespace eval measure {
    # outputs of a reading are read this long after DONE rises, once their bridges settle
    variable after_done_s 30e-9
}

# FILE
# A whole text file, for reports and logs; a missing one is an error naming what it is.
proc measure::slurp {path {what "file"}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "missing $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# TABLE
# wrdata with wr_singlescale and wr_vecnames: a header of names, then one row a point.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} {
        error "measure: $path holds no data"
    }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    set width [llength $names]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "measure: $path line $row has [llength $values] values, not $width"
        }
        set i 0
        foreach value $values {
            if {![string is double -strict $value]} {
                error "measure: $path line $row: '$value' is no number"
            }
            lappend columns($i) $value
            incr i
        }
    }
    set table [dict create]
    set i 0
    foreach name $names {
        dict set table $name $columns($i)
        incr i
    }
    return $table
}

proc measure::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "measure: no column $name (only [dict keys $table])"
    }
    return [dict get $table $name]
}

# CROSSINGS
# Times at which y passes level going up (rise) or down (fall), linearly interpolated.
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "measure: edge is rise or fall, not $edge"
    }
    set found {}
    set last_t [lindex $times 0]
    set last_y [lindex $values 0]
    foreach t [lrange $times 1 end] y [lrange $values 1 end] {
        set up [expr {$last_y < $level && $y >= $level}]
        set down [expr {$last_y > $level && $y <= $level}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            lappend found [expr {$last_t + double($level - $last_y) * ($t - $last_t) / ($y - $last_y)}]
        }
        set last_t $t
        set last_y $y
    }
    return $found
}

proc measure::first_after {instants after what} {
    foreach instant $instants {
        if {$instant > $after} {
            return $instant
        }
    }
    error "measure: no $what after [format %.4g $after] s"
}

proc measure::last_before {instants before what} {
    set found {}
    foreach instant $instants {
        if {$instant < $before} {
            set found $instant
        }
    }
    if {$found eq ""} {
        error "measure: no $what before [format %.4g $before] s"
    }
    return $found
}

proc measure::value_at {times values instant} {
    set last_t [lindex $times 0]
    set last_y [lindex $values 0]
    foreach t $times y $values {
        if {$t >= $instant} {
            if {$t == $last_t} {
                return $y
            }
            return [expr {$last_y + double($instant - $last_t) * ($y - $last_y) / ($t - $last_t)}]
        }
        set last_t $t
        set last_y $y
    }
    error "measure: [format %.4g $instant] s lies after the run"
}

# Mean of y from t0 to t1 (trapezoids).
proc measure::average {times values t0 t1} {
    if {$t1 <= $t0} {
        error "measure: empty averaging window"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "measure: averaging window outside the run"
    }
    set area 0.0
    set last_t [lindex $times 0]
    set last_y [lindex $values 0]
    foreach t [lrange $times 1 end] y [lrange $values 1 end] {
        set a [expr {max($last_t, $t0)}]
        set b [expr {min($t, $t1)}]
        if {$b > $a} {
            set ya [expr {$last_y + double($a - $last_t) * ($y - $last_y) / ($t - $last_t)}]
            set yb [expr {$last_y + double($b - $last_t) * ($y - $last_y) / ($t - $last_t)}]
            set area [expr {$area + 0.5 * ($ya + $yb) * ($b - $a)}]
        }
        set last_t $t
        set last_y $y
    }
    return [expr {$area / double($t1 - $t0)}]
}

# RAMP WINDOW
# The ramp starts at the comparator's last rising edge before the reference is
# switched (sel rises) and stops at its first rising edge after that.
proc measure::ramp_window {table level} {
    set times [column $table time]
    set switched [first_after [crossings $times [column $table v(sel)] $level rise] 0 "rising sel"]
    set edges [crossings $times [column $table v(cmp)] $level rise]
    set begin [last_before $edges $switched "start crossing"]
    set end [first_after $edges $switched "stop crossing"]
    return [expr {$end - $begin}]
}

# Every ramp between t0 and t1: one window for each rising edge of sel.
proc measure::ramp_windows {table level t0 t1} {
    set times [column $table time]
    set edges [crossings $times [column $table v(cmp)] $level rise]
    set windows {}
    foreach switched [crossings $times [column $table v(sel)] $level rise] {
        if {$switched < $t0 || $switched > $t1} continue
        set begin [last_before $edges $switched "start crossing"]
        set end [first_after $edges $switched "stop crossing"]
        lappend windows [expr {$end - $begin}]
    }
    if {[llength $windows] == 0} {
        error "measure: no ramp between $t0 and $t1"
    }
    return $windows
}

# Intervals {from to} in which y stays above level; one still high at the end closes there.
proc measure::intervals {times values level} {
    set rises [crossings $times $values $level rise]
    set falls [crossings $times $values $level fall]
    if {[lindex $values 0] >= $level} {
        set rises [linsert $rises 0 [lindex $times 0]]
    }
    set found {}
    foreach rise $rises {
        set fall [lindex $times end]
        foreach instant $falls {
            if {$instant > $rise} {
                set fall $instant
                break
            }
        }
        lappend found [list $rise $fall]
    }
    return $found
}

# Largest change from the reference, in percent of it.
proc measure::worst_shift_pct {reference values} {
    if {$reference <= 0} {
        error "measure: reference $reference is not positive"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value - $reference) / $reference * 100.0)}]
    }
    return $worst
}

# READINGS
# COUNT carries 1 uV a clock; it is sampled after_done_s after each rising edge of DONE.
proc measure::readings {table level} {
    set times [column $table time]
    set counts [column $table v(count)]
    set found {}
    foreach instant [crossings $times [column $table v(done)] $level rise] {
        lappend found [expr {round([value_at $times $counts [expr {$instant + $measure::after_done_s}]] * 1e6)}]
    }
    return $found
}

# LOOP GAIN
# Tian's probe: B is the probed node's voltage with 1 V injected in series, C the
# probe's current with 1 A injected at that node. Middlebrook's Tv = B/(1-B) and
# Ti = (1-C)/C combine to T = (Tv Ti - 1)/(Tv + Ti + 2) = (B - C)/(1 - B + C), which
# stays finite where the probe looks into a gate (C near 0). Complex numbers are {re im}.
proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "measure: division by zero in the loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc measure::loop_gain {b c} {
    lassign $b br bi
    lassign $c cr ci
    return [cdiv [list [expr {$br - $cr}] [expr {$bi - $ci}]] [list [expr {1.0 - $br + $cr}] [expr {$ci - $bi}]]]
}

# Unity-gain frequency and phase margin of a loop gain given point by point. The
# loop must feed back negatively at the first frequency (phase within 90 degrees of
# zero). The margin is 180 less the magnitude of the phase at the crossover, taken
# within one turn, since an integrator's loop gain with a DC path can turn past
# 180 degrees at high gain below the crossover.
proc measure::phase_margin {frequencies gains} {
    set previous {}
    foreach f $frequencies gain $gains {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$magnitude <= 0} {
            error "measure: loop gain is zero at $f Hz"
        }
        if {![llength $previous] && abs($phase) > 90.0} {
            error "measure: the loop gain's phase is [format %.0f $phase] degrees at $f Hz: the loop does not feed back negatively"
        }
        if {[llength $previous] && [lindex $previous 1] >= 1.0 && $magnitude < 1.0} {
            lassign $previous f0 m0 p0
            set share [expr {log($m0) / (log($m0) - log($magnitude))}]
            set ugf [expr {exp(log($f0) + $share * (log($f) - log($f0)))}]
            set step [expr {$phase - $p0}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set crossing [expr {$p0 + $share * $step}]
            set crossing [expr {$crossing - 360.0 * round($crossing / 360.0)}]
            return [list $ugf [expr {180.0 - abs($crossing)}]]
        }
        set previous [list $f $magnitude $phase]
    }
    error "measure: the loop gain never falls through 1"
}

# MIM PLATES
# Capacitance that an extracted netlist puts between the two plates of its one MIM
# device, beside the device itself, in fF.
proc measure::plate_extra_ff {path} {
    set plates {}
    set lines [split [measure::slurp $path "netlist"] \n]
    foreach line $lines {
        if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\M} $line -> top bottom]} {
            lappend plates [list $top $bottom]
        }
    }
    if {[llength $plates] != 1} {
        error "measure: $path holds [llength $plates] MIM devices, not one"
    }
    lassign [lindex $plates 0] top bottom
    set extra 0.0
    foreach line $lines {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} continue
        if {!(($a eq $top && $b eq $bottom) || ($a eq $bottom && $b eq $top))} continue
        if {![regexp {^([0-9.eE+-]+)f$} $value -> femto] || ![string is double -strict $femto]} {
            error "measure: $path: '$value' is no capacitance in fF"
        }
        set extra [expr {$extra + $femto}]
    }
    return $extra
}
