# ----------------------------------------------------------------------------
# worst_bench.tcl  worst_q tables against direct worst-case searches
# ----------------------------------------------------------------------------
# Run as the worst_q bench of signoff/edgestrike_worst_q.toml, or by hand as
# bin/edgestrike flows/worst_bench.tcl ?-lib PATH? ?-points ci|all? ?-jobs N?
#
# Every search starts from an empty cache of its own, on signoff's header and
# netlist where signoff runs the bench. The figure worst_ratio is the greatest
# |Liberty - direct worst| over the larger of 5% of the direct worst and 2 ps,
# over the classes that stand on no row of the pending list. A derated late
# delay below the direct struck delay is a miss too, keyed by its point.

set options [ed::util::options $argv [dict create lib "" points ci jobs 2 derate "" kit_derate "" \
    pending signoff/pending] flows/worst_bench.tcl]
set started [clock milliseconds]
set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
set stem [dict get $kit stem]
set defaults [dict create \
    lib        [file join $::ed::root build measure lib edgestrike_${stem}_worst_q=10f_rcx.lib] \
    derate     [file join $::ed::root out lib edgestrike_${stem}_worst_q=10f_late.tcl] \
    kit_derate [file join $::ed::root out lib edgestrike_${stem}_worst_q=10f_late_kit.tcl]]
dict for {key path} $defaults {
    if {[dict get $options $key] eq ""} {
        dict set options $key $path
    }
}
set lib [dict get $options lib]
set pending [file join $::ed::root [dict get $options pending]]
if {![file exists $pending]} {
    ed::util::fail "pending list $pending does not exist"
}

# Variant and its unseen points
set variant [ed::bench::variant $lib dfxtp_1]
set pairs [ed::bench::unseen $variant [dict get $options points]]

# Direct worst by the variant's own rule
set netlist [ed::extract::bench dfxtp_1 [file join $::ed::root build bench worst]]
set cell [ed::cell dfxtp_1 -node auto -kind extracted -netlist $netlist]
lassign [dict get $variant range] low high
ed::strike -shape freeman -tau [dict get $variant tau] -q [list [dict get $variant charge]] \
    -tskew [list $low $high 10p] -diff {n p} -guard [dict get $variant guard]
set state [ed::worst::sweep dfxtp_1 -charge [dict get $variant charge] -slews $pairs -refine 0 \
    -jobs [dict get $options jobs] -run "flows/worst_bench.tcl -lib [file tail $lib]"]
ed::run::shutdown
set classes [ed::bench::compare $variant $state $pairs]

# One line a class, then the figures
foreach class $classes {
    puts [ed::bench::line $class]
}
set judge [expr {[dict get $options points] eq "ci" ? "make signoff-worst-q in CI" : "make worst-q-bench, outside CI"}]
foreach class $classes {
    if {[dict get $class ratio] > 1.0 || [llength [dict get $class unbounded]]} {
        puts "miss: [ed::bench::row $class $judge]"
    }
}

# Late delays under the hit against both derate files
set struck [ed::bench::struck [dict get $state points]]
foreach point $struck {
    puts [format "struck clock %7.2f ps  data %7.2f ps  Q %-4s  %8.2f ps at t_skew %8.3f ps on %s (%s %s)" \
        [expr {[dict get $point clock_slew] * 1e12}] [expr {[dict get $point data_slew] * 1e12}] [dict get $point q] \
        [expr {[dict get $point reference] * 1e12}] [expr {[dict get $point tskew] * 1e12}] [dict get $point diff] \
        [dict get $point arc] [dict get $point edge]]
}
set below 0
set derates {}
foreach {library file which} [list $lib [dict get $options derate] late [dict get $kit liberty] [dict get $options kit_derate] late_kit] {
    set checked [ed::derate::check $library $file [dict get $cell name] $struck]
    lassign [ed::bench::verdicts $file $checked [llength $struck]] lines count
    foreach line $lines {
        puts $line
    }
    incr below $count
    lappend derates {*}[ed::bench::derated [dict get $cell name] $which $checked]
}
foreach class $derates {
    if {[dict get $class missed]} {
        puts "miss: [ed::bench::derate_row $class $judge]"
    }
}

# The misses of arcs and derates must be exactly the rows of these points;
# the figure is taken over the arcs alone
set rows [ed::bench::rows $pending [concat $classes $derates]]
lassign [ed::bench::judge $classes $rows] worst differences
lassign [ed::bench::judge $derates $rows] - derateDifferences
set searches [dict get $state searches]
set transients [dict get $state transients]
puts [format "worst_ratio = %.4f" $worst]
puts "points = [llength $pairs]"
puts "classes = [llength $classes]"
puts "pending_rows = [dict size $rows]"
puts "derated_below_struck = $below"
puts "searches = $searches"
puts "transients = $transients"
puts [format "transients_per_search = %.2f" [expr {$searches ? double($transients) / $searches : 0}]]
puts [format "wall_seconds = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
set differences [concat $differences $derateDifferences]
if {[llength $differences]} {
    ed::util::fail "the worst_q bench misses differ from the rows of signoff/pending at its points:\n[join $differences \n]"
}
