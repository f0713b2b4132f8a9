# ----------------------------------------------------------------------------
# allowance.test  refinement allowances, floors and the judge retry
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set context [dict create cell {name sky130_fd_sc_hd__dfxtp_1} data D options {constraint_load 1.7e-15}]
set allowance $ed::sweep::allowance

# Stubs
# Each stub keeps the real proc under a saved name until unstub puts it back
set stubbed {}

proc stub {name arguments body} {
    rename $name ${name}_saved
    lappend ::stubbed $name
    proc $name $arguments $body
}

proc unstub {} {
    foreach name [lreverse $::stubbed] {
        rename $name {}
        rename ${name}_saved $name
    }
    set ::stubbed {}
}

# Searches answer from PROFILE, a command called with the charge in fC and
# the t_skew in ps that gives the value in ps or a status word. Every search
# is noted in ::searched as "charge t_skew" and every call of guards counted.
proc simulated {profile} {
    set ::profile $profile
    set ::searched {}
    set ::guarded 0
    stub ::ed::sweep::search {context curve charge tskew {guess {}}} {
        lappend ::searched [format "%.4f %.4f" [expr {$charge * 1e15}] [expr {$tskew * 1e12}]]
        reading $curve $charge $tskew
    }
    stub ::ed::sweep::guards {context} {
        incr ::guarded
    }
}

proc settled {} {
    unstub
    set ::ed::sweep::curves [dict create]
    array unset ::ed::sweep::found
    set ::ed::sweep::allowance $::allowance
}

# The point of a curve at (charge, tskew) in seconds, from the profile
proc reading {curve charge tskew} {
    set value [{*}$::profile [expr {$charge * 1e15}] [expr {$tskew * 1e12}]]
    set status ok
    set seconds ""
    if {[string is double -strict $value]} {
        set seconds [expr {$value * 1e-12}]
    } else {
        set status $value
    }
    dict merge [ed::sweep::label $curve] [dict create charge $charge tskew $tskew status $status \
        value $seconds zone "" reference "" pushout ""]
}

# The only curve of the sweep, over CHARGES in fC and TSKEWS in ps, with
# every grid point taken from the profile
proc grid {charges tskews} {
    set curve [ed::sweep::curve $::context setup fall 5e-10 5e-10 {tau 9e-11 diff n} \
        [lmap charge $charges {expr {$charge * 1e-15}}] [lmap tskew $tskews {expr {$tskew * 1e-12}}]]
    foreach charge [dict get $curve charges] {
        foreach tskew [dict get $curve tskews] {
            dict set curve points [ed::sweep::key $charge] [ed::sweep::key $tskew] [reading $curve $charge $tskew]
        }
    }
    set ::ed::sweep::curves [dict create 1 $curve]
}

proc allow {rule searches} {
    dict set ::ed::sweep::allowance $rule $searches
}

proc curve {} {
    dict get $::ed::sweep::curves 1
}

# Axis values of the curve in fC or ps, and the distinct gaps between them
proc axis {rule} {
    set scale [expr {$rule eq "charge" ? 1e15 : 1e12}]
    lmap value [dict get [curve] ${rule}s] {format %.4f [expr {$value * $scale}]}
}

proc gaps {rule} {
    set values [axis $rule]
    lsort -unique [lmap low [lrange $values 0 end-1] high [lrange $values 1 end] {
        format %.4f [expr {$high - $low}]
    }]
}

# Profiles
# Dyadic level of X on a grid of STEP: 0 on the grid, 1 halfway, and so on
proc level {x step} {
    for {set level 0} {$level < 12} {incr level} {
        set scaled [expr {$x / $step * (1 << $level)}]
        if {abs($scaled - round($scaled)) < 1e-6} {
            return $level
        }
    }
    return 12
}

# Every midpoint lies 50 ps above the points around it, so every check misses
proc skewed {charge tskew} {
    expr {100.0 + 50.0 * [level $tskew 10.0]}
}

proc charged {charge tskew} {
    expr {100.0 + 50.0 * [level [expr {$charge - 2.0}] 4.0]}
}

# A row that upsets everywhere, the others as skewed
proc struck {row charge tskew} {
    expr {abs($charge - $row) < 1e-6 ? "upset" : [skewed $charge $tskew]}
}

# Straight between VALUES at each of AXIS, along t_skew or charge
proc bent {rule axis values charge tskew} {
    set x [expr {$rule eq "charge" ? $charge : $tskew}]
    ed::interp::linear $axis $values $x
}

# Straight in both axes, with STATUS at the points listed in HOLES
proc plane {holes status charge tskew} {
    if {[format "%.4f %.4f" $charge $tskew] in $holes} {
        return $status
    }
    expr {100.0 + 2.0 * $charge + 0.5 * $tskew}
}

