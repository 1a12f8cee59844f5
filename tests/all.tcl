set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set in [open $path]
    foreach line [split [read $in] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            error "tests/misses: unreadable line '$line'"
        }
        dict set misses $name $reason
    }
    close $in
    return $misses
}

# A failure listed in tests/misses is a known miss and does not fail the run.
# Any other failure, a skip, or a file with no tcltest summary does.
set misses [read_misses [file join $here misses]]
set totals {passed 0 failed 0 skipped 0 missed 0}
set broken {}
set files [lsort [glob -directory $here *.test]]
if {![llength $files]} {
    puts "no test files"
    exit 1
}

foreach file $files {
    set name [file tail $file]
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total passed skipped failed]} {
        lappend broken "$name: no tcltest summary"
        continue
    }
    if {$skipped} {
        lappend broken "$name: $skipped skipped (a test that cannot run fails)"
    }
    set failures [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    set unlisted 0
    foreach {whole test} $failures {
        if {[dict exists $misses $test]} {
            dict incr totals missed
        } else {
            incr unlisted
        }
    }
    dict incr totals passed $passed
    dict incr totals failed $unlisted
    dict incr totals skipped $skipped
}

if {[dict get $totals missed]} {
    puts "known misses (tests/misses): [dict get $totals missed]"
}
foreach line $broken {
    puts "broken: $line"
}
puts "[dict get $totals passed] passed, [dict get $totals failed] failed"
exit [expr {[dict get $totals failed] || [llength $broken] ? 1 : 0}]
