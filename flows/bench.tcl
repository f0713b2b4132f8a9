# ----------------------------------------------------------------------------
# bench.tcl  run cost of the no-hit tables and the hit sample
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/bench.tcl ?-jobs {2 6}? ?-cell dfxtp_1?
#         ?-extracted 1? ?-sample 1? ?-out out? ?-folder build/bench?
#         ?-slew L? ?-load L? ?-clock_slew L? ?-data_slew L? ?-rounds N?
#         ?-constraint_rounds N? ?-start clocked?
# Each run starts from an empty cache of its own, so every point is
# simulated. The no-hit tables of the plain netlist run once for each job
# count, and the extracted netlist and the CI hit sample at the first.
# -start sets the start of the constraint transients.

set options [ed::util::options $argv [dict create jobs {2 6} cell dfxtp_1 extracted 1 sample 1 \
    out out folder [file join $::ed::root build bench] \
    slew {} load {} clock_slew {} data_slew {} rounds {} constraint_rounds {} start clocked] flows/bench.tcl]
set counts [dict get $options jobs]
if {[catch {llength $counts}] || ![llength $counts]} {
    ed::util::fail "flows/bench.tcl: -jobs '$counts' is not a list of job counts"
}
foreach count $counts {
    if {![string is integer -strict $count] || $count < 1} {
        ed::util::fail "flows/bench.tcl: -jobs takes whole numbers of workers from 1, got '$count'"
    }
}
foreach flag {extracted sample} {
    ed::util::oneof [dict get $options $flag] {0 1} "flows/bench.tcl -$flag"
}
set programs [expr {[dict get $options extracted] || [dict get $options sample] ? {magic gnuplot} : {}}]
ed::util::require $programs flows/bench.tcl
set first [lindex $counts 0]
set cell [dict get $options cell]
set contourOptions {}
foreach key {slew load clock_slew data_slew rounds constraint_rounds start} {
    if {[dict get $options $key] ne ""} {
        lappend contourOptions -$key [dict get $options $key]
    }
}
set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]

# ============================================================================
# No-hit tables
# ============================================================================

# One contour from an empty cache, with its counts, the mean busy workers
# and the span of each part
proc measure {kind jobs} {
    global options cell contourOptions
    set ed::cache::dir [file join [dict get $options folder] ${kind}_$jobs cache]
    file delete -force $ed::cache::dir
    set ed::contour::searches {}
    set ed::contour::histories 0
    ed::run::reset

    set cellOptions [list -node auto -kind $kind]
    if {$kind eq "extracted"} {
        lappend cellOptions -netlist [ed::extract::run $cell]
    }
    ed::cell $cell {*}$cellOptions
    set start [clock milliseconds]
    ed::contour $cell -edge rise -pushout 0.1 -jobs $jobs {*}$contourOptions \
        -run "make bench (flows/bench.tcl -jobs $jobs)"
    set end [clock milliseconds]
    set wall [expr {($end - $start) / 1000.0}]

    set stats [ed::run::statistics]
    set searches $ed::contour::searches
    set busy [expr {[dict get $stats tran_seconds] + [dict get $stats load_seconds]}]
    set phases {}
    dict for {tag span} [ed::run::spans] {
        if {![dict exists $span last]} {
            continue
        }
        set from [dict get $span first]
        set to [dict get $span last]
        lappend phases [list $tag [expr {($from - $start) / 1000.0}] [expr {($to - $start) / 1000.0}] \
            [ed::run::mean_busy $from $to]]
    }
    set phases [lsort -real -index 1 $phases]

    # The part that ends last runs alone after every other has ended
    set last [lindex [lsort -real -index 2 $phases] end]
    set others {}
    foreach phase $phases {
        if {$phase ne $last} {
            lappend others [lindex $phase 2]
        }
    }
    set alone [expr {[llength $others] ? [tcl::mathfunc::max {*}$others] : 0.0}]
    set tail [list [lindex $last 0] $alone [ed::run::mean_busy [expr {$start + round($alone * 1000)}] $end]]

    dict create kind $kind jobs $jobs wall $wall searches [llength $searches] \
        least [tcl::mathfunc::min {*}$searches] most [tcl::mathfunc::max {*}$searches] \
        points [dict get $stats points] loads [dict get $stats loads] \
        share [expr {$busy > 0 ? 100.0 * [dict get $stats tran_seconds] / $busy : 0}] \
        busy [expr {$wall > 0 ? $busy / $wall : 0}] \
        histories $ed::contour::histories states [dict get $stats states] \
        seconds [expr {[dict get $stats points] ? [dict get $stats tran_seconds] / [dict get $stats points] : 0}] \
        phases $phases tail $tail
}

set pool {}
foreach jobs $counts {
    lappend pool [measure plain $jobs]
}
set rows [list [lindex $pool 0]]
if {[dict get $options extracted]} {
    lappend rows [measure extracted $first]
}

# ============================================================================
# CI hit sample
# ============================================================================

