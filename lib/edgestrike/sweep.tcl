# ----------------------------------------------------------------------------
# sweep.tcl  setup and hold under a hit over t_skew and charge
# ----------------------------------------------------------------------------
namespace eval ed::sweep {
    # Along a row the previous value narrows the next bracket to +-40 ps
    variable narrow       40e-12
    variable resolution   0.5e-12
    variable budget       {5 2e-12}
    variable guard        5e-12

    # Refinement floors: five halvings of the 10 ps step, and 0.25 fC
    variable finest       0.3125e-12
    variable finestCharge 0.25e-15

    # Searches that each rule of the refinement may add to one curve
    variable allowance    {tskew 60 charge 100}

    # Curves of the sweep in progress and the points their tasks found
    variable curves [dict create]
    variable found
    array set found {}
}

# ----------------------------------------------------------------------------
# Curves and points
# ----------------------------------------------------------------------------

# A task of SEARCHES searches of up to 16 transients each, and EXTRA more
proc ed::sweep::planned {searches script {extra 0}} {
    ed::run::task [list ed::progress::job $searches [expr {16 * $searches + $extra}] $script]
}

# Liberty's arc and data edge as the search type and the captured value:
# rise_constraint of setup captures a 1, rise_constraint of hold keeps a 0
proc ed::sweep::sense {arc edge} {
    ed::util::oneof $arc {setup hold} "constraint arc"
    ed::util::oneof $edge {rise fall} "data edge"
    set rising [expr {$edge eq "rise"}]
    return [expr {$arc eq "setup" ? $rising : !$rising}]
}

proc ed::sweep::key {value} {
    return [format %.6e $value]
}

# A value as its key reads back, so that a grid value and a point key agree
proc ed::sweep::canonical {value} {
    return [expr {double([key $value])}]
}

# Points of one curve as {charge {tskew point}}, keys from ed::sweep::key
proc ed::sweep::point {curve charge tskew} {
    set points [dict get $curve points]
    set c [key $charge]
    set t [key $tskew]
    if {![dict exists $points $c $t]} {
        return {}
    }
    return [dict get $points $c $t]
}

proc ed::sweep::ok {point} {
    expr {[llength $point] && [dict get $point status] eq "ok"}
}

# A new curve: one constrained pin, arc and data edge at one slew pair under
# a hit {tau diff ?guard?}, over sorted charges and t_skews
proc ed::sweep::curve {context arc edge clockSlew dataSlew hit charges tskews} {
    sense $arc $edge
    set width [expr {[dict exists $hit guard] ? [dict get $hit guard] : $::ed::sweep::guard}]
    set hit [ed::contour::checked_strike [dict merge {charge 0} $hit] {tau diff}]
    if {![llength $charges] || ![llength $tskews]} {
        ed::util::fail "a curve needs at least one charge and one t_skew"
    }
    set cell [dict get $context cell]
    set clockSlew [ed::util::quantity $clockSlew slew "clock slew"]
    set dataSlew [ed::util::quantity $dataSlew slew "data slew"]
    set charges [lmap charge $charges {
        ed::strike::charge $charge
        canonical [ed::util::quantity $charge charge charge]
    }]
    set tskews [lmap tskew $tskews {canonical [ed::util::quantity $tskew tskew t_skew]}]
    return [dict create \
        cell       [dict get $cell name] \
        pin        [dict get $context data] \
        arc        $arc \
        edge       $edge \
        clock_slew $clockSlew \
        data_slew  $dataSlew \
        load       [dict get $context options constraint_load] \
        diff       [dict get $hit diff] \
        tau        [dict get $hit tau] \
        charges    [lsort -real -unique $charges] \
        tskews     [lsort -real -unique $tskews] \
        points     [dict create] \
        guard      $width \
        bands      {} \
        onsets     {} \
        guarded    {} \
        refined    [dict create tskew 0 charge 0 band 0] \
        spent      [dict create tskew 0 charge 0] \
        stopped    {}]
}

