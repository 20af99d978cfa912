package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts model.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set runs [makeDirectory model_runs]

proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value expected {share 1e-4}} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# BLOCK RESULTS
test points-read "block results by condition and name" -body {
    set points [model::read_points [case_text model_blocks.log]]
    list [model::figure $points 27 1.8 vg] [model::figure $points 27 1.80 core_cint_pf] [model::figure $points 27 1.8 rst_leak_lo_pa]
} -result {0.7 10.5 -8}

test points-add "a second deck's results join the first's" -body {
    set points [model::read_points "at 27 1.8 vg = 0.7"]
    set points [model::read_points "at 27 1.8 vsr = 0.2\nat -40 1.62 vg = 0.69" $points]
    list [model::figure $points 27 1.8 vg] [model::figure $points 27 1.8 vsr] [model::figure $points -40 1.62 vg]
} -result {0.7 0.2 0.69}

test points-nan "a result that is no number fails" -body {
    model::read_points "at 27 1.8 core_lag_ns = nan"
} -returnCodes error -match glob -result "*no number*"

test points-garbled "a garbled result line fails" -body {
    model::read_points "at 27 1.8 core_lag_ns 8.0"
} -returnCodes error -match glob -result "*garbled*"

test points-two-values "a result with two values fails" -body {
    model::read_points "at 27 1.8 core_lag_ns = 8.0 9.0"
} -returnCodes error -match glob -result "*garbled*"

test points-missing "a missing result fails" -body {
    model::figure [model::read_points "at 27 1.8 vg = 0.7"] 27 1.8 vsr
} -returnCodes error -match glob -result "*no block result vsr at 27 C and 1.8 V*"

test points-other-condition "results of another condition do not stand in" -body {
    model::parameters [model::read_points [case_text model_blocks.log]] 105 1.98
} -returnCodes error -match glob -result "*at 105 C and 1.98 V*"

test parameters-missing "a deck that printed nothing leaves the parameters unread" -body {
    set text [regsub -all -line {^at 27 1.8 core_.*$} [case_text model_blocks.log] ""]
    model::parameters [model::read_points $text] 27 1.8
} -returnCodes error -match glob -result "*no block result core_*"

