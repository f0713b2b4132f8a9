# ----------------------------------------------------------------------------
# guard.test  guard bands, local maxima and the worst_q bench rules
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set selector [dict create cell sky130_fd_sc_hd__dfxtp_1 pin D arc setup edge fall \
    clock_slew 5e-10 data_slew 5e-10 load 1.7e-15 diff n]

# A point of the 10 fC row; VALUE is in ps or a status word
proc spot {tskew value {charge 1e-14}} {
    set status ok
    set seconds ""
    if {[string is double -strict $value]} {
        set seconds [expr {$value * 1e-12}]
    } else {
        set status $value
    }
    dict merge $::selector [dict create charge $charge tskew $tskew status $status value $seconds \
        zone "" reference "" pushout ""]
}

# A curve of the 10 fC row over TSKEWS in ps. PROFILE is a command called
# with a t_skew in ps that gives the value in ps or a status word.
proc made {tskews profile {guard 5}} {
    set grid [lmap tskew $tskews {ed::sweep::canonical [expr {$tskew * 1e-12}]}]
    set row [dict create]
    foreach tskew $grid {
        dict set row [ed::sweep::key $tskew] [spot $tskew [{*}$profile [expr {$tskew * 1e12}]]]
    }
    dict merge $::selector [dict create tau 9e-11 charges 1e-14 tskews $grid \
        points [dict create [ed::sweep::key 1e-14] $row] guard [expr {$guard * 1e-12}] \
        bands {} onsets {} guarded {} refined {tskew 0 charge 0 band 0}]
}

# Profiles
# STATUS over each span {from to status} in ps, else a value rising 0.1 ps a ps
proc banded {spans tskew} {
    foreach span $spans {
        lassign $span from to status
        if {$tskew >= $from && $tskew <= $to} {
            return $status
        }
    }
    expr {100.0 + 0.1 * $tskew}
}

proc peaked {peak tskew} {
    expr {100.0 - 0.4 * abs($tskew - $peak)}
}

proc plateau {tskew} {
    expr {abs($tskew) <= 5.0 ? 100.0 : 100.0 - 0.4 * (abs($tskew) - 5.0)}
}

proc falling {tskew} {
    expr {$tskew < -5.0 ? "upset" : 100.0 - 0.4 * $tskew}
}

# Stubbed searches
# The search answers from PROFILE and notes each t_skew in ps; unstub puts
# the real one back
proc stub {profile} {
    set ::profile $profile
    set ::searched {}
    rename ::ed::sweep::search ::ed::sweep::saved_search
    proc ::ed::sweep::search {context curve charge tskew {guess {}}} {
        lappend ::searched [format %.4f [expr {$tskew * 1e12}]]
        spot $tskew [{*}$::profile [expr {$tskew * 1e12}]] $charge
    }
}

proc unstub {} {
    rename ::ed::sweep::search {}
    rename ::ed::sweep::saved_search ::ed::sweep::search
    array unset ::ed::sweep::found
    set ::ed::sweep::curves [dict create]
}

# Guard edge of one onset given in ps, as {state edge anchor} in ps
proc guarded {curve onset side} {
    set ed::sweep::curves [dict create 1 $curve]
    array unset ed::sweep::found
    set onset [ed::sweep::canonical [expr {$onset * 1e-12}]]
    ed::sweep::guard_task {} 1 1e-14 $onset $side
    set result $ed::sweep::found(1,[ed::sweep::key 1e-14],[ed::sweep::key $onset])
    list [dict get $result state] [ps [dict get $result edge]] [ps [dict get $result anchor]]
}

proc ps {seconds} {
    if {$seconds eq ""} {
        return ""
    }
    format %.4f [expr {$seconds * 1e12}]
}

proc statuses {curve} {
    lmap point [ed::sweep::points $curve] {dict get $point status}
}

# ----------------------------------------------------------------------------
# Planned guard bands
# ----------------------------------------------------------------------------
test guard-1.1 {facing onsets closer than 2G join, and just past 2G they do not} -body {
    list [ed::sweep::plan_guards {{1e-11 9e-12 1} {1.999e-11 2.1e-11 -1}} 5e-12] \
        [ed::sweep::plan_guards {{1e-11 9e-12 1} {2.001e-11 2.1e-11 -1}} 5e-12]
} -result {{{{1e-11 1.999e-11}} {}} {{} {{1e-11 1} {2.001e-11 -1}}}}

