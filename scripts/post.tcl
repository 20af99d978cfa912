# Figures of the whole-circuit benches, from the tables that their decks wrote.
# Usage: tclsh scripts/post.tcl BENCH [ARGUMENTS] (in the run's folder, $SIGNOFF_DIR)
source [file join [file dirname [info script]] measure.tcl]

set clock_s 20e-9
set cint_f  10e-12

proc env_number {name} {
    if {![info exists ::env($name)] || ![string is double -strict $::env($name)]} {
        error "post: $name is not set to a number"
    }
    return $::env($name)
}

proc say {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc table {name} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    return [measure::read_table [file join $folder $name]]
}

# CONVERT
# One reading of a 1 MOhm sensor: convert.dat, ramps a reading as the argument.
proc convert {ramps} {
    set data [table convert.dat]
    set count [reading $data convert]
    set ramp_us [expr {$count * $::clock_s / $ramps * 1e6}]
    say t_ramp_us $ramp_us
    say r_read_kohm [expr {$ramp_us * 1e-6 / $::cint_f / 1e3}]

    # The reference's load over the whole run
    set times [measure::column $data time]
    say iref_ua [expr {abs([measure::average $times [measure::column $data i(vref)] [lindex $times 0] [lindex $times end]]) * 1e6}]
}

# The count and flags of a table's one reading; returns the count.
proc reading {data bench} {
    set level [expr {[env_number SIGNOFF_VDDD] / 2.0}]
    set counts [measure::readings $data $level]
    if {[llength $counts] != 1} {
        error "post: $bench ended [llength $counts] readings, not one"
    }
    set count [lindex $counts 0]
    say count $count
    foreach flag {erro errs} name {err_open err_short} {
        say $name [expr {[lindex [measure::column $data v($flag)] end] > $level}]
    }
    return $count
}

# DEMO
# The count and flags of demo.dat's one reading.
proc demo {} {
    reading [table demo.dat] demo
}

# SPAN, RELEASE
# Readings in order from TABLE, each given as OHMS:RAMPS; the first one's VDDA current too.
proc span {name args} {
    set level [expr {[env_number SIGNOFF_VDDD] / 2.0}]
    set data [table $name]
    set counts [measure::readings $data $level]
    if {[llength $counts] != [llength $args]} {
        error "post: $name ended [llength $counts] readings, not [llength $args]"
    }
    set times [measure::column $data time]
    set starts [measure::crossings $times [measure::column $data v(start)] $level rise]
    set dones [measure::crossings $times [measure::column $data v(done)] $level rise]

    # Count against N R C, and against the analog windows between the comparator's edges
    set analog [expr {[env_number SIGNOFF_VDD] / 2.0}]
    set worst 0.0
    set worst_quantisation 0.0
    foreach count $counts reading $args start $starts done $dones {
        lassign [split $reading :] ohms ramps
        set ideal [expr {$ramps * $ohms * $::cint_f / $::clock_s}]
        set error_pct [expr {($count - $ideal) / $ideal * 100.0}]
        set label [expr {$ohms >= 1e6 ? "[format %g [expr {$ohms / 1e6}]]meg" : "[format %g [expr {$ohms / 1e3}]]k"}]
        set windows [measure::ramp_windows $data $analog $start $done]
        if {[llength $windows] != $ramps} {
            error "post: the $label reading holds [llength $windows] ramps, not $ramps"
        }
        set total [expr [join $windows +]]
        set quantisation [expr {abs($count * $::clock_s - $total) / $total * 100.0}]
        say count_$label $count
        say err_${label}_pct [expr {abs($error_pct)}]
        say window_${label}_ns [expr {$total / $ramps * 1e9}]
        say analog_${label}_pct [expr {($total / ($ramps * $ohms * $::cint_f) - 1.0) * 100.0}]
        say quant_${label}_pct $quantisation
        set worst [expr {max($worst, abs($error_pct))}]
        set worst_quantisation [expr {max($worst_quantisation, $quantisation)}]
    }
    say err_pct $worst
    say quant_pct $worst_quantisation

    set begin [measure::first_after $starts 0 "start"]
    set end [measure::first_after $dones $begin "done"]
    say idd_ua [expr {abs([measure::average $times [measure::column $data i(vdda)] $begin $end]) * 1e6}]

    # Releases while the comparator is still high from the last stop crossing.
    set early 0
    set comparator [measure::column $data v(cmp)]
    set releases [measure::crossings $times [measure::column $data v(rst)] $analog fall]
    foreach instant $releases {
        incr early [expr {[measure::value_at $times $comparator $instant] > $analog}]
    }
    say releases [llength $releases]
    say early_releases $early
}

