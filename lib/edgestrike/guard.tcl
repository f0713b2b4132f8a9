# ----------------------------------------------------------------------------
# guard.tcl  onsets of upset and guard bands of hit sweeps
# ----------------------------------------------------------------------------
namespace eval ed::sweep {
    # Band edges are bisected to 0.01 ps, 10 halvings of the 10 ps step
    variable onsetResolution 0.01e-12

    # Rounds of a guard edge whose point at G is not ok
    variable guardRounds 4
}

# ----------------------------------------------------------------------------
# Onsets
# ----------------------------------------------------------------------------

# Neighbouring t_skews of a row of which one upsets with the data settled and
# the other does not, as {clear upset}
proc ed::sweep::upset_edges {curve charge} {
    set pairs {}
    set tskews [dict get $curve tskews]
    foreach left [lrange $tskews 0 end-1] right [lrange $tskews 1 end] {
        set a [dict get [point $curve $charge $left] status]
        set b [dict get [point $curve $charge $right] status]
        if {$a ne "upset" && $b eq "upset"} {
            lappend pairs [list $left $right]
        } elseif {$a eq "upset" && $b ne "upset"} {
            lappend pairs [list $right $left]
        }
    }
    return $pairs
}

# Task body: one band edge bisected with settled transients
proc ed::sweep::onset_task {context id charge clear upset} {
    variable curves
    variable found
    variable onsetResolution
    set curve [dict get $curves $id]
    set new [sense [dict get $curve arc] [dict get $curve edge]]
    set edge [ed::contour::onset $context [dict get $curve arc] $new \
        [dict get $curve clock_slew] [dict get $curve data_slew] \
        [dict create charge $charge tau [dict get $curve tau] diff [dict get $curve diff]] \
        $clear $upset $onsetResolution]
    set found($id,onset,[key $charge],[key $clear]) [list [canonical [dict get $edge clear]] \
        [canonical [dict get $edge upset]] [expr {$clear > $upset ? 1 : -1}]]
}

# Onsets of every row of every curve, as {id {{charge onset upset side} ...}},
# SIDE +1 where the clear side lies at greater t_skew. An onset already known
# inside a bracket is kept, so that a second pass after refinement does not
# move it.
proc ed::sweep::find_onsets {context} {
    variable curves
    variable found
    variable onsetResolution
    set known [dict create]
    dict for {id curve} $curves {
        set old [expr {[dict exists $curve found_onsets] ? [dict get $curve found_onsets] : {}}]
        dict set known $id {}
        foreach charge [dict get $curve charges] {
            if {$charge == 0} {
                continue
            }
            foreach pair [upset_edges $curve $charge] {
                lassign $pair clear upset
                set side [expr {$clear > $upset ? 1 : -1}]
                set reuse {}
                foreach item $old {
                    lassign $item c onset - s
                    if {[ed::lut::same $c $charge] && $s == $side
                            && $onset >= min($clear, $upset) && $onset <= max($clear, $upset)} {
                        set reuse $item
                    }
                }
                if {[llength $reuse]} {
                    dict lappend known $id $reuse
                    continue
                }
                planned 0 [list ::ed::sweep::onset_task $context $id $charge $clear $upset] \
                    [expr {[ed::search::halvings [expr {min($clear, $upset)}] [expr {max($clear, $upset)}] $onsetResolution] + 2}]
                dict lappend known $id [list $charge pending $clear]
            }
        }
    }
    ed::run::wait
    set onsets [dict create]
    dict for {id items} $known {
        dict set onsets $id {}
        foreach item $items {
            if {[lindex $item 1] eq "pending"} {
                lassign $item charge - clear
                set item [list $charge {*}$found($id,onset,[key $charge],[key $clear])]
            }
            dict lappend onsets $id $item
        }
        dict set curves $id found_onsets [dict get $onsets $id]
    }
    array unset found
    return $onsets
}

# ----------------------------------------------------------------------------
# Guard bands
# ----------------------------------------------------------------------------

# Guard bands of one row from its onsets {onset upset side}: each onset with
# the point G away on its clear side still to be searched, or two facing
# onsets closer than 2G joined into one band. Returns {joined pending}, each
# a list of {from to} or {onset side}.
proc ed::sweep::plan_guards {onsets guard} {
    set ordered [lsort -real -index 0 $onsets]
    set joined {}
    set pending {}
    set skip -1
    for {set index 0} {$index < [llength $ordered]} {incr index} {
        if {$index == $skip} {
            continue
        }
        lassign [lindex $ordered $index] onset upset side
        set next [lindex $ordered $index+1]
        if {$side > 0 && [llength $next] && [lindex $next 2] < 0
                && [lindex $next 0] - $onset < 2.0 * $guard} {
            lappend joined [list $onset [lindex $next 0]]
            set skip [expr {$index + 1}]
            continue
        }
        lappend pending [list $onset $side]
    }
    list $joined $pending
}