# Points added to a curve by one rule
proc ed::sweep::count {id rule added} {
    variable curves
    dict set curves $id refined $rule [expr {[dict get $curves $id refined $rule] + $added}]
}

# The curve keys of a point or a band
proc ed::sweep::label {curve} {
    dict filter $curve key cell pin arc edge clock_slew data_slew load diff
}

# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

# One search of a curve at (charge, tskew). GUESS, a value near the expected
# one, narrows the bracket; a narrow bracket that does not bracket is widened
# to the full one.
proc ed::sweep::search {context curve charge tskew {guess {}}} {
    variable narrow
    set new [sense [dict get $curve arc] [dict get $curve edge]]
    set strike [dict create charge $charge tau [dict get $curve tau] tskew $tskew diff [dict get $curve diff]]
    set arguments [list $context [dict get $curve arc] $new [dict get $curve clock_slew] [dict get $curve data_slew] $strike]
    set result {}
    if {$guess ne ""} {
        set result [ed::contour::struck_search {*}$arguments [list [expr {$guess - $narrow}] [expr {$guess + $narrow}]]]
    }
    if {![llength $result] || [dict get $result status] ni {ok upset}} {
        set result [ed::contour::struck_search {*}$arguments]
    }
    set status [dict get $result status]
    if {$status eq "inverted"} {
        ed::util::fail "[dict get $curve arc] [dict get $curve edge] at [format %g [expr {$charge * 1e15}]] fC, t_skew [format %g [expr {$tskew * 1e12}]] ps: the bracket passes at its early end and fails at its late end"
    }
    return [dict merge [label $curve] [dict create \
        charge    $charge \
        tskew     $tskew \
        status    $status \
        value     [dict get $result value] \
        zone      "" \
        reference [dict get $result reference] \
        pushout   [dict get $result pushout]]]
}

# Task body: the points of one row of one curve, nearest known value first
proc ed::sweep::row {context id charge tskews} {
    variable curves
    variable found
    set curve [dict get $curves $id]
    foreach tskew $tskews {
        set guess [nearest $curve $charge $tskew]
        if {[info exists last] && [ok $last]} {
            set guess [dict get $last value]
        }
        set last [search $context $curve $charge $tskew $guess]
        set found($id,[key $charge],[key $tskew]) $last
    }
}

# Value of the known ok point of a row nearest to TSKEW, or empty
proc ed::sweep::nearest {curve charge tskew} {
    set best ""
    set distance ""
    set c [key $charge]
    if {![dict exists $curve points $c]} {
        return ""
    }
    dict for {t point} [dict get $curve points $c] {
        if {![ok $point]} {
            continue
        }
        set gap [expr {abs($t - $tskew)}]
        if {$distance eq "" || $gap < $distance} {
            set distance $gap
            set best [dict get $point value]
        }
    }
    return $best
}

# Take what the tasks found into the curves
proc ed::sweep::collect {} {
    variable curves
    variable found
    foreach name [array names found] {
        lassign [split $name ,] id c t
        dict set curves $id points $c $t $found($name)
    }
    array unset found
}

# Search every missing point of the full grid of every curve, one task a row.
# A row of zero charge is the no-hit search, so one search serves the row.
proc ed::sweep::fill {context} {
    variable curves
    set planned [dict create]
    dict for {id curve} $curves {
        foreach charge [dict get $curve charges] {
            set missing {}
            foreach tskew [lsort -real -decreasing [dict get $curve tskews]] {
                if {![llength [point $curve $charge $tskew]]} {
                    lappend missing $tskew
                }
            }
            if {![llength $missing]} {
                continue
            }
            if {$charge == 0} {
                planned 1 [list ::ed::sweep::unstruck $context $id $missing]
                dict incr planned $id
            } else {
                planned [llength $missing] [list ::ed::sweep::row $context $id $charge $missing]
                dict incr planned $id [llength $missing]
            }
        }
    }
    ed::run::wait
    collect
    return $planned
}