test guard-1.2 {onsets given in either order plan the same bands} -body {
    set onsets {{-3e-11 -3.1e-11 1} {-2.1e-11 -2e-11 -1} {0 -1e-12 1} {2e-11 2.1e-11 -1}}
    list [ed::sweep::plan_guards $onsets 5e-12] [ed::sweep::plan_guards [lreverse $onsets] 5e-12]
} -result [lrepeat 2 {{{-3e-11 -2.1e-11}} {{0 1} {2e-11 -1}}}]

test guard-1.3 {a lone onset is pending with its side, on either side} -body {
    list [ed::sweep::plan_guards {{1e-11 9e-12 1}} 5e-12] [ed::sweep::plan_guards {{1e-11 1.1e-11 -1}} 5e-12]
} -result {{{} {{1e-11 1}}} {{} {{1e-11 -1}}}}

test guard-1.4 {onsets that face away across an upset band never join} -body {
    ed::sweep::plan_guards {{1e-11 1.1e-11 -1} {1.5e-11 1.4e-11 1}} 5e-12
} -result {{} {{1e-11 -1} {1.5e-11 1}}}

# ----------------------------------------------------------------------------
# Marks and bands
# ----------------------------------------------------------------------------
set marked [made {-20 -10 0 5 10 20 30} {banded {{-1 1 upset} {4 6 unbounded}}}]

test guard-2.1 {points strictly inside a span become guard and lose their value, the rest is untouched} -body {
    set ed::sweep::curves [dict create 1 $marked]
    ed::sweep::mark 1 {{1e-14 -10e-12 20e-12}}
    set curve [dict get $ed::sweep::curves 1]
    list [statuses $curve] [dict get [ed::sweep::point $curve 1e-14 10e-12] value] \
        [ps [dict get [ed::sweep::point $curve 1e-14 10e-12] was_value]] \
        [expr {[ed::sweep::point $curve 1e-14 -10e-12] eq [ed::sweep::point $marked 1e-14 -10e-12]}] \
        [expr {[ed::sweep::point $curve 1e-14 20e-12] eq [ed::sweep::point $marked 1e-14 20e-12]}] \
        [expr {[ed::sweep::point $curve 1e-14 0] eq [ed::sweep::point $marked 1e-14 0]}]
} -cleanup {
    set ed::sweep::curves [dict create]
} -result {{ok ok upset guard guard ok ok} {} 101.0000 1 1 1}

test guard-2.2 {restore gives the original points back, also after marking twice} -body {
    set ed::sweep::curves [dict create 1 $marked]
    ed::sweep::mark 1 {{1e-14 -10e-12 20e-12}}
    ed::sweep::restore 1
    set once [expr {[dict get $ed::sweep::curves 1] eq $marked}]
    ed::sweep::mark 1 {{1e-14 -10e-12 20e-12}}
    ed::sweep::mark 1 {{1e-14 -10e-12 20e-12} {1e-14 -25e-12 8e-12}}
    set twice [statuses [dict get $ed::sweep::curves 1]]
    ed::sweep::restore 1
    list $once $twice [expr {[dict get $ed::sweep::curves 1] eq $marked}]
} -cleanup {
    set ed::sweep::curves [dict create]
} -result {1 {guard guard upset guard guard ok ok} 1}

test guard-2.3 {upset and unbounded runs and guard spans are listed in charge and t_skew order} -body {
    set curve [made {-30 -20 -10 0 10 20 30} {banded {{-35 -15 upset} {-1 1 unbounded} {15 35 upset}}}]
    dict set curve charges {5e-15 1e-14}
    foreach tskew [dict get $curve tskews] {
        dict set curve points [ed::sweep::key 5e-15] [ed::sweep::key $tskew] \
            [spot $tskew [expr {$tskew > 25e-12 ? "upset" : 90.0}] 5e-15]
    }
    set ed::sweep::curves [dict create 1 $curve]
    lmap band [ed::sweep::band_list 1 {{1e-14 -15e-12 -5e-12} {1e-14 5e-12 15e-12}}] {
        list [format %g [expr {[dict get $band charge] * 1e15}]] [dict get $band kind] \
            [ps [dict get $band from]] [ps [dict get $band to]] [dict get $band arc]
    }
} -cleanup {
    set ed::sweep::curves [dict create]
} -result {{5 upset 30.0000 30.0000 setup} {10 upset -30.0000 -20.0000 setup} {10 guard -15.0000 -5.0000 setup} {10 unbounded 0.0000 0.0000 setup} {10 guard 5.0000 15.0000 setup} {10 upset 20.0000 30.0000 setup}}

