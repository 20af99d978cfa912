package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set post [file join [file dirname [file normalize [info script]]] .. scripts post.tcl]

proc write_table {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows { puts $handle $row }
    close $handle
}

# Rows of a table whose columns step at the given instants (us), with 1 ns edges.
# events: {time_us column value ...}, in time order; end_us closes the table.
proc step_rows {columns initial events end_us} {
    array set now {}
    foreach column $columns value $initial { set now($column) $value }
    set rows {}
    foreach {t column value} $events {
        set row [expr {$t * 1e-6}]
        foreach c $columns { append row " $now($c)" }
        lappend rows $row
        set now($column) $value
        set row [expr {$t * 1e-6 + 1e-9}]
        foreach c $columns { append row " $now($c)" }
        lappend rows $row
    }
    set row [expr {$end_us * 1e-6}]
    foreach c $columns { append row " $now($c)" }
    lappend rows $row
    return $rows
}

# Runs post.tcl in a folder of its own; returns {exit-code output}.
proc run_post {folder args} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_VDDD) 1.8
    set code [catch {exec tclsh $::post {*}$args 2>@1} output]
    return [list $code $output]
}

# FILE
test slurp-known "a file's whole text" -body {
    set path [makeFile "first\nsecond" slurp.txt]
    measure::slurp $path report
} -result "first\nsecond\n"

test slurp-missing "a missing file fails, naming what it is" -body {
    measure::slurp [file join [temporaryDirectory] none.rpt] report
} -returnCodes error -match glob -result {missing report *none.rpt}

# CROSSINGS
test crossing-rise "interpolated rising crossing" -body {
    measure::crossings {0 1 2 3} {0 1 2 3} 1.5 rise
} -result 1.5

test crossing-fall-not-rise "a falling edge is not a rising one" -body {
    list [measure::crossings {0 1 2} {2 0 2} 1 rise] [measure::crossings {0 1 2} {2 0 2} 1 fall]
} -result {1.5 0.5}

test crossing-bad-edge "an unknown edge fails" -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result "*rise or fall*"

# RAMP WINDOW
# cmp rises at 1.0 us (start), falls after sel rises at 2 us, rises again at 11.0 us (stop).
proc window_table {} {
    set rows {}
    foreach t {0 0.9 1.0 1.1 2.0 2.01 2.1 2.2 10.9 11.0 11.1 12} \
            cmp {0 0 0.9 1.8 1.8 1.8 1.8 0 0 0.9 1.8 1.8} \
            sel {0 0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8} {
        lappend rows "[expr {$t * 1e-6}] $cmp $sel"
    }
    return $rows
}

test window-known "ramp between the start and stop crossings" -body {
    write_table [file join [temporaryDirectory] w.dat] " time v(cmp) v(sel)" [window_table]
    format %.4f [expr {[measure::ramp_window [measure::read_table [file join [temporaryDirectory] w.dat]] 0.9] * 1e6}]
} -result 10.0000

test window-no-stop "a missing stop crossing fails" -body {
    write_table [file join [temporaryDirectory] w2.dat] " time v(cmp) v(sel)" [lrange [window_table] 0 8]
    measure::ramp_window [measure::read_table [file join [temporaryDirectory] w2.dat]] 0.9
} -returnCodes error -match glob -result "*no stop crossing*"

# SHIFT
test shift-both-orders "worst shift, larger one first or last" -body {
    list [format %.3f [measure::worst_shift_pct 10.0 {10.2 9.9}]] [format %.3f [measure::worst_shift_pct 10.0 {9.9 10.2}]]
} -result {2.000 2.000}

test shift-sign "a shorter ramp counts as much as a longer one" -body {
    format %.3f [measure::worst_shift_pct 10.0 {9.7}]
} -result 3.000

# TABLES
test table-missing "a missing table fails" -body {
    measure::read_table [file join [temporaryDirectory] none.dat]
} -returnCodes error -match glob -result "*no table*"

test table-garbled "a garbled value fails" -body {
    write_table [file join [temporaryDirectory] g.dat] " time v(cmp)" {"0 0" "1e-6 nan?"}
    measure::read_table [file join [temporaryDirectory] g.dat]
} -returnCodes error -match glob -result "*is no number*"

test table-short-row "a short row fails" -body {
    write_table [file join [temporaryDirectory] s.dat] " time v(cmp) v(sel)" {"0 0 0" "1e-6 1"}
    measure::read_table [file join [temporaryDirectory] s.dat]
} -returnCodes error -match glob -result "*has 2 values*"

