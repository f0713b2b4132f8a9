# ----------------------------------------------------------------------------
# report.tcl  short text reports of contours
# ----------------------------------------------------------------------------
namespace eval ed::report {}

proc ed::report::ps {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

proc ed::report::axis {values scale} {
    return [join [lmap value $values {format %.4g [expr {$value * $scale}]}] { }]
}

proc ed::report::contour {path kit cell result statistics} {
    set lines {}
    lappend lines "edgestrike contour report: [dict get $result cell]"
    lappend lines ""
    lappend lines "Run:        [dict get $result run]"
    lappend lines "Kit:        [dict get $kit name] [dict get $kit corner], [dict get $kit temp] C, [dict get $kit vdd] V ([dict get $kit lib] models)"
    lappend lines "Netlist:    [dict get $cell kind] ([file tail [dict get $cell netlist]])"
    lappend lines "Node:       [dict get $cell node] (struck node, unused without a hit)"
    lappend lines "Hit:        none; [ed::strike::borrowed 90e-12]"
    lappend lines "Criterion:  [dict get $result criterion]"
    if {[dict exists $result pulse_criterion]} {
        lappend lines "Pulses:     [dict get $result pulse_criterion]"
    }
    lappend lines ""

    # Grids
    lappend lines "Grids (slews and loads after refinement):"
    dict for {related outputs} [dict get $result delay] {
        dict for {output arc} $outputs {
            lappend lines [format "  %-24s slew ps: %s" "$related to $output" [axis [dict get $arc index_1] 1e12]]
            lappend lines [format "  %-24s load fF: %s" "" [axis [dict get $arc index_2] 1e15]]
        }
    }
    dict for {pin arcs} [dict get $result constraint] {
        dict for {type arc} $arcs {
            lappend lines [format "  %-24s clock slew ps: %s, data slew ps: %s" "$pin $type" \
                [axis [dict get $arc index_1] 1e12] [axis [dict get $arc index_2] 1e12]]
        }
    }
    set pulse [expr {[dict exists $result pulse] ? [dict get $result pulse] : {}}]
    dict for {pin arc} $pulse {
        lappend lines [format "  %-24s clock slew ps: %s" "$pin pulse width" [axis [dict get $arc index_1] 1e12]]
    }
    lappend lines ""

    # Constraint values at the first grid point
    lappend lines "Constraints at the fastest clock and data slews (ps):"
    dict for {pin arcs} [dict get $result constraint] {
        dict for {type arc} $arcs {
            lappend lines [format "  %-20s rise %8s  fall %8s" "$pin $type" \
                [ps [lindex [dict get $arc rise_constraint] 0 0]] [ps [lindex [dict get $arc fall_constraint] 0 0]]]
        }
    }
    dict for {pin arc} $pulse {
        lappend lines [format "  %-20s high %8s  low  %8s" "$pin pulse width" \
            [ps [lindex [dict get $arc rise_constraint] 0]] [ps [lindex [dict get $arc fall_constraint] 0]]]
    }
    lappend lines ""
    lappend lines "Pin capacitance (fF):"
    dict for {pin values} [dict get $result pins] {
        lappend lines [format "  %-6s rise %.4f  fall %.4f" $pin \
            [expr {[dict get $values rise_capacitance] * 1e15}] [expr {[dict get $values fall_capacitance] * 1e15}]]
    }
    lappend lines ""
    if {[dict exists $result leakage]} {
        lappend lines "Leakage by held state (pW):"
        dict for {when power} [dict get $result leakage] {
            lappend lines [format "  %-14s %8.3f" $when [expr {$power * 1e12}]]
        }
        lappend lines ""
    }

    # Points left outside the refinement budget
    set misses [dict get $result misses]
    foreach grid [dict get $result unsettled] {
        lappend lines "The $grid grid was split in its last refinement round and not probed again."
    }
    if {[llength $misses]} {
        lappend lines "Midpoints outside the refinement budget in the last round probed, which split their intervals:"
        foreach miss $misses {
            lassign $miss table x1 x2 direct estimate
            set at "[ps $x1] ps"
            if {$x2 ne ""} {
                append at ", [ps $x2] ps"
            }
            set found [expr {$direct eq "" ? "outside the budget" : "direct [ps $direct] ps"}]
            lappend lines [format "  %-16s at %s: %s, interpolated %s ps" $table $at $found [ps $estimate]]
        }
    } else {
        lappend lines "Every midpoint probed on the final grids lies within the refinement budget."
    }
    lappend lines ""
    lappend lines "Points with a status other than ok: none (a search that does not bracket stops the run)."
    lappend lines "Zones, dip and onset: not applicable without a hit."
    lappend lines ""
    lappend lines [format "ngspice: %d model loads, %d points simulated, %d taken from the cache" \
        [dict get $statistics loads] [dict get $statistics points] [dict get $statistics hits]]
    ed::util::writefile $path [join $lines \n]\n
    return $path
}
