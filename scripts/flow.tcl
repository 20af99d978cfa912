set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
source [file join $root scripts measure.tcl]

# REPORT READING
# The number in the last line that matches marker; every such line must match pattern.
proc last_number {text marker pattern what} {
    set value {}
    foreach line [split $text \n] {
        if {![string match $marker $line]} continue
        if {![regexp $pattern $line -> value]} { error "unparsed $what line: $line" }
    }
    if {$value eq {}} { error "no $what line" }
    return $value
}

# DRC after detailed route, antenna nets and global route overflow, summed.
proc violations {route_log drc_report grt_log} {
    set log [measure::slurp $route_log report]
    set drc [last_number $log *DRT-0199* {\]\s+Number of violations = (\d+)\.$} "detailed route violation"]
    set listed [regexp -all -line {^violation type:} [measure::slurp $drc_report report]]
    set antenna [last_number $log *ANT-0002* {\] Found (\d+) net violations\.$} "antenna check"]
    set overflow [last_number [measure::slurp $grt_log report] {Total *%*} \
        {^Total\s+\d+\s+\d+\s+[\d.]+%\s+\d+\s*/\s*\d+\s*/\s*(\d+)\s*$} "global route overflow"]
    return [expr {max($drc, $listed) + $antenna + $overflow}]
}

# Worst slack, and its corner, of the paths in one report_checks section of the final report.
proc worst_slack {text title} {
    set at [string first "\nfinish $title\n" "\n$text"]
    if {$at < 0} { error "no section '$title'" }
    set body [string range $text $at end]
    set stop [string first "\n=====" $body]
    if {$stop >= 0} { set body [string range $body 0 $stop] }
    set paths 0
    set slacks 0
    set worst {}
    foreach line [split $body \n] {
        if {[string match "Startpoint:*" $line]} {
            if {$slacks != $paths} { error "a path without a slack in '$title'" }
            incr paths
            set corner {}
        } elseif {[regexp {^Corner: (\S+)$} $line -> corner]} {
        } elseif {[regexp {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$} $line -> slack]} {
            if {$slacks != $paths - 1 || $corner ni {slow fast}} {
                error "a slack without its path or corner in '$title'"
            }
            incr slacks
            if {$worst eq {} || $slack < [lindex $worst 0]} { set worst [list $slack $corner] }
        } elseif {[string match "*slack*" $line]} {
            error "unparsed line in '$title': $line"
        }
    }
    if {$paths == 0 || $slacks != $paths} { error "no slack for every path in '$title'" }
    return $worst
}

proc figures {reports logs} {
    set final [measure::slurp [file join $reports 6_finish.rpt] report]
    dict create \
        violations [violations [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt] \
            [file join $logs 5_1_grt.log]] \
        setup_slack_ns [lindex [worst_slack $final "report_checks -path_delay max"] 0] \
        hold_slack_ns [lindex [worst_slack $final "report_checks -path_delay min"] 0]
}

# FLOW
proc main {root work} {
    file delete -force $work
    file mkdir $work
    set ::env(TMPDIR) /tmp
    set make_log [file join $work make.log]
    if {[catch {exec make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] finish >& $make_log} message]} {
        error "flow failed ($message), see $make_log"
    }
    set base [file join sky130hd felt_scan base]
    dict for {name value} [figures [file join $work reports $base] [file join $work logs $base]] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $root $work} message]} {
        puts stderr $message
        exit 1
    }
}