# AVERAGE
test average-known "mean of a ramp over part of it" -body {
    measure::average {0 1 2 3 4} {0 1 2 3 4} 1 3
} -result 2.0

# LOOP GAIN
# T(f) = 100 / (1 + j f / 1 kHz): crossover near 99.995 kHz with 90.6 degrees of margin.
# B and C are built from T for a probe into a gate (Ti infinite, so C = 0 and B = T / (1 + T)).
proc single_pole {} {
    set frequencies {}
    set gains {}
    for {set k 0} {$k <= 60} {incr k} {
        set f [expr {10.0 ** (2 + $k / 10.0)}]
        set t [list [expr {100.0 / (1 + ($f / 1e3) ** 2)}] [expr {-100.0 * ($f / 1e3) / (1 + ($f / 1e3) ** 2)}]]
        set b [measure::cdiv $t [list [expr {1 + [lindex $t 0]}] [lindex $t 1]]]
        lappend frequencies $f
        lappend gains [measure::loop_gain $b {0 0}]
    }
    return [list $frequencies $gains]
}

test loop-gain-toy "Tian's T from B and C of a resistive loop" -body {
    # B and C as ngspice gave them at DC for a -100 amplifier, 1 kOhm out, 10 kOhm in
    format %.1f [lindex [measure::loop_gain {0.9901088 0} {9.891197e-4 0}] 0]
} -result 90.9

test phase-margin-single-pole "single pole: 90 degrees and 100 kHz" -body {
    lassign [single_pole] frequencies gains
    lassign [measure::phase_margin $frequencies $gains] ugf margin
    list [format %.0f [expr {$ugf / 1e3}]] [format %.0f $margin]
} -result {100 91}

test phase-margin-sign "an inverted loop fails" -body {
    lassign [single_pole] frequencies gains
    set inverted {}
    foreach gain $gains { lappend inverted [list [expr {-[lindex $gain 0]}] [expr {-[lindex $gain 1]}]] }
    measure::phase_margin $frequencies $inverted
} -returnCodes error -match glob -result "*does not feed back negatively*"

# A loop gain that turns from +30 degrees through +180 at a gain of 100 and crosses
# 1 at +260 degrees (that is -100): 80 degrees of margin.
test phase-margin-past-180 "phase turned past 180 degrees below the crossover" -body {
    set frequencies {}
    set gains {}
    foreach f {10 100 1e3 1e4 1e5 1e6 1e7} magnitude {2 10 100 100 10 2 0.5} phase {30 90 150 190 230 250 270} {
        lappend frequencies $f
        lappend gains [list [expr {$magnitude * cos($phase * acos(-1) / 180)}] [expr {$magnitude * sin($phase * acos(-1) / 180)}]]
    }
    format %.1f [lindex [measure::phase_margin $frequencies $gains] 1]
} -result 80.0

test phase-margin-lag "a lagging loop: 180 less the lag at the crossover" -body {
    # 2 at -90 degrees, then 0.5 at -130: the crossover lies halfway, at -110
    format %.1f [lindex [measure::phase_margin {1 10 100} {{10 0} {0 -2} {-0.3213938 -0.3830222}}] 1]
} -result 70.0

test phase-margin-no-crossing "a loop gain below 1 fails" -body {
    measure::phase_margin {1 10} {{0.5 0} {0.4 0}}
} -returnCodes error -match glob -result "*never falls through 1*"

# POST
test post-convert "count and ramp time from the bits" -body {
    set folder [makeDirectory convert]
    # done rises at 20 us with the count at 1000 (1 mV); err flags low
    write_table [file join $folder convert.dat] " time v(done) v(count) v(erro) v(errs) i(vref)" \
        {"0 0 0 0 0 -20e-6" "20e-6 0 1e-3 0 0 -20e-6" "20.001e-6 1.8 1e-3 0 0 -20e-6" "21e-6 1.8 1e-3 0 0 -20e-6"}
    lindex [run_post $folder convert 2] 1
} -result "count = 1000\nerr_open = 0\nerr_short = 0\nt_ramp_us = 10\nr_read_kohm = 1000\niref_ua = 20"