# RIPPLE, SUPPLY
# The first table is the reference; the shift is the worst of the others against it.
proc shift {args} {
    set level [expr {[env_number SIGNOFF_VDD] / 2.0}]
    set ramps {}
    foreach name $args {
        lappend ramps [measure::ramp_window [table $name] $level]
    }
    foreach name $args ramp $ramps {
        say t_[file rootname $name]_us [expr {$ramp * 1e6}]
    }
    say shift_pct [measure::worst_shift_pct [lindex $ramps 0] [lrange $ramps 1 end]]
}

# OPERATING POINT
# Every rig's node against the tap that it must hold, as NODE:TAP column pairs of one
# table; a node more than 5 mV off fails the bench. Returns the worst offset in mV.
set tap_tolerance_mv 5.0

proc tap_offsets {data pairs} {
    set worst 0.0
    foreach pair $pairs {
        lassign [split $pair :] node tap
        set offset [expr {abs([lindex [measure::column $data v($node)] 0] - [lindex [measure::column $data v($tap)] 0]) * 1e3}]
        if {$offset > $::tap_tolerance_mv} {
            error "post: $node is [format %.1f $offset] mV off $tap, more than $::tap_tolerance_mv mV"
        }
        set worst [expr {max($worst, $offset)}]
    }
    return $worst
}

# STABILITY
# Loop gains of the stability bench's probes; each argument is PROBE:NAME:FIGURE,
# and FIGURE is the worst phase margin of the probes that name it.
proc stability {args} {
    # Each probe's rig holds VG on the ladder's tap and SNS_DRV on VSR.
    set op [table stability_op.dat]
    set vg {}
    set drive {}
    foreach entry $args {
        set rig x[lindex [split $entry :] 0]
        lappend vg $rig.vg:vg_tap
        lappend drive $rig.sns_drv:vsr_tap
    }
    say vg_off_mv [tap_offsets $op $vg]
    say sns_drv_off_mv [tap_offsets $op $drive]

    set voltages [table stability_v.dat]
    set currents [table stability_i.dat]
    set frequencies [measure::column $voltages frequency]
    set worst [dict create]
    foreach entry $args {
        lassign [split $entry :] probe name figure
        if {$figure eq ""} {
            error "post: $entry is not PROBE:NAME:FIGURE"
        }
        set gains {}
        foreach vr [measure::column $voltages real($probe)] vi [measure::column $voltages imag($probe)] \
                cr [measure::column $currents real($probe)] ci [measure::column $currents imag($probe)] {
            lappend gains [measure::loop_gain [list $vr $vi] [list $cr $ci]]
        }
        lassign [measure::phase_margin $frequencies $gains] ugf margin
        say ${name}_pm_deg $margin
        say ${name}_ugf_mhz [expr {$ugf / 1e6}]
        if {![dict exists $worst $figure] || $margin < [dict get $worst $figure]} {
            dict set worst $figure $margin
        }
    }
    dict for {figure margin} $worst {
        say $figure $margin
    }
}