# ----------------------------------------------------------------------------
# Guard edges
# ----------------------------------------------------------------------------
set grid {-30 -20 -10 0 10 20 30}

test guard-3.1 {an ok point at G gives the edge G from the onset on its clear side, either side} -setup {
    stub {banded {}}
} -body {
    set above [guarded [made $grid {banded {{-100 0.5 upset}}}] 0.51 1]
    set first $::searched
    set below [guarded [made $grid {banded {{-0.5 100 upset}}}] -0.51 -1]
    list $above $first $below [lrange $::searched 1 end]
} -cleanup {
    unstub
} -result {{ok 5.5100 0.5100} 5.5100 {ok -5.5100 -0.5100} -5.5100}

test guard-3.2 {a point at G without a value moves G out to the bisected outer edge, either side} -setup {
    stub {banded {}}
} -body {
    set ::profile {banded {{-100 0.5 upset} {4 8.37 unbounded}}}
    lassign [guarded [made $grid $::profile] 0.51 1] aboveState aboveEdge aboveAnchor
    set ::profile {banded {{-0.5 100 upset} {-8.37 -4 unbounded}}}
    lassign [guarded [made $grid $::profile] -0.51 -1] belowState belowEdge belowAnchor
    list $aboveState [expr {$aboveEdge - 13.37 >= 0 && $aboveEdge - 13.37 <= 0.01}] \
        [expr {abs($aboveEdge - $aboveAnchor - 5.0) < 1e-6}] \
        $belowState [expr {-13.37 - $belowEdge >= 0 && -13.37 - $belowEdge <= 0.01}] \
        [expr {abs($belowAnchor - $belowEdge - 5.0) < 1e-6}]
} -cleanup {
    unstub
} -result {ok 1 1 ok 1 1}

test guard-3.3 {with no ok point outward of G the edge is none, also where an upset lies before the next ok point} -setup {
    stub {banded {}}
} -body {
    set ::profile {banded {{-100 0.5 upset} {4 100 unbounded}}}
    set open [guarded [made $grid $::profile] 0.51 1]
    set ::profile {banded {{-100 0.5 upset} {4 15 unbounded} {15.01 25 upset}}}
    list $open [guarded [made $grid $::profile] 0.51 1]
} -cleanup {
    unstub
} -result {{none {} 0.5100} {none {} 0.5100}}

test guard-3.4 {a candidate past either end of the range is out of range, one on either end is not} -setup {
    stub {banded {}}
} -body {
    list [guarded [made $grid {banded {{-100 27.5 upset}}}] 27.51 1] \
        [guarded [made $grid {banded {{-27.5 100 upset}}}] -27.51 -1] \
        [guarded [made $grid {banded {{-100 24.9 upset}}}] 25 1] \
        [guarded [made $grid {banded {{-24.9 100 upset}}}] -25 -1]
} -cleanup {
    unstub
} -result {{range {} 27.5100} {range {} -27.5100} {ok 30.0000 25.0000} {ok -30.0000 -25.0000}}

# ----------------------------------------------------------------------------
# Local maximum
# ----------------------------------------------------------------------------
set steps {-20 -10 0 10 20}

# Greatest ok point over the grid and the searches of ed::worst::peak, in ps
proc summit {} {
    set pairs {}
    foreach name [array names ed::sweep::found] {
        lappend pairs $ed::sweep::found($name)
    }
    dict for {t point} [dict get $ed::sweep::curves 1 points [ed::sweep::key 1e-14]] {
        lappend pairs $point
    }
    set pairs [lmap point $pairs {
        expr {[ed::sweep::ok $point] ? [list [dict get $point tskew] [dict get $point value]] : [continue]}
    }]
    ps [lindex [ed::worst::greatest $pairs summit] 0]
}

test guard-4.1 {a peak between grid points is found within 1.25 ps on either side, within the planned count} -setup {
    stub {banded {}}
} -body {
    set results {}
    foreach peak {3.7 -3.7} {
        set ::profile [list peaked $peak]
        set ::searched {}
        array unset ed::sweep::found
        set curve [made $steps $::profile]
        set ed::sweep::curves [dict create 1 $curve]
        ed::worst::peak {} 1 1e-14 0.0
        lappend results [expr {abs([summit] - $peak) <= 1.25}] \
            [expr {[llength $::searched] <= [ed::worst::peak_count $curve 1e-14 0.0]}]
    }
    set results
} -cleanup {
    unstub
} -result {1 1 1 1}