# Searches that a rule of the refinement added to the curves
proc ed::sweep::spend {rule searches} {
    variable curves
    dict for {id count} $searches {
        dict set curves $id spent $rule [expr {[dict get $curves $id spent $rule] + $count}]
    }
}

# A curve whose rule has no allowance left for the work it still asks for
proc ed::sweep::stop {id rule} {
    variable curves
    if {$rule ni [dict get $curves $id stopped]} {
        dict lappend curves $id stopped $rule
    }
}

proc ed::sweep::unstruck {context id tskews} {
    variable curves
    variable found
    set curve [dict get $curves $id]
    set first [search $context $curve 0 [lindex $tskews 0]]
    foreach tskew $tskews {
        set found($id,[key 0],[key $tskew]) [dict replace $first tskew $tskew]
    }
}

# ----------------------------------------------------------------------------
# Band edges
# ----------------------------------------------------------------------------

# The edge between an ok point at GOOD, whose value is VALUE, and a point at
# BAD that upsets or cannot be bracketed, bisected to RESOLUTION with a count
# fixed before it starts. PROBE is a command prefix called with a t_skew and
# the value of the nearest ok point, which narrows its bracket; it returns a
# point as ed::sweep::search does. The points searched are returned as a
# list of t_skew and point.
proc ed::sweep::bisect {probe good value bad resolution} {
    set count [ed::search::halvings [expr {min($good, $bad)}] [expr {max($good, $bad)}] $resolution]
    set searched {}
    for {set step 0} {$step < $count} {incr step} {
        set middle [canonical [expr {($good + $bad) / 2.0}]]
        set point [{*}$probe $middle $value]
        lappend searched $middle $point
        if {[ok $point]} {
            set good $middle
            set value [dict get $point value]
        } else {
            set bad $middle
        }
    }
    return $searched
}

# Every t_skew of any row joins the grid of its curve
proc ed::sweep::grow {} {
    variable curves
    dict for {id curve} $curves {
        set tskews [dict get $curve tskews]
        dict for {c row} [dict get $curve points] {
            lappend tskews {*}[dict keys $row]
        }
        dict set curves $id tskews [lsort -real -unique [lmap tskew $tskews {expr {double($tskew)}}]]
    }
}

# ----------------------------------------------------------------------------
# Midpoint refinement
# ----------------------------------------------------------------------------

# Task body: direct searches at the midpoints of one row, as {tskew point}
proc ed::sweep::midpoints {context id charge pairs} {
    variable curves
    variable found
    set curve [dict get $curves $id]
    foreach pair $pairs {
        lassign $pair left right
        set a [point $curve $charge $left]
        set b [point $curve $charge $right]
        set middle [canonical [expr {($left + $right) / 2.0}]]
        set guess [expr {([dict get $a value] + [dict get $b value]) / 2.0}]
        set found($id,[key $charge],[key $middle]) [search $context $curve $charge $middle $guess]
    }
}

