# ----------------------------------------------------------------------------
# constraint_unseen.tcl  no-hit constraint tables against direct searches
# ----------------------------------------------------------------------------
# Run as the constraint_unseen bench of signoff/edgestrike.toml and
# signoff/edgestrike_rcx.toml, or by hand as
# bin/edgestrike flows/constraint_unseen.tcl -library PATH ?-kind plain? ?-jobs N?
#
# The points lie a third into both axes of every grid cell of the setup and
# hold tables, and a third into every interval of the minimum pulse width
# line, where the refinement never simulated. Each is searched afresh with a
# cache of its own, on signoff's header and netlist where signoff runs the
# bench, under the criterion of the no-hit flow. The figure worst_ratio is
# the greatest |table - direct| over the larger of 5% of the direct value
# and 2 ps.

set options [ed::util::options $argv [dict create library "" cell dfxtp_1 kind plain jobs 2] \
    flows/constraint_unseen.tcl]
set library [dict get $options library]
if {$library eq ""} {
    ed::util::fail "flows/constraint_unseen.tcl: -library is required"
}
set kind [ed::util::oneof [dict get $options kind] {plain extracted} "netlist kind"]
set short [dict get $options cell]
set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]

set netlist [ed::extract::bench $short [file join $::ed::root build bench constraint_unseen_$kind] $kind]
set cellOptions [list -node auto -kind $kind]
if {$netlist ne ""} {
    lappend cellOptions -netlist $netlist
}
set cell [ed::cell $short {*}$cellOptions]
set context [ed::contour::start $short -edge rise -pushout 0.1 -jobs [dict get $options jobs] \
    -run "flows/constraint_unseen.tcl -library [file tail $library]"]

# Tables and their unseen points
set clock [dict get $context clock]
set data [dict get $context data]
set tables [ed::constraint::read $library [dict get $cell name] $clock $data]
set points [ed::constraint::points $tables]

# Direct searches
set direct [ed::constraint::direct $context $points $clock $data]
ed::run::shutdown
set judged [ed::constraint::judge $points $direct]

# One line a point, then the figures
foreach item $judged {
    puts [ed::constraint::line $item]
}
set worst [ed::constraint::worst $judged]
puts "worst: [ed::constraint::line $worst]"
puts "points = [llength $judged]"
puts [format "worst_ratio = %.4f" [dict get $worst ratio]]