test guard-4.2 {of equal values the earlier t_skew is kept} -setup {
    stub plateau
} -body {
    set ed::sweep::curves [dict create 1 [made $steps plateau]]
    ed::worst::peak {} 1 1e-14 0.0
    list $::searched [summit]
} -cleanup {
    unstub
} -result {{-5.0000 5.0000 -7.5000 -2.5000 -6.2500 -3.7500} -5.0000}

test guard-4.3 {a neighbour without a value keeps the search to the other side} -setup {
    stub falling
} -body {
    set ed::sweep::curves [dict create 1 [made $steps falling]]
    ed::worst::peak {} 1 1e-14 0.0
    list $::searched [summit]
} -cleanup {
    unstub
} -result {{5.0000 2.5000 1.2500} 0.0000}

# ----------------------------------------------------------------------------
# Slew lines
# ----------------------------------------------------------------------------
set clocks [lmap slew {10 500 1500} {ed::sweep::canonical [expr {$slew * 1e-12}]}]
set datas $clocks

# Worst values of every class at the grid and midpoint pairs, on planes that
# pass exactly through the straight line between grid entries; setup near
# 100 ps and hold near 10 ps, where the 2 ps floor governs
proc planes {} {
    set values [dict create]
    foreach pair [concat [ed::worst::pairs $::clocks $::datas] [ed::worst::midpairs $::clocks $::datas]] {
        lassign $pair clock data
        foreach arc {setup hold} {
            foreach edge {rise fall} {
                set base [expr {$arc eq "setup" ? 100e-12 : 10e-12}]
                dict set values [list $arc $edge $clock $data] \
                    [expr {$base + 0.02 * $clock + 0.01 * $data + ($edge eq "fall" ? 1e-12 : 0)}]
            }
        }
    }
    return $values
}

# The planes with one midpoint class moved: SHIFT in ps, applied to the
# line where RULE is floor, else to the 5% bound just past or inside it
proc moved {values arc edge axis low high other rule shift} {
    set ends [lmap at [list $low $high] {
        dict get $values [list $arc $edge {*}[expr {$axis eq "clock" ? [list $at $other] : [list $other $at]}]]
    }]
    set line [expr {([lindex $ends 0] + [lindex $ends 1]) / 2.0}]
    set value [switch -- $rule {
        above {expr {$line / 0.95 + $shift * 1e-12}}
        below {expr {$line / 1.05 + $shift * 1e-12}}
        floor {expr {$line + $shift * 1e-12}}
    }]
    set middle [ed::sweep::canonical [expr {($low + $high) / 2.0}]]
    dict set values [list $arc $edge {*}[expr {$axis eq "clock" ? [list $middle $other] : [list $other $middle]}]] $value
    return $values
}

proc added {result} {
    lassign $result clocks datas misses
    list [lmap slew $clocks {ps $slew}] [lmap slew $datas {ps $slew}] [llength $misses]
}

test guard-5.1 {midpoints on the line add no line} -body {
    added [ed::worst::lines [planes] $clocks $datas]
} -result {{10.0000 500.0000 1500.0000} {10.0000 500.0000 1500.0000} 0}

test guard-5.2 {a clock midpoint just past 5% above the line adds a clock line, one just inside does not} -body {
    list [added [ed::worst::lines [moved [planes] setup rise clock 1e-11 5e-10 1.5e-9 above 0.01] $clocks $datas]] \
        [added [ed::worst::lines [moved [planes] setup rise clock 1e-11 5e-10 1.5e-9 above -0.01] $clocks $datas]]
} -result {{{10.0000 255.0000 500.0000 1500.0000} {10.0000 500.0000 1500.0000} 1} {{10.0000 500.0000 1500.0000} {10.0000 500.0000 1500.0000} 0}}

test guard-5.3 {a data midpoint just past 5% below the line adds a data line, one just inside does not} -body {
    list [added [ed::worst::lines [moved [planes] setup fall data 5e-10 1.5e-9 5e-10 below -0.01] $clocks $datas]] \
        [added [ed::worst::lines [moved [planes] setup fall data 5e-10 1.5e-9 5e-10 below 0.01] $clocks $datas]]
} -result {{{10.0000 500.0000 1500.0000} {10.0000 500.0000 1000.0000 1500.0000} 1} {{10.0000 500.0000 1500.0000} {10.0000 500.0000 1500.0000} 0}}