test post-demo "count and flags of the demo's reading, an open flag raised" -body {
    set folder [makeDirectory demo]
    write_table [file join $folder demo.dat] " time v(done) v(count) v(erro) v(errs)" \
        {"0 0 0 0 0" "20e-6 0 5.25e-3 1.8 0" "20.001e-6 1.8 5.25e-3 1.8 0" "20.1e-6 1.8 5.25e-3 1.8 0"}
    lindex [run_post $folder demo] 1
} -result "count = 5250\nerr_open = 1\nerr_short = 0"

test post-demo-two "a demo table with two readings fails" -body {
    set folder [makeDirectory demo2]
    write_table [file join $folder demo.dat] " time v(done) v(count) v(erro) v(errs)" \
        {"0 0 0 0 0" "5e-6 0 1e-4 0 0" "5.001e-6 1.8 1e-4 0 0" "6e-6 0 0 0 0" "9e-6 0 2e-4 0 0" "9.001e-6 1.8 2e-4 0 0" "10e-6 1.8 2e-4 0 0"}
    lindex [run_post $folder demo] 0
} -result 1

test post-convert-no-done "a reading that never ends fails" -body {
    set folder [makeDirectory convert2]
    write_table [file join $folder convert.dat] " time v(done) v(count) v(erro) v(errs) i(vref)" {"0 0 0 0 0 0" "21e-6 0 1e-3 0 0 0"}
    lindex [run_post $folder convert 2] 0
} -result 1

# Two readings. 100 kOhm x 2: windows 1.01 us each (analog +1%), count 100 (no count
# error, 0.99% quantisation); 20 MOhm x 1: window 200.5 us, count 10020 (0.2%, 0.0499%).
# The second release comes while the comparator is still high.
proc span_rows {} {
    step_rows {done count start rst sel cmp i(vdda)} {0 0 0 1.8 0 0 -1e-4} {
        1.0 start 1.8   1.5 rst 0   2.0 cmp 1.8   2.1 sel 1.8   2.2 cmp 0   3.01 cmp 1.8
        3.05 rst 1.8   3.5 sel 0   3.9 rst 0   3.95 cmp 0   4.0 cmp 1.8   4.1 sel 1.8   4.2 cmp 0   5.01 cmp 1.8
        5.05 rst 1.8   5.2 count 100e-6   5.3 done 1.8   5.5 sel 0   5.6 cmp 0   6.0 start 0
        8.0 start 1.8   8.5 done 0   8.6 count 0   9.0 rst 0   10.0 cmp 1.8   10.1 sel 1.8
        10.2 cmp 0   210.5 cmp 1.8   210.6 rst 1.8   210.7 count 10020e-6   210.8 done 1.8
    } 212
}

test post-span "count error, analog window and quantisation of both readings" -body {
    set folder [makeDirectory span]
    write_table [file join $folder span.dat] " time v(done) v(count) v(start) v(rst) v(sel) v(cmp) i(vdda)" [span_rows]
    lindex [run_post $folder span span.dat 100e3:2 20e6:1] 1
} -result "count_100k = 100\nerr_100k_pct = 0\nwindow_100k_ns = 1010\nanalog_100k_pct = 1\nquant_100k_pct = 0.990099\ncount_20meg = 10020\nerr_20meg_pct = 0.2\nwindow_20meg_ns = 200500\nanalog_20meg_pct = 0.25\nquant_20meg_pct = 0.0498753\nerr_pct = 0.2\nquant_pct = 0.990099\nidd_ua = 100\nreleases = 3\nearly_releases = 1"

test post-span-ramps "a reading with fewer ramps than asked fails" -body {
    set folder [makeDirectory span2]
    write_table [file join $folder span.dat] " time v(done) v(count) v(start) v(rst) v(sel) v(cmp) i(vdda)" [span_rows]
    lindex [run_post $folder span span.dat 100e3:4 20e6:1] 0
} -result 1

test post-span-table "the table named, not another bench's" -body {
    set folder [makeDirectory span3]
    write_table [file join $folder span.dat] " time v(done) v(count) v(start) v(rst) v(sel) v(cmp) i(vdda)" [span_rows]
    lindex [run_post $folder span release.dat 100e3:2 20e6:1] 0
} -result 1

