# ----------------------------------------------------------------------------
# bench.tcl  run cost of the no-hit tables and the hit sample
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/bench.tcl ?-jobs 2? ?-cell dfxtp_1? ?-start clocked?
#         ?-sample 1?
# Each netlist is characterised from an empty cache of its own, so every
# point is simulated. -start sets the start of the no-hit constraint
# transients, and -sample 0 leaves out the CI hit sample.

set options [ed::util::options $argv [dict create jobs 2 cell dfxtp_1 out out start clocked sample 1] flows/bench.tcl]
set jobs [dict get $options jobs]
set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
set rows {}

foreach kind {plain extracted} {
    set ed::cache::dir [file join $::ed::root build bench $kind cache]
    file delete -force $ed::cache::dir
    set ed::contour::searches {}
    set ed::contour::histories 0
    ed::run::reset

    set cellOptions [list -node auto -kind $kind]
    if {$kind eq "extracted"} {
        lappend cellOptions -netlist [ed::extract::run [dict get $options cell]]
    }
    ed::cell [dict get $options cell] {*}$cellOptions
    set start [clock milliseconds]
    ed::contour [dict get $options cell] -edge rise -pushout 0.1 -jobs $jobs -start [dict get $options start] \
        -run "make bench (flows/bench.tcl -jobs $jobs)"
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    set stats [ed::run::statistics]
    set counts $ed::contour::searches
    set busy [expr {[dict get $stats tran_seconds] + [dict get $stats load_seconds]}]
    lappend rows [list $kind [llength $counts] [tcl::mathfunc::min {*}$counts] [tcl::mathfunc::max {*}$counts] \
        [dict get $stats points] [dict get $stats loads] \
        [format %.0f [expr {100.0 * [dict get $stats tran_seconds] / $busy}]] [format %.0f $wall] \
        $ed::contour::histories [dict get $stats states] \
        [format %.3f [expr {[dict get $stats tran_seconds] / [dict get $stats points]}]]]
}

# CI hit sample, from an empty cache of its own
set sample {}
if {[dict get $options sample]} {
    set folder [file join $::ed::root build bench sample]
    file delete -force $folder
    set start [clock milliseconds]
    set output [exec [info nameofexecutable] [file join $::ed::root bin edgestrike] flows/ci_sample.tcl \
        -jobs $jobs -out [file join $folder out] -cache [file join $folder cache] 2>@stderr]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    if {![regexp {searches (\d+), transients (\d+), simulated (\d+), from the cache \d+, model loads (\d+), transient share (\d+)%, history runs (\d+), state loads (\d+), seconds per transient ([0-9.]+)} \
            $output -> searches transients points loads share histories states seconds]} {
        ed::util::fail "flows/ci_sample.tcl printed no run counts"
    }
    set sample [list $searches $transients $points $loads $share [format %.0f $wall] $histories $states $seconds]
}

# Report
set lines {}
lappend lines "edgestrike run cost, [dict get $options cell] no-hit tables at tt, $jobs jobs, [dict get $options start] start"
lappend lines "Run: bin/edgestrike flows/bench.tcl -jobs $jobs -start [dict get $options start] -sample [dict get $options sample]"
lappend lines ""
lappend lines [format "%-10s %9s %17s %11s %12s %18s %9s %8s %7s %11s" netlist searches "transients/search" transients \
    "model loads" "transient share %" "wall s" histories "states" "s/transient"]
foreach row $rows {
    lassign $row kind searches least most points loads share wall histories states seconds
    set perSearch [expr {$least == $most ? $least : "$least to $most"}]
    lappend lines [format "%-10s %9d %17s %11d %12d %18s %9s %8d %7d %11s" $kind $searches $perSearch $points $loads \
        $share $wall $histories $states $seconds]
}
if {[llength $sample]} {
    lassign $sample searches transients points loads share wall histories states seconds
    lappend lines "" "CI hit sample (flows/ci_sample.tcl): $searches searches of [format %.1f [expr {double($transients) / $searches}]] transients on average,"
    lappend lines "$points points simulated, $loads model loads, transient share $share%, wall $wall s,"
    lappend lines "$histories history runs, $states state loads, $seconds s a transient"
}
lappend lines ""
lappend lines "Transients per search count the reference delay, the two bracket ends and the halvings."
lappend lines "The transient share is the time workers spent on points over the time spent on points and model loads."
lappend lines "A history run simulates the clocked state of one stored level, data level, slews and load; a state"
lappend lines "load places such a state in a worker by alterparam and reset, and counts in its seconds per transient."
set report [file join [dict get $options out] reports bench.txt]
ed::util::writefile $report [join $lines \n]\n
puts [join $lines \n]
puts "wrote $report"