test guard-5.4 {under 40 ps the 2 ps floor sets the bound, above and below the line} -body {
    set results {}
    foreach shift {2.01 1.99 -2.01 -1.99} {
        lappend results [lindex [added [ed::worst::lines [moved [planes] hold rise clock 1e-11 5e-10 1e-11 floor $shift] \
            $clocks $datas]] 2]
    }
    set results
} -result {1 0 1 0}

test guard-5.5 {several classes missing in one interval add one line} -body {
    set values [moved [planes] setup rise data 1e-11 5e-10 1e-11 above 0.5]
    set values [moved $values hold fall data 1e-11 5e-10 1.5e-9 floor -3]
    set values [moved $values hold rise data 1e-11 5e-10 5e-10 floor 3]
    set result [ed::worst::lines $values $clocks $datas]
    list [added $result] [lmap miss [lindex $result 2] {dict get $miss arc}]
} -result {{{10.0000 500.0000 1500.0000} {10.0000 255.0000 500.0000 1500.0000} 3} {setup hold hold}}

# ----------------------------------------------------------------------------
# Worst value of an entry
# ----------------------------------------------------------------------------
test guard-6.1 {a greater value inside a guard band is left out, in either order} -body {
    set ed::sweep::curves [dict create 1 [made $steps {banded {{-1 1 upset}}}]]
    dict set ed::sweep::curves 1 points [ed::sweep::key 1e-14] [ed::sweep::key 1e-11] [spot 1e-11 150.0]
    ed::sweep::mark 1 {{1e-14 0.51e-12 15.51e-12}}
    set points [ed::sweep::points [dict get $ed::sweep::curves 1]]
    set forward [ed::worst::entry $points $selector 1e-14]
    set backward [ed::worst::entry [lreverse $points] $selector 1e-14]
    list [ps [dict get $forward value]] [ps [dict get $forward tskew]] [dict get $forward bands] \
        [ps [dict get $backward value]] [ps [dict get $backward tskew]]
} -cleanup {
    set ed::sweep::curves [dict create]
} -result {102.0000 20.0000 {{n 0.0 upset} {n 1e-11 guard}} 102.0000 20.0000}

test guard-6.2 {of unequal values the greater is the entry, in either order, and no ok point is refused} -body {
    set points [list [spot -10e-12 130.0] [spot 0 upset] [spot 10e-12 125.0] [spot 20e-12 guard]]
    list [ps [dict get [ed::worst::entry $points $selector 1e-14] value]] \
        [ps [dict get [ed::worst::entry [lreverse $points] $selector 1e-14] value]] \
        [errorof {ed::worst::entry [list [spot 0 upset] [spot 10e-12 guard]] $selector 1e-14}]
} -result {130.0000 130.0000 {setup fall at clock slew 500 ps, data slew 500 ps, 10 fC: no ok point to take the worst value from}}

# ----------------------------------------------------------------------------
# Bench points and verdicts
# ----------------------------------------------------------------------------

# A variant holding only the axes of its tables, given in ps
proc axes {clocks datas} {
    dict create tables [dict create setup_rising [dict create rise_constraint [dict create \
        index_1 [lmap slew $clocks {ed::sweep::canonical [expr {$slew * 1e-12}]}] \
        index_2 [lmap slew $datas {ed::sweep::canonical [expr {$slew * 1e-12}]}]]]]
}

proc pairsps {pairs} {
    lmap pair $pairs {lmap slew $pair {ps $slew}}
}

test guard-7.1 {the CI point of a 3x3 grid lies a third into the cell holding 250/1000 ps} -body {
    set variant [axes {10 500 1500} {10 500 1500}]
    set all [ed::bench::unseen $variant all]
    list [pairsps [ed::bench::unseen $variant ci]] [llength $all] [pairsps [lrange $all end end]]
} -result {{{173.3333 833.3333}} 4 {{833.3333 833.3333}}}

test guard-7.2 {on a 5x5 grid a pair on a line lies in the lower interval} -body {
    set variant [axes {10 255 500 1000 1500} {10 255 500 1000 1500}]
    list [pairsps [ed::bench::unseen $variant ci]] [ed::bench::holding {1e-11 2.55e-10 5e-10 1e-9 1.5e-9} 1e-9] \
        [ed::bench::holding {1e-11 2.55e-10 5e-10 1e-9 1.5e-9} 2.5e-10] [llength [ed::bench::unseen $variant all]]
} -result {{{91.6667 666.6667}} 2 0 16}

