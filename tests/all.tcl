set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source [file join $here runner.tcl]

# A failure listed in tests/misses is a known miss and does not fail the run.
# Any other failure, a skip, or a file with no tcltest summary does.
set misses [runner::read_misses [file join $here misses]]
set totals {passed 0 failed 0 missed 0}
set broken {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no test files"
    exit 1
}

foreach file $files {
    catch {exec tclsh $file 2>@1} output
    puts $output
    set counts [runner::count $output $misses]
    foreach key {passed failed missed} {
        dict incr totals $key [dict get $counts $key]
    }
    if {[dict get $counts broken] ne ""} {
        lappend broken "[file tail $file]: [dict get $counts broken]"
    }
}

if {[dict get $totals missed]} {
    puts "known misses (tests/misses): [dict get $totals missed]"
}
foreach line $broken {
    puts "broken: $line"
}
puts "[dict get $totals passed] passed, [dict get $totals failed] failed"
exit [expr {[dict get $totals failed] || [llength $broken] ? 1 : 0}]
