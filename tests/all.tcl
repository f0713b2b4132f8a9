# ----------------------------------------------------------------------------
# all.tcl  runs every test file and totals the results
# ----------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Listed misses
# A failing test whose name stands in signoff/pending as tests:NAME is reported
# but does not fail the run; every other failure does.
set listed {}
set pending [file join $root signoff pending]
if {[file exists $pending]} {
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:(\S+)} $line -> name]} {
            lappend listed $name
        }
    }
    close $channel
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap pattern $argv {file join $here $pattern.test}]
}

set passed 0
set failed 0
set skipped 0
set misses {}
set broken {}
foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }
    incr passed $pass
    incr skipped $skip
    # tcltest prints "==== NAME DESCRIPTION FAILED" and then "==== NAME FAILED"
    set names [lsort -unique [lmap {- test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {set test}]]
    foreach test $names {
        if {$test in $listed} {
            lappend misses $test
        } else {
            incr failed
        }
    }
    if {$fail != [llength $names]} {
        lappend broken $name
    }
}

# A file that crashed or printed no totals counts as a failure
incr failed [llength $broken]
foreach name $broken {
    puts "broken: $name printed no totals"
}
if {[llength $misses]} {
    puts "listed misses (on signoff/pending, failing): [join $misses {, }]"
}
# Nothing may be skipped: a test that could not run is a failure
if {$skipped} {
    puts "skipped tests count as failures: $skipped"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
