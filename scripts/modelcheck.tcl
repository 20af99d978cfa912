# Reruns the modelcheck bench's deck at each corner with ngspice's model-parameter
# check on (signoff's start-up file less ng_nomodcheck), and fails on any Fatal line.
# Usage: tclsh scripts/modelcheck.tcl CONFIG CORNER...

lassign $argv config
set corners [lrange $argv 1 end]
if {$config eq "" || [llength $corners] == 0} {
    puts stderr "usage: modelcheck.tcl CONFIG CORNER..."
    exit 2
}
set name [file rootname [file tail $config]]
set handle [open $config]
regexp -line {^name\s*=\s*"([^"]+)"} [read $handle] -> name
close $handle

set failed 0
file mkdir build/modelcheck
foreach corner $corners {
    if {[catch {exec signoff sim $config modelcheck --corner $corner 2>@1} output]} {
        puts "$corner: signoff sim failed\n$output"
        incr failed
        continue
    }
    set run [file join build signoff $name.sim.modelcheck spec modelcheck $corner]
    set init [file join build signoff $name.sim.modelcheck spice .spiceinit]
    if {![file exists [file join $run run.sp]] || ![file exists $init]} {
        puts "$corner: no deck or start-up file under build/signoff/$name.sim.modelcheck"
        incr failed
        continue
    }

    # START-UP FILE WITH THE CHECK ON
    set folder [file normalize [file join build modelcheck $corner]]
    file mkdir $folder
    set handle [open $init]
    set lines [lsearch -all -inline -not -regexp [split [read $handle] \n] {ng_nomodcheck}]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [join $lines \n]
    close $handle

    set ::env(SPICE_USERINIT_DIR) $folder
    set code [catch {exec sh -c "cd $run && ngspice -b run.sp" 2>@1} log]
    set handle [open [file join $folder ngspice.log] w]
    puts $handle $log
    close $handle
    set fatal [regexp -all -line -nocase {^.*fatal.*$} $log]
    set solved [regexp -line {^pb_v = [0-9.eE+-]+} $log]
    if {$code != 0 || $fatal > 0 || !$solved} {
        incr failed
        puts [format "%-16s FAIL  %d fatal line(s), exit %d, operating point %s" $corner $fatal $code [expr {$solved ? "found" : "missing"}]]
        foreach line [regexp -all -inline -line -nocase {^.*fatal.*$} $log] { puts "    $line" }
    } else {
        puts [format "%-16s PASS" $corner]
    }
}
puts "model check: [expr {[llength $corners] - $failed}] passed, $failed failed"
exit [expr {$failed > 0}]
