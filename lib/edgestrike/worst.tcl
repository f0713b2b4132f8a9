# ----------------------------------------------------------------------------
# worst.tcl  worst constraint of an entry under a hit
# ----------------------------------------------------------------------------
namespace eval ed::worst {}

# Greatest of {tskew value} pairs, returned as its pair. Of equal values the
# earlier t_skew is taken, so that the result does not follow the order.
proc ed::worst::greatest {pairs what} {
    if {![llength $pairs]} {
        ed::util::fail "$what: no ok point to take the worst value from"
    }
    set best {}
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is double -strict [lindex $pair 1]]} {
            ed::util::fail "$what: '$pair' is not a t_skew and a value"
        }
        lassign $pair tskew value
        if {![llength $best] || $value > [lindex $best 1]
                || ($value == [lindex $best 1] && $tskew < [lindex $best 0])} {
            set best [list $tskew $value]
        }
    }
    return $best
}

# A point of the entry that SELECTOR names, on any diffusion
proc ed::worst::matches {point selector} {
    foreach key {cell pin arc edge} {
        if {[dict get $point $key] ne [dict get $selector $key]} {
            return 0
        }
    }
    foreach key {clock_slew data_slew load} {
        if {![ed::lut::same [dict get $point $key] [dict get $selector $key]]} {
            return 0
        }
    }
    return 1
}

# Worst value of one entry at CHARGE over the SETU points of every diffusion.
# SELECTOR names the arc, data edge, slews and load. Upset and guard points
# carry no value and end the closed range a guard band before each onset.
# An unbounded point outside a guard band is listed, because the entry has no
# setup there and the cell must leave the written variant.
proc ed::worst::entry {points selector charge} {
    set what [format "%s %s at clock slew %g ps, data slew %g ps, %g fC" [dict get $selector arc] \
        [dict get $selector edge] [expr {[dict get $selector clock_slew] * 1e12}] \
        [expr {[dict get $selector data_slew] * 1e12}] [expr {$charge * 1e15}]]
    set pairs {}
    set origins [dict create]
    set unbounded {}
    set bands {}
    set tskews {}
    foreach point $points {
        if {![matches $point $selector] || ![ed::lut::same [dict get $point charge] $charge]} {
            continue
        }
        set tskew [dict get $point tskew]
        lappend tskews $tskew
        switch -- [dict get $point status] {
            ok {
                lappend pairs [list $tskew [dict get $point value]]
                dict lappend origins [list $tskew [dict get $point value]] [dict get $point diff]
            }
            unbounded {
                lappend unbounded [list [dict get $point diff] $tskew]
            }
            upset - guard {
                lappend bands [list [dict get $point diff] $tskew [dict get $point status]]
            }
        }
    }
    if {![llength $tskews]} {
        ed::util::fail "$what: the sweep holds no point at this charge"
    }
    lassign [greatest $pairs $what] tskew value
    dict create value $value tskew $tskew diff [lindex [dict get $origins [list $tskew $value]] 0] \
        points [llength $pairs] unbounded $unbounded bands $bands \
        from [tcl::mathfunc::min {*}$tskews] to [tcl::mathfunc::max {*}$tskews]
}

# ----------------------------------------------------------------------------
# Whole-range sweep of the entries
# ----------------------------------------------------------------------------
namespace eval ed::worst {
    # Local maximum next to a step point, searched down to 1.25 ps
    variable finest 1.25e-12
}

# Curves of every slew pair {clock data}, both checks, data edges and
# diffusions at CHARGE over the whole t_skew GRID under a hit {tau guard}:
# the grid searched, onsets and guard bands found, and the greatest point of
# each entry searched for its local maximum. Returns the curves.
proc ed::worst::run {context pairs charge hit grid} {
    set ed::sweep::curves [dict create]
    set id 0
    foreach pair $pairs {
        lassign $pair clock data
        foreach arc {setup hold} {
            foreach edge {rise fall} {
                foreach diff {n p} {
                    dict set ed::sweep::curves [incr id] [ed::sweep::curve $context $arc $edge $clock $data \
                        [dict merge $hit [list diff $diff]] [list $charge] $grid]
                }
            }
        }
    }
    try {
        ed::sweep::fill $context
        ed::sweep::guards $context
        peaks $context $charge
    } finally {
        ed::run::shutdown
    }
    return [dict values $ed::sweep::curves]
}

# A t_skew that is the guard edge of an onset of the curve
proc ed::worst::at_guard {curve charge tskew} {
    foreach onset [dict get $curve onsets] {
        if {[ed::lut::same [dict get $onset charge] $charge] && [dict get $onset guard_edge] ne ""
                && abs([dict get $onset guard_edge] - $tskew) < 1e-18} {
            return 1
        }
    }
    return 0
}

