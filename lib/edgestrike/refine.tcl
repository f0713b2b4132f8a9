# ----------------------------------------------------------------------------
# refine.tcl  table grid refinement at interval midpoints
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Grid refinement
# ----------------------------------------------------------------------------

# Simulate a grid, then the midpoint of every interval and every cell, and
# split each interval where a midpoint misses the bilinear value by more than
# the budget {percent absolute}. ROUNDS bounds the number of passes.
proc ed::contour::refine {context measure index1 index2 tables budget rounds} {
    set values [dict create]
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
        set values [dict merge $values [evaluate $context $measure $probes $values]]
        # An interval is split where a midpoint on a grid line misses; a
        # cell centre that misses splits both of its intervals only when
        # neither edge through it did, since curvature along one axis also
        # shows at the centre
        set split1 {}
        set split2 {}
        set centres {}
        set misses {}
        foreach probe $probes {
            lassign $probe p1 p2
            foreach table $tables {
                set direct [dict get $values $probe $table]
                set estimate [ed::interp::bilinear $index1 $index2 [dict get $grid $table] $p1 $p2]
                if {![ed::interp::exceeds $direct $estimate {*}$budget]} {
                    continue
                }
                lappend misses [list $table $p1 $p2 $direct $estimate]
                set on1 [expr {$p1 in $middle1}]
                set on2 [expr {$p2 in $middle2}]
                if {$on1 && $on2} {
                    lappend centres $probe
                } elseif {$on1} {
                    lappend split1 $p1
                } else {
                    lappend split2 $p2
                }
            }
        }
        foreach probe $centres {
            lassign $probe p1 p2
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
    return [dict create index_1 $index1 index_2 $index2 tables $grid misses $misses settled $settled values $values]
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