set sample {}
if {[dict get $options sample]} {
    set folder [file join [dict get $options folder] sample]
    file delete -force $folder
    set start [clock milliseconds]
    set output [exec [info nameofexecutable] [file join $::ed::root bin edgestrike] flows/ci_sample.tcl \
        -jobs $first -out [file join $folder out] -cache [file join $folder cache] \
        -start [dict get $options start] 2>@stderr]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    if {![regexp {searches (\d+), transients (\d+), simulated (\d+), from the cache \d+, model loads (\d+), transient share (\d+)%, history runs (\d+), state loads (\d+), seconds per transient ([0-9.]+)} \
            $output -> searches transients points loads share histories states seconds]} {
        ed::util::fail "flows/ci_sample.tcl printed no run counts"
    }
    set sample [list $searches $transients $points $loads $share [format %.0f $wall] $histories $states $seconds]
    if {![regexp {worst_q sweep: (\d+) searches, (\d+) transients, (\d+) windowed curves, (\d+) of (\d+) grid t_skews in the windows, (\d+) s} \
            $output -> searches transients curves windowed whole seconds]} {
        ed::util::fail "flows/ci_sample.tcl printed no worst_q counts"
    }
    set variant [list $searches $transients $curves $windowed $whole $seconds]
}

# ============================================================================
# Report
# ============================================================================

set run "make bench (flows/bench.tcl -jobs {$counts})"
set lines {}
lappend lines "edgestrike run cost, $cell no-hit tables at tt"
lappend lines "Run: $run"
if {[llength $contourOptions]} {
    lappend lines "Contour options: $contourOptions"
}
lappend lines ""
lappend lines "Worker pool, plain netlist from an empty cache:"
lappend lines [format "  %5s %9s %11s %12s %13s" jobs "wall s" transients "model loads" "busy workers"]
foreach entry $pool {
    lappend lines [format "  %5d %9.1f %11d %12d %13.2f" [dict get $entry jobs] [dict get $entry wall] \
        [dict get $entry points] [dict get $entry loads] [dict get $entry busy]]
}
set pending ""
if {[llength $pool] > 1} {
    set low [lindex $pool 0]
    set high [lindex $pool end]
    set ratio [expr {[dict get $low wall] / [dict get $high wall]}]
    lappend lines [format "  wall time ratio, %d jobs over %d jobs: %.2f (ideal %.2f)" \
        [dict get $low jobs] [dict get $high jobs] $ratio \
        [expr {double([dict get $high jobs]) / [dict get $low jobs]}]]

    # A ratio below 2 is listed with the part that runs alone at the end
    if {$ratio < 2} {
        lassign [dict get $high tail] tag alone busy
        set pending [format "bench:pool:%d_%d  the no-hit tables of plain %s run %.2f times faster on %d jobs than on %d, below 2; after %.1f s only %s work remained, with %.2f busy workers (%s)" \
            [dict get $low jobs] [dict get $high jobs] $cell $ratio [dict get $high jobs] [dict get $low jobs] \
            $alone $tag $busy $run]
    }
}
foreach entry $pool {
    lappend lines "" "  Parts at [dict get $entry jobs] jobs, seconds from the start and mean busy workers over each:"
    foreach phase [dict get $entry phases] {
        lassign $phase tag from to busy
        lappend lines [format "    %-12s %8.1f %8.1f %6.2f" $tag $from $to $busy]
    }
    lassign [dict get $entry tail] tag alone busy
    lappend lines [format "    after %.1f s only %s work remained, with %.2f busy workers" $alone $tag $busy]
}
if {$pending ne ""} {
    lappend lines "" "Row for signoff/pending:" "  $pending"
}

lappend lines "" "Cost at [lindex $counts 0] jobs:"
lappend lines [format "  %-10s %9s %17s %11s %12s %18s %9s %8s %7s %11s" netlist searches "transients/search" transients \
    "model loads" "transient share %" "wall s" histories "states" "s/transient"]
foreach entry $rows {
    dict with entry {}
    set perSearch [expr {$least == $most ? $least : "$least to $most"}]
    lappend lines [format "  %-10s %9d %17s %11d %12d %18.0f %9.0f %8d %7d %11.3f" $kind $searches $perSearch $points $loads \
        $share $wall $histories $states $seconds]
}
if {[llength $sample]} {
    lassign $sample searches transients points loads share wall histories states seconds
    lappend lines ""
    lappend lines "CI hit sample (flows/ci_sample.tcl): $searches searches of [format %.1f [expr {double($transients) / $searches}]] transients on average,"
    lappend lines "$points points simulated, $loads model loads, transient share $share%, wall $wall s,"
    lappend lines "$histories history runs, $states state loads, $seconds s a transient"
    lassign $variant searches transients curves windowed whole seconds
    lappend lines ""
    lappend lines "worst_q=10f variant of the CI sample, within the run above: $searches searches of"
    lappend lines "[format %.1f [expr {double($transients) / max($searches, 1)}]] transients on average for $curves windowed curves of the eight outer entries,"
    lappend lines "$windowed of their $whole grid t_skews inside the windows ([format %.0f [expr {100.0 * ($whole - $windowed) / $whole}]]% of a full sweep saved),"
    lappend lines "$seconds s for the sweep, the variant, its classes and its derates"
}
lappend lines ""
lappend lines "Transients per search count the reference delay, the two bracket ends and the halvings."
lappend lines "The transient share is the time workers spent on points over the time spent on points and model loads."
lappend lines "Busy workers are those loading a deck or running a point, averaged over the wall time."
lappend lines "A history run simulates the clocked state of one stored level, data level, slews and load; a state"
lappend lines "load places such a state in a worker by alterparam and reset, and counts in its seconds per transient."
set report [file join [dict get $options out] reports bench.txt]
ed::util::writefile $report [join $lines \n]\n
puts [join $lines \n]
puts "wrote $report"