# Where the greatest ok value of an entry over both diffusions lies at a
# point that is no guard edge, the two intervals beside it are searched for
# the local maximum
proc ed::worst::peaks {context charge} {
    set entries [dict create]
    dict for {id curve} $ed::sweep::curves {
        set key [list [dict get $curve arc] [dict get $curve edge] [dict get $curve clock_slew] [dict get $curve data_slew]]
        foreach tskew [dict get $curve tskews] {
            set point [ed::sweep::point $curve $charge $tskew]
            if {[ed::sweep::ok $point]} {
                dict lappend entries $key [list $tskew [dict get $point value] $id]
            }
        }
    }
    dict for {key items} $entries {
        set best [greatest [lmap item $items {lrange $item 0 1}] "worst_q entry $key"]
        foreach item $items {
            if {[lrange $item 0 1] eq $best} {
                set id [lindex $item 2]
                break
            }
        }
        set curve [dict get $ed::sweep::curves $id]
        if {[at_guard $curve $charge [lindex $best 0]]} {
            continue
        }
        ed::sweep::planned [ed::worst::peak_count $curve $charge [lindex $best 0]] \
            [list ::ed::worst::peak $context $id $charge [lindex $best 0]]
    }
    ed::run::wait
    ed::sweep::collect
    ed::sweep::grow
}

# Ok neighbours of TSKEW in its row, or empty on a side whose neighbour has
# no value
proc ed::worst::beside {curve charge tskew} {
    set tskews [dict get $curve tskews]
    set index [lsearch -exact [lmap t $tskews {expr {abs($t - $tskew) < 1e-18}}] 1]
    set sides {}
    foreach other [list [expr {$index - 1}] [expr {$index + 1}]] {
        set side ""
        if {$other >= 0 && $other < [llength $tskews]} {
            set t [lindex $tskews $other]
            if {[ed::sweep::ok [ed::sweep::point $curve $charge $t]]} {
                set side $t
            }
        }
        lappend sides $side
    }
    return $sides
}

# Searches of a local maximum between the ok neighbours, fixed by their
# distance: two a round while an interval is wider than the floor
proc ed::worst::peak_count {curve charge tskew} {
    variable finest
    lassign [beside $curve $charge $tskew] left right
    set width [expr {max($left eq "" ? 0 : $tskew - $left, $right eq "" ? 0 : $right - $tskew)}]
    set count 0
    while {$width > $finest + 1e-18} {
        set width [expr {$width / 2.0}]
        incr count 2
    }
    return $count
}

# Task body: the greatest point of an entry, refined between its ok
# neighbours. Each round searches the middle of the interval on either side
# and keeps the greatest of the three, the earlier t_skew on a tie, until
# both intervals are no wider than the floor.
proc ed::worst::peak {context id charge tskew} {
    variable finest
    set curve [dict get $ed::sweep::curves $id]
    lassign [beside $curve $charge $tskew] left right
    set best $tskew
    set value [dict get [ed::sweep::point $curve $charge $tskew] value]
    if {$left eq ""} {
        set left $tskew
    }
    if {$right eq ""} {
        set right $tskew
    }
    while {$best - $left > $finest + 1e-18 || $right - $best > $finest + 1e-18} {
        set candidates [list [list $best $value]]
        set middles {}
        foreach end [list $left $right] {
            if {abs($best - $end) > $finest + 1e-18} {
                set middle [ed::sweep::canonical [expr {($best + $end) / 2.0}]]
                set point [ed::sweep::search $context $curve $charge $middle $value]
                set ::ed::sweep::found($id,[ed::sweep::key $charge],[ed::sweep::key $middle]) $point
                dict set middles $end $middle
                if {[ed::sweep::ok $point]} {
                    lappend candidates [list $middle [dict get $point value]]
                }
            }
        }
        lassign [greatest $candidates "local maximum"] chosen value
        if {$chosen < $best} {
            set right $best
        } elseif {$chosen > $best} {
            set left $best
        } else {
            if {[dict exists $middles $left]} {
                set left [dict get $middles $left]
            }
            if {[dict exists $middles $right]} {
                set right [dict get $middles $right]
            }
        }
        set best $chosen
    }
}

# No-hit setup and hold of each class {arc edge clock data}, one search
# each with a zero charge, as a dict keyed by class
proc ed::worst::unstruck {context classes tau} {
    set ed::sweep::curves [dict create]
    set id 0
    foreach class $classes {
        lassign $class arc edge clock data
        dict set ed::sweep::curves [incr id] [ed::sweep::curve $context $arc $edge $clock $data \
            [dict create tau $tau diff n] {0} {0.0}]
    }
    try {
        ed::sweep::fill $context
    } finally {
        ed::run::shutdown
    }
    set result [dict create]
    foreach class $classes curve [dict values $ed::sweep::curves] {
        lassign $class arc edge clock data
        set point [lindex [ed::sweep::points $curve] 0]
        if {[dict get $point status] ne "ok"} {
            ed::util::fail [format "%s %s at clock slew %g ps, data slew %g ps without a hit: the search is %s and has no value" \
                $arc $edge [expr {$clock * 1e12}] [expr {$data * 1e12}] [dict get $point status]]
        }
        dict set result [nokey $arc $edge $clock $data] $point
    }
    return $result
}

