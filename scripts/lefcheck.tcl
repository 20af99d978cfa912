# A macro's LEF against the README's pin table for it: every pin's direction and use as an
# integrator's flow reads them (OpenROAD, scripts/lefpins.tcl), the origin at (0, 0) and the
# size on the stock flow's placement grid (0.46 um sites, 2.72 um rows).
#   tclsh scripts/lefcheck.tcl MACRO LEF README
# prints each finding and 'lefcheck MACRO: N pins, N findings'; exit 1 on any finding or
# on anything it cannot read.

namespace eval lefcheck {
    # the folder of this script, where lefpins.tcl lies
    variable here [file dirname [file normalize [info script]]]
}

# The table under the heading '### Pins of MACRO': {pin {direction use} ...}; an error when
# the heading, the table or a row's three cells are missing
proc lefcheck::table {text macro} {
    set lines [split $text "\n"]
    set at [lsearch -exact $lines "### Pins of $macro"]
    if {$at < 0} { error "no heading '### Pins of $macro'" }
    set rows {}
    set seen 0
    foreach line [lrange $lines [expr {$at + 1}] end] {
        if {[string match "#*" $line]} { break }
        if {![string match "|*" $line]} {
            if {$seen} { break }
            continue
        }
        set cells [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
        if {!$seen} {
            if {[lrange $cells 0 2] ne {pin direction use}} { error "table under '### Pins of $macro' has no pin, direction and use columns" }
            set seen 1
            continue
        }
        if {[regexp {^-+$} [lindex $cells 0]]} { continue }
        lassign $cells pin dir use
        if {$pin eq "" || $dir ni {input output inout} || $use ni {signal analog power ground}} {
            error "row not read: $line"
        }
        if {[dict exists $rows $pin]} { error "pin $pin listed twice" }
        dict set rows $pin [list $dir $use]
    }
    if {!$seen || [dict size $rows] == 0} { error "no pin table under '### Pins of $macro'" }
    return $rows
}

# lefpins.tcl's output: {origin {x y} size {w h} pins {pin {direction use} ...}}; an error
# when the macro line is missing or a line is not read
proc lefcheck::report {text} {
    set pins {}
    set macro {}
    foreach line [split $text "\n"] {
        if {[regexp {^macro \S+ origin (\S+) (\S+) size (\S+) (\S+)$} $line -> ox oy w h]} {
            set macro [list origin [list $ox $oy] size [list $w $h]]
        } elseif {[regexp {^pin (\S+) (\S+) (\S+)$} $line -> pin dir use]} {
            set dir [string tolower $dir]
            set use [string tolower $use]
            if {$dir ni {input output inout} || $use ni {signal analog power ground clock}} {
                error "pin line not read: $line"
            }
            dict set pins $pin [list $dir $use]
        } elseif {[regexp {^(pin|macro) } $line]} {
            error "line not read: $line"
        }
    }
    if {$macro eq {}} { error "no macro line in the pin report" }
    return [dict merge $macro [list pins $pins]]
}

# Findings, one a line: pins missing, extra or with another direction or use, an origin
# off (0, 0), a side off the grid
proc lefcheck::compare {expected got} {
    set out {}
    set pins [dict get $got pins]
    foreach pin [lsort [dict keys $expected]] {
        if {![dict exists $pins $pin]} {
            lappend out "$pin: missing from the LEF"
            continue
        }
        lassign [dict get $expected $pin] dir use
        lassign [dict get $pins $pin] gdir guse
        if {$gdir ne $dir} { lappend out "$pin: direction $gdir, the table gives $dir" }
        if {$guse ne $use} { lappend out "$pin: use $guse, the table gives $use" }
    }
    foreach pin [lsort [dict keys $pins]] {
        if {![dict exists $expected $pin]} { lappend out "$pin: in the LEF, not in the table" }
    }
    lassign [dict get $got origin] ox oy
    if {$ox != 0 || $oy != 0} { lappend out "origin at ($ox, $oy), not (0, 0)" }
    lassign [dict get $got size] w h
    foreach {side v step} [list width $w 0.46 height $h 2.72] {
        set n [expr {$v / $step}]
        if {abs($n - round($n)) > 1e-3} { lappend out "$side $v um is not a multiple of $step um" }
    }
    return $out
}

proc lefcheck::slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The pin report from OpenROAD; an error when OpenROAD fails or the LEF is missing
proc lefcheck::run {macro lef} {
    if {![file exists $lef]} { error "no LEF $lef" }
    set tech [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    set script [file join $::lefcheck::here lefpins.tcl]
    set env [list TECH_LEF=$tech MACRO_LEF=[file normalize $lef] MACRO=$macro]
    return [exec env {*}$env openroad -no_init -no_splash -exit $script 2>@1]
}

if {[info exists argv0] && [file tail $argv0] eq "lefcheck.tcl"} {
    if {[llength $argv] != 3} {
        puts "usage: tclsh scripts/lefcheck.tcl MACRO LEF README"
        exit 2
    }
    lassign $argv macro lef readme
    if {[catch {
        set expected [lefcheck::table [lefcheck::slurp $readme] $macro]
        set got [lefcheck::report [lefcheck::run $macro $lef]]
        set findings [lefcheck::compare $expected $got]
    } err]} {
        puts "lefcheck $macro: cannot check: $err"
        exit 1
    }
    foreach f $findings { puts "lefcheck $macro: $f" }
    puts "lefcheck $macro: [dict size [dict get $got pins]] pins, [llength $findings] findings"
    exit [expr {[llength $findings] > 0}]
}
