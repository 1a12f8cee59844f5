namespace eval runner {}

proc runner::read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "tests/misses: unreadable line '$line'"
        }
        dict set misses $name $reason
    }
    return $misses
}

# Counts of one test file's output: passed, failed outside the misses,
# missed, skipped, and a reason when the output cannot be counted
proc runner::count {output misses} {
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total passed skipped failed]} {
        return {passed 0 failed 0 missed 0 skipped 0 broken "no tcltest summary"}
    }
    set unlisted 0
    set missed 0
    foreach {whole test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {[dict exists $misses $test]} {
            incr missed
        } else {
            incr unlisted
        }
    }
    if {$unlisted + $missed != $failed} {
        return [list passed $passed failed $failed missed 0 skipped $skipped \
            broken "$failed failed but $unlisted plus $missed failures are named"]
    }
    set broken ""
    if {$skipped} {
        set broken "$skipped skipped (a test that cannot run fails)"
    }
    return [list passed $passed failed $unlisted missed $missed skipped $skipped broken $broken]
}