# Task body: the guard edge of one onset. The point G from the onset on its
# clear side is searched. Where it is not ok, the edge between it and the
# first ok point outward is bisected by searches, and G is measured from that
# outer edge, for a fixed count of rounds.
proc ed::sweep::guard_task {context id charge onset side} {
    variable curves
    variable found
    variable onsetResolution
    variable guardRounds
    set curve [dict get $curves $id]
    set guard [dict get $curve guard]
    set tskews [dict get $curve tskews]
    set low [lindex $tskews 0]
    set high [lindex $tskews end]
    set row [dict get $curve points [key $charge]]
    set searched [dict create]
    set anchor $onset
    set edge ""
    set state open
    for {set round 0} {$round < $guardRounds} {incr round} {
        set candidate [canonical [expr {$anchor + $side * $guard}]]
        if {$candidate < $low - 1e-18 || $candidate > $high + 1e-18} {
            set state range
            break
        }
        if {[dict exists $row [key $candidate]]} {
            set point [dict get $row [key $candidate]]
        } else {
            set point [search $context $curve $charge $candidate [nearest $curve $charge $candidate]]
        }
        dict set searched [key $candidate] $point
        if {[ok $point]} {
            set edge $candidate
            set state ok
            break
        }

        # First ok point outward of the candidate
        set outward {}
        foreach tskew [expr {$side > 0 ? $tskews : [lreverse $tskews]}] {
            if {$side * ($tskew - $candidate) <= 0} {
                continue
            }
            if {[dict exists $searched [key $tskew]]} {
                set known [dict get $searched [key $tskew]]
            } elseif {[dict exists $row [key $tskew]]} {
                set known [dict get $row [key $tskew]]
            } else {
                continue
            }
            if {[ok $known]} {
                set outward [list $tskew [dict get $known value]]
                break
            }
            if {[dict get $known status] eq "upset"} {
                break
            }
        }
        if {![llength $outward]} {
            set state none
            break
        }
        lassign $outward good value
        set outer $good
        foreach {middle result} [bisect [list ::ed::sweep::search $context $curve $charge] $good $value \
                $candidate $onsetResolution] {
            dict set searched [key $middle] $result
            if {[ok $result] && $side * ($middle - $outer) < 0} {
                set outer $middle
            }
        }
        set anchor $outer
    }
    set found($id,[key $charge],[key $onset]) [dict create onset $onset side $side edge $edge \
        state $state anchor $anchor points $searched]
}

# Points of a row that an earlier pass marked guard take back their status
proc ed::sweep::restore {id} {
    variable curves
    dict for {c row} [dict get $curves $id points] {
        dict for {t point} $row {
            if {[dict exists $point was]} {
                dict set curves $id points $c $t [dict remove [dict replace $point \
                    status [dict get $point was] value [dict get $point was_value]] was was_value]
            }
        }
    }
}

# Every point strictly inside a guard span {charge from to} is marked guard
# and loses its value; it keeps what it was for a later pass
proc ed::sweep::mark {id spans} {
    variable curves
    foreach span $spans {
        lassign $span charge from to
        set c [key $charge]
        dict for {t point} [dict get $curves $id points $c] {
            if {$t > $from + 1e-18 && $t < $to - 1e-18 && [dict get $point status] ne "upset"
                    && ![dict exists $point was]} {
                dict set curves $id points $c $t [dict replace $point status guard value {} \
                    was [dict get $point status] was_value [dict get $point value]]
            }
        }
    }
}

# Upset and unbounded runs of the rows as bands, with the guard spans, each a
# dict with the curve's keys, charge, kind, from and to
proc ed::sweep::band_list {id spans} {
    variable curves
    set curve [dict get $curves $id]
    set bands {}
    foreach charge [dict get $curve charges] {
        set run {}
        foreach tskew [concat [dict get $curve tskews] {{}}] {
            set status [expr {$tskew eq "" ? "" : [dict get [point $curve $charge $tskew] status]}]
            if {[llength $run] && [lindex $run 0] eq $status} {
                lset run 2 $tskew
                continue
            }
            if {[llength $run]} {
                lassign $run kind from to
                lappend bands [dict merge [label $curve] [dict create charge $charge kind $kind from $from to $to]]
                set run {}
            }
            if {$status in {upset unbounded}} {
                set run [list $status $tskew $tskew]
            }
        }
    }
    foreach span $spans {
        lassign $span charge from to
        lappend bands [dict merge [label $curve] [dict create charge $charge kind guard from $from to $to]]
    }
    return [lsort -command {::ed::sweep::order {charge from}} $bands]
}