# STARTUP
# The bias probe's current after each ramp's end plus SETTLE seconds, over the
# operating point's. Arguments are TABLE:RAMP_END:SETTLE.
proc startup {args} {
    set reference [lindex [measure::column [table startup_op.dat] i(vpn)] 0]
    say i_bias_ua [expr {abs($reference) * 1e6}]
    if {$reference == 0} {
        error "post: the bias probe carries no current at the operating point"
    }
    foreach entry $args {
        lassign [split $entry :] name ramp_end settle held
        set data [table $name]
        set times [measure::column $data time]
        set current [measure::value_at $times [measure::column $data i(vpn)] [expr {$ramp_end + $settle}]]
        say start_ratio [expr {$current / $reference}]

        # The highest VDDA while its source still holds it at 0 V
        if {$held ne ""} {
            set highest 0.0
            foreach t $times v [measure::column $data v(vdda)] {
                if {$t > $held} break
                set highest [expr {max($highest, $v)}]
            }
            say vdda_held_v $highest
        }
    }
}

# LEAKAGE
# The worst magnitude of the currents in one operating-point table, whose every
# v(RIG.vg) column must hold the ladder's tap v(vg_tap).
proc leakage {name args} {
    set data [table $name]
    set pairs {}
    foreach column [dict keys $data] {
        if {[regexp {^v\((.+\.vg)\)$} $column -> node]} { lappend pairs $node:vg_tap }
    }
    if {$pairs eq ""} {
        error "post: $name holds no rig's VG"
    }
    say vg_off_mv [tap_offsets $data $pairs]
    set worst 0.0
    foreach column $args {
        set current [expr {abs([lindex [measure::column $data $column] 0]) * 1e12}]
        say ileak_[string map {( _ ) ""} $column]_pa $current
        set worst [expr {max($worst, $current)}]
    }
    say ileak_pa $worst
}

# SENSOR FAULTS
# Flags after each reading, in order, each expected as err_open err_short (1 or 0).
# Arguments are NAME:OPEN:SHORT.
proc flags {args} {
    set level [expr {[env_number SIGNOFF_VDDD] / 2.0}]
    set data [table sensorfault.dat]
    set times [measure::column $data time]
    set ends [measure::crossings $times [measure::column $data v(done)] $level rise]
    if {[llength $ends] != [llength $args]} {
        error "post: [llength $ends] readings ended, not [llength $args]"
    }
    set wrong 0
    foreach instant $ends entry $args {
        lassign [split $entry :] name open short
        set sample [expr {$instant + $measure::after_done_s}]
        foreach flag {erro errs} expected [list $open $short] figure {err_open err_short} {
            set value [expr {[measure::value_at $times [measure::column $data v($flag)] $sample] > $level}]
            say ${name}_$figure $value
            incr wrong [expr {$value != $expected}]
        }
    }
    say misread_flags $wrong
}

# CROSSTALK
# Groups FIGURE=REFERENCE,TABLE,...: each group's worst shift against its own reference.
proc shifts {args} {
    set level [expr {[env_number SIGNOFF_VDD] / 2.0}]
    set printed {}
    foreach group $args {
        if {![regexp {^([a-z][a-z0-9_]*)=([^,=]+(,[^,=]+)+)$} $group -> figure names]} {
            error "post: $group is not FIGURE=REFERENCE,TABLE,..."
        }
        set ramps {}
        foreach name [split $names ,] {
            set ramp [measure::ramp_window [table $name] $level]
            lappend ramps $ramp
            if {$name ni $printed} {
                say t_[file rootname $name]_us [expr {$ramp * 1e6}]
                lappend printed $name
            }
        }
        say $figure [measure::worst_shift_pct [lindex $ramps 0] [lrange $ramps 1 end]]
    }
}