# ----------------------------------------------------------------------------
# Midpoints along t_skew
# ----------------------------------------------------------------------------
test allowance-1.1 {a 10 ps step whose midpoints all miss splits to 0.3125 ps and no further} -setup {
    simulated skewed
    allow tskew 60
} -body {
    grid 10 {0 10}
    ed::sweep::refine_tskew $context
    list [llength [axis tskew]] [gaps tskew] [llength $::searched] [dict get [curve] spent tskew] \
        [dict get [curve] refined tskew] [dict get [curve] stopped]
} -cleanup {
    settled
} -result {33 0.3125 31 31 31 {}}

test allowance-1.2 {an allowance of exactly 31 checks of two rows takes all 31} -setup {
    simulated skewed
    allow tskew 62
} -body {
    grid {5 10} {0 10}
    ed::sweep::refine_tskew $context
    list [llength [axis tskew]] [gaps tskew] [llength $::searched] [dict get [curve] spent tskew] \
        [dict get [curve] stopped]
} -cleanup {
    settled
} -result {33 0.3125 62 62 {}}

test allowance-1.3 {one search fewer takes 30 checks and stops the curve for t_skew} -setup {
    simulated skewed
    allow tskew 61
} -body {
    grid {5 10} {0 10}
    ed::sweep::refine_tskew $context
    list [llength [axis tskew]] [llength $::searched] [dict get [curve] spent tskew] [dict get [curve] stopped]
} -cleanup {
    settled
} -result {32 60 60 tskew}

test allowance-1.4 {the steeper of two intervals is checked first, in either order along t_skew} -setup {
    simulated {bent tskew {0 10 20} {100 110 150}}
} -body {
    set results {}
    foreach values {{100 110 150} {100 140 150}} {
        foreach searches {1 2} {
            set ::profile [list bent tskew {0 10 20} $values]
            set ::searched {}
            allow tskew $searches
            grid 10 {0 10 20}
            ed::sweep::refine_tskew $context
            lappend results [list $::searched [dict get [curve] stopped]]
        }
    }
    set results
} -cleanup {
    settled
} -result {{{{10.0000 15.0000}} tskew} {{{10.0000 15.0000} {10.0000 5.0000}} {}} {{{10.0000 5.0000}} tskew} {{{10.0000 5.0000} {10.0000 15.0000}} {}}}

test allowance-1.5 {the spent searches hold the midpoints and the fill of each new column} -setup {
    simulated {struck 5.0}
    allow tskew 62
} -body {
    grid {5 10} {0 10}
    ed::sweep::refine_tskew $context
    set filled [llength [lsearch -all -glob $::searched {5.0000 *}]]
    list [llength [axis tskew]] [expr {[llength $::searched] - $filled}] $filled \
        [dict get [curve] spent tskew] [dict get [curve] stopped]
} -cleanup {
    settled
} -result {33 31 31 62 {}}

test allowance-1.6 {a straight curve spends only its checks and keeps its grid} -setup {
    simulated {plane {} ok}
    allow tskew 60
} -body {
    grid {5 10} {0 10 20 30}
    ed::sweep::refine_tskew $context
    list [axis tskew] [llength $::searched] [dict get [curve] spent tskew] [dict get [curve] refined tskew] \
        [dict get [curve] stopped]
} -cleanup {
    settled
} -result {{0.0000 10.0000 20.0000 30.0000} 6 6 0 {}}

# ----------------------------------------------------------------------------
# Middle rows across charge
# ----------------------------------------------------------------------------
test allowance-2.1 {a miss adds the middle row, searched at every t_skew, and the guards run} -setup {
    simulated charged
    allow charge 2
} -body {
    grid {2 6} {0 10}
    ed::sweep::refine_charge $context
    set row [lmap tskew [dict get [curve] tskews] {
        format %.1f [expr {[dict get [ed::sweep::point [curve] 4e-15 $tskew] value] * 1e12}]
    }]
    list [axis charge] $row [dict get [curve] refined charge] [dict get [curve] spent charge] \
        [dict get [curve] stopped] $::guarded
} -cleanup {
    settled
} -result {{2.0000 4.0000 6.0000} {150.0 150.0} 1 2 charge 1}

test allowance-2.2 {a 4 fC interval whose middles all miss splits to 0.25 fC and no further} -setup {
    simulated charged
    allow charge 100
} -body {
    grid {2 6} {0 10}
    ed::sweep::refine_charge $context
    list [llength [axis charge]] [gaps charge] [llength $::searched] [dict get [curve] spent charge] \
        [dict get [curve] stopped] $::guarded
} -cleanup {
    settled
} -result {17 0.2500 30 30 {} 4}