# Order of two dicts by the numbers under KEYS, the first key first
proc ed::sweep::order {keys a b} {
    foreach key $keys {
        set x [dict get $a $key]
        set y [dict get $b $key]
        if {$x < $y} {
            return -1
        }
        if {$x > $y} {
            return 1
        }
    }
    return 0
}

# Guard span of the result of one guard task over a row's TSKEWS, and the
# span whose inside is marked. A band that runs into an end of the range
# holds that end point too, because it lies within G of the onset.
proc ed::sweep::span_of {result tskews guard} {
    dict with result {}
    set marked {}
    if {$edge ne ""} {
        set far $edge
    } elseif {$state eq "range"} {
        set far [expr {$side > 0 ? [lindex $tskews end] : [lindex $tskews 0]}]
        set marked [lsort -real [list $onset [expr {$far + $side * $guard}]]]
    } else {
        set far $anchor
    }
    set span [lsort -real [list $onset $far]]
    list $span [expr {[llength $marked] ? $marked : $span}]
}

# Onsets bisected in every row, guard edges searched, the grid grown by the
# points found and filled, and every point inside a guard band marked. Each
# curve gains its bands, its onsets with their guard spans, and its guard
# spans as {charge from to}.
proc ed::sweep::guards {context} {
    variable curves
    variable found
    variable onsetResolution
    variable guardRounds
    dict for {id curve} $curves {
        restore $id
    }
    set before [dict map {id curve} $curves {llength [dict get $curve tskews]}]
    set onsets [find_onsets $context]

    # Guard edges
    set plans [dict create]
    dict for {id items} $onsets {
        set guard [dict get $curves $id guard]
        set count [expr {$guardRounds * (1 + [ed::search::halvings 0 [expr {2 * $guard}] $onsetResolution])}]
        foreach charge [lsort -real -unique [lmap item $items {lindex $item 0}]] {
            set row [lmap item $items {expr {[ed::lut::same [lindex $item 0] $charge] ? [lrange $item 1 end] : [continue]}}]
            set plan [plan_guards $row $guard]
            dict set plans $id [key $charge] $plan
            foreach item [lindex $plan 1] {
                planned $count [list ::ed::sweep::guard_task $context $id $charge {*}$item]
            }
        }
    }
    ed::run::wait
    set results [dict create]
    foreach name [array names found] {
        lassign [split $name ,] id c
        set result $found($name)
        dict for {t point} [dict get $result points] {
            dict set curves $id points $c $t $point
        }
        dict lappend results $id [list [expr {double($c)}] $result]
    }
    array unset found
    grow
    fill $context

    # Spans, bands and onsets
    dict for {id curve} $curves {
        set guard [dict get $curve guard]
        set spans {}
        set marks {}
        set entries {}
        set items [dict get $onsets $id]
        if {[dict exists $plans $id]} {
            dict for {c plan} [dict get $plans $id] {
                foreach span [lindex $plan 0] {
                    lappend spans [list [expr {double($c)}] {*}$span]
                    lappend marks [list [expr {double($c)}] {*}$span]
                    foreach item $items {
                        lassign $item charge onset upset side
                        if {[ed::lut::same $charge $c] && $onset in $span} {
                            lappend entries [dict merge [label $curve] [dict create charge $charge onset $onset \
                                upset $upset side $side guard $span guard_edge {} state joined]]
                        }
                    }
                }
            }
        }
        if {[dict exists $results $id]} {
            set tskews [dict get $curves $id tskews]
            foreach pair [dict get $results $id] {
                lassign $pair charge result
                dict with result {}
                lassign [span_of $result $tskews $guard] span marked
                lappend spans [list $charge {*}$span]
                lappend marks [list $charge {*}$marked]
                set upset ""
                foreach item $items {
                    if {[ed::lut::same [lindex $item 0] $charge] && [lindex $item 1] == $onset} {
                        set upset [lindex $item 2]
                    }
                }
                lappend entries [dict merge [label $curve] [dict create charge $charge onset $onset \
                    upset $upset side $side guard $span guard_edge $edge state $state]]
            }
        }
        mark $id $marks
        count $id band [expr {[llength [dict get $curves $id tskews]] - [dict get $before $id]}]
        dict set curves $id guarded $spans
        dict set curves $id onsets [lsort -command {::ed::sweep::order {charge onset}} $entries]
        dict set curves $id bands [band_list $id $spans]
    }
}