proc ed::worst::nokey {arc edge clock data} {
    list $arc $edge [ed::sweep::key $clock] [ed::sweep::key $data]
}

# Worst of one entry that SELECTOR names at CHARGE, as ed::worst::entry gives
# it with the value without a hit (nohit) and the entry's value, never below
# that (direct)
proc ed::worst::valued {points nohit selector charge} {
    set found [entry $points $selector $charge]
    set unstruck [dict get $nohit [nokey [dict get $selector arc] [dict get $selector edge] \
        [dict get $selector clock_slew] [dict get $selector data_slew]] value]
    dict merge $found [dict create nohit $unstruck direct [expr {max([dict get $found value], $unstruck)}]]
}

# Selectors of both checks and data edges at every slew pair {clock data}
proc ed::worst::selectors {full pin load pairs} {
    set selectors {}
    foreach pair $pairs {
        lassign $pair clock data
        foreach arc {setup hold} {
            foreach edge {rise fall} {
                lappend selectors [dict create cell $full pin $pin arc $arc edge $edge clock_slew $clock \
                    data_slew $data load $load]
            }
        }
    }
    return $selectors
}

# Worst value of each entry {arc edge clock data} of POINTS at CHARGE, never
# below the value without a hit, as a dict by entry
proc ed::worst::values {full pin load points nohit charge pairs} {
    set values [dict create]
    foreach selector [selectors $full $pin $load $pairs] {
        dict set values [lmap key {arc edge clock_slew data_slew} {dict get $selector $key}] \
            [dict get [valued $points $nohit $selector $charge] direct]
    }
    return $values
}

# Slew lines that the midpoints of the kit's intervals ask for. A line is
# added in an interval of one axis where the direct worst at its midpoint, at
# any value of the other axis and on any entry, misses the straight line
# between the two grid entries by more than 5% or 2 ps. Returns {clocks datas
# misses}, the axes with their lines and the midpoints that missed.
proc ed::worst::lines {values clocks datas} {
    set misses {}
    set added {clock {} data {}}
    foreach axis {clock data} {
        set along [expr {$axis eq "clock" ? $clocks : $datas}]
        set across [expr {$axis eq "clock" ? $datas : $clocks}]
        foreach low [lrange $along 0 end-1] high [lrange $along 1 end] {
            set middle [ed::sweep::canonical [expr {($low + $high) / 2.0}]]
            foreach other $across {
                foreach arc {setup hold} {
                    foreach edge {rise fall} {
                        set ends {}
                        foreach at [list $low $middle $high] {
                            set pair [expr {$axis eq "clock" ? [list $at $other] : [list $other $at]}]
                            lappend ends [dict get $values [list $arc $edge {*}$pair]]
                        }
                        lassign $ends a direct b
                        set line [expr {($a + $b) / 2.0}]
                        if {[ed::interp::exceeds $direct $line 5 2e-12]} {
                            lappend misses [dict create axis $axis middle $middle other $other arc $arc edge $edge \
                                direct $direct line $line ratio [ed::sweep::ratio $line $direct]]
                            if {$middle ni [dict get $added $axis]} {
                                dict lappend added $axis $middle
                            }
                        }
                    }
                }
            }
        }
    }
    list [lsort -real [concat $clocks [dict get $added clock]]] [lsort -real [concat $datas [dict get $added data]]] $misses
}

# Slew pairs of a grid, and the midpoints of its intervals along each axis
proc ed::worst::pairs {clocks datas} {
    set pairs {}
    foreach clock $clocks {
        foreach data $datas {
            lappend pairs [list $clock $data]
        }
    }
    return $pairs
}

proc ed::worst::midpairs {clocks datas} {
    set pairs {}
    foreach middle [ed::interp::midpoints $clocks] {
        foreach data $datas {
            lappend pairs [list [ed::sweep::canonical $middle] $data]
        }
    }
    foreach clock $clocks {
        foreach middle [ed::interp::midpoints $datas] {
            lappend pairs [list $clock [ed::sweep::canonical $middle]]
        }
    }
    return $pairs
}

# Curves and no-hit values of slew pairs not yet in DONE, added to it
proc ed::worst::more {context done pairs charge hit grid} {
    set wanted {}
    foreach pair $pairs {
        if {![dict exists $done pairs $pair]} {
            lappend wanted $pair
            dict set done pairs $pair 1
        }
    }
    if {![llength $wanted]} {
        return $done
    }
    foreach curve [run $context $wanted $charge $hit $grid] {
        dict lappend done curves $curve
    }
    set classes {}
    foreach pair $wanted {
        foreach arc {setup hold} {
            foreach edge {rise fall} {
                lappend classes [list $arc $edge {*}$pair]
            }
        }
    }
    dict set done nohit [dict merge [dict get $done nohit] [unstruck $context $classes [dict get $hit tau]]]
    return $done
}

