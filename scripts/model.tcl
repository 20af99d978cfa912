source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable decks {ladder buffer ota switch taps cmp_edge cmp_ramp cmp_trip core}

    # Trim point first, then the four extremes of temperature and supply
    variable conditions {
        {27 1.8 typ}
        {-40 1.62 cold_low}
        {-40 1.98 cold_high}
        {105 1.62 hot_low}
        {105 1.98 hot_high}
    }
    variable ramps 32
    variable trim_ohms {100e3 10e6}
    variable agree_ohms 1e6
    variable heldout_ohms {330e3 4.7e6}
    variable half_clock_s 10e-9

    # felt4: the multiplexer's deck beside the blocks', and its four channels
    variable mux_deck mux
    variable channels {0 1 2 3}
    # Icarus runs at once
    variable at_once 4
}

proc model::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc model::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

proc model::key {temp vdd} {
    return [format "%g %g" $temp $vdd]
}

# BLOCK RESULTS
# Each deck prints "at TEMP VDD NAME = VALUE" for every condition it ran; they are
# added to the points given.
proc model::read_points {text {points {}}} {
    foreach line [split $text "\n"] {
        if {![regexp {^at\s} $line]} continue
        if {![regexp {^at (\S+) (\S+) ([A-Za-z][\w.]*) = (\S+)\s*$} $line -> temp vdd name value]} {
            error "model: garbled block result '$line'"
        }
        foreach number [list $temp $vdd $value] {
            if {![finite $number]} {
                error "model: '$number' is no number in '$line'"
            }
        }
        dict set points [key $temp $vdd] $name $value
    }
    return $points
}

proc model::figure {points temp vdd name} {
    set at [key $temp $vdd]
    if {![dict exists $points $at $name]} {
        error "model: no block result $name at $temp C and $vdd V"
    }
    return [dict get $points $at $name]
}

# MODEL PARAMETERS
# The model's parameters at one condition, from its block results (SI units).
proc model::parameters {points temp vdd} {
    set get [list model::figure $points $temp $vdd]

    # Ladder
    set values [dict create]
    foreach name {vstop vstart vg vsr} {
        dict set values [string toupper $name] [{*}$get $name]
    }

    # Buffer: the offset against the sensor current of 100 kOhm and 20 MOhm
    set heavy [expr {0.5 / 100e3}]
    set light [expr {0.5 / 20e6}]
    set vos_heavy [expr {[{*}$get buf_vos_100k_mv] * 1e-3}]
    set vos_light [expr {[{*}$get buf_vos_20m_mv] * 1e-3}]
    set buf_rs [expr {($vos_heavy - $vos_light) / ($heavy - $light)}]
    dict set values BUF_RS $buf_rs
    dict set values BUF_VOS [expr {$vos_light - $buf_rs * $light}]

    # OTA: offset at OUT 0.75 and 1.25 V, each with 5 uA and 25 nA of sensor current
    set low_5u [expr {[{*}$get ota_vos_out0.75_i5u_mv] * 1e-3}]
    set low_25n [expr {[{*}$get ota_vos_out0.75_i25n_mv] * 1e-3}]
    set high_5u [expr {[{*}$get ota_vos_out1.25_i5u_mv] * 1e-3}]
    set high_25n [expr {[{*}$get ota_vos_out1.25_i25n_mv] * 1e-3}]
    set per_volt [expr {($high_5u + $high_25n - $low_5u - $low_25n) / 2.0 / 0.5}]
    if {$per_volt >= 0} {
        error "model: the OTA's offset does not fall as OUT rises ([format %.3g $per_volt] V/V) at $temp C and $vdd V"
    }
    set ota_rs [expr {-($low_5u + $high_5u - $low_25n - $high_25n) / 2.0 / (5e-6 - 25e-9)}]
    dict set values OTA_A0 [expr {-1.0 / $per_volt}]
    dict set values OTA_RS $ota_rs
    dict set values OTA_VOS [expr {($low_5u + $low_25n + $high_5u + $high_25n) / 4.0 + $ota_rs * (5e-6 + 25e-9) / 2.0}]

    # Drawn core: capacitance, lag, reset settling, reference switch
    set cint [expr {[{*}$get core_cint_pf] * 1e-12}]
    if {$cint <= 0} {
        error "model: Cint is [format %.3g $cint] F at $temp C and $vdd V"
    }
    dict set values CINT $cint
    dict set values T_LAG [expr {[{*}$get core_lag_ns] * 1e-9}]
    set swing [expr {abs([{*}$get core_out_peak_v] - [{*}$get core_out_reset_v])}]
    set settle [expr {[{*}$get core_settle_ns] * 1e-9}]
    if {$swing <= 1e-3 || $settle <= 0} {
        error "model: no reset settling to read at $temp C and $vdd V"
    }
    dict set values TAU_RST [expr {$settle / log($swing / 1e-3)}]
    dict set values SEL_FALL [expr {[{*}$get core_sel_fall_ns] * 1e-9}]
    dict set values OUT_RAIL $vdd

    # Reset switch
    dict set values LEAK_LO [expr {[{*}$get rst_leak_lo_pa] * 1e-12}]
    dict set values LEAK_HI [expr {[{*}$get rst_leak_hi_pa] * 1e-12}]
    dict set values RON [{*}$get rst_ron_ohm]
    foreach code {0 1 2 3} {
        dict set values TAP$code [expr {[{*}$get rst_tap${code}_ns] * 1e-9}]
    }

    # Comparator: rising delays at 0.5 V/us, 50 mV/us and 2.5 mV/us
    foreach threshold {lo hi} {
        set upper [string toupper $threshold]
        foreach slope {500 50 2.5} speed {FAST MID SLOW} {
            dict set values RISE_${upper}_$speed [expr {[{*}$get cmp_rise_${slope}_${threshold}_ns] * 1e-9}]
        }
        dict set values TRIP_DN_$upper [expr {[{*}$get cmp_trip_dn_${threshold}_mv] * 1e-3}]
    }
    dict set values FALL_LO [expr {[{*}$get cmp_fall_500_lo_ns] * 1e-9}]
    return $values
}

