# Reads 100 kOhm and 10 MOhm on transistors at the typical corner, fits the two-point
# trim count = a R + b (a ramp), and reads the sensor given; the three runs side by side.
# Usage: tclsh scripts/demo.tcl [OHMS], for instance 4.7meg (default 1meg)
source [file join [file dirname [info script]] model.tcl]

proc ohms {text} {
    set scale {meg 1e6 k 1e3 "" 1}
    if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)(meg|k|)$} $text -> number unit]} {
        error "demo: '$text' is no resistance (100k, 4.7meg, 2e6)"
    }
    set value [expr {$number * [dict get $scale [string tolower $unit]]}]
    if {$value < 100e3 || $value > 20e6} {
        error "demo: $text is outside the span, 100 kOhm to 20 MOhm"
    }
    return $value
}

# Ramps a reading: eight (every release phase) where a ramp is short, fewer where long
proc ramps_for {value} {
    if {$value < 300e3} { return 8 }
    if {$value <= 5e6} { return 2 }
    return 1
}

proc start {name value ramps} {
    set code [expr {$ramps - 1}]
    set tstop [format %.3gu [expr {($ramps * (1.3 * $value * 10e-12 + 0.8e-6) + 2e-6) * 1e6}]]
    set bits {}
    foreach bit {2 1 0} {
        lappend bits --at nr$bit=[expr {($code >> $bit) & 1}]
    }
    set command [list signoff sim signoff/felt.toml demo --corner tt --out build/demo/$name \
                     --at rsens=$value --at tstop=$tstop {*}$bits]
    return [open |[concat $command [list 2>@1]] r]
}

proc finish {name channel} {
    set text [read $channel]
    if {[catch {close $channel}] || ![regexp {count=([0-9]+)} $text -> count]} {
        error "demo: the $name run failed:\n$text"
    }
    foreach flag {err_open err_short} {
        if {[regexp "$flag=1" $text]} {
            error "demo: the $name reading ended with $flag"
        }
    }
    return $count
}

proc main {argv} {
    set sensor [ohms [expr {[llength $argv] ? [lindex $argv 0] : "1meg"}]]
    set readings [list trim_100k 100e3 trim_10meg 10e6 sensor $sensor]
    file mkdir build/demo
    set channels {}
    foreach {name value} $readings {
        dict set channels $name [start $name $value [ramps_for $value]]
    }
    set failure ""
    foreach {name value} $readings {
        if {[catch {dict set counts $name [finish $name [dict get $channels $name]]} message] && $failure eq ""} {
            set failure $message
        }
    }
    if {$failure ne ""} {
        error $failure
    }

    # Trim on the counts a ramp
    foreach {name value} $readings {
        dict set per_ramp $name [expr {double([dict get $counts $name]) / [ramps_for $value]}]
    }
    lassign [model::trim 100e3 [dict get $per_ramp trim_100k] 10e6 [dict get $per_ramp trim_10meg]] a b

    puts [format "%-10s %14s %6s %8s %16s %9s" reading "sensor, kOhm" ramps count "trimmed, kOhm" error]
    foreach {name value} $readings {
        set read [expr {([dict get $per_ramp $name] - $b) / $a}]
        puts [format "%-10s %14.6g %6d %8d %16.6g %8.3f%%" $name [expr {$value / 1e3}] [ramps_for $value] \
                  [dict get $counts $name] [expr {$read / 1e3}] [expr {($read - $value) / $value * 100}]]
    }
    puts [format "trim: %.6g counts a MOhm a ramp, %.4g counts offset" [expr {$a * 1e6}] $b]
    puts "on transistors at tt (1.8 V, 27 C) with the controller in Icarus; runs in build/demo"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