# Split t_skew intervals of every curve while the direct search at the
# midpoint misses the straight line between its ends by more than the budget
# in any row, down to the finest interval. A check costs at most one search a
# row, and a curve takes its intervals steepest first (the greatest change
# between the ends in any row) while its allowance holds them.
proc ed::sweep::refine_tskew {context} {
    variable curves
    variable finest
    variable budget
    variable allowance
    variable found
    set judged [dict create]
    while 1 {
        set asked [dict create]
        set issued [dict create]
        dict for {id curve} $curves {
            set tskews [dict get $curve tskews]
            set charges [lmap charge [dict get $curve charges] {expr {$charge == 0 ? [continue] : $charge}}]
            set left [expr {[dict get $allowance tskew] - [dict get $curve spent tskew]}]
            set taken 0
            set rows [dict create]
            set candidates {}
            foreach low [lrange $tskews 0 end-1] high [lrange $tskews 1 end] {
                if {($high - $low) / 2.0 < $finest - 1e-18 || [dict exists $judged $id,$low,$high]} {
                    continue
                }
                set wanted {}
                set change 0.0
                foreach charge $charges {
                    set a [point $curve $charge $low]
                    set b [point $curve $charge $high]
                    if {[ok $a] && [ok $b]} {
                        lappend wanted $charge
                        set change [expr {max($change, abs([dict get $b value] - [dict get $a value]))}]
                    }
                }
                if {[llength $wanted]} {
                    lappend candidates [list $change $low $high $wanted]
                }
            }
            foreach candidate [lsort -real -decreasing -index 0 [lsort -real -index 1 $candidates]] {
                lassign $candidate - low high wanted
                if {($taken + 1) * [llength [dict get $curve charges]] > $left} {
                    stop $id tskew
                    break
                }
                incr taken
                dict set judged $id,$low,$high 1
                foreach charge $wanted {
                    dict lappend rows $charge [list $low $high]
                }
            }
            dict for {charge pairs} $rows {
                dict set asked $id $charge $pairs
                planned [llength $pairs] [list ::ed::sweep::midpoints $context $id $charge $pairs]
                dict incr issued $id [llength $pairs]
            }
        }
        if {![dict size $asked]} {
            return
        }
        ed::run::wait
        spend tskew $issued
        set split 0
        dict for {id rows} $asked {
            set curve [dict get $curves $id]
            set added {}
            dict for {charge pairs} $rows {
                foreach pair $pairs {
                    lassign $pair low high
                    set middle [canonical [expr {($low + $high) / 2.0}]]
                    set direct $found($id,[key $charge],[key $middle])
                    set line [expr {([dict get [point $curve $charge $low] value] + [dict get [point $curve $charge $high] value]) / 2.0}]
                    if {![ok $direct] || [ed::interp::exceeds [dict get $direct value] $line {*}$budget]} {
                        lappend added $middle
                    }
                }
            }
            foreach middle [lsort -real -unique $added] {
                dict set curves $id tskews [lsort -real [concat [dict get $curves $id tskews] $middle]]
                count $id tskew 1
                foreach charge [dict get $curve charges] {
                    set name $id,[key $charge],[key $middle]
                    if {[info exists found($name)]} {
                        dict set curves $id points [key $charge] [key $middle] $found($name)
                    }
                }
                incr split
            }
        }
        array unset found
        spend tskew [fill $context]
        if {!$split} {
            return
        }
    }
}

# The value that the rows LOW and HIGH of a curve give at (charge, tskew),
# read as the written table reads it: as the distance from the onsets where
# both rows have one on the same side, bilinear elsewhere. Empty where the
# table refuses the point.
proc ed::sweep::between {curve low high charge tskew} {
    set tskews [dict get $curve tskews]
    set rows [lmap t $tskews {
        lmap q [list $low $high] {
            set point [point $curve $q $t]
            expr {[ok $point] ? [dict get $point value] : [dict get $point status]}
        }
    }]
    set onsets [lmap q [list $low $high] {
        set items [expr {[dict exists $curve found_onsets] ? [dict get $curve found_onsets] : {}}]
        lmap item $items {
            lassign $item c onset - side
            expr {[ed::lut::same $c $q] ? [list $onset $side] : [continue]}
        }
    }]
    if {[catch {ed::interp::aligned $tskews [list $low $high] $rows $onsets $tskew $charge} value]} {
        return ""
    }
    return $value
}