# SENSOR MULTIPLEXER
# Channel k's closed ON path (mux_ron{k}_ohm) and the current into SNS_IN with it selected
# (mux_leak{k}_pa, signed), as the model's RON_MUX and LEAK_MUX.
proc model::mux_parameters {points temp vdd channel} {
    set ron [figure $points $temp $vdd mux_ron${channel}_ohm]
    if {$ron <= 0} {
        error "model: channel $channel's ON path reads [format %.4g $ron] Ohm at $temp C and $vdd V"
    }
    set leak [figure $points $temp $vdd mux_leak${channel}_pa]
    return [dict create RON_MUX $ron LEAK_MUX [expr {$leak * 1e-12}]]
}

# Largest less smallest of values.
proc model::spread {values} {
    if {![llength $values]} {
        error "model: no values to spread"
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Worst of the channels' {CHANNEL {PERCENT OHMS} ...}: {channel percent ohms}; the first
# channel keeps a tie.
proc model::worst_channel {errors} {
    if {![llength $errors]} {
        error "model: no channels"
    }
    set worst -1.0
    foreach {channel error} $errors {
        lassign $error percent ohms
        if {$percent > $worst} {
            set worst $percent
            set found [list $channel $percent $ohms]
        }
    }
    return $found
}

proc model::parameter_macro {values} {
    set pairs {}
    dict for {name value} $values {
        lappend pairs [format ".%s(%.10g)" $name $value]
    }
    return "`define FELT_MODEL_PARAMS [join $pairs ", "]\n"
}

# READINGS
# The model bench prints "reading OHMS COUNT ERR_OPEN ERR_SHORT" or "ramp OHMS SECONDS",
# one line for each resistance that it was given.
proc model::read_readings {text expected} {
    return [read_lines $text reading $expected model::parse_reading]
}

proc model::read_ramps {text expected} {
    return [read_lines $text ramp $expected model::parse_ramp]
}

# OHMS VALUE pairs from every line that starts with kind; the bench must reach its "end".
proc model::read_lines {text kind expected parser} {
    set pairs {}
    set ended 0
    foreach line [split $text "\n"] {
        if {$line eq "end"} {
            set ended 1
        } elseif {[string match "$kind *" $line]} {
            lappend pairs {*}[$parser $line]
        }
    }
    if {!$ended} {
        error "model: the model bench stopped before its end"
    }
    if {[llength $pairs] != 2 * $expected} {
        error "model: [expr {[llength $pairs] / 2}] ${kind}s, not $expected"
    }
    return $pairs
}

proc model::parse_reading {line} {
    if {![regexp {^reading (\S+) (\d+) ([01]) ([01])$} $line -> ohms count open short] || ![finite $ohms]} {
        error "model: garbled reading '$line'"
    }
    if {$open || $short} {
        error "model: the reading of [format %.6g $ohms] Ohm ended with err_open $open, err_short $short"
    }
    return [list $ohms $count]
}

proc model::parse_ramp {line} {
    if {![regexp {^ramp (\S+) (\S+)$} $line -> ohms seconds] || ![finite $ohms] || ![finite $seconds] || $seconds <= 0} {
        error "model: no ramp time in '$line'"
    }
    return [list $ohms $seconds]
}

proc model::count_at {readings ohms} {
    foreach {r count} $readings {
        if {abs($r - $ohms) <= 1e-9 * $ohms} {
            return $count
        }
    }
    error "model: no reading at [format %.6g $ohms] Ohm"
}

# TRIM
# count = a R + b through two readings; a trimmed reading is (count - b) / a.
proc model::trim {r1 c1 r2 c2} {
    if {$r1 == $r2} {
        error "model: a trim needs two resistances"
    }
    set a [expr {double($c2 - $c1) / ($r2 - $r1)}]
    if {$a <= 0} {
        error "model: the trim's slope [format %.4g $a] counts/Ohm is not positive"
    }
    return [list $a [expr {$c1 - $a * $r1}]]
}

proc model::error_pct {count ohms a b} {
    return [expr {(($count - $b) / $a - $ohms) / $ohms * 100.0}]
}

# Worst |trimmed error| of readings {OHMS COUNT ...}: {percent ohms}
proc model::worst_error {readings a b} {
    if {![llength $readings]} {
        error "model: no readings"
    }
    set worst -1.0
    foreach {ohms count} $readings {
        set error [expr {abs([error_pct $count $ohms $a $b])}]
        if {$error > $worst} {
            set worst $error
            set where $ohms
        }
    }
    return [list $worst $where]
}

# RELEASE PHASES
# The eight phases are the four taps after the rising clock edge, then the same after
# the falling edge half a clock later: the widest gap between neighbours, in seconds.
proc model::phase_gap {taps half} {
    if {[llength $taps] != 4} {
        error "model: [llength $taps] release taps, not 4"
    }
    set widest [expr {$half - ([lindex $taps 3] - [lindex $taps 0])}]
    foreach early [lrange $taps 0 2] late [lrange $taps 1 3] {
        if {$late <= $early} {
            error "model: release taps [join $taps { }] do not rise"
        }
        set widest [expr {max($widest, $late - $early)}]
    }
    return $widest
}

proc model::agreement_pct {model transistors} {
    if {$transistors <= 0} {
        error "model: transistor ramp time [format %.4g $transistors] s"
    }
    return [expr {abs($model - $transistors) / $transistors * 100.0}]
}

# Resistances: steps of 0.1% from 100 to 300 kOhm, then 40 geometric steps to 20 MOhm,
# with the trim points.
proc model::grid {} {
    set values {}
    for {set r 100e3} {$r < 300e3} {set r [expr {$r * 1.001}]} {
        lappend values $r
    }
    set steps 40
    for {set k 0} {$k <= $steps} {incr k} {
        lappend values [expr {300e3 * pow(20e6 / 300e3, double($k) / $steps)}]
    }
    lappend values 10e6
    return [lsort -real -unique $values]
}

# RUNNING
proc model::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model: $name is not set"
    }
    return $::env($name)
}

