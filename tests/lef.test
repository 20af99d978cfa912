package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts lefcheck.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases lef]
proc case {name} { file join $::cases $name }
set table [lefcheck::table [lefcheck::slurp [case pins.md]] felt]

# A copy of a case LEF with some text replaced, in the test's own folder
proc variant {from map} {
    set path [makeFile [string map $map [lefcheck::slurp [case $from]]] v[incr ::variants].lef]
    return $path
}
set variants 0

proc check {lef {macro felt}} {
    lefcheck::compare $::table [lefcheck::report [lefcheck::run $macro $lef]]
}

# TABLE
test table-read {ten pins with their direction and use} -body {
    list [dict size $table] [dict get $table VSS] [dict get $table CMP] [dict get $table SNS_IN]
} -result {10 {inout ground} {output signal} {inout analog}}

test table-garbled {a direction that is not one fails} -body {
    lefcheck::table [lefcheck::slurp [case pins.md]] garbled
} -returnCodes error -match glob -result {row not read: | VSS | in out | ground |}

test table-columns {a table without direction and use fails} -body {
    lefcheck::table [lefcheck::slurp [case pins.md]] nocolumns
} -returnCodes error -match glob -result {*no pin, direction and use columns}

test table-missing {no table for the macro fails} -body {
    lefcheck::table [lefcheck::slurp [case pins.md]] nokit
} -returnCodes error -result {no heading '### Pins of nokit'}

# REPORT
test report-garbled {a pin line that is not read fails} -body {
    lefcheck::report "macro felt origin 0 0 size 1 1\npin VSS INOUT"
} -returnCodes error -result {line not read: pin VSS INOUT}

test report-no-macro {a report without the macro line fails} -body {
    lefcheck::report "pin VSS INOUT GROUND"
} -returnCodes error -result {no macro line in the pin report}

# COMPARE (OpenROAD reads each case)
test lef-clean {the case LEF as the table gives it} -body {
    check [case felt_ok.lef]
} -result {}

test lef-no-use {VSS without its use is read as a signal} -body {
    check [case felt_no_use.lef]
} -result {{VSS: use signal, the table gives ground}}

test lef-direction {CMP as an input} -body {
    check [variant felt_ok.lef {"DIRECTION OUTPUT ;\n    USE SIGNAL" "DIRECTION INPUT ;\n    USE SIGNAL"}]
} -result {{CMP: direction input, the table gives output}}

test lef-missing-extra {a pin renamed is one missing and one extra} -body {
    check [variant felt_ok.lef {"PIN DLY0" "PIN DLY2" "END DLY0" "END DLY2"}]
} -result {{DLY0: missing from the LEF} {DLY2: in the LEF, not in the table}}

test lef-origin-size {an origin off (0, 0) and a width off the sites} -body {
    check [variant felt_ok.lef {"ORIGIN 0.000 0.000" "ORIGIN -1.500 0.000" "SIZE 575.460" "SIZE 575.300"}]
} -result {{origin at (-1.500, 0.000), not (0, 0)} {width 575.300 um is not a multiple of 0.46 um}}

test lef-absent {a missing LEF fails} -body {
    check [file join $cases nokit.lef]
} -returnCodes error -match glob -result {no LEF *nokit.lef}

test lef-other-macro {a LEF without the macro fails} -body {
    check [case felt_ok.lef] nokit
} -returnCodes error -match glob -result {*no macro nokit*}

# THE MACROS AS BUILT, against the README
foreach macro {felt felt4} {
    test lef-$macro "build/lef/$macro.lef against the README's table" -body {
        set lef [file join $root build lef $macro.lef]
        lefcheck::compare [lefcheck::table [lefcheck::slurp [file join $root README.md]] $macro] \
            [lefcheck::report [lefcheck::run $macro $lef]]
    } -result {}
}

cleanupTests
