# ----------------------------------------------------------------------------
# interdependent.tcl  setup and hold contour of one data edge pair
# ----------------------------------------------------------------------------
namespace eval ed::contour {
    variable gathered
    array set gathered {}

    # The narrowest data pulse is kept 1 ps wider than its two full ramps, so
    # that its PWL times still increase once printed
    variable pulse_gap 1e-12
}

# ----------------------------------------------------------------------------
# Contour
# ----------------------------------------------------------------------------

# Independent setup S0 and hold H0 of the data edge pair that captures NEW,
# then the least hold at each setup S0 + margin. The data leaves its old
# value before the edge and returns to it after, and every point is judged
# against the reference with the data settled, under the same hit or none.
proc ed::contour::interdependent {context new clockSlew dataSlew margins {strike {}}} {
    variable gathered

    # Arguments
    ed::util::oneof $new {0 1} "captured value"
    set clockSlew [ed::util::quantity $clockSlew slew "clock slew"]
    set dataSlew  [ed::util::quantity $dataSlew slew "data slew"]
    if {[catch {llength $margins} count]} {
        ed::util::fail "setup margins '$margins' are not a list"
    }
    if {$count == 0} {
        ed::util::fail "ed::contour::interdependent needs at least one setup margin"
    }
    set margins [ed::util::quantities $margins margin "setup margin"]
    if {[llength $strike]} {
        set strike [checked_strike $strike]
    }
    if {[info coroutine] ne ""} {
        ed::util::fail "ed::contour::interdependent runs its own tasks, so it cannot run inside one"
    }

    # Independent setup and hold
    array unset gathered
    ed::run::task [list ed::progress::job 1 17 [list ::ed::contour::pair_gather setup \
        [list ::ed::contour::pair_origin $context $new $clockSlew $dataSlew $strike]]]
    ed::run::task [list ed::progress::job 1 17 [list ::ed::contour::pair_gather hold \
        [list ::ed::contour::pair_single $context hold $new $clockSlew $dataSlew $strike]]]
    ed::run::wait
    lassign [pair_outcome setup] s0 bench
    set h0 [pair_outcome hold]

    # Hold at each setup
    set index 0
    foreach margin $margins {
        ed::run::task [list ed::progress::job 1 16 [list ::ed::contour::pair_gather [list point $index] \
            [list ::ed::contour::pair_search $context $bench [expr {$s0 + $margin}]]]]
        incr index
    }
    ed::run::wait

    set points {}
    set index 0
    foreach margin $margins {
        set found [pair_outcome [list point $index]]
        lappend points [dict create \
            margin     $margin \
            setup      [dict get $found setup] \
            hold       [dict get $found value] \
            status     [dict get $found status] \
            transients [dict get $found transients]]
        incr index
    }
    return [dict create new $new clock_slew $clockSlew data_slew $dataSlew strike $strike \
        reference [dict get $bench reference] s0 $s0 h0 $h0 points $points]
}

# ----------------------------------------------------------------------------
# Tasks
# ----------------------------------------------------------------------------

# Errors are kept with the result, so that the contour can name the point
# that failed rather than the task
proc ed::contour::pair_gather {key command} {
    variable gathered
    set status [catch {{*}$command} value]
    set gathered($key) [list $status $value]
}

proc ed::contour::pair_outcome {key} {
    variable gathered
    lassign $gathered($key) status value
    if {$status} {
        ed::util::fail $value
    }
    return $value
}

# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

# S0 or H0 by the search without a hit, or by the one under the strike
proc ed::contour::pair_single {context type new clockSlew dataSlew strike} {
    if {![llength $strike]} {
        return [constraint_search $context $type $new $clockSlew $dataSlew]
    }
    set found [struck_search $context $type $new $clockSlew $dataSlew $strike]
    set status [dict get $found status]
    if {$status eq "ok"} {
        return [dict get $found value]
    }
    set what [dict get [prepare $context $type $new $clockSlew $dataSlew $strike] what]
    if {$status eq "upset"} {
        ed::util::fail "$what: the settled reference upsets under the hit, so the contour has no value"
    }
    ed::util::fail "$what: the search gave status $status over\
\[[dict get $found low], [dict get $found high]\] s, so the contour has no value"
}

# S0 and the bench of the setup search, whose settled reference every point
# of the contour is judged against
proc ed::contour::pair_origin {context new clockSlew dataSlew strike} {
    set s0 [pair_single $context setup $new $clockSlew $dataSlew $strike]
    set bench [prepare $context setup $new $clockSlew $dataSlew $strike]
    if {[dict exists $bench upset]} {
        ed::util::fail "[dict get $bench what]: the settled reference upsets under the hit, so the contour has no value"
    }
    return [list $s0 $bench]
}

# Least hold at a fixed setup. The bracket runs from the narrowest pulse
# with full ramps, or the bottom of the hold bracket, to its top.
proc ed::contour::pair_search {context bench setup} {
    variable brackets
    variable pulse_gap
    lassign [dict get $brackets hold] bottom top
    set level [expr {[dict get $bench new] ? "high" : "low"}]
    set floor [pulse_floor $context $level [dict get $bench data_slew]]
    set low [expr {max($bottom, $floor + $pulse_gap - $setup)}]
    set high $top

    # At slow data slews the narrowest pulse can end past the top, so the
    # bracket moves up with its width kept
    if {$low >= $high} {
        set high [expr {$low + $top - $bottom}]
    }
    set found [ed::search::bisect [list ::ed::contour::pair_judge $context $bench $setup] $low $high]
    searched [dict get $found transients]
    dict set found setup $setup
    return $found
}

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

# Criterion at one setup and hold of the data pulse
proc ed::contour::pair_judge {context bench setup hold} {
    set new [dict get $bench new]
    set measures [pair_point $context $bench $setup $hold]
    return [ed::search::passes $measures [dict get $bench reference] [dict get $context options pushout] \
        [expr {!$new}] $new [dict get $context vdd]]
}

proc ed::contour::pair_point {context bench setup hold} {
    set bench [pair_placed $context $bench $setup]
    dict with bench {}
    set old [expr {!$new}]
    set changes [list \
        [list [expr {$clock_time - $setup}] $old $new $data_slew] \
        [list [expr {$clock_time + $hold}] $new $old $data_slew]]
    set clock [clock_edge $context $clock_time $clock_slew]
    set start [dict create q0 $old d0 $old clock_slew $clock_slew data_slew $data_slew]
    return [launch $context $family $start $clock [wave $context $old $changes] $load $new $stop 1 $hit]
}

# The bench with its clock moved later where the data edge would start
# before the transient does. The stop and the hit move with the clock.
proc ed::contour::pair_placed {context bench setup} {
    variable margin
    set edge [expr {[dict get $bench new] ? "rise" : "fall"}]
    set ramp [ramp $context [dict get $bench data_slew] $edge]
    set shift [expr {$setup + $ramp + $margin - [dict get $bench clock_time]}]
    if {$shift <= 0} {
        return $bench
    }
    dict set bench clock_time [expr {[dict get $bench clock_time] + $shift}]
    dict set bench stop [expr {[dict get $bench stop] + $shift}]
    set hit {}
    foreach {time current} [dict get $bench hit] {
        lappend hit [format %.10g [expr {$time + $shift}]] $current
    }
    dict set bench hit $hit
    return $bench
}