# ngspice runs in the run's folder, whose header.spice and cells.spice the decks include.
proc model::spice {deck} {
    variable root
    set log [file rootname [file tail $deck]].log
    if {[catch {exec ngspice -b [file join $root benches model $deck] >& $log} message]} {
        error "model: ngspice failed on $deck ($message); see $log"
    }
    set text [measure::slurp $log "ngspice log"]
    if {[catch {check_log $deck $text} message]} {
        error "$message; see $log"
    }
    return $text
}

proc model::check_log {deck text} {
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|failed!|simulation\(s\) aborted|timestep too small|no such vector|undefined parameter|unable to open} $line]} {
            error "model: $deck: [string trim $line]"
        }
    }
}

proc model::icarus {name macro arguments} {
    return [icarus_finish $name [icarus_start $name $macro $arguments]]
}

# Compiles the model with its parameters in folder name and starts it; returns its channel.
proc model::icarus_start {name macro arguments} {
    variable root
    file mkdir $name
    set handle [open [file join $name params.svh] w]
    puts -nonewline $handle $macro
    close $handle
    set sources [list [file join $name params.svh] [file join $root benches model felt_model_tb.sv] \
                     [file join $root model felt_model.sv] [file join $root rtl felt_ctrl.sv]]
    if {[catch {exec iverilog -g2012 -o [file join $name model.vvp] {*}$sources >& [file join $name iverilog.log]}]} {
        error "model: iverilog failed; see $name/iverilog.log"
    }
    return [open [list | vvp -n [file join $name model.vvp] {*}$arguments > [file join $name run.log] 2>@1] w]
}