test windows-known "every ramp of a reading, and none outside it" -body {
    set table [step_rows {sel cmp} {0 0} {1.0 cmp 1.8 1.1 sel 1.8 1.2 cmp 0 2.0 cmp 1.8 3.0 sel 0 3.1 cmp 0
        4.0 cmp 1.8 4.1 sel 1.8 4.2 cmp 0 4.75 cmp 1.8} 5]
    write_table [file join [makeDirectory windows] ws.dat] " time v(sel) v(cmp)" $table
    set data [measure::read_table [file join [makeDirectory windows] ws.dat]]
    list [lmap w [measure::ramp_windows $data 0.9 0 5e-6] {format %.3f [expr {$w * 1e6}]}] \
         [lmap w [measure::ramp_windows $data 0.9 3.5e-6 5e-6] {format %.3f [expr {$w * 1e6}]}]
} -result {{1.000 0.750} 0.750}

test windows-none "no ramp in the interval fails" -body {
    set data [measure::read_table [file join [makeDirectory windows] ws.dat]]
    measure::ramp_windows $data 0.9 6e-6 7e-6
} -returnCodes error -match glob -result "*no ramp*"

test post-shift-orders "worst ramp shift whichever table holds it" -body {
    set folder [makeDirectory shift]
    foreach name {a b c} stop {11.0 11.05 10.98} {
        set rows {}
        foreach t [list 0 0.9 1.0 1.1 2.0 2.01 2.1 2.2 [expr {$stop - 0.1}] $stop [expr {$stop + 0.1}] 12] \
                cmp {0 0 0.9 1.8 1.8 1.8 1.8 0 0 0.9 1.8 1.8} sel {0 0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8} {
            lappend rows "[expr {$t * 1e-6}] $cmp $sel"
        }
        write_table [file join $folder $name.dat] " time v(cmp) v(sel)" $rows
    }
    list [lindex [run_post $folder shift a.dat b.dat c.dat] 1] [lindex [split [lindex [run_post $folder shift a.dat c.dat b.dat] 1] \n] end]
} -result "{t_a_us = 10\nt_b_us = 10.05\nt_c_us = 9.98\nshift_pct = 0.5} {shift_pct = 0.5}"

test post-flags "wrong flags are counted" -body {
    set folder [makeDirectory flags]
    write_table [file join $folder sensorfault.dat] " time v(done) v(erro) v(errs)" \
        {"0 0 0 0" "5e-6 0 0 1.8" "5.001e-6 1.8 0 1.8" "10e-6 0 0 0" "20e-6 0 0 0" "20.001e-6 1.8 0 0" "21e-6 1.8 0 0"}
    lindex [run_post $folder flags shorted:0:1 open:1:0] 1
} -result "shorted_err_open = 0\nshorted_err_short = 1\nopen_err_open = 0\nopen_err_short = 0\nmisread_flags = 1"

test post-leakage-orders "worst leakage whichever source carries it" -body {
    set folder [makeDirectory leakage]
    write_table [file join $folder leakage.dat] " i(va) i(vb) v(vg_tap) v(xa.vg) v(xb.vg)" {"3e-12 -5e-12 0.7 0.7012 0.6995"}
    list [lindex [split [lindex [run_post $folder leakage leakage.dat i(va) i(vb)] 1] \n] end] \
         [lindex [split [lindex [run_post $folder leakage leakage.dat i(vb) i(va)] 1] \n] end]
} -result {{ileak_pa = 5} {ileak_pa = 5}}

test post-leakage-tap "a rig's VG 6 mV under the tap fails, 1.2 mV passes" -body {
    set folder [makeDirectory leakage_tap]
    write_table [file join $folder good.dat] " i(va) v(vg_tap) v(xa.vg)" {"3e-12 0.7 0.7012"}
    write_table [file join $folder low.dat] " i(va) v(vg_tap) v(xa.vg)" {"3e-12 0.7 0.694"}
    list [lindex [split [lindex [run_post $folder leakage good.dat i(va)] 1] \n] 0] \
         [lindex [run_post $folder leakage low.dat i(va)] 0]
} -result {{vg_off_mv = 1.2} 1}

test post-leakage-no-vg "a table without the rigs' VG fails" -body {
    set folder [makeDirectory leakage_no_vg]
    write_table [file join $folder leakage.dat] " i(va) v(vg_tap)" {"3e-12 0.7"}
    lindex [run_post $folder leakage leakage.dat i(va)] 0
} -result 1

