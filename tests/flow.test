package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts flow.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases flow]

proc case {name} { file join $::cases $name }
proc final {name title} { worst_slack [measure::slurp [case $name] report] "report_checks -path_delay $title" }

# A folder laid out as the flow's reports and logs, from the named cases.
proc flow_dir {finish route drc grt} {
    set dir [makeDirectory flow_[incr ::flow_dirs]]
    foreach {from to} [list $finish 6_finish.rpt $route 5_2_route.log $drc 5_route_drc.rpt $grt 5_1_grt.log] {
        if {$from ne ""} { file copy -force [case $from] [file join $dir $to] }
    }
    return $dir
}
set flow_dirs 0

# SLACK
test setup-worst-second {worst setup at slow, listed after fast} -body {
    final finish_met.rpt max
} -result {2.00 slow}

test hold-worst-first {worst hold at slow, listed first; reg-to-reg and unconstrained sections unread} -body {
    final finish_met.rpt min
} -result {0.17 slow}

test setup-worst-first {a violated setup at fast, listed first, keeps its sign} -body {
    final finish_violated.rpt max
} -result {-0.35 fast}

test hold-worst-second {worst hold at fast, listed after slow} -body {
    final finish_violated.rpt min
} -result {0.08 fast}

test figures-named {setup and hold land under their own names} -body {
    set dir [flow_dir finish_violated.rpt route_clean.log drc_clean.rpt grt_clean.log]
    figures $dir $dir
} -result {violations 0 setup_slack_ns -0.35 hold_slack_ns 0.08}

# VIOLATIONS
test violations-clean {the last counts of the route log, an empty DRC list} -body {
    violations [case route_clean.log] [case drc_clean.rpt] [case grt_clean.log]
} -result 0

test violations-summed {DRC, antenna and overflow add up} -body {
    violations [case route_dirty.log] [case drc_dirty.rpt] [case grt_overflow.log]
} -result 8

test violations-listed {a DRC list longer than the logged count wins} -body {
    violations [case route_clean.log] [case drc_dirty.rpt] [case grt_clean.log]
} -result 3

# FAILURES
test missing-finish {no final report} -body {
    set dir [flow_dir "" route_clean.log drc_clean.rpt grt_clean.log]
    figures $dir $dir
} -returnCodes error -match glob -result {missing report *6_finish.rpt}

test missing-drc {no DRC report} -body {
    set dir [flow_dir finish_met.rpt route_clean.log "" grt_clean.log]
    figures $dir $dir
} -returnCodes error -match glob -result {missing report *5_route_drc.rpt}

test missing-route-log {no route log} -body {
    violations [case nothing.log] [case drc_clean.rpt] [case grt_clean.log]
} -returnCodes error -match glob -result {missing report *}

test garbled-slack {an unparsed slack line} -body {
    final finish_garbled.rpt min
} -returnCodes error -match glob -result {unparsed line *}

test no-corner {a path without its corner} -body {
    final finish_no_corner.rpt min
} -returnCodes error -match glob -result {a slack without its path or corner *}

test other-corner {a corner other than slow and fast} -body {
    final finish_bad_corner.rpt min
} -returnCodes error -match glob -result {a slack without its path or corner *}

test no-slack {a path without a slack} -body {
    final finish_no_slack.rpt min
} -returnCodes error -match glob -result {no slack for every path *}

test no-paths {a section with no paths} -body {
    final finish_no_paths.rpt min
} -returnCodes error -match glob -result {no slack for every path *}

test no-section {no min section} -body {
    final finish_no_min.rpt min
} -returnCodes error -result {no section 'report_checks -path_delay min'}

test garbled-drc-count {an unparsed violation count} -body {
    violations [case route_garbled.log] [case drc_clean.rpt] [case grt_clean.log]
} -returnCodes error -match glob -result {unparsed detailed route violation line: *}

test no-antenna {no antenna check} -body {
    violations [case route_no_antenna.log] [case drc_clean.rpt] [case grt_clean.log]
} -returnCodes error -result {no antenna check line}

test no-overflow {no congestion table} -body {
    violations [case route_clean.log] [case drc_clean.rpt] [case grt_no_table.log]
} -returnCodes error -result {no global route overflow line}

test garbled-overflow {an unparsed congestion total} -body {
    set dir [makeDirectory grt_garbled]
    set handle [open [file join $dir grt.log] w]
    puts $handle [string map {"14.24%             0 /  0 /  0" "14.24%             0 /  0 /  x"} [measure::slurp [case grt_clean.log]]]
    close $handle
    violations [case route_clean.log] [case drc_clean.rpt] [file join $dir grt.log]
} -returnCodes error -match glob -result {unparsed global route overflow line: *}

cleanupTests