# SCAN
# felt4's scan table: the first scan's counts against N R C for the channels' sensors
# (OHMS,OHMS,OHMS,OHMS, one ramp each), its flags, and the VDDA current over the second
# scan. A channel misreads when a flag is raised or its count lies nearer another
# channel's expected count than its own.
proc scan {name sensors} {
    set level [expr {[env_number SIGNOFF_VDDD] / 2.0}]
    set ohms [split $sensors ,]
    if {[llength $ohms] != 4} {
        error "post: scan needs four sensors, not '$sensors'"
    }
    set data [table $name]
    set times [measure::column $data time]
    set dones [measure::crossings $times [measure::column $data v(done)] $level rise]
    set starts [measure::crossings $times [measure::column $data v(start)] $level rise]
    if {[llength $dones] != 2 || [llength $starts] != 2} {
        error "post: $name holds [llength $starts] scan starts and [llength $dones] ends, not two of each"
    }
    set sample [expr {[lindex $dones 0] + $measure::after_done_s}]
    set expected [lmap r $ohms {expr {$r * $::cint_f / $::clock_s}}]
    set worst 0.0
    set misread 0
    foreach k {0 1 2 3} r $ohms ideal $expected {
        set count [expr {round([measure::value_at $times [measure::column $data v(count$k)] $sample] * 1e6)}]
        set error_pct [expr {($count - $ideal) / $ideal * 100.0}]
        say count_ch$k $count
        say err_ch${k}_pct $error_pct
        set worst [expr {max($worst, abs($error_pct))}]
        foreach flag {erro errs} {
            incr misread [expr {[measure::value_at $times [measure::column $data v($flag$k)] $sample] > $level}]
        }
        if {$count <= 0} {
            incr misread
            continue
        }
        set own [expr {abs(log($count / $ideal))}]
        foreach other $expected {
            if {$other != $ideal && abs(log($count / $other)) < $own} {
                incr misread
                break
            }
        }
    }
    say err_pct $worst
    say misread_channels $misread
    set current [measure::average $times [measure::column $data i(vdda)] [lindex $starts 1] [lindex $dones 1]]
    say idd_ua [expr {abs($current) * 1e6}]
}

# PARKED SHORT
# Channel 0's windows while ON0 is closed: the first scan's (clean), then the second
# scan's first and repeated readings; and the flags after the second scan, where only
# channel 2's err_short and fault mask may be set.
proc parked {name} {
    set level [expr {[env_number SIGNOFF_VDDD] / 2.0}]
    set analog [expr {[env_number SIGNOFF_VDD] / 2.0}]
    set data [table $name]
    set times [measure::column $data time]
    set closed [measure::intervals $times [measure::column $data v(on0)] $analog]
    if {[llength $closed] != 3} {
        error "post: channel 0 was read [llength $closed] times, not 3"
    }
    set windows {}
    foreach interval $closed {
        lappend windows [lindex [measure::ramp_windows $data $analog {*}$interval] 0]
    }
    lassign $windows clean first repeat
    say t_clean_us [expr {$clean * 1e6}]
    say t_first_us [expr {$first * 1e6}]
    say t_repeat_us [expr {$repeat * 1e6}]
    say first_shift_pct [measure::worst_shift_pct $clean [list $first]]
    say shift_pct [measure::worst_shift_pct $clean [list $repeat]]

    set dones [measure::crossings $times [measure::column $data v(done)] $level rise]
    if {[llength $dones] != 2} {
        error "post: $name holds [llength $dones] scan ends, not two"
    }
    set sample [expr {[lindex $dones 1] + $measure::after_done_s}]
    set wrong 0
    foreach k {0 1 2 3} {
        foreach flag {erro errs fm} {
            set expected [expr {$k == 2 && $flag ne "erro"}]
            set value [expr {[measure::value_at $times [measure::column $data v($flag$k)] $sample] > $level}]
            incr wrong [expr {$value != $expected}]
        }
    }
    say misread_flags $wrong
}

set command [lindex $argv 0]
if {$command ni {convert demo span shift shifts stability startup leakage flags scan parked}} {
    puts stderr "usage: post.tcl convert RAMPS | demo | span TABLE OHMS:RAMPS ... | shift TABLE ... | stability PROBE:NAME:FIGURE ...\
        | startup TABLE:RAMP_END:SETTLE ... | leakage TABLE COLUMN ...\
        | flags NAME:OPEN:SHORT ... | shifts FIGURE=TABLE,TABLE,... ... | scan TABLE OHMS,OHMS,OHMS,OHMS | parked TABLE"
    exit 2
}
if {[catch {$command {*}[lrange $argv 1 end]} message]} {
    puts stderr "Error: $message"
    exit 1
}