test post-startup "current after the ramp over the operating point's" -body {
    set folder [makeDirectory startup]
    write_table [file join $folder startup_op.dat] " i(vpn)" {"-1e-6"}
    write_table [file join $folder fast.dat] " time i(vpn)" {"0 0" "1e-6 -0.5e-6" "20e-6 -0.96e-6" "22e-6 -0.98e-6" "30e-6 -0.99e-6"}
    lindex [run_post $folder startup fast.dat:1e-6:20e-6] 1
} -result "i_bias_ua = 1\nstart_ratio = 0.97"

test post-startup-held "highest VDDA while held, not after its ramp" -body {
    set folder [makeDirectory startup2]
    write_table [file join $folder startup_op.dat] " i(vpn)" {"-1e-6"}
    write_table [file join $folder late.dat] " time i(vpn) v(vdda)" \
        {"0 0 0.01" "10e-6 0 0.3" "19e-6 0 0.02" "20e-6 0 0.02" "21e-6 -0.5e-6 1.8" "41e-6 -1.01e-6 1.8"}
    lindex [run_post $folder startup late.dat:21e-6:20e-6:20e-6] 1
} -result "i_bias_ua = 1\nstart_ratio = 1.01\nvdda_held_v = 0.3"

# Two loops, T = 100 / ((1 + j f / 1 kHz)(1 + j f / F2)), written as Tian's B with C = 0;
# F2 = 100 kHz leaves 52.6 degrees, F2 = 1 MHz 84.9.
proc stability_tables {folder order} {
    set rows_v {}
    set rows_i {}
    for {set k 0} {$k <= 70} {incr k} {
        set f [expr {10.0 ** (1 + $k / 10.0)}]
        set row_v $f
        set row_i $f
        foreach f2 $order {
            set t [measure::cdiv {100 0} [list [expr {1 - $f * $f / (1e3 * $f2)}] [expr {$f / 1e3 + $f / $f2}]]]
            set b [measure::cdiv $t [list [expr {1 + [lindex $t 0]}] [lindex $t 1]]]
            append row_v " [lindex $b 0] [lindex $b 1]"
            append row_i " 0 0"
        }
        lappend rows_v $row_v
        lappend rows_i $row_i
    }
    set header " frequency real(p1) imag(p1) real(p2) imag(p2)"
    write_table [file join $folder stability_v.dat] $header $rows_v
    write_table [file join $folder stability_i.dat] $header $rows_i
    stability_op $folder 0.7 0.2
}

# The rigs' operating point: VG and SNS_DRV of rigs xp1 and xp2 against taps at 0.7 and 0.2 V
proc stability_op {folder vg drive} {
    write_table [file join $folder stability_op.dat] \
        " v(vg_tap) v(vsr_tap) v(xp1.vg) v(xp2.vg) v(xp1.sns_drv) v(xp2.sns_drv)" \
        [list "0.7 0.2 0.7 $vg 0.2 $drive"]
}

test post-stability-orders "worst margin of two probes, whichever holds it" -body {
    set worst {}
    foreach order {{1e5 1e6} {1e6 1e5}} name {first second} {
        set folder [makeDirectory stability_$name]
        stability_tables $folder $order
        set lines [split [lindex [run_post $folder stability p1:a:pm_deg p2:b:pm_deg] 1] \n]
        lappend worst [format %.0f [lindex [lindex $lines end] end]]
    }
    set worst
} -result {53 53}

test post-stability-op "worst offsets of VG and SNS_DRV from their taps" -body {
    set folder [makeDirectory stability_op]
    stability_tables $folder {1e5 1e6}
    stability_op $folder 0.6975 0.2031
    lrange [split [lindex [run_post $folder stability p1:a:pm_deg p2:b:pm_deg] 1] \n] 0 1
} -result {{vg_off_mv = 2.5} {sns_drv_off_mv = 3.1}}

test post-stability-op-off "SNS_DRV 6 mV off VSR, or VG 6 mV off its tap, fails" -body {
    set folder [makeDirectory stability_off]
    stability_tables $folder {1e5 1e6}
    stability_op $folder 0.7 0.194
    set drive [lindex [run_post $folder stability p1:a:pm_deg p2:b:pm_deg] 0]
    stability_op $folder 0.706 0.2
    list $drive [lindex [run_post $folder stability p1:a:pm_deg p2:b:pm_deg] 0]
} -result {1 1}

test post-stability-op-missing "a missing operating-point table fails" -body {
    set folder [makeDirectory stability_no_op]
    stability_tables $folder {1e5 1e6}
    file delete [file join $folder stability_op.dat]
    lindex [run_post $folder stability p1:a:pm_deg p2:b:pm_deg] 0
} -result 1