# Worst_q sweep of a cell at one charge of the session strike. Every entry
# of the constraint grid is swept over the strike's whole t_skew range. The
# grid starts as the kit's and gains a slew line in an interval whose
# midpoint misses the straight line (-refine 1). -slews sweeps the given
# pairs alone, with no lines added.
proc ed::worst::sweep {name args} {
    set options [ed::util::options $args [dict create charge "" slews "" refine 1 pushout 0.1 start clocked \
        jobs 0 run ed::worst::sweep] ed::worst::sweep]
    set strike [ed::util::state strike]
    if {[dict get $options charge] eq ""} {
        ed::util::fail "ed::worst::sweep: -charge is required"
    }
    set charge [ed::sweep::canonical [ed::util::quantity [dict get $options charge] charge -charge]]
    set charges [dict get $strike q]
    if {![llength [lmap known $charges {expr {[ed::lut::same $known $charge] ? 1 : [continue]}}]]} {
        ed::util::fail [format "ed::worst::sweep: the strike does not hold %g fC; it holds %s fC" \
            [expr {$charge * 1e15}] [join [lmap known $charges {format %g [expr {$known * 1e15}]}] {, }]]
    }
    if {$charge <= 0} {
        ed::util::fail "ed::worst::sweep: -charge must be a hit, got [dict get $options charge]"
    }
    ed::util::oneof [dict get $options refine] {0 1} "ed::worst::sweep -refine"
    set grid [lmap tskew [dict get $strike points] {ed::sweep::canonical $tskew}]
    set range [list [tcl::mathfunc::min {*}$grid] [tcl::mathfunc::max {*}$grid]]
    set guard [ed::sweep::strike_guard $strike]
    set hit [dict create tau [dict get $strike tau] guard $guard]
    set context [ed::contour::start $name -pushout [dict get $options pushout] -start [dict get $options start] \
        -jobs [dict get $options jobs] -run [dict get $options run]]
    set cell [dict get $context cell]
    set full [dict get $cell name]
    set pin [dict get $context data]
    set load [dict get $context options constraint_load]
    set clocks [lmap slew [dict get $context options clock_slew] {ed::sweep::canonical $slew}]
    set datas [lmap slew [dict get $context options data_slew] {ed::sweep::canonical $slew}]

    set before [llength $::ed::contour::searches]
    set done [dict create pairs {} curves {} nohit {}]
    set misses {}
    ed::progress::around "ed::worst::sweep [ed::util::shortname $full]" {
        if {[dict get $options slews] ne ""} {
            set pairs {}
            foreach pair [dict get $options slews] {
                if {[catch {llength $pair} count] || $count != 2} {
                    ed::util::fail "ed::worst::sweep: a slew pair is {clock data}, got '$pair'"
                }
                lappend pairs [lmap slew $pair what {clock data} {
                    ed::sweep::canonical [ed::util::quantity $slew slew "ed::worst::sweep: -slews $what slew"]
                }]
            }
            set done [more $context $done $pairs $charge $hit $grid]
            set clocks [lsort -real -unique [lmap pair $pairs {lindex $pair 0}]]
            set datas [lsort -real -unique [lmap pair $pairs {lindex $pair 1}]]
        } else {
            set first [pairs $clocks $datas]
            if {[dict get $options refine]} {
                lappend first {*}[midpairs $clocks $datas]
            }
            set done [more $context $done $first $charge $hit $grid]
            if {[dict get $options refine]} {
                set points [concat {*}[lmap curve [dict get $done curves] {ed::sweep::points $curve}]]
                set values [values $full $pin $load $points [dict get $done nohit] $charge [dict keys [dict get $done pairs]]]
                lassign [lines $values $clocks $datas] clocks datas misses
                set done [more $context $done [pairs $clocks $datas] $charge $hit $grid]
            }
        }
    }
    set points [concat {*}[lmap curve [dict get $done curves] {ed::sweep::points $curve}]]
    set spent [lrange $::ed::contour::searches $before end]
    set result [dict create charge $charge range $range guard $guard clocks $clocks datas $datas \
        step [lindex [dict get $strike tskew] 2] \
        kit_clocks [lmap slew [dict get $context options clock_slew] {ed::sweep::canonical $slew}] \
        kit_datas [lmap slew [dict get $context options data_slew] {ed::sweep::canonical $slew}] \
        misses $misses points $points nohit [dict get $done nohit] run [dict get $options run] \
        curves [lmap curve [dict get $done curves] {dict remove $curve points}] \
        searches [llength $spent] transients [tcl::mathop::+ 0 {*}$spent] \
        criterion [ed::search::criterion [dict get $options pushout] [dict get $context options settled] $load \
            [dict get $context start] [dict get $context cycles]] \
        kind [dict get $cell kind] tau [dict get $strike tau]]
    set known [expr {[catch {ed::util::state worst} known] ? {} : $known}]
    dict set known $full $result
    ed::util::setstate worst $known
    return $result
}