# The same rule across charges: an interval of charge is split where the
# direct search at its middle charge misses the value that the two rows give
# there, read as the table reads it, at any t_skew where the table answers,
# down to the finest charge interval. A checked row is searched in full, so
# it costs one search a t_skew of the curve; intervals are taken steepest
# first (the greatest change between the rows at any t_skew), and the onsets
# and guard bands of the new rows are found before the next round.
proc ed::sweep::refine_charge {context} {
    variable curves
    variable finestCharge
    variable budget
    variable allowance
    variable found
    set judged [dict create]
    while 1 {
        set asked [dict create]
        set issued [dict create]
        dict for {id curve} $curves {
            set charges [dict get $curve charges]
            set cost [llength [dict get $curve tskews]]
            set left [expr {[dict get $allowance charge] - [dict get $curve spent charge]}]
            set taken 0
            set candidates {}
            foreach low [lrange $charges 0 end-1] high [lrange $charges 1 end] {
                if {($high - $low) / 2.0 < $finestCharge - 1e-21 || [dict exists $judged $id,$low,$high]} {
                    continue
                }
                set middle [canonical [expr {($low + $high) / 2.0}]]
                set tskews {}
                set change 0.0
                foreach tskew [dict get $curve tskews] {
                    set value [between $curve $low $high $middle $tskew]
                    if {$value ne ""} {
                        lappend tskews [list $tskew $value]
                    }
                    set a [point $curve $low $tskew]
                    set b [point $curve $high $tskew]
                    if {[ok $a] && [ok $b]} {
                        set change [expr {max($change, abs([dict get $b value] - [dict get $a value]))}]
                    }
                }
                if {[llength $tskews]} {
                    lappend candidates [list $change $low $high $middle $tskews]
                }
            }
            foreach candidate [lsort -real -decreasing -index 0 [lsort -real -index 1 $candidates]] {
                lassign $candidate - low high middle tskews
                if {($taken + 1) * $cost > $left} {
                    stop $id charge
                    break
                }
                incr taken
                dict set judged $id,$low,$high 1
                dict set asked $id [list $low $high] $tskews
                planned [llength $tskews] [list ::ed::sweep::across $context $id $middle $tskews]
                dict incr issued $id [llength $tskews]
            }
        }
        if {![dict size $asked]} {
            return
        }
        ed::run::wait
        spend charge $issued
        set split 0
        dict for {id intervals} $asked {
            dict for {interval tskews} $intervals {
                lassign $interval low high
                set middle [canonical [expr {($low + $high) / 2.0}]]
                set misses 0
                foreach item $tskews {
                    lassign $item tskew table
                    set direct $found($id,[key $middle],[key $tskew])
                    if {![ok $direct] || [ed::interp::exceeds [dict get $direct value] $table {*}$budget]} {
                        incr misses
                    }
                }
                if {$misses} {
                    dict set curves $id charges [lsort -real [concat [dict get $curves $id charges] $middle]]
                    count $id charge 1
                    foreach item $tskews {
                        set tskew [lindex $item 0]
                        dict set curves $id points [key $middle] [key $tskew] $found($id,[key $middle],[key $tskew])
                    }
                    incr split
                }
            }
        }
        array unset found
        spend charge [fill $context]
        if {!$split} {
            return
        }
        guards $context
    }
}

# Task body: direct searches at the middle charge of an interval, each
# bracket narrowed around the value the two rows give, as {tskew value}
proc ed::sweep::across {context id middle tskews} {
    variable curves
    variable found
    set curve [dict get $curves $id]
    foreach item $tskews {
        lassign $item tskew guess
        set found($id,[key $middle],[key $tskew]) [search $context $curve $middle $tskew $guess]
    }
}

# ----------------------------------------------------------------------------
# Zones and dips
# ----------------------------------------------------------------------------

