# ----------------------------------------------------------------------------
# startstudy.tcl  dfxtp_1 constraints from each transient start
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/startstudy.tcl ?-kind extracted? ?-jobs N?
#
# Setup and hold of both data edges at the kit's 3x3 constraint entries, once
# from the operating point and once from the saved clocked state, with the
# difference of each entry.

set options [ed::util::options $argv [dict create kind extracted jobs 0 out out] flows/startstudy.tcl]
set kind [ed::util::oneof [dict get $options kind] {plain extracted} "netlist kind"]
set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
set suffix [expr {$kind eq "extracted" ? "_rcx" : ""}]
set cellOptions [list -node auto -kind $kind]
if {$kind eq "extracted"} {
    lappend cellOptions -netlist [ed::extract::run dfxtp_1]
}
set cell [ed::cell dfxtp_1 {*}$cellOptions]
set run "bin/edgestrike flows/startstudy.tcl -kind $kind"
set axes [dict get [ed::kit::axes $kit [dict get $cell name]] constraint]

# Searches
set modes {op clocked}
foreach mode $modes {
    set context($mode) [ed::contour::start dfxtp_1 -pushout 0.1 -jobs [dict get $options jobs] -run $run -start $mode]
}
proc keep {key script} {
    set ::found($key) [uplevel #0 $script]
}
set classes {setup rise_constraint 1 setup fall_constraint 0 hold rise_constraint 0 hold fall_constraint 1}
foreach mode $modes {
    foreach {type table new} $classes {
        foreach clockSlew [dict get $axes index_1] {
            foreach dataSlew [dict get $axes index_2] {
                ed::run::task [list keep [list $mode $type $table $clockSlew $dataSlew] \
                    [list ed::contour::constraint_search $context($mode) $type $new $clockSlew $dataSlew]]
            }
        }
    }
}
try {
    ed::run::wait
} finally {
    ed::run::shutdown
}

# Report
set lines {}
lappend lines "edgestrike study: dfxtp_1 constraints from the operating point and from the clocked state"
lappend lines ""
lappend lines "Run:        $run"
lappend lines "Kit:        [dict get $kit name] [dict get $kit corner], [dict get $kit temp] C, [dict get $kit vdd] V ([dict get $kit lib] models)"
lappend lines "Netlist:    $kind ([file tail [dict get $cell netlist]])"
lappend lines "Criterion:  [ed::search::criterion 0.1]"
lappend lines ""
lappend lines [format "%-6s %-16s %8s %8s %10s %10s %10s" type table clock data op clocked "op-clocked"]
set spans {}
foreach {type table new} $classes {
    set differences {}
    foreach clockSlew [dict get $axes index_1] {
        foreach dataSlew [dict get $axes index_2] {
            set op [expr {$found([list op $type $table $clockSlew $dataSlew]) * 1e12}]
            set clocked [expr {$found([list clocked $type $table $clockSlew $dataSlew]) * 1e12}]
            lappend differences [expr {$op - $clocked}]
            lappend lines [format "%-6s %-16s %8.3f %8.3f %10.2f %10.2f %10.2f" $type $table \
                [expr {$clockSlew * 1e9}] [expr {$dataSlew * 1e9}] $op $clocked [expr {$op - $clocked}]]
        }
    }
    set differences [lsort -real $differences]
    lappend spans [format "%-6s %-16s mean %6.2f ps, from %6.2f to %6.2f ps" $type $table \
        [expr {[tcl::mathop::+ {*}$differences] / [llength $differences]}] [lindex $differences 0] [lindex $differences end]]
}
lappend lines "" "Operating point less clocked start, by class (slews in ns, times in ps):" {*}[lmap span $spans {string cat "  " $span}]
set report [file join [dict get $options out] reports start_[dict get $kit stem]_nohit$suffix.txt]
ed::util::writefile $report [join $lines \n]\n
puts [join $lines \n]
puts "wrote $report"
