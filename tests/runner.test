package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests runner.tcl]
set cases [file join $root tests cases]

set summary "demo.test:\tTotal\t3\tPassed\t1\tSkipped\t0\tFailed\t2"
set two_failures "==== demo-1.2 FAILED\n==== demo-1.3 FAILED\n$summary"

test runner-1.1 {a missing misses file lists nothing} -body {
    runner::read_misses [file join $cases no_such.misses]
} -result {}

test runner-1.2 {a garbled misses line fails} -body {
    runner::read_misses [file join $cases garbled.misses]
} -returnCodes error -result {tests/misses: unreadable line 'layout-1.typical'}

test runner-2.1 {output with no summary cannot be counted} -body {
    dict get [runner::count "all fine" {}] broken
} -result {no tcltest summary}

test runner-2.2 {an unlisted failure counts as failed} -body {
    set counts [runner::count $two_failures {demo-1.3 {known}}]
    list [dict get $counts failed] [dict get $counts missed] [dict get $counts broken]
} -result {1 1 {}}

test runner-2.3 {the listed failure is the other one} -body {
    set counts [runner::count $two_failures {demo-1.2 {known}}]
    list [dict get $counts failed] [dict get $counts missed]
} -result {1 1}

test runner-2.4 {a skipped test breaks the run} -body {
    dict get [runner::count "demo.test:\tTotal\t2\tPassed\t1\tSkipped\t1\tFailed\t0" {}] broken
} -result {1 skipped (a test that cannot run fails)}

test runner-2.5 {a failure count with no named failure cannot be trusted} -body {
    dict get [runner::count $summary {}] broken
} -result {2 failed but 0 plus 0 failures are named}

cleanupTests