# Nets of the input stage: the data node between the data device M1 and the
# clocked device M2, and the gates of the clocked devices M2 and M3
proc ed::sweep::stage {cell} {
    set devices [dict create]
    foreach device [dict get $cell devices] {
        dict set devices [dict get $device name] $device
    }
    foreach alias {M1 M2 M3} {
        if {![dict exists $cell roles $alias]} {
            ed::util::fail "[dict get $cell short] has no device of role $alias, so its zones cannot be found"
        }
    }
    set m2 [dict get $devices [lindex [dict get $cell roles M2] 0]]
    set m3 [dict get $devices [lindex [dict get $cell roles M3] 0]]
    set node [ed::util::netkey [dict get $cell node]]
    set data ""
    foreach net [list [dict get $m2 drain] [dict get $m2 source]] {
        if {[ed::util::netkey $net] ne $node} {
            set data $net
        }
    }
    return [dict create data $data clock [list [dict get $m2 gate] [dict get $m3 gate]]]
}

# Control lines that time the first move of a net away from either rail
proc ed::sweep::starts {name net vdd} {
    set net [string tolower $net]
    list \
        "meas tran ${name}_up when v(x1.$net)=[expr {0.1 * $vdd}] rise=1" \
        "meas tran ${name}_down when v(x1.$net)=[expr {0.9 * $vdd}] fall=1"
}

proc ed::sweep::earliest {measures names} {
    set times {}
    foreach name $names {
        foreach suffix {up down} {
            set value [dict get $measures ${name}_$suffix]
            if {$value ne "failed"} {
                lappend times $value
            }
        }
    }
    if {![llength $times]} {
        return ""
    }
    return [lindex [lsort -real $times] 0]
}

# Task body: t1 and t2 of one curve from a transient without a hit whose data
# moves at the curve's own no-hit setup or hold. A hit peaks tau/2 after it
# starts, so t1 = t_clock - t_data + tau/2 and t2 = t_clock - t_gate + tau/2,
# where t_data and t_gate are the first moves of the data node and of the
# clocked gates.
proc ed::sweep::zone {context id} {
    variable curves
    variable found
    set curve [dict get $curves $id]
    set arc [dict get $curve arc]
    set new [sense $arc [dict get $curve edge]]
    set clockSlew [dict get $curve clock_slew]
    set dataSlew [dict get $curve data_slew]
    set value [ed::contour::constraint_search $context $arc $new $clockSlew $dataSlew]

    set stage [stage [dict get $context cell]]
    set vdd [dict get $context vdd]
    set q0 [expr {!$new}]
    set probes [concat [dict get $stage data] [dict get $stage clock]]
    set probed $context
    foreach {family clocked} {decks 0 clocked 1} {
        dict set probed $family $q0 [ed::contour::deck [dict get $context kit] [dict get $context cell] \
            $context $q0 "" "" $probes $clocked]
    }
    set bench [ed::contour::prepare $context $arc $new $clockSlew $dataSlew]
    set clockTime [dict get $bench clock_time]
    if {$arc eq "setup"} {
        set changes [list [list [expr {$clockTime - $value}] $q0 $new $dataSlew]]
        set data0 $q0
    } else {
        set changes [list [list [expr {$clockTime + $value}] $new $q0 $dataSlew]]
        set data0 $new
    }
    set extra [starts data [dict get $stage data] $vdd]
    set index 0
    set names {}
    foreach net [dict get $stage clock] {
        lappend extra {*}[starts gate$index $net $vdd]
        lappend names gate$index
        incr index
    }
    set clock [ed::contour::clock_edge $context $clockTime $clockSlew]
    set start [dict create q0 $q0 d0 $data0 clock_slew $clockSlew data_slew $dataSlew]
    set measures [ed::contour::launch $probed decks $start $clock [ed::contour::wave $context $data0 $changes] \
        [dict get $bench load] $new [dict get $bench stop] 1 {} $extra]
    set data [earliest $measures data]
    set gate [earliest $measures $names]
    set what "[dict get $curve arc] [dict get $curve edge] at clock slew [format %.4g $clockSlew] s"
    if {$data eq "" || $gate eq ""} {
        ed::util::fail "$what: the data node or the clocked gates never moved, so the zones cannot be found"
    }
    set half [expr {[dict get $curve tau] / 2.0}]
    set found($id,zones) [dict merge [label $curve] [dict create \
        t1 [expr {$clockTime - $data + $half}] t2 [expr {$clockTime - $gate + $half}] nohit $value]]
}

