# ----------------------------------------------------------------------------
# refine.tcl  table grid refinement at interval midpoints
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Grid refinement
# ----------------------------------------------------------------------------

namespace eval ed::contour {
    # Measures whose midpoints are judged against the budget rather than
    # searched, with the command that judges them
    variable judges {::ed::contour::constraint_values ::ed::contour::within}
}

# Simulate a grid, then the midpoint of every interval and every cell, and
# split each interval where a midpoint misses the bilinear value by more than
# the budget {percent absolute}. ROUNDS bounds the number of passes. A
# constraint midpoint is not searched but judged against the budget around
# its bilinear value, and gets its full value once a split makes it a grid
# entry.
proc ed::contour::refine {context measure index1 index2 tables budget rounds} {
    variable judges
    set probe {}
    if {[dict exists $judges [lindex $measure 0]]} {
        set probe [list [dict get $judges [lindex $measure 0]] {*}[lrange $measure 1 end]]
    }
    set values [dict create]
    set decided [dict create]
    set misses {}
    set settled 0
    for {set round 0} {$round <= $rounds} {incr round} {
        set points {}
        foreach x1 $index1 {
            foreach x2 $index2 {
                lappend points [list $x1 $x2]
            }
        }
        set values [dict merge $values [evaluate $context $measure $points $values]]
        set grid [dict create]
        foreach table $tables {
            dict set grid $table [lmap x1 $index1 {
                lmap x2 $index2 {dict get $values [list $x1 $x2] $table}
            }]
        }
        if {$round == $rounds} {
            break
        }

        # Midpoints of intervals along each axis and of cells
        set middle1 [ed::interp::midpoints $index1]
        set middle2 [ed::interp::midpoints $index2]
        set probes {}
        foreach m1 $middle1 {
            foreach x2 $index2 {
                lappend probes [list $m1 $x2]
            }
        }
        foreach x1 $index1 {
            foreach m2 $middle2 {
                lappend probes [list $x1 $m2]
            }
        }
        foreach m1 $middle1 {
            foreach m2 $middle2 {
                lappend probes [list $m1 $m2]
            }
        }
        if {$probe eq ""} {
            set values [dict merge $values [evaluate $context $measure $probes $values]]
        } else {
            set decided [decide $context $probe $probes $index1 $index2 $grid $tables $budget $decided]
        }
        # An interval is split where a midpoint on a grid line misses; a
        # cell centre that misses splits both of its intervals only when
        # neither edge through it did, since curvature along one axis also
        # shows at the centre
        set split1 {}
        set split2 {}
        set centres {}
        set misses {}
        foreach point $probes {
            lassign $point p1 p2
            foreach table $tables {
                set estimate [ed::interp::bilinear $index1 $index2 [dict get $grid $table] $p1 $p2]
                if {$probe eq ""} {
                    set direct [dict get $values $point $table]
                    if {![ed::interp::exceeds $direct $estimate {*}$budget]} {
                        continue
                    }
                } else {
                    if {[dict get $decided [list $point $table $estimate]]} {
                        continue
                    }
                    set direct ""
                }
                lappend misses [list $table $p1 $p2 $direct $estimate]
                set on1 [expr {$p1 in $middle1}]
                set on2 [expr {$p2 in $middle2}]
                if {$on1 && $on2} {
                    lappend centres $point
                } elseif {$on1} {
                    lappend split1 $p1
                } else {
                    lappend split2 $p2
                }
            }
        }
        foreach point $centres {
            lassign $point p1 p2
            if {$p1 ni $split1 && $p2 ni $split2} {
                lappend split1 $p1
                lappend split2 $p2
            }
        }
        if {![llength $split1] && ![llength $split2]} {
            set misses {}
            set settled 1
            break
        }
        set index1 [lsort -real -unique [concat $index1 $split1]]
        set index2 [lsort -real -unique [concat $index2 $split2]]
    }

    # A judged midpoint that became a grid entry has its full value
    set misses [lmap miss $misses {
        lassign $miss table p1 p2 direct estimate
        if {$direct eq "" && [dict exists $values [list $p1 $p2] $table]} {
            lset miss 3 [dict get $values [list $p1 $p2] $table]
        }
        set miss
    }]
    return [dict create index_1 $index1 index_2 $index2 tables $grid misses $misses settled $settled values $values]
}

# ----------------------------------------------------------------------------
# Judged midpoints
# ----------------------------------------------------------------------------

# Values within the budget {percent absolute} of ESTIMATE, as {low high}:
# a value d lies within where |d - ESTIMATE| <= max(percent of |d|, absolute)
proc ed::contour::band {estimate percent absolute} {
    set estimate [ed::interp::number $estimate estimate]
    set share [expr {[ed::interp::number $percent "percent limit"] / 100.0}]
    set absolute [ed::interp::number $absolute "absolute limit"]
    if {$share < 0 || $share >= 1 || $absolute < 0} {
        ed::util::fail "a budget takes a percentage from 0 to 100 and a positive bound, got $percent and $absolute"
    }
    if {$estimate >= 0} {
        set low  [expr {min($estimate / (1.0 + $share), $estimate - $absolute)}]
        set high [expr {max($estimate / (1.0 - $share), $estimate + $absolute)}]
    } else {
        set low  [expr {min($estimate / (1.0 - $share), $estimate - $absolute)}]
        set high [expr {max($estimate / (1.0 + $share), $estimate + $absolute)}]
    }
    return [list $low $high]
}

