namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $logic::root scripts measure.tcl]

proc logic::say {name value} {
    puts "$name = $value"
}

proc logic::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# The one line that matches pattern, or an error naming what is missing.
proc logic::only_line {text pattern what} {
    set lines [regexp -all -inline -line $pattern $text]
    if {[llength $lines] == 0} {
        error "logic: the $what printed no summary"
    }
    if {[llength $lines] > 1} {
        error "logic: the $what printed [llength $lines] summaries"
    }
    return [lindex $lines 0]
}

# LOGIC BENCH
# "summary checks=N failures=N [trim_err_pct=X]" once, and a "FAIL: reason" line for
# each failed check.
proc logic::read_bench {text {what "logic bench"}} {
    set line [only_line $text {^summary\M.*$} $what]
    if {![regexp {^summary checks=(\d+) failures=(\d+)(?: trim_err_pct=(\S+))?\s*$} $line -> checks failures trim]} {
        error "logic: garbled summary '$line'"
    }
    set listed [regexp -all -line {^FAIL: } $text]
    if {$listed != $failures} {
        error "logic: $listed failed checks listed, $failures in the summary"
    }
    if {$checks == 0 || $failures > $checks} {
        error "logic: $failures failures of $checks checks"
    }
    set figures [dict create failures $failures checks $checks]
    if {$trim ne ""} {
        if {![finite $trim] || $trim < 0} {
            error "logic: trimmed error '$trim' is no number"
        }
        dict set figures trim_err_pct $trim
    }
    return $figures
}

# RESET TEST
# "summary outputs=N unknown_outputs=N" once, and an "UNKNOWN: NAME is VALUE when"
# line each time an output was seen unknown.
proc logic::read_reset {text {what "reset test"}} {
    set line [only_line $text {^summary\M.*$} $what]
    if {![regexp {^summary outputs=(\d+) unknown_outputs=(\d+)\s*$} $line -> outputs unknown]} {
        error "logic: garbled summary '$line'"
    }
    set names {}
    foreach found [regexp -all -inline -line {^UNKNOWN: .*$} $text] {
        if {![regexp {^UNKNOWN: (\w+) is } $found -> name]} {
            error "logic: garbled line '$found'"
        }
        if {$name ni $names} {
            lappend names $name
        }
    }
    if {[llength $names] != $unknown} {
        error "logic: [llength $names] outputs listed unknown, $unknown in the summary"
    }
    if {$outputs == 0 || $unknown > $outputs} {
        error "logic: $unknown unknown of $outputs outputs"
    }
    return [dict create unknown_outputs $unknown]
}

# RUNNING
# Icarus reports its own faults in the run's output, not always in its exit code.
proc logic::check_run {name text} {
    foreach line [split $text "\n"] {
        if {[regexp -nocase {internal error|vvp error|^error|segmentation fault|assertion failed} $line]} {
            error "logic: $name: [string trim $line]"
        }
    }
}

proc logic::icarus {name sources} {
    # each source's folder on the include path, for the benches' shared expected count
    set dirs [lsort -unique [lmap s $sources {file dirname [file normalize $s]}]]
    if {[catch {exec iverilog -g2012 {*}[lmap d $dirs {string cat -I $d}] -o $name.vvp {*}$sources >& $name.iverilog.log}]} {
        error "logic: iverilog failed on $name; see [file normalize $name.iverilog.log]"
    }
    if {[catch {exec vvp -n $name.vvp > $name.log 2>@1} message]} {
        error "logic: vvp failed on $name ($message); see [file normalize $name.log]"
    }
    set text [measure::slurp $name.log "Icarus log"]
    if {[catch {check_run $name $text} message]} {
        error "$message; see [file normalize $name.log]"
    }
    return $text
}

# The figures of felt_scan's bench and reset test, named apart from felt_ctrl's.
proc logic::prefixed {prefix figures} {
    set named [dict create]
    dict for {name value} $figures {
        dict set named $prefix$name $value
    }
    return $named
}

proc logic::main {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build logic]
    }
    file mkdir $work
    cd $work
    set ctrl [file join $root rtl felt_ctrl.sv]
    set scan [file join $root rtl felt_scan.sv]
    set model [file join $root model felt_model.sv]
    set benches [file join $root benches logic]

    set bench [read_bench [icarus felt_logic_tb [list [file join $benches felt_logic_tb.sv] $model $ctrl]]]
    set reset [read_reset [icarus felt_reset_tb [list [file join $benches felt_reset_tb.sv] $ctrl]]]
    set scan_bench [read_bench [icarus felt_scan_tb [list [file join $benches felt_scan_tb.sv] $model $scan $ctrl]] \
        "scan bench"]
    set scan_reset [read_reset [icarus felt_scan_reset_tb [list [file join $benches felt_scan_reset_tb.sv] $scan $ctrl]] \
        "scan reset test"]
    dict for {name value} [dict merge $bench $reset [prefixed scan_ $scan_bench] [prefixed scan_ $scan_reset]] {
        say $name $value
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr $message
        exit 1
    }
}
