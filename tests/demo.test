package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts demo.tcl]

test ohms-units "resistances as the command line gives them" -body {
    list [ohms 4.7meg] [ohms 100k] [ohms 2e6] [ohms 330K]
} -result {4700000.0 100000.0 2000000.0 330000.0}

test ohms-outside "a sensor outside 100 kOhm to 20 MOhm fails" -body {
    list [catch {ohms 47k}] [catch {ohms 22meg}]
} -result {1 1}

test ohms-garbled "a resistance with no number fails" -body {
    catch {ohms meg}
} -result 1

test trim-known "slope and offset through two readings" -body {
    set a [model::trim 100e3 53.0 10e6 5300.0]
    list [format %.4g [expr {[lindex $a 0] * 1e6}]] [format %.3f [lindex $a 1]]
} -result {530 0.000}

test trim-offset "an offset of 2 counts a ramp is kept apart from the slope" -body {
    lassign [model::trim 100e3 52.0 10e6 5002.0] a b
    list [format %.4g [expr {$a * 1e6}]] [format %.3f $b]
} -result {500 2.000}

test trim-falling "counts that fall with R fail" -body {
    catch {model::trim 100e3 5300.0 10e6 53.0}
} -result 1

test ramps-span "eight ramps at 100 kOhm, two at 1 MOhm, one at 10 MOhm" -body {
    list [ramps_for 100e3] [ramps_for 1e6] [ramps_for 10e6]
} -result {8 2 1}

cleanupTests