test guard-7.3 {a pair outside the axis, or an unknown choice, is refused} -setup {
    set saved $ed::bench::ci
} -body {
    set variant [axes {10 500 1500} {10 500 1500}]
    set ed::bench::ci {250p 2n}
    list [errorof {ed::bench::unseen $variant ci}] [errorof {ed::bench::holding {1e-11 5e-10} 5e-12}] \
        [errorof {ed::bench::unseen $variant some}]
} -cleanup {
    set ed::bench::ci $saved
} -result {{bench pair slew 2000 ps lies outside the grid axis 10, 500, 1500 ps} {bench pair slew 5 ps lies outside the grid axis 10, 500 ps} {unknown bench points 'some'; accepted: ci, all}}

# A compared class with its key at the centre entry
proc class {arc edge ratio {unbounded {}}} {
    dict create key [ed::bench::key sky130_fd_sc_hd__dfxtp_1 D $arc $edge 5e-10 5e-10] ratio $ratio unbounded $unbounded
}

test guard-8.1 {the pending rows of the cell's own points are read, others are not} -body {
    set path [file join [scratch guard-8.1] pending]
    ed::util::writefile $path [join [list "# worst_q rows" \
        "worst_q:dfxtp_1/D/setup/rise/rcx@500.00/500.00  misses the worst_q bench" \
        "worst_q:dfxtp_1/D/hold/fall/rcx@500.00/500.00  misses the worst_q bench" \
        "worst_q:dfxtp_1/D/setup/rise/rcx@10.00/500.00  another point" \
        "worst_q:dfxtp_2/D/setup/rise/rcx@500.00/500.00  another cell"] \n]\n
    ed::bench::rows $path [list [class setup rise 1.8] [class hold fall 0.4] [class setup fall 1.3]]
} -result {worst_q:dfxtp_1/D/setup/rise/rcx@500.00/500.00 {misses the worst_q bench} worst_q:dfxtp_1/D/hold/fall/rcx@500.00/500.00 {misses the worst_q bench}}

test guard-8.2 {a miss without a row and a row without a miss are listed, a miss with its row is not and leaves the figure} -body {
    set classes [list [class setup rise 1.8] [class hold fall 0.4] [class setup fall 1.3] [class hold rise 0.7 {{n 1e-11}}]]
    set rows [dict create [dict get [lindex $classes 0] key] row [dict get [lindex $classes 1] key] row]
    lassign [ed::bench::judge $classes $rows] forward lines
    lassign [ed::bench::judge [lreverse $classes] $rows] backward
    list $forward $backward $lines
} -result {1.3 1.3 {{worst_q:dfxtp_1/D/hold/fall/rcx@500.00/500.00 stands on signoff/pending but meets the bound (ratio 0.400)} {worst_q:dfxtp_1/D/setup/fall/rcx@500.00/500.00 misses with ratio 1.300 and stands on no row of signoff/pending} {worst_q:dfxtp_1/D/hold/rise/rcx@500.00/500.00 misses with ratio 0.700 and stands on no row of signoff/pending}}}

test guard-8.3 {the figure is the greatest ratio without a row, of unequal ratios in either order} -body {
    set classes [list [class setup rise 0.6] [class hold rise 0.9] [class hold fall 0.3]]
    list [lindex [ed::bench::judge $classes {}] 0] [lindex [ed::bench::judge [lreverse $classes] {}] 0] \
        [lindex [ed::bench::judge $classes {}] 1]
} -result {0.9 0.9 {}}

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
test guard-8.4 {a derated delay just below the struck one is a miss keyed by point, file and Q edge, one equal to it is not} -body {
    set checked [list \
        [dict create entry [dict create clock_slew 6.6667e-10 data_slew 9.167e-11] q fall struck 7.5507e-10 derated 7.5506e-10 covered 0] \
        [dict create entry [dict create clock_slew 9.167e-11 data_slew 6.6667e-10] q rise struck 4.2892e-10 derated 4.2892e-10 covered 1]]
    set classes [ed::bench::derated sky130_fd_sc_hd__dfxtp_1 late $checked]
    list [lmap class $classes {dict get $class key}] [lmap class $classes {dict get $class missed}] \
        [string match "worst_q:dfxtp_1/Q/late/fall/rcx@666.67/91.67  the derated late delay 755.06 ps lies below the direct struck delay 755.07 ps (0.0% short)*" \
            [ed::bench::derate_row [lindex $classes 0] "make worst-q-bench, outside CI"]] \
        [lindex [ed::bench::judge $classes {}] 1]
} -result {{worst_q:dfxtp_1/Q/late/fall/rcx@666.67/91.67 worst_q:dfxtp_1/Q/late/rise/rcx@91.67/666.67} {1 0} 1 {{worst_q:dfxtp_1/Q/late/fall/rcx@666.67/91.67 misses with ratio 1.000 and stands on no row of signoff/pending}}}