# Waits for the run started in folder name and returns what it printed.
proc model::icarus_finish {name channel} {
    if {[catch {close $channel}]} {
        error "model: vvp failed; see $name/run.log"
    }
    set text [measure::slurp [file join $name run.log] "model log"]
    if {[regexp -line {^(error|ERROR).*$} $text line]} {
        error "model: $line"
    }
    return $text
}

# Runs jobs {{FOLDER MACRO ARGUMENTS} ...}, at most limit at once, and returns what each
# printed, by folder. Every run of a batch ends before a failed one is reported, so that
# none writes on after the bench.
proc model::side_by_side {jobs limit} {
    if {$limit < 1} {
        error "model: $limit runs at once"
    }
    set logs [dict create]
    for {set first 0} {$first < [llength $jobs]} {incr first $limit} {
        set runs [dict create]
        set failure ""
        foreach job [lrange $jobs $first [expr {$first + $limit - 1}]] {
            lassign $job name macro arguments
            if {[catch {dict set runs $name [icarus_start $name $macro $arguments]} message] && $failure eq ""} {
                set failure $message
            }
        }
        dict for {name channel} $runs {
            if {[catch {dict set logs $name [icarus_finish $name $channel]} message] && $failure eq ""} {
                set failure $message
            }
        }
        if {$failure ne ""} {
            error $failure
        }
    }
    return $logs
}

proc model::write_list {path values} {
    set handle [open $path w]
    foreach value $values {
        puts $handle [format %.9e $value]
    }
    close $handle
}

# Names as the decks write them: 1meg, 330k, 4700k.
proc model::label {ohms} {
    if {fmod($ohms, 1e6) == 0} {
        return [format %.0fmeg [expr {$ohms / 1e6}]]
    }
    return [format %gk [expr {$ohms / 1e3}]]
}

proc model::transistor_ramp {table} {
    set level [expr {[env SIGNOFF_VDD] / 2.0}]
    return [measure::ramp_window [measure::read_table $table] $level]
}