# ----------------------------------------------------------------------------
# Worst tables of the variant
# ----------------------------------------------------------------------------

# Constraint tables of one cell at the variant's charge, and the entry
# details for the header, from the worst state of ed::worst::sweep
proc ed::worst::tables {full charge} {
    set known [ed::util::state worst]
    if {![dict exists $known $full]} {
        ed::util::fail "$full has no worst_q sweep; run ed::worst::sweep [ed::util::shortname $full] first"
    }
    set state [dict get $known $full]
    if {![ed::lut::same [dict get $state charge] $charge]} {
        ed::util::fail [format "the worst_q sweep of %s ran %g fC, not %g fC" [ed::util::shortname $full] \
            [expr {[dict get $state charge] * 1e15}] [expr {$charge * 1e15}]]
    }
    set points [dict get $state points]
    set clocks [dict get $state clocks]
    set datas [dict get $state datas]
    set pins [lsort -unique [lmap point $points {dict get $point pin}]]
    set load [dict get [lindex $points 0] load]
    set constraint {}
    set details {}
    set unbounded {}
    set empty {}
    foreach pin $pins {
        foreach arc {setup hold} {
            dict set constraint $pin ${arc}_rising [dict create related [related $full] index_1 $clocks index_2 $datas]
            foreach edge {rise fall} {
                set rows {}
                foreach clock $clocks {
                    set row {}
                    foreach data $datas {
                        set selector [dict create cell $full pin $pin arc $arc edge $edge clock_slew $clock \
                            data_slew $data load $load]
                        set bands [vulnerable $state $selector $charge]
                        set sides [sides $points $selector $charge]
                        if {![llength [dict get $sides n]] && ![llength [dict get $sides p]]} {
                            lappend empty [list $pin $arc $edge $clock $data $bands]
                            lappend row ""
                            continue
                        }
                        set found [entry $points $selector $charge]
                        set key [nokey $arc $edge $clock $data]
                        if {![dict exists $state nohit $key]} {
                            ed::util::fail [format "the worst_q sweep of %s has no no-hit %s %s at clock slew %g ps, data slew %g ps" \
                                [ed::util::shortname $full] $arc $edge [expr {$clock * 1e12}] [expr {$data * 1e12}]]
                        }
                        set unstruck [dict get $state nohit $key value]
                        set value [expr {max([dict get $found value], $unstruck)}]
                        lappend row $value
                        lappend details [dict merge $selector [dict create \
                            table ${edge}_constraint check ${arc}_rising value $value hit [dict get $found value] \
                            nohit $unstruck tskew [dict get $found tskew] diff [dict get $found diff] bands $bands \
                            sides $sides]]
                        foreach item [dict get $found unbounded] {
                            lappend unbounded [list $pin $arc $edge $clock $data {*}$item]
                        }
                    }
                    lappend rows $row
                }
                dict set constraint $pin ${arc}_rising ${edge}_constraint $rows
            }
        }
    }
    dict create constraint $constraint details $details unbounded $unbounded empty $empty state $state
}

# Reasons from ed::worst::tables to leave a cell out of the variant: an
# entry with no ok point, and an unbounded point outside every guard band,
# each with its entry and band
proc ed::worst::leaves {found} {
    set reasons {}
    foreach item [dict get $found empty] {
        lassign $item pin arc edge clock data bands
        lappend reasons [format "%s %s %s at %g/%g ns has no ok point (bands %s)" $pin $arc $edge \
            [expr {$clock * 1e9}] [expr {$data * 1e9}] \
            [expr {[llength $bands] ? [join [lmap band $bands {
                lassign $band diff kind from to
                format "%s %s %s to %s ps" $diff $kind [ps $from] [ps $to]
            }] {, }] : "none"}]]
    }
    foreach item [dict get $found unbounded] {
        lassign $item pin arc edge clock data diff tskew
        lappend reasons [format "%s %s %s at %g/%g ns is unbounded on %s at t_skew %s ps" $pin $arc $edge \
            [expr {$clock * 1e9}] [expr {$data * 1e9}] $diff [ps $tskew]]
    }
    return $reasons
}

# Greatest ok value and its t_skew of each diffusion of an entry, as
# {diff {tskew value}}, with an empty pair where a diffusion has none
proc ed::worst::sides {points selector charge} {
    set sides [dict create n {} p {}]
    foreach diff {n p} {
        set pairs {}
        foreach point $points {
            if {[dict get $point diff] eq $diff && [dict get $point status] eq "ok" && [matches $point $selector]
                    && [ed::lut::same [dict get $point charge] $charge]} {
                lappend pairs [list [dict get $point tskew] [dict get $point value]]
            }
        }
        if {[llength $pairs]} {
            dict set sides $diff [greatest $pairs "$diff diffusion"]
        }
    }
    return $sides
}

