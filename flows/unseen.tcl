# ----------------------------------------------------------------------------
# unseen.tcl  SETU table against direct searches at unseen points
# ----------------------------------------------------------------------------
# Run as the unseen bench of signoff/edgestrike_hit.toml, or by hand as
# bin/edgestrike flows/unseen.tcl ?-table PATH? ?-jobs N?
#
# The points lie a third into intervals of t_skew and charge of the written
# table, where no search of the sweep has run. Each is searched afresh with a
# cache of its own, on signoff's header and netlist where signoff runs the
# bench. The figure worst_ratio is the greatest |table - direct| over the
# larger of 5% of the direct value and 2 ps.

set options [ed::util::options $argv [dict create table "" jobs 2] flows/unseen.tcl]
set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
set table [dict get $options table]
if {$table eq ""} {
    set table [file join $::ed::root out setu dfxtp_1_[dict get $kit stem]_rcx.csv]
}
set written [ed::lut::read $table]

set netlist [ed::extract::bench dfxtp_1 [file join $::ed::root build bench unseen]]
set cell [ed::cell dfxtp_1 -node auto -kind extracted -netlist $netlist]
set context [ed::contour::start dfxtp_1 -pushout 0.1 -jobs [dict get $options jobs] \
    -run "flows/unseen.tcl -table [file tail $table]"]
if {![dict exists $written header tau] || ![regexp {tau = ([0-9.]+) ps} [dict get $written header tau] -> tau]} {
    ed::util::fail "$table states no tau in its header"
}
set tau [ed::strike::tau ${tau}p]

set compared [ed::sweep::compare $context [dict get $written points] $tau]
ed::run::shutdown
if {[llength $compared] < 12} {
    ed::util::fail "$table gives [llength $compared] unseen points, fewer than 12"
}

# One line a point, then the figure
set worst 0.0
set failed 0
foreach result $compared {
    puts [ed::sweep::line $result]
    if {[dict get $result ratio] eq ""} {
        incr failed
        continue
    }
    set worst [expr {max($worst, [dict get $result ratio])}]
}
if {$failed} {
    ed::util::fail "$failed of [llength $compared] direct searches at unseen points have no value"
}
puts "points = [llength $compared]"
puts [format "worst_ratio = %.4f" $worst]