proc model::main {arguments} {
    variable decks
    variable conditions
    variable ramps
    variable trim_ohms
    variable agree_ohms
    variable heldout_ohms
    variable mux_deck
    variable at_once

    set mode [lindex $arguments 0]
    if {$mode ni {"" heldout felt4}} {
        error "model: no mode '$mode' (heldout or felt4)"
    }
    set heldout [expr {$mode eq "heldout"}]
    env SIGNOFF_HEADER
    env SIGNOFF_NETLIST
    cd [env SIGNOFF_DIR]
    set corner [list [env SIGNOFF_TEMP] [env SIGNOFF_VDD]]

    # BLOCKS
    set deck_list $decks
    if {$mode eq "felt4"} {
        lappend deck_list $mux_deck
    }
    set points [dict create]
    foreach deck $deck_list {
        set points [read_points [spice $deck.sp] $points]
    }
    set own ""
    foreach condition $conditions {
        lassign $condition temp vdd tag
        if {[key {*}$corner] eq [key $temp $vdd]} {
            set own $tag
        }
        dict set models $tag [parameters $points $temp $vdd]
    }
    if {$own eq ""} {
        error "model: the corner's [lindex $corner 0] C and [lindex $corner 1] V are none of the model's conditions"
    }
    if {$mode eq "felt4"} {
        felt4 $points $models
        return
    }

    # AGREEMENT
    if {$heldout} {
        spice heldout.sp
        set ohms_list $heldout_ohms
    } else {
        spice ramp.sp
        set ohms_list [list $agree_ohms]
    }
    write_list ramps.txt $ohms_list
    set modelled [read_ramps [icarus ramp_$own [parameter_macro [dict get $models $own]] [list +list=[file normalize ramps.txt] +bench]] \
                      [llength $ohms_list]]
    foreach {ohms seconds} $modelled {
        set label [label $ohms]
        set transistors [transistor_ramp ramp_$label.dat]
        say t_ramp_${label}_us [expr {$transistors * 1e6}]
        say t_ramp_${label}_model_us [expr {$seconds * 1e6}]
        if {$heldout} {
            say agree_${label}_pct [agreement_pct $seconds $transistors]
        } else {
            say agree_pct [agreement_pct $seconds $transistors]
        }
    }
    if {$heldout} return

    # TRIM
    lassign [lindex $conditions 0] temp vdd tag
    write_list trim.txt $trim_ohms
    set readings [read_readings [icarus trim_$tag [parameter_macro [dict get $models $tag]] \
                                     [list +list=[file normalize trim.txt] +ramps=$ramps]] 2]
    lassign $trim_ohms r1 r2
    lassign [trim $r1 [count_at $readings $r1] $r2 [count_at $readings $r2]] a b
    say trim_a_per_mohm [expr {$a * 1e6}]
    say trim_b $b

    # HELD READINGS
    set grid [grid]
    write_list grid.txt $grid
    # The four extremes' sweeps run side by side.
    set jobs {}
    foreach condition [lrange $conditions 1 end] {
        set tag [lindex $condition 2]
        lappend jobs [list sweep_$tag [parameter_macro [dict get $models $tag]] \
                          [list +list=[file normalize grid.txt] +ramps=$ramps]]
    }
    set logs [side_by_side $jobs $at_once]
    set held {}
    foreach condition [lrange $conditions 1 end] {
        set tag [lindex $condition 2]
        set readings [read_readings [dict get $logs sweep_$tag] [llength $grid]]
        say err_${tag}_pct [lindex [worst_error $readings $a $b] 0]
        lappend held {*}$readings
    }
    lassign [worst_error $held $a $b] worst ohms
    say err_pct $worst
    say err_worst_kohm [expr {$ohms / 1e3}]

    block_figures $models
}