# Zone of a t_skew: 3 once the peak falls after the clocked gates move, 2
# once it falls after the data node moves, 1 before
proc ed::sweep::zoneof {zones tskew} {
    if {$tskew <= [dict get $zones t2]} {
        return 3
    }
    if {$tskew <= [dict get $zones t1]} {
        return 2
    }
    return 1
}

proc ed::sweep::zones {context} {
    variable curves
    variable found
    dict for {id curve} $curves {
        planned 1 [list ::ed::sweep::zone $context $id] 1
    }
    ed::run::wait
    dict for {id curve} $curves {
        set zones $found($id,zones)
        dict set curves $id zones $zones
        dict for {c row} [dict get $curve points] {
            dict for {t point} $row {
                dict set curves $id points $c $t zone [zoneof $zones $t]
            }
        }
        dict set curves $id dips [dips [dict get $curves $id]]
    }
    array unset found
}

# Local minima of setup inside zone 2, the least of each row
proc ed::sweep::dips {curve} {
    if {[dict get $curve arc] ne "setup"} {
        return {}
    }
    set dips {}
    set tskews [dict get $curve tskews]
    foreach charge [dict get $curve charges] {
        set best {}
        foreach left [lrange $tskews 0 end-2] middle [lrange $tskews 1 end-1] right [lrange $tskews 2 end] {
            set points [lmap tskew [list $left $middle $right] {point $curve $charge $tskew}]
            if {![ok [lindex $points 0]] || ![ok [lindex $points 1]] || ![ok [lindex $points 2]]} {
                continue
            }
            lassign [lmap point $points {dict get $point value}] a b c
            if {[dict get [lindex $points 1] zone] == 2 && $b < $a && $b < $c
                    && (![llength $best] || $b < [dict get $best value])} {
                set best [dict merge [label $curve] [dict create charge $charge tskew $middle value $b]]
            }
        }
        if {[llength $best]} {
            lappend dips $best
        }
    }
    return $dips
}

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

# Every curve of SPECS {arc edge clockSlew dataSlew diff} over the charges and
# the t_skew grid under a hit {tau guard}: the grid searched, onsets and guard
# bands found,
# t_skew and charge intervals refined, the bands of the refined rows found
# again, and the zones. Returns the curves.
proc ed::sweep::run {context specs charges tskews hit {seed {}}} {
    variable curves
    set curves [dict create]
    set id 0
    foreach spec $specs {
        lassign $spec arc edge clockSlew dataSlew diff
        dict set curves [incr id] [curve $context $arc $edge $clockSlew $dataSlew \
            [dict merge $hit [list diff $diff]] $charges $tskews]
    }
    sow $seed
    try {
        fill $context
        guards $context
        refine_tskew $context
        refine_charge $context
        guards $context
        zones $context
    } finally {
        ed::run::shutdown
    }
    return [dict values $curves]
}

# Guard width of a strike; a strike made before -guard existed takes the default
proc ed::sweep::strike_guard {strike} {
    variable guard
    expr {[dict exists $strike guard] ? [dict get $strike guard] : $guard}
}

# Points searched before, such as those of the worst_q sweep of the same
# entry, join the curve they belong to where their charge is one of its rows
# and their t_skew lies inside its range. A point marked guard there takes
# back what its search found, because this sweep finds its own bands.
proc ed::sweep::sow {seed} {
    variable curves
    set sown 0
    foreach point $seed {
        if {[dict exists $point was]} {
            set point [dict remove [dict replace $point status [dict get $point was] \
                value [dict get $point was_value]] was was_value]
        }
        dict for {id curve} $curves {
            if {[dict get $point diff] ne [dict get $curve diff] || ![ed::worst::matches $point $curve]} {
                continue
            }
            set tskews [dict get $curve tskews]
            set tskew [dict get $point tskew]
            if {$tskew < [lindex $tskews 0] - 1e-18 || $tskew > [lindex $tskews end] + 1e-18} {
                continue
            }
            foreach charge [dict get $curve charges] {
                if {[ed::lut::same $charge [dict get $point charge]]} {
                    dict set curves $id points [key $charge] [key $tskew] [dict merge $point [label $curve] \
                        [dict create charge $charge]]
                    incr sown
                }
            }
        }
    }
    if {$sown} {
        grow
    }
    return $sown
}