# Upset, guard and unbounded bands of the two curves of an entry, as
# {diff kind from to} in t_skew order
proc ed::worst::vulnerable {state selector charge} {
    set bands {}
    foreach curve [dict get $state curves] {
        if {![matches $curve $selector]} {
            continue
        }
        foreach band [dict get $curve bands] {
            if {[ed::lut::same [dict get $band charge] $charge]} {
                lappend bands [list [dict get $curve diff] [dict get $band kind] [dict get $band from] [dict get $band to]]
            }
        }
    }
    lsort -real -index 2 [lsort -index 0 $bands]
}

proc ed::worst::related {full} {
    set cells [ed::util::state cells]
    set short [ed::util::shortname $full]
    if {![dict exists $cells $short]} {
        ed::util::fail "cell $full is not loaded"
    }
    return [dict get $cells $short table clock pin]
}

# Unbounded bands of the entry lines of a variant read by ed::worst::read,
# one text each, as they leave the cell out
proc ed::worst::unbounded_entries {header} {
    set lines {}
    foreach entry [dict get $header entries] {
        foreach band [dict get $entry bands] {
            lassign $band diff kind from to
            if {$kind eq "unbounded"} {
                lappend lines [format "%s %s %s at %g/%g ns on %s from t_skew %s to %s ps" [dict get $entry pin] \
                    [dict get $entry check] [dict get $entry table] [expr {[dict get $entry clock_slew] * 1e9}] \
                    [expr {[dict get $entry data_slew] * 1e9}] $diff [ps $from] [ps $to]]
            }
        }
    }
    return $lines
}

# Keys of the rows of the worst_q bench in a pending list that name a cell,
# as worst_q:SHORT/PIN/TYPE/EDGE/rcx@CLOCK/DATA
proc ed::worst::bench_rows {pending full} {
    if {![file exists $pending]} {
        ed::util::fail "pending list $pending does not exist"
    }
    set short [ed::util::shortname $full]
    set keys {}
    foreach line [split [ed::util::readfile $pending] \n] {
        if {[regexp "^(worst_q:$short/\\S+)\\s" $line -> key]} {
            lappend keys $key
        }
    }
    return $keys
}

