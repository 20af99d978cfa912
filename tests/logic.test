package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts logic.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases logic]
set runs [makeDirectory logic_runs]

proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# LOGIC BENCH
test bench-pass "a passing run: its checks, no failure, the trimmed error" -body {
    logic::read_bench [case_text bench_pass.log]
} -result {failures 0 checks 1276 trim_err_pct 0.0991}

test bench-fail "failed checks are counted, each with its line" -body {
    logic::read_bench [case_text bench_fail.log]
} -result {failures 4 checks 1276 trim_err_pct 0.8920}

test bench-stopped "a bench stopped by its watchdog reads its failure, and no trimmed error" -body {
    logic::read_bench [case_text bench_stopped.log]
} -result {failures 1 checks 97}

test bench-empty "no output fails" -body {
    logic::read_bench ""
} -returnCodes error -match glob -result "*logic bench printed no summary*"

test bench-cut "a run cut before its summary fails" -body {
    set text [case_text bench_pass.log]
    logic::read_bench [string range $text 0 [string first "summary" $text]-1]
} -returnCodes error -match glob -result "*printed no summary*"

test bench-two-summaries "two summaries fail" -body {
    logic::read_bench "[case_text bench_pass.log]summary checks=3 failures=0\n"
} -returnCodes error -match glob -result "*2 summaries*"

test bench-garbled-count "a count that is no number fails" -body {
    logic::read_bench "summary checks=12x6 failures=0 trim_err_pct=0.1"
} -returnCodes error -match glob -result "*garbled summary*"

test bench-garbled-field "a missing field fails" -body {
    logic::read_bench "summary checks=1276 trim_err_pct=0.1"
} -returnCodes error -match glob -result "*garbled summary*"

test bench-garbled-trim "a trimmed error that is no number fails" -body {
    logic::read_bench "summary checks=1276 failures=0 trim_err_pct=nan"
} -returnCodes error -match glob -result "*no number*"

test bench-unlisted "failures without their lines fail" -body {
    logic::read_bench [string map {"failures=0" "failures=2"} [case_text bench_pass.log]]
} -returnCodes error -match glob -result "*0 failed checks listed, 2 in the summary*"

test bench-unsummed "failure lines that the summary leaves out fail" -body {
    logic::read_bench "FAIL: 1M, 2 ramps: count 0\n[case_text bench_pass.log]"
} -returnCodes error -match glob -result "*1 failed checks listed, 0 in the summary*"

test bench-no-checks "a summary of no checks fails" -body {
    logic::read_bench "summary checks=0 failures=0"
} -returnCodes error -match glob -result "*0 failures of 0 checks*"

# RESET TEST
test reset-pass "every output known after reset" -body {
    logic::read_reset [case_text reset_pass.log]
} -result {unknown_outputs 0}

test reset-unknown "an output unknown at two checks counts once" -body {
    logic::read_reset [case_text reset_unknown.log]
} -result {unknown_outputs 1}

test reset-empty "no output fails" -body {
    logic::read_reset ""
} -returnCodes error -match glob -result "*reset test printed no summary*"

test reset-garbled "a garbled summary fails" -body {
    logic::read_reset "summary outputs=8 unknown_outputs=?"
} -returnCodes error -match glob -result "*garbled summary*"

test reset-unlisted "unknown outputs without their lines fail" -body {
    logic::read_reset [string map {"unknown_outputs=1" "unknown_outputs=2"} [case_text reset_unknown.log]]
} -returnCodes error -match glob -result "*1 outputs listed unknown, 2 in the summary*"

test reset-garbled-line "a garbled unknown line fails" -body {
    logic::read_reset "UNKNOWN: \nsummary outputs=8 unknown_outputs=1"
} -returnCodes error -match glob -result "*garbled line*"

# SCAN BENCH
test scan-named "the scan bench's figures are named apart from the controller's" -body {
    logic::prefixed scan_ [dict merge [logic::read_bench "summary checks=4079 failures=0\n" "scan bench"] \
        [logic::read_reset "summary outputs=11 unknown_outputs=0\n" "scan reset test"]]
} -result {scan_failures 0 scan_checks 4079 scan_unknown_outputs 0}

test scan-empty "a scan bench that prints nothing fails under its own name" -body {
    logic::read_bench "" "scan bench"
} -returnCodes error -result {logic: the scan bench printed no summary}

# RUNS
test run-internal-error "an Icarus fault in the output fails" -body {
    logic::check_run felt_logic_tb "summary checks=3 failures=0\nfinish called (1ps)internal error: 18vvp_fun_anyedge_aa: recv_object(...) not implemented"
} -returnCodes error -match glob -result "*internal error*"

test run-clean "a bench's own failure lines are no fault of the run" -body {
    logic::check_run felt_logic_tb [case_text bench_fail.log]
} -result {}

test run-missing-source "a source that does not compile fails" -body {
    set here [pwd]
    cd $::runs
    set code [catch {logic::icarus missing [list [file join $::runs no_such_bench.sv]]} message]
    cd $here
    list $code [string match "*iverilog failed on missing*" $message]
} -result {1 1}

test run-silent "a simulation that prints no summary fails" -body {
    set here [pwd]
    cd $::runs
    set source [makeFile "module silent; initial \$finish; endmodule\n" silent.sv $::runs]
    set code [catch {logic::read_bench [logic::icarus silent [list $source]]} message]
    cd $here
    list $code $message
} -result {1 {logic: the logic bench printed no summary}}

test run-fatal "a simulation that stops with an error fails" -body {
    set here [pwd]
    cd $::runs
    set source [makeFile "module fatal; initial \$fatal(1, \"stop\"); endmodule\n" fatal.sv $::runs]
    set code [catch {logic::icarus fatal [list $source]} message]
    cd $here
    list $code [string match "*vvp failed on fatal*" $message]
} -result {1 1}

removeDirectory logic_runs
cleanupTests