test post-stability-missing "a missing table fails" -body {
    lindex [run_post [makeDirectory stability] stability i1:int:pm_deg] 0
} -result 1

test mim-known "plate-to-plate capacitance in both node orders, not the substrate's" -body {
    measure::plate_extra_ff [file join $cases mim unit.spice]
} -result 27.75

test mim-two "a netlist with two MIM devices fails" -body {
    catch {measure::plate_extra_ff [file join $cases mim two_units.spice]}
} -result 1

test mim-garbled "a capacitance without its unit fails" -body {
    catch {measure::plate_extra_ff [file join $cases mim garbled.spice]}
} -result 1

test mim-missing "a missing netlist fails" -body {
    catch {measure::plate_extra_ff [file join $cases mim none.spice]}
} -result 1

# INTERVALS
test intervals-known "high intervals, one from the start and one open at the end" -body {
    measure::intervals {0 1 2 3 4 5 6} {1.8 1.8 0 0 1.8 1.8 1.8} 0.9
} -result {{0 1.5} {3.5 6}}

test intervals-none "a signal that never rises has no interval" -body {
    measure::intervals {0 1 2} {0 0 0} 0.9
} -result {}

# CROSSTALK
# Ramps of 10, 10.004 and 9.99 us: shifts 0.04% and 0.1% against the first.
proc shift_table {folder name stop} {
    set rows {}
    foreach t [list 0 0.9 1.0 1.1 2.0 2.01 2.1 2.2 [expr {$stop - 0.1}] $stop [expr {$stop + 0.1}] 12] \
            cmp {0 0 0.9 1.8 1.8 1.8 1.8 0 0 0.9 1.8 1.8} sel {0 0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8} {
        lappend rows "[expr {$t * 1e-6}] $cmp $sel"
    }
    write_table [file join $folder $name] " time v(cmp) v(sel)" $rows
}

test post-shifts "each group against its own reference" -body {
    set folder [makeDirectory shifts]
    foreach name {open.dat parked.dat masked.dat} stop {11.0 11.004 10.99} { shift_table $folder $name $stop }
    lindex [run_post $folder shifts shift_pct=open.dat,parked.dat masked_shift_pct=open.dat,masked.dat] 1
} -result "t_open_us = 10\nt_parked_us = 10.004\nshift_pct = 0.04\nt_masked_us = 9.99\nmasked_shift_pct = 0.1"

test post-shifts-garbled "a group without its figure fails" -body {
    lindex [run_post [makeDirectory shifts] shifts open.dat,parked.dat] 0
} -result 1

test post-shifts-missing "a missing table fails" -body {
    lindex [run_post [makeDirectory shifts] shifts shift_pct=open.dat,none.dat] 0
} -result 1

# SCAN
# Two scans; the first reads 100k, 330k, 1M and 2.2M as 50, 168 (+1.8%), 500 and 1100
# counts; the second draws 20 uA for 0.6 us and 100 uA for 9.4 us between its start and end (95.2 uA).
proc scan_rows {counts flags} {
    set columns {done start count0 count1 count2 count3 erro0 erro1 erro2 erro3 errs0 errs1 errs2 errs3 i(vdda)}
    set events [list 1.0 start 1.8 1.5 start 0]
    foreach k {0 1 2 3} count $counts { lappend events [expr {10.0 + $k * 0.1}] count$k [expr {$count * 1e-6}] }
    foreach {column value} $flags { lappend events 10.5 $column $value }
    lappend events 11.0 done 1.8 20.0 start 1.8 20.5 start 0 20.6 i(vdda) -1e-4 29.0 done 0 30.0 done 1.8
    return [step_rows $columns {0 0 0 0 0 0 0 0 0 0 0 0 0 0 -2e-5} $events 31]
}
set scan_header " time v(done) v(start) v(count0) v(count1) v(count2) v(count3) v(erro0) v(erro1) v(erro2) v(erro3) v(errs0) v(errs1) v(errs2) v(errs3) i(vdda)"