# MODEL PARAMETERS
# The case's figures give round answers: the buffer rises 0.0995 mV from 25 nA to 5 uA
# (20 Ohm), the OTA's offset falls 0.1 mV over 1 V of OUT (gain 10000) and 0.1 mV over
# 4.975 uA, OUT settles 0.6 V to 1 mV in 20 ns times ln(600).
test parameters-known "parameters from the case's block results" -body {
    set values [model::parameters [model::read_points [case_text model_blocks.log]] 27 1.8]
    list [near [dict get $values BUF_RS] 20.0] [near [dict get $values BUF_VOS] 24.5e-6] \
        [near [dict get $values OTA_A0] 10000.0] [near [dict get $values OTA_RS] [expr {0.1e-3 / 4.975e-6}]] \
        [near [dict get $values OTA_VOS] [expr {-0.175e-3 + 0.1e-3 / 4.975e-6 * 2.5125e-6}]] \
        [near [dict get $values TAU_RST] 20e-9] [near [dict get $values CINT] 10.5e-12] \
        [near [dict get $values T_LAG] 8e-9] [near [dict get $values LEAK_LO] -8e-12] \
        [near [dict get $values TAP3] 7.8e-9] [near [dict get $values RISE_HI_SLOW] 920e-9] \
        [near [dict get $values TRIP_DN_LO] -1.2e-3] [near [dict get $values SEL_FALL] 11e-9]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test parameters-gain-sign "an offset that rises with OUT (negative gain) fails" -body {
    set text [string map {"out1.25_i5u_mv = -0.25" "out1.25_i5u_mv = -0.1" "out1.25_i25n_mv = -0.15" "out1.25_i25n_mv = 0.0"} [case_text model_blocks.log]]
    model::parameters [model::read_points $text] 27 1.8
} -returnCodes error -match glob -result "*does not fall*"

test parameters-macro "the model's parameters as one define" -body {
    model::parameter_macro [dict create CINT 1.05e-11 VG 0.7]
} -result "`define FELT_MODEL_PARAMS .CINT(1.05e-11), .VG(0.7)\n"

# LOGS
test log-clean "a log with notes and warnings passes" -body {
    model::check_log deck.sp "Note: Starting dynamic gmin stepping\nWarning: redefinition of .subckt felt_core, ignored\nat 27 1.8 vg = 0.7"
} -result {}

test log-failed-measure "a failed measure fails the deck" -body {
    model::check_log deck.sp "at 27 1.8 vg = 0.7\nmeas tran tfl when v(ofl)=v(hv) rise=1 failed!"
} -returnCodes error -match glob -result "*deck.sp*failed!*"

test log-error "an ngspice error fails the deck" -body {
    model::check_log deck.sp "Error: no such vector v(out)"
} -returnCodes error -match glob -result "*no such vector*"

# READINGS
test readings-known "readings in order" -body {
    model::read_readings "reading 1.000000e+05 1604 0 0\nreading 1.000000e+07 160412 0 0\nend" 2
} -result {1.000000e+05 1604 1.000000e+07 160412}

test readings-flag "a reading that flags its sensor fails" -body {
    model::read_readings "reading 1.000000e+05 0 0 1\nend" 1
} -returnCodes error -match glob -result "*err_short 1*"

test readings-garbled "a garbled reading fails" -body {
    model::read_readings "reading 1.000000e+05 16x4 0 0\nend" 1
} -returnCodes error -match glob -result "*garbled*"

test readings-cut "a run that stopped before its end fails" -body {
    model::read_readings "reading 1.000000e+05 1604 0 0" 1
} -returnCodes error -match glob -result "*before its end*"

test readings-short-list "fewer readings than resistances fails" -body {
    model::read_readings "reading 1.000000e+05 1604 0 0\nend" 2
} -returnCodes error -match glob -result "*1 readings, not 2*"

test ramps-missing-edge "a ramp with one edge fails" -body {
    model::read_ramps "ramp 1.000000e+06 edges 1\nend" 1
} -returnCodes error -match glob -result "*no ramp time*"

test count-missing "a trim point outside the readings fails" -body {
    model::count_at {1e5 1604} 1e7
} -returnCodes error -match glob -result "*no reading at 1e+07*"

# TRIM
# count = 0.002 R through both points; 1010 counts read 505 kOhm, 1% over 500 kOhm.
test trim-known "line through two readings" -body {
    lassign [model::trim 100e3 200 10e6 20000] a b
    list [near $a 0.002 1e-12] [expr {abs($b) < 1e-6}]
} -result {1 1}

test trim-error-sign "trimmed error of reading, high and low" -body {
    list [format %.6f [model::error_pct 1010 500e3 0.002 0.0]] [format %.6f [model::error_pct 990 500e3 0.002 0.0]]
} -result {1.000000 -1.000000}

test trim-offset "the offset term is taken off before the slope" -body {
    format %.6f [model::error_pct 1030 500e3 0.002 20.0]
} -result 1.000000

test trim-falling "a trim whose count falls with R fails" -body {
    model::trim 100e3 20000 10e6 200
} -returnCodes error -match glob -result "*not positive*"

test worst-both-orders "worst error, largest magnitude first or last" -body {
    list [model::worst_error {500e3 990 1e6 2001} 0.002 0.0] [model::worst_error {1e6 2001 500e3 990} 0.002 0.0]
} -result {{1.0 500e3} {1.0 500e3}}

test worst-negative "a low reading counts by its magnitude" -body {
    lindex [model::worst_error {500e3 1004 1e6 1980} 0.002 0.0] 1
} -result 1e6

test worst-empty "no readings fails" -body {
    model::worst_error {} 0.002 0.0
} -returnCodes error -match glob -result "*no readings*"

# SENSOR MULTIPLEXER
# Channel 2's path of 150 Ohm and 2.5 pA out of SNS_IN, beside channel 0's figures.
set mux_text "at 27 1.8 mux_ron0_ohm = 120\nat 27 1.8 mux_leak0_pa = 4\nat 27 1.8 mux_ron2_ohm = 150\nat 27 1.8 mux_leak2_pa = -2.5"

test mux-known "a channel's ON path in Ohm and its leakage in A, signed" -body {
    set values [model::mux_parameters [model::read_points $mux_text] 27 1.8 2]
    list [near [dict get $values RON_MUX] 150.0] [near [dict get $values LEAK_MUX] -2.5e-12] [dict size $values]
} -result {1 1 2}

test mux-channel "each channel reads its own figures" -body {
    set values [model::mux_parameters [model::read_points $mux_text] 27 1.8 0]
    list [near [dict get $values RON_MUX] 120.0] [near [dict get $values LEAK_MUX] 4e-12]
} -result {1 1}

test mux-missing "a channel that the deck did not print fails" -body {
    model::mux_parameters [model::read_points $mux_text] 27 1.8 3
} -returnCodes error -match glob -result "*no block result mux_ron3_ohm at 27 C and 1.8 V*"

test mux-leak-missing "a path without its leakage fails" -body {
    model::mux_parameters [model::read_points "at 27 1.8 mux_ron1_ohm = 150"] 27 1.8 1
} -returnCodes error -match glob -result "*no block result mux_leak1_pa*"

test mux-other-condition "another condition's figures do not stand in" -body {
    model::mux_parameters [model::read_points $mux_text] 105 1.98 2
} -returnCodes error -match glob -result "*at 105 C and 1.98 V*"

test mux-garbled "a leakage that is no number fails" -body {
    model::read_points "at 27 1.8 mux_leak0_pa = -2.5e"
} -returnCodes error -match glob -result "*no number*"

test mux-no-path "a closed path of no resistance fails" -body {
    model::mux_parameters [model::read_points "at 27 1.8 mux_ron0_ohm = -3\nat 27 1.8 mux_leak0_pa = 1"] 27 1.8 0
} -returnCodes error -match glob -result "*ON path reads -3 Ohm*"

test spread-known "largest less smallest, in any order" -body {
    list [format %.3f [model::spread {146.8 128.4 164.5 114.1 126.2}]] [format %.3f [model::spread {164.5 114.1}]] \
        [format %.3f [model::spread {114.1 164.5}]] [model::spread {5.0}]
} -result {50.400 50.400 50.400 0.0}

test spread-empty "no values fail" -body {
    model::spread {}
} -returnCodes error -match glob -result "*no values*"

test worst-channel-orders "the worst channel, first or last" -body {
    list [model::worst_channel {0 {0.3 100e3} 1 {0.5 120e3} 2 {0.4 1e6}}] \
        [model::worst_channel {2 {0.4 1e6} 0 {0.3 100e3} 1 {0.5 120e3}}] \
        [model::worst_channel {3 {0.5 120e3} 0 {0.3 100e3}}]
} -result {{1 0.5 120e3} {1 0.5 120e3} {3 0.5 120e3}}

test worst-channel-empty "no channels fail" -body {
    model::worst_channel {}
} -returnCodes error -match glob -result "*no channels*"

test mode-unknown "a mode the bench does not have fails" -body {
    model::main felt5
} -returnCodes error -match glob -result "*no mode 'felt5'*"

# AGREEMENT
# RELEASE PHASES
test phase-gap-edge "the gap across the clock edge, when it is the widest" -body {
    expr {round([model::phase_gap {0.26e-9 2.16e-9 3.97e-9 5.78e-9} 10e-9] * 1e12)}
} -result 4480

test phase-gap-tap "a long tap, when it is the widest, in either place" -body {
    list [expr {round([model::phase_gap {0 4.2e-9 6.5e-9 8.8e-9} 10e-9] * 1e12)}] \
         [expr {round([model::phase_gap {0 2.3e-9 4.6e-9 8.8e-9} 10e-9] * 1e12)}]
} -result {4200 4200}

test phase-gap-falling "taps that do not rise fail" -body {
    model::phase_gap {0 2.5e-9 2.0e-9 7.5e-9} 10e-9
} -returnCodes error -match glob -result "*do not rise*"

test phase-gap-count "three taps fail" -body {
    model::phase_gap {0 2.5e-9 5e-9} 10e-9
} -returnCodes error -match glob -result "*not 4*"

test agree-known "model against transistors, in percent of the transistors" -body {
    list [format %.6f [model::agreement_pct 10.1e-6 10e-6]] [format %.6f [model::agreement_pct 9.9e-6 10e-6]]
} -result {1.000000 1.000000}

test agree-no-ramp "a transistor ramp of no length fails" -body {
    model::agreement_pct 10e-6 0
} -returnCodes error -match glob -result "*transistor ramp*"

test label-names "resistances named as the decks name their tables" -body {
    list [model::label 1e6] [model::label 330e3] [model::label 4.7e6] [model::label 20e6]
} -result {1meg 330k 4700k 20meg}

# GRID
test grid-steps "0.1% steps to 300 kOhm, the trim points, 200 values or more" -body {
    set values [model::grid]
    set widest 0.0
    foreach r [lrange $values 0 end-1] next [lrange $values 1 end] {
        if {$next <= 300e3} {
            set widest [expr {max($widest, $next / $r - 1.0)}]
        }
    }
    list [expr {[llength $values] >= 200}] [expr {[lindex $values 0] == 100e3}] [expr {[lindex $values end] == 20e6}] \
        [expr {[lsearch -real $values 10e6] >= 0}] [expr {$widest <= 0.001 + 1e-12}]
} -result {1 1 1 1 1}

# MODEL
# The model with ideal blocks around the controller: 1 MOhm and 10 pF make 500 clocks a
# ramp. A 100 ns lag adds 5 clocks, a 5 mV higher summing node takes 1%, 5 nA of leakage
# into it adds 1%, and twice the capacitance doubles the count.
proc model_count {name parameters} {
    set folder [file join $::runs $name]
    file mkdir $folder
    set list [file join $folder list.txt]
    model::write_list $list {1e6}
    set here [pwd]
    cd $::runs
    set macro [model::parameter_macro $parameters]
    set text [model::icarus $name $macro [list +list=$list +ramps=8]]
    cd $here
    return [lindex [model::read_readings $text 1] 1]
}

set ideal {RISE_LO_SLOW 1e-6 RISE_HI_SLOW 1e-6}

test model-ideal "ideal blocks: 8 ramps of 500 clocks" -body {
    model_count ideal $ideal
} -result 4000

test model-lag "a 100 ns lag adds 5 clocks a ramp" -body {
    model_count lag [dict merge $ideal {T_LAG 100e-9}]
} -result 4040

test model-offset "SNS_IN 5 mV high drives 1% more current" -body {
    expr {abs([model_count offset [dict merge $ideal {OTA_VOS 5e-3}]] - 3960) <= 1}
} -result 1

test model-leakage "5 nA into the summing node feeds 1% of the sensor current" -body {
    expr {abs([model_count leakage [dict merge $ideal {LEAK_LO 5e-9 LEAK_HI 5e-9}]] - 4040) <= 1}
} -result 1

test model-ron-mux "10 kOhm of ON path in series with 1 MOhm takes 1% of the current" -body {
    expr {abs([model_count ron_mux [dict merge $ideal {RON_MUX 10e3}]] - 4040) <= 1}
} -result 1

test model-leak-mux "5 nA from the mux into the summing node adds 1%, out of it takes 1%" -body {
    list [expr {abs([model_count leak_mux_in [dict merge $ideal {LEAK_MUX 5e-9}]] - 4040) <= 1}] \
        [expr {abs([model_count leak_mux_out [dict merge $ideal {LEAK_MUX -5e-9}]] - 3960) <= 1}]
} -result {1 1}

test model-cint "twice Cint, twice the count" -body {
    model_count cint [dict merge $ideal {CINT 20e-12}]
} -result 8000

test model-skew "a comparator 50 ns slower at VSTOP adds 2.5 clocks a ramp" -body {
    model_count skew [dict merge $ideal {RISE_HI_FAST 66e-9 RISE_HI_MID 110e-9 RISE_HI_SLOW 1.05e-6}]
} -result 4020

# A shorted sensor leaves the comparator high once VSTOP is selected, and an open one
# never crosses VSTART: the controller reads err_short and err_open.
test model-sensor-faults "shorted and open sensors" -body {
    set folder [file join $::runs faults]
    file mkdir $folder
    model::write_list [file join $folder list.txt] {0 1e30}
    set here [pwd]
    cd $::runs
    set text [model::icarus faults [model::parameter_macro $ideal] [list +list=[file join $folder list.txt] +ramps=2]]
    cd $here
    regexp -all -inline -line {^reading .*$} $text
} -result {{reading 0.000000e+00 0 0 1} {reading 1.000000e+30 0 1 0}}

test model-bench-ramp "bench-timed ramp of ideal blocks" -body {
    set folder [file join $::runs bench]
    file mkdir $folder
    model::write_list [file join $folder list.txt] {1e6 330e3}
    set here [pwd]
    cd $::runs
    set text [model::icarus bench [model::parameter_macro $ideal] [list +list=[file join $folder list.txt] +bench]]
    cd $here
    set ramps [model::read_ramps $text 2]
    list [near [lindex $ramps 1] 10e-6 1e-6] [near [lindex $ramps 3] 3.3e-6 1e-6]
} -result {1 1}

# SIDE BY SIDE
# Three runs, two at once: each folder's readings come back under its own name.
test side-by-side "runs in batches, each log under its folder" -body {
    set folder [file join $::runs batch]
    file mkdir $folder
    set list [file join $folder list.txt]
    model::write_list $list {1e6}
    set jobs {}
    foreach name {c10 c20 c15} cint {10e-12 20e-12 15e-12} {
        lappend jobs [list $name [model::parameter_macro [dict merge $ideal [list CINT $cint]]] [list +list=$list +ramps=8]]
    }
    set here [pwd]
    cd $::runs
    set logs [model::side_by_side $jobs 2]
    cd $here
    lmap name {c10 c20 c15} {lindex [model::read_readings [dict get $logs $name] 1] 1}
} -result {4000 8000 6000}

test side-by-side-failed "a run that does not compile fails the batch, after the others end" -body {
    set folder [file join $::runs batch]
    set list [file join $folder list.txt]
    set jobs [list [list good [model::parameter_macro $ideal] [list +list=$list +ramps=1]] \
                  [list bad "`define FELT_MODEL_PARAMS .CINT(\n" [list +list=$list +ramps=1]]]
    set here [pwd]
    cd $::runs
    set code [catch {model::side_by_side $jobs 2} message]
    cd $here
    list $code [string match "*iverilog failed*" $message] [file exists [file join $::runs good run.log]]
} -result {1 1 1}

test side-by-side-none "no runs at once fails" -body {
    model::side_by_side {} 0
} -returnCodes error -match glob -result "*0 runs at once*"

removeDirectory model_runs
cleanupTests