# FELT4
# Each channel's model is felt's with that channel's ON path and leakage at each condition;
# each channel is trimmed at 27 C and 1.8 V on its own and read at the four extremes.
proc model::felt4 {points models} {
    variable conditions
    variable channels
    variable ramps
    variable trim_ohms
    variable at_once

    foreach k $channels {
        foreach condition $conditions {
            lassign $condition temp vdd tag
            set mux [mux_parameters $points $temp $vdd $k]
            dict set mux_values $k $tag $mux
            dict set channel_models $k $tag [dict merge [dict get $models $tag] $mux]
        }
    }

    # TRIM
    set trim_tag [lindex $conditions 0 2]
    write_list trim.txt $trim_ohms
    set jobs {}
    foreach k $channels {
        lappend jobs [list trim_ch$k [parameter_macro [dict get $channel_models $k $trim_tag]] \
                          [list +list=[file normalize trim.txt] +ramps=$ramps]]
    }
    set logs [side_by_side $jobs $at_once]
    lassign $trim_ohms r1 r2
    foreach k $channels {
        set readings [read_readings [dict get $logs trim_ch$k] 2]
        dict set trims $k [trim $r1 [count_at $readings $r1] $r2 [count_at $readings $r2]]
        lassign [dict get $trims $k] a b
        say trim_a_ch${k}_per_mohm [expr {$a * 1e6}]
        say trim_b_ch$k $b
    }

    # HELD READINGS
    # One channel's four extremes side by side, channel after channel.
    set grid [grid]
    write_list grid.txt $grid
    set jobs {}
    foreach k $channels {
        foreach condition [lrange $conditions 1 end] {
            set tag [lindex $condition 2]
            lappend jobs [list sweep_ch${k}_$tag [parameter_macro [dict get $channel_models $k $tag]] \
                              [list +list=[file normalize grid.txt] +ramps=$ramps]]
        }
    }
    set logs [side_by_side $jobs $at_once]
    set errors {}
    foreach k $channels {
        lassign [dict get $trims $k] a b
        set held {}
        foreach condition [lrange $conditions 1 end] {
            set tag [lindex $condition 2]
            set readings [read_readings [dict get $logs sweep_ch${k}_$tag] [llength $grid]]
            say err_ch${k}_${tag}_pct [lindex [worst_error $readings $a $b] 0]
            lappend held {*}$readings
        }
        set error [worst_error $held $a $b]
        say err_ch${k}_pct [lindex $error 0]
        lappend errors $k $error
    }
    lassign [worst_channel $errors] channel worst ohms
    say err_pct $worst
    say err_worst_kohm [expr {$ohms / 1e3}]
    say err_worst_channel $channel

    # MULTIPLEXER FIGURES OF EACH CONDITION
    set spread 0.0
    set highest 0.0
    set leak 0.0
    foreach k $channels {
        set rons {}
        foreach condition $conditions {
            set tag [lindex $condition 2]
            set values [dict get $mux_values $k $tag]
            say mux_ron${k}_ohm_$tag [dict get $values RON_MUX]
            say mux_leak${k}_pa_$tag [expr {[dict get $values LEAK_MUX] * 1e12}]
            lappend rons [dict get $values RON_MUX]
            set leak [expr {max($leak, abs([dict get $values LEAK_MUX]))}]
        }
        set spread [expr {max($spread, [spread $rons])}]
        set highest [expr {max($highest, [tcl::mathfunc::max {*}$rons])}]
    }
    say mux_ron_spread_ohm $spread
    say mux_ron_max_ohm $highest
    say mux_leak_pa [expr {$leak * 1e12}]

    block_figures $models
}

# BLOCK FIGURES OF EACH CONDITION
proc model::block_figures {models} {
    variable conditions
    variable half_clock_s

    set widest 0.0
    foreach condition $conditions {
        lassign $condition temp vdd tag
        set values [dict get $models $tag]
        say cint_pf_$tag [expr {[dict get $values CINT] * 1e12}]
        say lag_ns_$tag [expr {[dict get $values T_LAG] * 1e9}]
        say ota_vos_mv_$tag [expr {[dict get $values OTA_VOS] * 1e3}]
        say buf_vos_mv_$tag [expr {[dict get $values BUF_VOS] * 1e3}]
        say leak_pa_$tag [expr {max(abs([dict get $values LEAK_LO]), abs([dict get $values LEAK_HI])) * 1e12}]
        say ladder_ratio_$tag [expr {([dict get $values VSTOP] - [dict get $values VSTART]) / ([dict get $values VG] - [dict get $values VSR])}]
        say cmp_skew_ns_$tag [expr {([dict get $values RISE_HI_MID] - [dict get $values RISE_LO_MID]) * 1e9}]
        say tap_span_ns_$tag [expr {([dict get $values TAP3] - [dict get $values TAP0]) * 1e9}]
        set gap [phase_gap [lmap code {0 1 2 3} {dict get $values TAP$code}] $half_clock_s]
        say phase_gap_ns_$tag [expr {$gap * 1e9}]
        set widest [expr {max($widest, $gap)}]
    }
    say phase_gap_ns [expr {$widest * 1e9}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
