# The datasheet's plots, from the run folders of a whole `signoff run` and of the
# leakage sweep that `make plots` runs; gnuplot draws them into doc/plots.
# Usage: tclsh scripts/plots.tcl RUN LEAKAGE OUT
source [file join [file dirname [info script]] measure.tcl]

lassign $argv run leakage out
if {$out eq ""} {
    puts stderr "usage: plots.tcl RUN LEAKAGE OUT"
    exit 2
}
set corners {tt ss_cold ff_hot}
set extremes {cold_low cold_high hot_low hot_high}
set data [file join $out data]
file mkdir $data

# A printed figure, name = number, from a log
proc figure {path name} {
    if {![regexp -line "^$name = (\[-0-9.eE+]+)\$" [measure::slurp $path "plot input"] -> value]} {
        error "plots: no $name in $path"
    }
    return $value
}

proc write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc gnuplot {script} {
    exec gnuplot << $script
}

set style {
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set grid
set key top left
}

# COUNT AND TRIMMED ERROR (model)
# Each sweep's run.log has 'reading OHMS COUNT ERR_OPEN ERR_SHORT'; the trim is
# count = a R + b, R in MOhm, as the model bench printed it.
set error_plots {}
foreach corner $corners {
    set folder [file join $run spec model $corner]
    set a [figure [file join $folder command.log] trim_a_per_mohm]
    set b [figure [file join $folder command.log] trim_b]
    foreach extreme $extremes {
        set rows {}
        set count_rows {}
        foreach {- ohms count - -} [regexp -all -inline -line {^reading (\S+) (\S+) (\S+) (\S+)$} \
                [measure::slurp [file join $folder sweep_$extreme run.log] "plot input"]] {
            set mohm [expr {$ohms / 1e6}]
            lappend rows "$ohms [expr {(($count - $b) / $a - $mohm) / $mohm * 100.0}]"
            lappend count_rows "$ohms $count"
        }
        if {[llength $rows] < 200} { error "plots: $corner $extreme holds [llength $rows] readings" }
        write [file join $data error_${corner}_$extreme.txt] $rows
        write [file join $data count_${corner}_$extreme.txt] $count_rows
        lappend error_plots "'$data/error_${corner}_$extreme.txt' with lines title '$corner, [string map {_ {, }} $extreme]'"
    }
}
gnuplot "$style
set output '$out/trimmed_error.png'
set logscale x
set xlabel 'sensor resistance (Ohm)'
set ylabel 'trimmed error of reading (%)'
set yrange \[-1.5:1.5\]
set key bottom right font ',8'
plot [join $error_plots ,]"
gnuplot "$style
set output '$out/count.png'
set logscale xy
set xlabel 'sensor resistance (Ohm)'
set ylabel 'count, 32 ramps'
plot '$data/count_tt_cold_low.txt' with lines title 'tt, -40 C, 1.62 V', '$data/count_tt_hot_high.txt' with lines title 'tt, 105 C, 1.98 V'"

# RIPPLE SHIFT BY PHASE (extracted core)
set ripple_plots {}
foreach corner $corners {
    set log [file join $run spec ripple $corner post.log]
    set reference [figure $log t_ripple_none_us]
    set rows {}
    foreach phase {0 25 50 75} {
        lappend rows "$phase [expr {([figure $log t_ripple_${phase}_us] - $reference) / $reference * 100.0}]"
    }
    write [file join $data ripple_$corner.txt] $rows
    lappend ripple_plots "'$data/ripple_$corner.txt' with linespoints title '$corner'"
}
gnuplot "$style
set output '$out/ripple_phase.png'
set xlabel 'ripple phase (ns of the 100 ns period)'
set ylabel '1 MOhm ramp shift (%)'
set yrange \[-0.5:0.5\]
plot [join $ripple_plots ,], 0.1 with lines dashtype 2 title 'stretch', -0.1 with lines dashtype 2 notitle"

# LOOP GAINS (extracted core), Tian's probes at tt
set voltages [measure::read_table [file join $run spec stability tt stability_v.dat]]
set currents [measure::read_table [file join $run spec stability tt stability_i.dat]]
set frequencies [measure::column $voltages frequency]
foreach probe {i1 b1} {
    set rows {}
    foreach f $frequencies vr [measure::column $voltages real($probe)] vi [measure::column $voltages imag($probe)] \
            cr [measure::column $currents real($probe)] ci [measure::column $currents imag($probe)] {
        lassign [measure::loop_gain [list $vr $vi] [list $cr $ci]] tr ti
        lappend rows "$f [expr {20.0 * log10(hypot($tr, $ti))}] [expr {atan2($ti, $tr) * 180.0 / acos(-1)}]"
    }
    write [file join $data loop_$probe.txt] $rows
}
gnuplot "$style
set output '$out/loop_gain.png'
set logscale x
set xlabel 'frequency (Hz)'
set ylabel 'loop gain (dB)'
set y2label 'phase (deg)'
set y2tics
set ytics nomirror
set y2range \[-180:180\]
set key top right
plot '$data/loop_i1.txt' using 1:2 with lines title 'integrator, 100 kOhm, OUT 0.75 V', \
     '$data/loop_i1.txt' using 1:3 axes x1y2 with lines dashtype 2 title 'its phase', \
     '$data/loop_b1.txt' using 1:2 with lines title 'buffer, 100 kOhm', \
     '$data/loop_b1.txt' using 1:3 axes x1y2 with lines dashtype 2 title 'its phase'"

# BIAS START-UP (schematic bias), 1 us supply ramp
set startup_plots {}
foreach corner $corners {
    set table [measure::read_table [file join $run spec startup $corner startup_fast.dat]]
    set rows {}
    foreach t [measure::column $table time] i [measure::column $table i(vpn)] {
        lappend rows "[expr {$t * 1e6}] [expr {abs($i) * 1e6}]"
    }
    write [file join $data startup_$corner.txt] $rows
    lappend startup_plots "'$data/startup_$corner.txt' with lines title '$corner'"
}
gnuplot "$style
set output '$out/startup.png'
set xlabel 'time (us), VDDA from 0 V in 1 us'
set ylabel 'bias unit current (uA)'
set xrange \[0:25\]
plot [join $startup_plots ,]"

# LEAKAGE AGAINST TEMPERATURE (extracted core)
set rows {}
foreach folder [glob -directory [file join $leakage spec leakage] tt_temp_*] {
    regexp {tt_temp_(-?[0-9.]+)$} $folder -> temp
    lappend rows [list $temp [figure [file join $folder post.log] ileak_pa]]
}
if {[llength $rows] < 3} { error "plots: the leakage sweep holds [llength $rows] temperatures" }
write [file join $data leakage.txt] [lmap row [lsort -real -index 0 $rows] {join $row " "}]
gnuplot "$style
set output '$out/leakage.png'
set logscale y
set xlabel 'temperature (C)'
set ylabel 'summing-node leakage (pA)'
plot '$data/leakage.txt' with linespoints title 'tt, switch open, worst of OUT 0.75 and 1.25 V'"

file delete -force $data
puts "plots: wrote count, trimmed_error, ripple_phase, loop_gain, startup and leakage into $out"