# Judge every midpoint not judged yet at its estimate, one task a table and
# point. Returns DECIDED with {point table estimate} set to 1 where the value
# lies within the budget and 0 where it does not.
proc ed::contour::decide {context probe points index1 index2 grid tables budget decided} {
    set jobs {}
    foreach point $points {
        lassign $point p1 p2
        foreach table $tables {
            set estimate [ed::interp::bilinear $index1 $index2 [dict get $grid $table] $p1 $p2]
            set key [list $point $table $estimate]
            if {[dict exists $decided $key]} {
                continue
            }
            lappend jobs $key [list {*}$probe $context $table $p1 $p2 $estimate $budget] {0 3} {}
        }
    }
    return [dict merge $decided [gather $jobs]]
}

# The value that a constraint table's search makes the cell capture: a
# rising data pin's table, rise_constraint, captures a 1 for setup and keeps
# a 0 for hold
proc ed::contour::captured {type table} {
    ed::util::oneof $type {setup hold} "constraint type"
    ed::util::oneof $table {rise_constraint fall_constraint} "constraint table"
    expr {($type eq "setup") == ($table eq "rise_constraint")}
}

# Whether the least passing offset of one constraint search lies within the
# budget around ESTIMATE, from the reference and at most two transients: it
# lies above the band where the band's late end fails, and at or below it
# where the early end passes
proc ed::contour::within {type context table clockSlew dataSlew estimate budget} {
    variable brackets
    set new [captured $type $table]
    lassign [band $estimate {*}$budget] low high
    lassign [dict get $brackets $type] first last
    set bench [prepare $context $type $new $clockSlew $dataSlew]
    if {$high < $last && ![judge $context $bench $high]} {
        return 0
    }
    if {$low > $first && [judge $context $bench $low]} {
        return 0
    }
    return 1
}

# The same midpoint rule along one axis, for tables of one index
proc ed::contour::refine_line {context measure index tables budget rounds} {
    set values [dict create]
    set misses {}
    set settled 0
    for {set round 0} {$round <= $rounds} {incr round} {
        set values [dict merge $values [evaluate $context $measure [lmap x $index {list $x {}}] $values]]
        set line [dict create]
        foreach table $tables {
            dict set line $table [lmap x $index {dict get $values [list $x {}] $table}]
        }
        if {$round == $rounds} {
            break
        }

        set middles [ed::interp::midpoints $index]
        set values [dict merge $values [evaluate $context $measure [lmap x $middles {list $x {}}] $values]]
        set split {}
        set misses {}
        foreach middle $middles {
            foreach table $tables {
                set direct [dict get $values [list $middle {}] $table]
                set estimate [ed::interp::linear $index [dict get $line $table] $middle]
                if {[ed::interp::exceeds $direct $estimate {*}$budget]} {
                    lappend misses [list $table $middle {} $direct $estimate]
                    lappend split $middle
                }
            }
        }
        if {![llength $split]} {
            set misses {}
            set settled 1
            break
        }
        set index [lsort -real -unique [concat $index $split]]
    }
    return [dict create index_1 $index tables $line misses $misses settled $settled]
}

# Run the jobs of every point not already known as tasks of one group. A
# job is {names command ?plan?}, with PLAN its searches and transients. A
# name {max NAME} or {mean NAME} gives NAME the greatest or the mean value
# of every job that names it so, in the order of the jobs.
proc ed::contour::evaluate {context measure points known} {
    set jobs {}
    set named [dict create]
    set index 0
    foreach point $points {
        if {[dict exists $known $point]} {
            continue
        }
        lassign $point x1 x2
        foreach job [{*}$measure $context $x1 $x2] {
            lassign $job names command plan
            set key [list $point [incr index]]
            lappend jobs $key $command $plan {}
            dict set named $key $names
        }
    }
    set found [dict create]
    set sums [dict create]
    dict for {key values} [gather $jobs] {
        set point [lindex $key 0]
        foreach name [dict get $named $key] value $values {
            if {[llength $name] == 1} {
                dict set found $point $name $value
                continue
            }
            lassign $name reduction table
            switch -- $reduction {
                max {
                    if {[dict exists $found $point $table]} {
                        set value [expr {max([dict get $found $point $table], $value)}]
                    }
                    dict set found $point $table $value
                }
                mean {
                    if {![dict exists $sums $point $table]} {
                        dict set sums $point $table {0.0 0}
                    }
                    lassign [dict get $sums $point $table] sum count
                    dict set sums $point $table [list [expr {$sum + $value}] [incr count]]
                }
                default {
                    ed::util::fail "unknown reduction '$reduction' of $table; accepted: max, mean"
                }
            }
        }
    }
    dict for {point tables} $sums {
        dict for {table entry} $tables {
            lassign $entry sum count
            dict set found $point $table [expr {$sum / $count}]
        }
    }
    return $found
}