# Onset rows of a curve for the table, each with G as its value
proc ed::sweep::onset_rows {curve} {
    lmap onset [dict get $curve onsets] {
        dict merge [label $curve] [dict create charge [dict get $onset charge] tskew [dict get $onset onset] \
            value [dict get $curve guard] zone "" status onset reference "" pushout ""]
    }
}

# Points of a curve as a flat list, charge then t_skew
proc ed::sweep::points {curve} {
    set points {}
    foreach charge [dict get $curve charges] {
        foreach tskew [dict get $curve tskews] {
            lappend points [point $curve $charge $tskew]
        }
    }
    return $points
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# Hit sweep of a loaded cell under the session strike: every arc and data
# edge at every slew pair {clock data}, on each diffusion of the strike. The
# curves go into the session's setu state for ed::write_lut.
proc ed::sweep {name args} {
    set strike [ed::util::state strike]
    set options [ed::util::options $args [dict create \
        slews {{500p 500p}} arcs {setup hold} edges {rise fall} pushout 0.1 start clocked jobs 0 \
        run ed::sweep seed {}] ed::sweep]
    set context [ed::contour::start $name -pushout [dict get $options pushout] -start [dict get $options start] \
        -jobs [dict get $options jobs] -run [dict get $options run]]
    set specs {}
    foreach slews [dict get $options slews] {
        if {[catch {llength $slews} count] || $count != 2} {
            ed::util::fail "ed::sweep: a slew pair is {clock data}, got '$slews'"
        }
        foreach slew $slews what {clock data} {
            ed::util::quantity $slew slew "ed::sweep: -slews $what slew"
        }
        foreach arc [dict get $options arcs] {
            foreach edge [dict get $options edges] {
                foreach diff [dict get $strike diff] {
                    lappend specs [list $arc $edge {*}$slews $diff]
                }
            }
        }
    }
    ed::progress::around "ed::sweep [dict get $context cell short]" {
        set curves [ed::sweep::run $context $specs [dict get $strike q] [dict get $strike points] \
            [dict create tau [dict get $strike tau] guard [ed::sweep::strike_guard $strike]] [dict get $options seed]]
    }

    # Session state for the table and the report
    set cell [dict get $context cell]
    set entry [dict create kind [dict get $cell kind] run [dict get $options run] \
        criterion [ed::search::criterion [dict get $options pushout] [dict get $context options settled] \
            [dict get $context options constraint_load] [dict get $context start] [dict get $context cycles]] \
        tau [dict get $strike tau] \
        points {} marks {} bands {} onsets {} zones {} dips {} refined {tskew 0 charge 0 band 0} curves $curves]
    foreach curve $curves {
        dict set entry points [concat [dict get $entry points] [ed::sweep::points $curve]]
        dict set entry marks [concat [dict get $entry marks] [ed::sweep::onset_rows $curve]]
        foreach key {bands onsets dips} {
            dict set entry $key [concat [dict get $entry $key] [dict get $curve $key]]
        }
        dict lappend entry zones [dict get $curve zones]
        dict for {rule count} [dict get $curve refined] {
            dict set entry refined $rule [expr {[dict get $entry refined $rule] + $count}]
        }
    }
    set setu [expr {[catch {ed::util::state setu} known] ? {} : $known}]
    dict set setu [dict get $cell name] $entry
    ed::util::setstate setu $setu
    return $entry
}
