# ----------------------------------------------------------------------------
# ci_sample.tcl  CI hit sample of extracted dfxtp_1
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/ci_sample.tcl ?-jobs N? ?-out out? ?-cache DIR?
#         ?-start clocked?
#
# The D pin of extracted dfxtp_1 at the centre constraint entry (clock and
# data slew 0.5 ns, 1.7 fF on Q), setup and hold of both data edges on both
# diffusions, at 5 and 10 fC over a t_skew window around the zone 3 boundary
# and the onset of upset, refined in t_skew and charge. The table is checked
# at its unseen points before it is written, and the interdependent contour
# is taken without a hit and at the worst setup under 10 fC on the n
# diffusion.

set options [ed::util::options $argv [dict create jobs 0 out out cache "" start clocked] flows/ci_sample.tcl]
set out [dict get $options out]
if {[dict get $options cache] ne ""} {
    set ed::cache::dir [dict get $options cache]
}
ed::util::require {magic gnuplot} flows/ci_sample.tcl
set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
set cell [ed::cell dfxtp_1 -node auto -kind extracted -netlist [ed::extract::run dfxtp_1]]
set run "make lib (flows/ci_sample.tcl)"
set stem [dict get $kit stem]

# Sample
set slews {500p 500p}
set window {-30p 40p 10p}
set margins {0 10p 20p 50p 100p}
ed::strike -shape freeman -tau 90p -q {5f 10f} -tskew $window -diff {n p}
set entry [ed::sweep dfxtp_1 -slews [list $slews] -start [dict get $options start] -jobs [dict get $options jobs] -run $run]

# Unseen points
# The direct searches at the unseen points judge the rows of each curve. A
# point that misses leaves out the upper row of its charge interval and the
# rows above it, and the smaller table is judged again at its own unseen
# points, at most once a row.
set context [ed::contour::start dfxtp_1 -pushout 0.1 -start [dict get $options start] -jobs [dict get $options jobs] \
    -run $run]
set points [dict get $entry points]
set left [dict create]
set rounds [llength [dict get [lindex [dict get $entry curves] 0] charges]]
for {set round 0} {$round <= $rounds} {incr round} {
    set compared [ed::sweep::compare $context $points [dict get $entry tau]]
    set cuts [ed::sweep::cuts $points $compared]
    if {![dict size $cuts]} {
        break
    }
    if {$round == $rounds} {
        ed::util::fail "unseen points still miss the table after $rounds rounds of rows left out"
    }
    set points [ed::sweep::without $points $cuts]
    set left [dict merge $left $cuts]
}
ed::run::shutdown

# Rows left out, as pending rows that make lib produces
set rows {}
dict for {selector cut} $left {
    lassign $cut charge worst
    lappend rows [format "setu:%s/%s/%s/%s/%s/rcx  rows from %g fC up left out of the extracted SETU table (make lib, flows/ci_sample.tcl), because an unseen point misses: %s" \
        [ed::util::shortname [dict get $selector cell]] [dict get $selector pin] [dict get $selector arc] \
        [dict get $selector edge] [dict get $selector diff] [expr {$charge * 1e15}] \
        [regsub -all {\s+} [string trim [ed::sweep::line $worst]] { }]]
}
ed::util::writefile build/measure/setu.rows [expr {[llength $rows] ? "[join $rows \n]\n" : ""}]
set setu [ed::util::state setu]
dict set setu [dict get $cell name] points $points
dict set setu [dict get $cell name] left $rows
ed::util::setstate setu $setu

# Interdependent contour of a falling D at the centre clock slew and the
# fastest data slew, where the data pulse can be narrower than the hold
# window: without a hit, and at the t_skew of the worst setup under 10 fC on
# the n diffusion over the sample's t_skew grid
set pair {500p 10p}
set strike [ed::util::state strike]
proc keep {key script} {
    set ::found($key) [uplevel #0 $script]
}
foreach tskew [dict get $strike points] {
    ed::run::task [list ed::progress::job 1 17 [list keep $tskew [list ed::contour::struck_search $context setup 0 {*}$pair \
        [dict create charge 10f tau 90p tskew $tskew diff n]]]]
}
ed::run::wait
set worst ""
foreach tskew [dict get $strike points] {
    set result $found($tskew)
    if {[dict get $result status] eq "ok" && ($worst eq "" || [dict get $result value] > [dict get $found($worst) value])} {
        set worst $tskew
    }
}
set contours [list none [ed::contour::interdependent $context 0 {*}$pair $margins]]
if {$worst ne ""} {
    lappend contours $worst [ed::contour::interdependent $context 0 {*}$pair $margins \
        [dict create charge 10f tau 90p tskew $worst diff n]]
}
ed::run::shutdown

# Table, report and picture
set tables [ed::write_lut [file join $out setu]]
set report [file join $out reports setu_dfxtp_1_${stem}_rcx.txt]
ed::report::hit $report $kit [dict get [ed::util::state setu] [dict get $cell name]]
set lines [list "" "Unseen points, a third into intervals of t_skew and charge, against direct searches:"]
foreach result $compared {
    lappend lines "  [ed::sweep::line $result]"
}
lappend lines "" "Rows left out of the table:"
if {![llength $rows]} {
    lappend lines "  none"
}
foreach row $rows {
    lappend lines "  $row"
}
lappend lines "" "Interdependent contour of a falling D at 500 ps clock and 10 ps data slew (setup S0 + d, least hold H):"
foreach {tskew contour} $contours {
    set hit [expr {$tskew eq "none" ? "no hit" : [format "10 fC n hit at t_skew %.2f ps" [expr {$tskew * 1e12}]]}]
    lappend lines [format "  %s: S0 %.2f ps, H0 %.2f ps" $hit [expr {[dict get $contour s0] * 1e12}] [expr {[dict get $contour h0] * 1e12}]]
    foreach point [dict get $contour points] {
        set hold [expr {[dict get $point status] eq "ok" ? [format "%.2f ps" [expr {[dict get $point hold] * 1e12}]] : [dict get $point status]}]
        lappend lines [format "    d %6.1f ps  setup %8.2f ps  hold %s" [expr {[dict get $point margin] * 1e12}] \
            [expr {[dict get $point setup] * 1e12}] $hold]
    }
}
set channel [open $report a]
puts $channel [join $lines \n]
close $channel
set picture [file join $out pictures setu_dfxtp_1_${stem}_rcx.png]
file mkdir [file dirname $picture]
ed::report::picture $picture [dict get [ed::util::state setu] [dict get $cell name]]

set statistics [ed::run::statistics]
set busy [expr {[dict get $statistics tran_seconds] + [dict get $statistics load_seconds]}]
puts [format "searches %d, transients %d, simulated %d, from the cache %d, model loads %d, transient share %.0f%%, history runs %d, state loads %d, seconds per transient %.3f" \
    [llength $::ed::contour::searches] [::tcl::mathop::+ 0 {*}$::ed::contour::searches] \
    [dict get $statistics points] [dict get $statistics hits] [dict get $statistics loads] \
    [expr {$busy > 0 ? 100.0 * [dict get $statistics tran_seconds] / $busy : 0}] \
    $::ed::contour::histories [dict get $statistics states] \
    [expr {[dict get $statistics points] ? [dict get $statistics tran_seconds] / [dict get $statistics points] : 0}]]
puts "wrote [join $tables {, }]"
puts "wrote $report"
puts "wrote $picture"