test allowance-2.3 {an allowance of exactly 15 checks at two t_skews takes all 15} -setup {
    simulated charged
    allow charge 30
} -body {
    grid {2 6} {0 10}
    ed::sweep::refine_charge $context
    list [llength [axis charge]] [llength $::searched] [dict get [curve] spent charge] [dict get [curve] stopped] \
        $::guarded
} -cleanup {
    settled
} -result {17 30 30 {} 4}

test allowance-2.4 {one search fewer takes 14 checks and stops the curve for charge} -setup {
    simulated charged
    allow charge 29
} -body {
    grid {2 6} {0 10}
    ed::sweep::refine_charge $context
    list [llength [axis charge]] [llength $::searched] [dict get [curve] spent charge] [dict get [curve] stopped] \
        $::guarded
} -cleanup {
    settled
} -result {16 28 28 charge 4}

test allowance-2.5 {the steeper of two charge intervals is checked first, in either order} -setup {
    simulated {bent charge {2 4 6} {100 110 150}}
} -body {
    set results {}
    foreach values {{100 110 150} {100 140 150}} {
        foreach searches {2 4} {
            set ::profile [list bent charge {2 4 6} $values]
            set ::searched {}
            allow charge $searches
            grid {2 4 6} {0 10}
            ed::sweep::refine_charge $context
            lappend results [list [lsort -unique [lmap search $::searched {lindex $search 0}]] \
                [lindex $::searched 0 0] [dict get [curve] stopped]]
        }
    }
    set results
} -cleanup {
    settled
} -result {{5.0000 5.0000 charge} {{3.0000 5.0000} 5.0000 {}} {3.0000 3.0000 charge} {{3.0000 5.0000} 3.0000 {}}}

test allowance-2.6 {a middle search with no value is a miss, where a straight plane splits nothing} -setup {
    simulated {plane {} ok}
    allow charge 100
} -body {
    set results {}
    foreach holes {{} {{6.0000 10.0000}}} {
        set ::profile [list plane $holes unbounded]
        set ::searched {}
        set ::guarded 0
        grid {4 8} {0 10 20}
        ed::sweep::refine_charge $context
        set point [ed::sweep::point [curve] 6e-15 10e-12]
        lappend results [list [axis charge] [expr {[llength $point] ? [dict get $point status] : "none"}] \
            [dict get [curve] spent charge] $::guarded]
    }
    set results
} -cleanup {
    settled
} -result {{{4.0000 8.0000} none 3 0} {{4.0000 6.0000 8.0000} unbounded 3 1}}

# ----------------------------------------------------------------------------
# Judge retry
# ----------------------------------------------------------------------------
# The stubbed transient takes its answers from ::replies, each {error MESSAGE}
# or {ok MEASURES}, and notes the offsets in ::offsets
proc transients {replies} {
    set ::replies $replies
    set ::offsets {}
    stub ::ed::contour::point_delay {context bench offset} {
        lappend ::offsets $offset
        set ::replies [lassign $::replies reply]
        lassign $reply kind text
        if {$kind eq "error"} {
            return -code error -errorcode {NGSPICE STOP} $text
        }
        return $text
    }
    stub ::ed::search::passes {measures reference pushout old new vdd} {
        list passed $measures
    }
}

set bench [dict create new 1 reference 3e-10]
set judging [dict create options {pushout 0.1} vdd 1.8]

test allowance-3.1 {a transient that does not converge is run again 0.01 ps later} -setup {
    transients {{error {ngspice did not converge at 1.2 ns}} {ok {delay 5e-11}}}
} -body {
    set result [ed::contour::judge $judging $bench 2e-11]
    list $result [llength $::offsets] [expr {abs([lindex $::offsets 1] - 2e-11 - 1e-14) < 1e-22}]
} -cleanup {
    unstub
} -result {{passed {delay 5e-11}} 2 1}

test allowance-3.2 {a second stop fails the judge with its message} -setup {
    transients {{error {ngspice did not converge at 1.2 ns}} {error {ngspice did not converge at 1.3 ns}}}
} -body {
    list [errorof {ed::contour::judge $judging $bench 2e-11}] [llength $::offsets]
} -cleanup {
    unstub
} -result {{ngspice did not converge at 1.3 ns} 2}

test allowance-3.3 {any other error fails the judge at once, with its error code} -setup {
    transients {{error {deck has no node x1.q}} {ok {delay 5e-11}}}
} -body {
    set message [errorof {ed::contour::judge $judging $bench 2e-11}]
    list $message $::errorCode [llength $::offsets]
} -cleanup {
    unstub
} -result {{deck has no node x1.q} {NGSPICE STOP} 1}

cleanupTests