test guard-9.1 {a guard width that is not positive or wider than the range is refused, the range itself is taken} -body {
    list [errorof {ed::strike -guard 0}] [errorof {ed::strike -guard -1p}] [errorof {ed::strike -guard 601p}] \
        [ps [dict get [ed::strike -guard 600p] guard]] [ps [dict get [ed::strike] guard]] \
        [ps [dict get [ed::util::state strike] guard]]
} -result {{ed::strike: -guard '0' is not positive} {ed::strike: -guard '-1p' is not positive} {ed::strike: -guard '601p' (601 ps) is wider than the t_skew range of 600 ps} 600.0000 5.0000 5.0000}

test guard-9.2 {a worst_q charge the strike does not hold, no hit or none at all is refused before any search} -setup {
    ed::strike
} -body {
    list [errorof {ed::worst::sweep dfxtp_1 -charge 7f}] [errorof {ed::worst::sweep dfxtp_1 -charge 0}] \
        [errorof {ed::worst::sweep dfxtp_1}]
} -result {{ed::worst::sweep: the strike does not hold 7 fC; it holds 0, 5, 10, 20 fC} {ed::worst::sweep: -charge must be a hit, got 0} {ed::worst::sweep: -charge is required}}

# ----------------------------------------------------------------------------
# Header of the variant
# ----------------------------------------------------------------------------
set range "/* worst_q range of dfxtp_1: t_skew -30.000 to 40.000 ps at a 10.000 ps step, guard width G 5.000 ps; every entry is swept over the whole range */"
set entry "/* worst_q entry D setup_rising rise_constraint, clock slew 0.5000 ns, data slew 0.0100 ns: 135.000 ps; hit 135.000 ps at t_skew -10.000 ps on p; no hit 120.000 ps; window n worst 131.000 ps at -20.000 ps, upset 20.000 to 40.000 ps, guard 14.990 to 19.990 ps; p worst 135.000 ps at -10.000 ps, unbounded 30.000 to 40.000 ps */"

test guard-10.1 {a well-formed header reads back in seconds, with its bands and the worst of each diffusion} -body {
    set path [file join [scratch guard-10.1] worst.lib]
    ed::util::writefile $path "$range\n$entry\n/* worst_q entry D hold_rising fall_constraint, clock slew 0.5000 ns, data slew 0.0100 ns: -35.000 ps; hit -40.000 ps at t_skew 0.000 ps on n; no hit -35.000 ps; window n worst -40.000 ps at 0.000 ps; p worst none */\n"
    set read [ed::worst::read $path]
    lassign [dict get $read entries] first second
    list [lmap value [dict get $read range] {ps $value}] [ps [dict get $read guard]] \
        [lmap key {pin check table diff} {dict get $first $key}] \
        [lmap key {clock_slew data_slew value hit tskew nohit} {ps [dict get $first $key]}] \
        [lmap band [dict get $first bands] {lassign $band diff kind from to; list $diff $kind [ps $from] [ps $to]}] \
        [dict map {diff pair} [dict get $first sides] {lmap value $pair {ps $value}}] \
        [dict get $second bands] [dict get $second sides p] [ps [dict get $second value]]
} -result {{-30.0000 40.0000} 5.0000 {D setup_rising rise_constraint p} {500.0000 10.0000 135.0000 135.0000 -10.0000 120.0000} {{n upset 20.0000 40.0000} {n guard 14.9900 19.9900} {p unbounded 30.0000 40.0000}} {n {-20.0000 131.0000} p {-10.0000 135.0000}} {} {} -35.0000}

test guard-10.2 {a garbled window or band, a missing range line, no entry line and a missing file are refused} -body {
    set folder [scratch guard-10.2]
    ed::util::writefile [file join $folder window.lib] "$range\n[string map {{; p worst} {, p worst}} $entry]\n"
    ed::util::writefile [file join $folder worst.lib] "$range\n[string map {{n worst 131.000 ps at -20.000 ps, } {n }} $entry]\n"
    ed::util::writefile [file join $folder band.lib] "$range\n[string map {{guard 14.990} {guard from 14.990}} $entry]\n"
    ed::util::writefile [file join $folder range.lib] "$entry\n"
    ed::util::writefile [file join $folder entry.lib] "$range\nlibrary (x) \{\n\}\n"
    lmap name {window worst band range entry missing} {
        string map [list $folder/ {}] [errorof {ed::worst::read [file join $folder $name.lib]}]
    }
} -result {{Liberty file window.lib: band 'p worst 135.000 ps at -10.000 ps' cannot be read} {Liberty file worst.lib: window 'n upset 20.000 to 40.000 ps, guard 14.990 to 19.990 ps' cannot be read} {Liberty file band.lib: band 'guard from 14.990 to 19.990 ps' cannot be read} {Liberty file range.lib has no worst_q range line} {Liberty file entry.lib holds no worst_q entry line} {Liberty file missing.lib does not exist}}