# Greatest delay pushout of the hit, over the points that carry one
proc ed::worst::pushout {points} {
    set best {}
    foreach point $points {
        if {[dict get $point status] in {ok unbounded} && [string is double -strict [dict get $point pushout]]
                && (![llength $best] || [dict get $point pushout] > [dict get $best pushout])} {
            set best $point
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Header lines
# ----------------------------------------------------------------------------

proc ed::worst::ps {seconds} {
    format %.3f [expr {$seconds * 1e12}]
}

# One header line of an entry, read back by ed::worst::read: per diffusion
# the greatest ok value with its t_skew, and the window of its upset, guard
# and any unbounded bands
proc ed::worst::line {detail} {
    set windows {}
    foreach diff {n p} {
        set worst [dict get $detail sides $diff]
        set parts [list [expr {[llength $worst] ? "worst [ps [lindex $worst 1]] ps at [ps [lindex $worst 0]] ps" : "worst none"}]]
        foreach band [dict get $detail bands] {
            lassign $band side kind from to
            if {$side eq $diff} {
                lappend parts "$kind [ps $from] to [ps $to] ps"
            }
        }
        lappend windows "$diff [join $parts {, }]"
    }
    format "worst_q entry %s %s %s, clock slew %.4f ns, data slew %.4f ns: %s ps; hit %s ps at t_skew %s ps on %s; no hit %s ps; window %s" \
        [dict get $detail pin] [dict get $detail check] [dict get $detail table] \
        [expr {[dict get $detail clock_slew] * 1e9}] [expr {[dict get $detail data_slew] * 1e9}] \
        [ps [dict get $detail value]] [ps [dict get $detail hit]] [ps [dict get $detail tskew]] [dict get $detail diff] \
        [ps [dict get $detail nohit]] [join $windows {; }]
}

# Header text of the variant for one cell
proc ed::worst::notes {full found} {
    set state [dict get $found state]
    set charge [format %g [expr {[dict get $state charge] * 1e15}]]
    set lines [list [ed::method::line]]
    lappend lines [format "worst_q=%sf: each setup and hold entry is the greatest value over both diffusions and every ok t_skew of the strike's range under a %s fC hit, outside every upset and guard band, its guard edges included, and never less than the value without a hit. Where the greatest lies at a point that is no guard edge, the two intervals beside it are searched for the local maximum down to 1.25 ps. A search that fails at both ends of its bracket is repeated with its passing end at 1.95 ns. Delay, transition, pulse width, capacitance, energy and leakage are measured with no hit." $charge $charge]
    lappend lines [format "worst_q range of %s: t_skew %s to %s ps at a %s ps step, guard width G %s ps; every entry is swept over the whole range; onsets of upset are bisected to 0.01 ps with settled transients, and the t_skew within G of an onset on its clear side is a guard band" \
        [ed::util::shortname $full] [ps [lindex [dict get $state range] 0]] [ps [lindex [dict get $state range] 1]] \
        [ps [dict get $state step]] [ps [dict get $state guard]]]
    lappend lines [format "worst_q slew grid of %s: clock slews %s ns, data slews %s ns, from the kit's %s ns and %s ns with a line where a midpoint misses the straight line by more than 5%% or 2 ps" \
        [ed::util::shortname $full] [join [lmap v [dict get $state clocks] {format %.4f [expr {$v * 1e9}]}] { }] \
        [join [lmap v [dict get $state datas] {format %.4f [expr {$v * 1e9}]}] { }] \
        [join [lmap v [dict get $state kit_clocks] {format %.4f [expr {$v * 1e9}]}] { }] \
        [join [lmap v [dict get $state kit_datas] {format %.4f [expr {$v * 1e9}]}] { }]]
    set worst [pushout [dict get $state points]]
    if {[llength $worst]} {
        lappend lines [format "worst_q delay pushout of the hit itself: at most %.3f times the no-hit clock-to-q delay (%s %s, clock slew %.4f ns, data slew %.4f ns, t_skew %s ps, %s diffusion); the late delay under the hit is in the derate files" \
            [dict get $worst pushout] [dict get $worst arc] [dict get $worst edge] [expr {[dict get $worst clock_slew] * 1e9}] \
            [expr {[dict get $worst data_slew] * 1e9}] [ps [dict get $worst tskew]] [dict get $worst diff]]
    }
    foreach detail [dict get $found details] {
        lappend lines [line $detail]
    }
    return $lines
}

# Entry lines of a written variant, as dicts with the entry's slews in
# seconds, its value, t_skew and diffusion, and its bands {diff kind from to}
proc ed::worst::read {path} {
    if {![file exists $path]} {
        ed::util::fail "Liberty file $path does not exist"
    }
    set number {-?[0-9]+(?:\.[0-9]+)?}
    set entries {}
    set range {}
    set guard {}
    foreach line [split [ed::util::readfile $path] \n] {
        if {[regexp "^/\\* worst_q range of \\S+: t_skew ($number) to ($number) ps at a ($number) ps step, guard width G ($number) ps;" \
                $line -> from to step width]} {
            set range [list [expr {$from * 1e-12}] [expr {$to * 1e-12}]]
            set guard [expr {$width * 1e-12}]
            continue
        }
        if {![string match "/\\* worst_q entry *" $line]} {
            continue
        }
        if {![regexp "^/\\* worst_q entry (\\S+) (setup_rising|hold_rising) (rise_constraint|fall_constraint), clock slew ($number) ns, data slew ($number) ns: ($number) ps; hit ($number) ps at t_skew ($number) ps on (n|p); no hit ($number) ps; window (.*) \\*/$" \
                $line -> pin check table clock data value hit tskew diff nohit windowText]} {
            ed::util::fail "Liberty file $path: worst_q entry line cannot be read: $line"
        }
        set bands {}
        set sides {}
        set worsts [dict create]
        foreach part [split $windowText {;}] {
            if {![regexp "^\\s*(n|p) worst (none|($number) ps at ($number) ps)(.*)$" $part -> side - sideValue sideTskew text]} {
                ed::util::fail "Liberty file $path: window '[string trim $part]' cannot be read"
            }
            lappend sides $side
            dict set worsts $side [expr {$sideValue eq "" ? {} : [list [expr {$sideTskew * 1e-12}] [expr {$sideValue * 1e-12}]]}]
            foreach item [lrange [split $text ,] 1 end] {
                if {![regexp "^\\s*(upset|guard|unbounded) ($number) to ($number) ps\\s*$" $item -> kind from to]} {
                    ed::util::fail "Liberty file $path: band '[string trim $item]' cannot be read"
                }
                lappend bands [list $side $kind [expr {$from * 1e-12}] [expr {$to * 1e-12}]]
            }
            if {[string trim [lindex [split $text ,] 0]] ne ""} {
                ed::util::fail "Liberty file $path: window '[string trim $part]' cannot be read"
            }
        }
        if {[lsort $sides] ne {n p}} {
            ed::util::fail "Liberty file $path: the window of $pin $check $table names diffusions '$sides', not n and p"
        }
        lappend entries [dict create pin $pin check $check table $table \
            clock_slew [expr {$clock * 1e-9}] data_slew [expr {$data * 1e-9}] \
            value [expr {$value * 1e-12}] hit [expr {$hit * 1e-12}] tskew [expr {$tskew * 1e-12}] diff $diff \
            nohit [expr {$nohit * 1e-12}] bands $bands sides $worsts]
    }
    if {![llength $entries]} {
        ed::util::fail "Liberty file $path holds no worst_q entry line"
    }
    if {![llength $range]} {
        ed::util::fail "Liberty file $path has no worst_q range line"
    }
    dict create range $range guard $guard entries $entries
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# Short text report of a worst_q sweep: per entry and curve the greatest
# value and its t_skew, the onsets with their guard spans, and the entry's
# value. EXTRA lines follow, such as the counts of the run.
proc ed::worst::report {path full state extra} {
    set charge [dict get $state charge]
    set lines {}
    lappend lines "worst_q=[format %g [expr {$charge * 1e15}]]f sweep of [ed::util::shortname $full] ([dict get $state kind] netlist)"
    lappend lines "Run: [dict get $state run]"
    lappend lines [ed::method::line]
    lappend lines "Criterion: [dict get $state criterion]"
    lappend lines [ed::strike::borrowed [dict get $state tau]]
    lappend lines [format "t_skew %s to %s ps at a %s ps step, guard width G %s ps, onsets bisected to 0.01 ps" \
        [ps [lindex [dict get $state range] 0]] [ps [lindex [dict get $state range] 1]] [ps [dict get $state step]] \
        [ps [dict get $state guard]]]
    lappend lines [format "Clock slews %s ps, data slews %s ps" \
        [join [lmap v [dict get $state clocks] {format %.2f [expr {$v * 1e12}]}] {, }] \
        [join [lmap v [dict get $state datas] {format %.2f [expr {$v * 1e12}]}] {, }]]
    lappend lines ""
    lappend lines [format "%-9s %-9s %-5s %-4s %-4s %10s %10s %s" clock_ps data_ps arc edge diff worst_ps tskew_ps "onsets ps (guard span); bands"]
    set load [dict get [lindex [dict get $state points] 0] load]
    set pin [dict get [lindex [dict get $state points] 0] pin]
    foreach clock [dict get $state clocks] {
        foreach data [dict get $state datas] {
            foreach arc {setup hold} {
                foreach edge {rise fall} {
                    set selector [dict create cell $full pin $pin arc $arc edge $edge clock_slew $clock \
                        data_slew $data load $load]
                    foreach curve [dict get $state curves] {
                        if {![matches $curve $selector]} {
                            continue
                        }
                        set diff [dict get $curve diff]
                        set pairs [lmap point [dict get $state points] {
                            expr {[matches $point $selector] && [dict get $point diff] eq $diff
                                && [dict get $point status] eq "ok" ? [list [dict get $point tskew] [dict get $point value]] : [continue]}
                        }]
                        if {[llength $pairs]} {
                            lassign [greatest $pairs "$arc $edge"] tskew value
                            set worst [format "%10.2f %10.3f" [expr {$value * 1e12}] [expr {$tskew * 1e12}]]
                        } else {
                            set worst [format "%10s %10s" none -]
                        }
                        set onsets [lmap onset [dict get $curve onsets] {
                            lassign [dict get $onset guard] from to
                            format "%s (%s to %s)" [ps [dict get $onset onset]] [ps $from] [ps $to]
                        }]
                        set bands [lmap band [dict get $curve bands] {
                            format "%s %s to %s" [dict get $band kind] [ps [dict get $band from]] [ps [dict get $band to]]
                        }]
                        lappend lines [format "%-9.2f %-9.2f %-5s %-4s %-4s %s %s; %s" [expr {$clock * 1e12}] [expr {$data * 1e12}] \
                            $arc $edge $diff $worst [expr {[llength $onsets] ? [join $onsets {, }] : "none"}] \
                            [expr {[llength $bands] ? [join $bands {, }] : "none"}]]
                    }
                    set found [entry [dict get $state points] $selector $charge]
                    set unstruck [dict get $state nohit [nokey $arc $edge $clock $data] value]
                    lappend lines [format "%-9.2f %-9.2f %-5s %-4s %-4s %10.2f %10.3f entry, no hit %.2f ps" [expr {$clock * 1e12}] \
                        [expr {$data * 1e12}] $arc $edge both [expr {max([dict get $found value], $unstruck) * 1e12}] \
                        [expr {[dict get $found tskew] * 1e12}] [expr {$unstruck * 1e12}]]
                }
            }
        }
    }
    if {[llength [dict get $state misses]]} {
        lappend lines "" "Midpoints that added a slew line (direct worst against the straight line between grid entries):"
        foreach miss [dict get $state misses] {
            lappend lines [format "  %s line %.2f ps at %s %.2f ps: %s %s direct %.2f ps, line %.2f ps, ratio %.3f" \
                [dict get $miss axis] [expr {[dict get $miss middle] * 1e12}] \
                [expr {[dict get $miss axis] eq "clock" ? "data" : "clock"}] [expr {[dict get $miss other] * 1e12}] \
                [dict get $miss arc] [dict get $miss edge] [expr {[dict get $miss direct] * 1e12}] \
                [expr {[dict get $miss line] * 1e12}] [dict get $miss ratio]]
        }
    }
    lappend lines {*}$extra
    file mkdir [file dirname $path]
    ed::util::writefile $path "[join $lines \n]\n"
    return $path
}