test post-scan "counts against N R C, no misread, current over the second scan" -body {
    set folder [makeDirectory scan]
    write_table [file join $folder scan4.dat] $::scan_header [scan_rows {50 168 500 1100} {}]
    lindex [run_post $folder scan scan4.dat 100e3,330e3,1e6,2.2e6] 1
} -match regexp -result {^count_ch0 = 50\nerr_ch0_pct = 0\ncount_ch1 = 168\nerr_ch1_pct = 1\.8\d*\n.*err_pct = 1\.8\d*\nmisread_channels = 0\nidd_ua = 95\.2\d*$}

test post-scan-swapped "two channels' counts swapped and a flag raised are misreads" -body {
    set folder [makeDirectory scan2]
    write_table [file join $folder scan4.dat] $::scan_header [scan_rows {165 50 500 1100} {errs3 1.8}]
    lindex [split [lindex [run_post $folder scan scan4.dat 100e3,330e3,1e6,2.2e6] 1] \n] end-1
} -result {misread_channels = 3}

test post-scan-one "a table with one scan fails" -body {
    set folder [makeDirectory scan3]
    write_table [file join $folder scan4.dat] $::scan_header \
        [step_rows {done start count0 count1 count2 count3 erro0 erro1 erro2 erro3 errs0 errs1 errs2 errs3 i(vdda)} \
             {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0} {1.0 start 1.8 11.0 done 1.8} 12]
    lindex [run_post $folder scan scan4.dat 100e3,330e3,1e6,2.2e6] 0
} -result 1

test post-scan-sensors "three sensors are not a scan of four" -body {
    lindex [run_post [makeDirectory scan] scan scan4.dat 100e3,330e3,1e6] 0
} -result 1

# PARKED SHORT
# Channel 0 read three times: windows of 10, 10.1 and 10.003 us.
proc parked_rows {flags} {
    set columns {on0 sel cmp done erro0 erro1 erro2 erro3 errs0 errs1 errs2 errs3 fm0 fm1 fm2 fm3}
    set events {}
    foreach begin {1 20 50} length {10 10.1 10.003} {
        lappend events $begin on0 1.8 [expr {$begin + 0.5}] cmp 1.8 [expr {$begin + 0.6}] sel 1.8 \
            [expr {$begin + 0.7}] cmp 0 [expr {$begin + 0.5 + $length}] cmp 1.8 \
            [expr {$begin + 0.6 + $length}] sel 0 [expr {$begin + 0.7 + $length}] cmp 0 \
            [expr {$begin + 0.8 + $length}] on0 0
        if {$begin == 1} { lappend events 15 done 1.8 16 done 0 }
    }
    foreach {column value} $flags { lappend events 62 $column $value }
    lappend events 63 done 1.8
    return [step_rows $columns {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0} $events 64]
}
set parked_header " time v(on0) v(sel) v(cmp) v(done) v(erro0) v(erro1) v(erro2) v(erro3) v(errs0) v(errs1) v(errs2) v(errs3) v(fm0) v(fm1) v(fm2) v(fm3)"

test post-parked "the repeat against the clean reading, channel 2 flagged" -body {
    set folder [makeDirectory parked]
    write_table [file join $folder parked_short.dat] $::parked_header [parked_rows {errs2 1.8 fm2 1.8}]
    lindex [run_post $folder parked parked_short.dat] 1
} -match regexp -result {^t_clean_us = 10\nt_first_us = 10\.1\nt_repeat_us = 10\.003\nfirst_shift_pct = 1\nshift_pct = 0\.03\d*\nmisread_flags = 0$}

test post-parked-flags "a missing short flag and a wrong open flag are counted" -body {
    set folder [makeDirectory parked2]
    write_table [file join $folder parked_short.dat] $::parked_header [parked_rows {fm2 1.8 erro1 1.8}]
    lindex [split [lindex [run_post $folder parked parked_short.dat] 1] \n] end
} -result {misread_flags = 2}

test post-parked-two "channel 0 read twice, not three times, fails" -body {
    set folder [makeDirectory parked3]
    write_table [file join $folder parked_short.dat] " time v(on0) v(sel) v(cmp) v(done)" \
        [step_rows {on0 sel cmp done} {0 0 0 0} {1 on0 1.8 2 on0 0 3 on0 1.8 4 on0 0 5 done 1.8} 6]
    lindex [run_post $folder parked parked_short.dat] 0
} -result 1

test post-unknown "an unknown bench fails" -body {
    lindex [run_post [temporaryDirectory] nobench] 0
} -result 1

removeFile w.dat
removeFile w2.dat
removeFile g.dat
removeFile s.dat
cleanupTests