test guard-10.3 {a window that names one diffusion only is refused} -body {
    set path [file join [scratch guard-10.3] one.lib]
    ed::util::writefile $path "$range\n[string map {{; p worst 135.000 ps at -10.000 ps, unbounded 30.000 to 40.000 ps} {}} $entry]\n"
    string map [list [file dirname $path]/ {}] [errorof {ed::worst::read $path}]
} -result {Liberty file one.lib: the window of D setup_rising rise_constraint names diffusions 'n', not n and p}

# ----------------------------------------------------------------------------
# Spans of guard tasks
# ----------------------------------------------------------------------------
# A band that runs into an end of the range must hold the end point, which
# lies within G of its onset, so the marked span passes the end.
test guard-11.1 {a guard edge gives the span from the onset to it, and a band into an end of the range marks the end point} -body {
    set tskews {-2e-10 -1.9e-10 -1.8e-10}
    set ok [dict create onset -9.775e-12 side 1 edge -4.775e-12 state ok anchor -9.775e-12 points {}]
    set low [dict create onset -1.99736e-10 side -1 edge {} state range anchor -1.99736e-10 points {}]
    set high [dict create onset 3.98e-10 side 1 edge {} state range anchor 3.98e-10 points {}]
    lassign [ed::sweep::span_of $ok $tskews 5e-12] span marked
    lassign [ed::sweep::span_of $low $tskews 5e-12] lowSpan lowMarked
    lassign [ed::sweep::span_of $high {3.9e-10 4e-10} 5e-12] highSpan highMarked
    list [expr {$span eq $marked}] $span $lowSpan [expr {[lindex $lowMarked 0] < -2e-10}] \
        $highSpan [expr {[lindex $highMarked 1] > 4e-10}]
} -result {1 {-9.775e-12 -4.775e-12} {-2e-10 -1.99736e-10} 1 {3.98e-10 4e-10} 1}

test guard-11.2 {marking the span into the range end turns the end point into guard} -body {
    set curve [made {-200 -190 -180} {banded {{-195 -170 upset}}}]
    set ed::sweep::curves [dict create 1 $curve]
    lassign [ed::sweep::span_of [dict create onset -1.99736e-10 side -1 edge {} state range \
        anchor -1.99736e-10 points {}] [dict get $curve tskews] 5e-12] span marked
    ed::sweep::mark 1 [list [list 1e-14 {*}$marked]]
    statuses [dict get $ed::sweep::curves 1]
} -result {guard upset upset}

test guard-11.3 {a point is known as a guard edge only at the edge of its own charge} -body {
    set curve [dict merge [made {-10 0 10} plateau] [dict create onsets [list \
        [dict merge $::selector [dict create diff n charge 1e-14 onset -9.775e-12 upset -9.785e-12 side 1 \
            guard {-9.775e-12 -4.775e-12} guard_edge -4.775e-12 state ok]]]]]
    list [ed::worst::at_guard $curve 1e-14 -4.775e-12] [ed::worst::at_guard $curve 1e-14 0.0] \
        [ed::worst::at_guard $curve 5e-15 -4.775e-12] [dict get [lindex [dict get $curve onsets] 0] edge]
} -result {1 0 0 fall}

test guard-11.4 {a curve with its own guard width leaves the default for the next curve as it was} -body {
    set context [dict create cell [dict create name sky130_fd_sc_hd__dfxtp_1] data D options [dict create constraint_load 1.7e-15]]
    set narrow [ed::sweep::curve $context setup fall 5e-10 5e-10 {tau 90p diff n guard 2e-12} {1e-14} {0 1e-11}]
    set plain [ed::sweep::curve $context setup fall 5e-10 5e-10 {tau 90p diff n} {1e-14} {0 1e-11}]
    list [dict get $narrow guard] [dict get $plain guard] $::ed::sweep::guard
} -result {2e-12 5e-12 5e-12}

cleanupTests
