# ----------------------------------------------------------------------------
# contour.test  grid refinement and option checks
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# A fake measure: one job a point returning one table value
proc fake {function context x1 x2} {
    list [list value [list apply [list {x1 x2} [list expr $function]] $x1 $x2]]
}

# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------

test contour-refine-1 {a bilinear surface gains no points} -body {
    set grid [ed::contour::refine {} {fake {2.0 * $x1 + 3.0 * $x2 + $x1 * $x2}} {1 2 4} {1 3} value {2.5 1e-12} 3]
    list [dict get $grid index_1] [dict get $grid index_2] [dict get $grid settled] [dict get $grid misses]
} -result {{1 2 4} {1 3} 1 {}}

test contour-refine-2 {curvature along the first axis splits only that axis} -body {
    set grid [ed::contour::refine {} {fake {$x1 * $x1 + $x2}} {0.0 4.0} {0.0 1.0} value {2.5 0.01} 2]
    list [dict get $grid index_1] [dict get $grid index_2] [dict get $grid settled]
} -result {{0.0 1.0 2.0 3.0 4.0} {0.0 1.0} 0}

test contour-refine-3 {curvature along the second axis splits only that axis} -body {
    set grid [ed::contour::refine {} {fake {$x1 + $x2 * $x2}} {0.0 1.0} {0.0 4.0} value {2.5 0.01} 1]
    list [dict get $grid index_1] [dict get $grid index_2] [llength [dict get $grid misses]]
} -result {{0.0 1.0} {0.0 2.0 4.0} 3}

test contour-refine-4 {a miss just inside the budget splits nothing} -body {
    # Midpoint value 0.25 against 0.5 interpolated: an error of 0.25
    set grid [ed::contour::refine {} {fake {$x1 * $x1}} {0.0 1.0} {0.0 1.0} value {0 0.2501} 2]
    list [dict get $grid index_1] [dict get $grid settled]
} -result {{0.0 1.0} 1}

test contour-refine-5 {a miss just past the budget splits} -body {
    set grid [ed::contour::refine {} {fake {$x1 * $x1}} {0.0 1.0} {0.0 1.0} value {0 0.2499} 1]
    dict get $grid index_1
} -result {0.0 0.5 1.0}

test contour-refine-6 {no rounds: the grid as given, unprobed} -body {
    set grid [ed::contour::refine {} {fake {$x1 * $x1}} {0.0 1.0} {0.0 1.0} value {0 0.01} 0]
    list [dict get $grid index_1] [dict get $grid tables value] [dict get $grid settled]
} -result {{0.0 1.0} {{0.0 0.0} {1.0 1.0}} 0}

test contour-refine-7 {a failing job fails the refinement} -body {
    errorof {ed::contour::refine {} {fake {[error "no value here"]}} {0.0 1.0} {0.0 1.0} value {0 0.01} 0}
} -match glob -result {* task(s) failed; first: no value here*}

# ----------------------------------------------------------------------------
# Judged midpoints
# ----------------------------------------------------------------------------

# The same fake measure under another name, whose midpoints are judged by
# the fake judge below, which counts its calls
proc judged {function context x1 x2} {
    fake $function $context $x1 $x2
}

proc judge {function context table x1 x2 estimate budget} {
    incr ::judgements
    set value [apply [list {x1 x2} [list expr $function]] $x1 $x2]
    lassign [ed::contour::band $estimate {*}$budget] low high
    expr {$value > $low && $value <= $high}
}
dict set ed::contour::judges judged ::judge

# A kink across the first axis and a bend along the second
set surface {10.0 * abs($x1 - 1.3) + $x2 * $x2 + 0.5 * $x1 * $x2}

test contour-judged-1 {judged midpoints give the grid and values of searched ones} -body {
    set searched [ed::contour::refine {} [list fake $surface] {0.0 4.0} {0.0 3.0} value {5 0.05} 4]
    set ::judgements 0
    set judged [ed::contour::refine {} [list judged $surface] {0.0 4.0} {0.0 3.0} value {5 0.05} 4]
    list [expr {[dict get $searched index_1] eq [dict get $judged index_1]}] \
        [expr {[dict get $searched index_2] eq [dict get $judged index_2]}] \
        [expr {[dict get $searched tables] eq [dict get $judged tables]}] \
        [expr {[llength [dict get $judged index_1]] > 3 && [llength [dict get $judged index_2]] > 2}] \
        [expr {$::judgements > 0}]
} -result {1 1 1 1 1}

test contour-judged-2 {a judged grid searches no midpoint that stays off the grid} -body {
    set judged [ed::contour::refine {} [list judged $surface] {0.0 4.0} {0.0 3.0} value {5 0.05} 4]
    set off 0
    dict for {point tables} [dict get $judged values] {
        lassign $point x1 x2
        if {$x1 ni [dict get $judged index_1] || $x2 ni [dict get $judged index_2]} {
            incr off
        }
    }
    set off
} -result 0

test contour-judged-3 {a miss of the last round judged carries the value of its new entry} -body {
    set judged [ed::contour::refine {} [list judged {$x1 * $x1}] {0.0 1.0} {0.0 1.0} value {0 0.01} 1]
    set miss [lindex [dict get $judged misses] 0]
    list [dict get $judged index_1] [lrange $miss 0 1] [format %.3f [lindex $miss 3]] [format %.3f [lindex $miss 4]]
} -result {{0.0 0.5 1.0} {value 0.5} 0.250 0.500}

test contour-captured-1 {rise_constraint captures a 1 for setup and keeps a 0 for hold} -body {
    list [ed::contour::captured setup rise_constraint] [ed::contour::captured setup fall_constraint] \
        [ed::contour::captured hold rise_constraint] [ed::contour::captured hold fall_constraint] \
        [errorof {ed::contour::captured setup cell_rise}]
} -result {1 0 0 1 {unknown constraint table 'cell_rise'; accepted: rise_constraint, fall_constraint}}

test contour-band-1 {5% of a positive estimate, or 2 ps where that is wider} -body {
    list [lmap value [ed::contour::band 100e-12 5 2e-12] {format %.4f [expr {$value * 1e12}]}] \
        [lmap value [ed::contour::band 10e-12 5 2e-12] {format %.4f [expr {$value * 1e12}]}]
} -result {{95.2381 105.2632} {8.0000 12.0000}}

test contour-band-2 {the band of a negative estimate is the mirror image} -body {
    list [lmap value [ed::contour::band -100e-12 5 2e-12] {format %.4f [expr {$value * 1e12}]}] \
        [lmap value [ed::contour::band -10e-12 5 2e-12] {format %.4f [expr {$value * 1e12}]}]
} -result {{-105.2632 -95.2381} {-12.0000 -8.0000}}

test contour-band-3 {the ends of the band lie on the budget} -body {
    lassign [ed::contour::band 100e-12 5 2e-12] low high
    list [ed::interp::exceeds [expr {$high * 0.999999}] 100e-12 5 2e-12] [ed::interp::exceeds [expr {$high * 1.000001}] 100e-12 5 2e-12] \
        [ed::interp::exceeds [expr {$low * 1.000001}] 100e-12 5 2e-12] [ed::interp::exceeds [expr {$low * 0.999999}] 100e-12 5 2e-12]
} -result {0 1 0 1}

test contour-band-4 {a garbled estimate or a budget of 100% fails} -body {
    list [errorof {ed::contour::band failed 5 2e-12}] [errorof {ed::contour::band 1e-12 100 2e-12}]
} -result {{estimate 'failed' is not a number} {a budget takes a percentage from 0 to 100 and a positive bound, got 100 and 2e-12}}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

set kit [ed::kit sky130A]
set cell [ed::cell dfxtp_1 -node auto]

test contour-option-1 {an unknown option is named} -body {
    errorof {ed::contour dfxtp_1 -edges rise}
} -match glob -result {ed::contour: unknown option '-edges'; accepted: -edge, -pushout, *}

test contour-option-2 {the falling edge is refused for a rising-edge cell} -body {
    errorof {ed::contour dfxtp_1 -edge fall}
} -result {unknown active edge of dfxtp_1 'fall'; accepted: rise}

test contour-option-3 {a push-out of 100% is refused} -body {
    errorof {ed::contour dfxtp_1 -pushout 1}
} -result {ed::contour: -pushout must lie between 0 and 1, got 1.0}

test contour-option-4 {a grid of one slew is refused} -body {
    errorof {ed::contour dfxtp_1 -slew {10p}}
} -result {ed::contour: -slew needs at least two values}

test contour-option-5 {a cell that is not loaded is named} -body {
    errorof {ed::contour dfstp_4}
} -result {cell 'dfstp_4' is not loaded; loaded: dfxtp_1}

test contour-option-6 {a garbled slew is refused} -body {
    errorof {ed::contour dfxtp_1 -slew {10p fast}}
} -match glob -result {bad -slew value 'fast'*}

test contour-option-7 {a reference inside the setup bracket is refused} -body {
    errorof {ed::contour dfxtp_1 -settled 1n}
} -result {ed::contour: -settled must lie beyond the setup bracket, got 1e-9 s}

test contour-option-8 {a budget that is not two numbers is refused} -body {
    errorof {ed::contour dfxtp_1 -budget {2.5}}
} -result {ed::contour: -budget takes a percentage and an absolute bound in seconds, got '2.5'}

test contour-option-9 {a negative round count is refused} -body {
    errorof {ed::contour dfxtp_1 -rounds -1}
} -result {ed::contour: -rounds takes a whole number of rounds, got '-1'}

test contour-context-1 {a cell with a side pin is refused until side states are built} -body {
    set other $cell
    dict set other table side {SCE 0}
    errorof {ed::contour::context $kit $other {pushout 0.1 constraint_load 1.7e-15 settled 2e-9}}
} -result {ed::contour: dfxtp_1 has constrained pins {D} and side pins {SCE 0}; only one data pin and no side pin are characterised yet}

# ----------------------------------------------------------------------------
# Failed measures
# ----------------------------------------------------------------------------

# The searches here start from the operating point, so that the replaced
# simulator below answers every transient and no clocked history runs
set context [ed::contour::context $kit $cell {pushout 0.1 constraint_load 1.7e-15 settled 2e-9 start op}]

# The simulator is replaced for these tests by one that returns fixed measures
proc with_measures {measures script} {
    rename ::ed::run::simulate ::ed::run::simulate_saved
    proc ::ed::run::simulate {deck commands} [list return $measures]
    set status [catch {uplevel 1 $script} result]
    rename ::ed::run::simulate {}
    rename ::ed::run::simulate_saved ::ed::run::simulate
    return -code $status $result
}

test contour-measure-1 {a failed slew measure stops the delay point} -body {
    errorof {with_measures {q0 0.0 delay 2e-10 slew failed qend 1.8} {ed::contour::delay_point $context 1e-11 5e-16 1}}
} -match glob -result {clock-to-output rise at slew 1e-11 s, load 5e-16 F: the slew measure failed}

test contour-measure-2 {an output that never switches stops the delay point} -body {
    errorof {with_measures {q0 0.0 delay failed slew failed qend 0.0} {ed::contour::delay_point $context 1e-11 5e-16 1}}
} -match glob -result {clock-to-output rise at slew 1e-11 s, load 5e-16 F: the delay measure failed}

test contour-measure-5 {internal energy is the supply energy less half the load's CV^2 and the leakage} -body {
    set leaky [dict replace $context leakage_mean 1e-11]
    set measures {q0 0.0 delay 2e-10 slew 1e-11 qend 1.8 charge -2e-14}
    set energy [lindex [with_measures $measures {ed::contour::delay_point $leaky 1e-11 1e-14 1}] 2]
    # 1.8 V * 20 fC - 0.5 * 10 fF * 1.8^2, less 10 pW over the 4.02 ns window
    list [expr {abs($energy - (3.6e-14 - 1.62e-14 - 4.02e-20)) < 1e-22}] \
        [errorof {with_measures $measures {ed::contour::delay_point $context 1e-11 1e-14 1}}] \
        [errorof {with_measures [dict replace $measures charge failed] {ed::contour::delay_point $leaky 1e-11 1e-14 1}}]
} -result {1 {clock-to-output rise at slew 1e-11 s, load 1e-14 F: the internal energy needs the cell's leakage first} {clock-to-output rise at slew 1e-11 s, load 1e-14 F: the charge measure failed}}

test contour-measure-3 {a missing reference stops a search} -body {
    errorof {with_measures {q0 0.0 delay failed slew failed qend 0.0} {ed::contour::prepare $context setup 1 1e-11 1e-11}}
} -match glob -result {setup rise at clock slew 1e-11 s, data slew 1e-11 s: the reference delay is missing*}

test contour-measure-4 {a search whose ends both pass has no value} -body {
    errorof {with_measures {q0 0.0 delay 5e-10 slew 1e-11 qend 1.8} {
        ed::contour::constraint_search $context setup 1 1e-11 1e-11
    }}
} -result {setup rise at clock slew 1e-11 s, data slew 1e-11 s: the search gave status unconstrained over [-0.5e-9, 1.5e-9] s, so it has no value}

# ----------------------------------------------------------------------------
# Searches under a hit
# ----------------------------------------------------------------------------

# The simulator is replaced by one that answers points with a hit current
# from STRUCK and points without one from PLAIN
proc with_struck {plain struck script} {
    rename ::ed::run::simulate ::ed::run::simulate_saved
    proc ::ed::run::simulate {deck commands} [list if {[string match {*@ihit*} $commands]} \
        [list return $struck] else [list return $plain]]
    set status [catch {uplevel 1 $script} result]
    rename ::ed::run::simulate {}
    rename ::ed::run::simulate_saved ::ed::run::simulate
    return -code $status $result
}

set strike {charge 10f tau 90p tskew 200p diff n}
# A 0 captured 300 ps after the clock, without and with a hit
set plain {q0 1.8 delay 2e-10 slew 2e-11 qend 0.0}
set late  {q0 1.8 delay 3e-10 slew 2e-11 qend 0.0}

test contour-struck-1 {the hit line is written only with breakpoints, before the transient} -body {
    set changes {{0.9e-9 0 1 1e-11}}
    set without [ed::contour::commands $context 1e-9 1e-11 0 $changes 1.7e-15 1 3e-9]
    set with [ed::contour::commands $context 1e-9 1e-11 0 $changes 1.7e-15 1 3e-9 {1e-9 0 1.1e-9 1e-5 1.2e-9 0}]
    set lines [split $with \n]
    list [string match *ihit* $without] [lindex $lines 3] [string match {tran *} [lindex $lines 4]]
} -result {0 {alter @ihit[pwl] = [ 1.000000e-09 0 1.100000e-09 1e-05 1.200000e-09 0 ]} 1}

test contour-struck-2 {only the struck decks hold the hit source, on the struck node} -body {
    set found {}
    foreach q0 {0 1} {
        lappend found [regexp -all -line {^Ihit } [dict get $context decks $q0]] \
            [regexp -all -line {^Ihit x1\.a_466_413# 0 PWL\(0 0 1 0\)$} [dict get $context struck $q0]]
    }
    set found
} -result {0 1 0 1}

test contour-struck-3 {the hit starts t_skew before the clock threshold and peaks tau/2 later} -body {
    set bench [with_struck $plain $late {
        ed::contour::prepare $context setup 0 1e-11 1e-11 {charge 10e-15 tau 90e-12 tskew 200e-12 diff n}
    }]
    set hit [dict get $bench hit]
    lassign [ed::strike::peak $hit] peak current
    set start [expr {[dict get $bench clock_time] - 200e-12}]
    # Freeman peak: 0.484 Q/tau at tau/2, drawn out of the node on n
    list [expr {abs([lindex $hit 0] - $start) < 1e-15}] \
        [expr {abs($peak - ($start + 45e-12)) < 2e-12}] \
        [expr {abs($current / (0.484 * 10e-15 / 90e-12) - 1) < 0.02}] \
        [dict get $bench family] \
        [dict get $bench reference]
} -result {1 1 1 struck 3e-10}

test contour-struck-4 {a settled reference that misses the new value is an upset} -body {
    set cases {}
    foreach measures [list $late \
            [dict replace $late delay failed] [dict replace $late qend 1.8] [dict replace $late qend 0.9]] {
        lappend cases [ed::contour::upset $measures 0 1.8]
    }
    # Swapped senses: a 1 captured, then a 1 expected and not reached
    lappend cases [ed::contour::upset {q0 0.0 delay 3e-10 qend 1.8} 1 1.8] \
        [ed::contour::upset {q0 0.0 delay 3e-10 qend 0.0} 1 1.8]
} -result {0 1 1 1 0 1}

test contour-struck-5 {missing or garbled measures of the upset test fail} -body {
    list [errorof {ed::contour::upset [dict remove $late qend] 0 1.8}] \
        [errorof {ed::contour::upset [dict remove $late delay] 0 1.8}] \
        [errorof {ed::contour::upset [dict replace $late qend failed] 0 1.8}] \
        [errorof {ed::contour::upset [dict replace $late qend low] 0 1.8}]
} -result {{measure 'qend' is missing from the point} {measure 'delay' is missing from the point} {the output level could not be read at the end of the transient} {output level 'low' is not a number}}

test contour-struck-6 {a hit that flips the settled reference gives an upset point} -body {
    set result [with_struck $plain [dict replace $late qend 1.8] {
        ed::contour::struck_search $context setup 0 10p 10p $strike
    }]
    list [dict get $result status] [dict get $result value] [dict get $result nohit_reference] \
        [format %.3g [dict get $result strike charge]] [dict get $result strike tskew]
} -result {upset {} 2e-10 1e-14 2e-10}

test contour-struck-7 {push-out is the struck reference over the no-hit one} -body {
    # Both ends pass, since the fake answers every offset alike
    set result [with_struck $plain $late {ed::contour::struck_search $context hold 0 10p 10p $strike}]
    list [dict get $result status] [dict get $result reference] [format %.3f [dict get $result pushout]]
} -result {unconstrained 3e-10 1.500}

test contour-struck-8 {a garbled strike or search is refused} -body {
    set messages {}
    foreach {type slew bad} {
        setup 10p {charge 10f tau 90p tskew 200p}
        setup 10p {charge -1f tau 90p tskew 200p diff n}
        setup 10p {charge 10f tau 0 tskew 200p diff n}
        setup 10p {charge 10f tau 90p tskew soon diff n}
        setup 10p {charge 10f tau 90p tskew 200p diff both}
        recovery 10p {charge 10f tau 90p tskew 200p diff n}
        setup fast {charge 10f tau 90p tskew 200p diff n}
    } {
        lappend messages [errorof {with_struck $plain $late {ed::contour::struck_search $context $type 0 $slew 10p $bad}}]
    }
    join $messages \n
} -match glob -result {strike {charge 10f tau 90p tskew 200p} has no diff
charge '-1f' is negative*
tau '0' is not positive
bad t_skew 'soon': *
unknown diffusion 'both'; accepted: n, p
unknown constraint type 'recovery'; accepted: setup, hold
bad clock slew 'fast': *}

# ----------------------------------------------------------------------------
# Minimum pulse width
# ----------------------------------------------------------------------------

# Crossings of half the supply by the clock breakpoints of one transient
proc crossings {commands} {
    regexp {@vclk\[pwl\] = \[ ([^\]]*) \]} $commands -> words
    set times {}
    foreach {t0 v0} [lrange $words 0 end-2] {t1 v1} [lrange $words 2 end] {
        if {$t0 eq "" || $t1 eq ""} {
            continue
        }
        if {($v0 - 0.9) * ($v1 - 0.9) < 0} {
            lappend times [expr {$t0 + (0.9 - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    return $times
}

# The simulator is replaced by one that captures when the last clock pulse is
# at least as wide as LIMITS gives for its level and captured value
proc with_pulses {limits script} {
    rename ::ed::run::simulate ::ed::run::simulate_saved
    proc ::ed::run::simulate {deck commands} [string map [list LIMITS [list $limits]] {
        set times [crossings $commands]
        set width [expr {[lindex $times end] - [lindex $times end-1]}]
        set level [expr {[regexp {trig v\(clk\) \S+ rise=2 } $commands] ? "low" : "high"}]
        set new [regexp {targ v\(q\) \S+ rise=1} $commands]
        set old [expr {$new ? 0.0 : 1.8}]
        if {$width >= [dict get LIMITS $level$new]} {
            return [list q0 $old delay 2e-10 slew 2e-11 qend [expr {1.8 - $old}]]
        }
        return [list q0 $old delay failed slew failed qend $old]
    }]
    set status [catch {uplevel 1 $script} result]
    rename ::ed::run::simulate {}
    rename ::ed::run::simulate_saved ::ed::run::simulate
    return -code $status $result
}

set limits {high1 163.4e-12 high0 124.1e-12 low1 196.4e-12 low0 235.2e-12}

test contour-pulse-1 {the floor is the pulse of two full ramps, by hand} -body {
    set other [dict merge $context {input_threshold_pct_rise 40.0 input_threshold_pct_fall 30.0}]
    # Ramps of 500 ps / 0.6: high 0.6 Tr + 0.7 Tf, low 0.4 Tr + 0.3 Tf
    list [format %.2f [expr {[ed::contour::pulse_floor $context high 0.5e-9] * 1e12}]] \
        [format %.2f [expr {[ed::contour::pulse_floor $other high 0.5e-9] * 1e12}]] \
        [format %.2f [expr {[ed::contour::pulse_floor $other low 0.5e-9] * 1e12}]] \
        [errorof {ed::contour::pulse_floor $context middle 0.5e-9}]
} -result {833.33 1083.33 583.33 {unknown pulse level 'middle'; accepted: high, low}}

test contour-pulse-2 {a low pulse closes on the second rising edge, after the data settled} -body {
    set commands {}
    rename ::ed::run::simulate ::ed::run::simulate_saved
    proc ::ed::run::simulate {deck text} {set ::seen $text; return {}}
    ed::contour::pulse_point $context low 1 0.5e-9 300e-12
    rename ::ed::run::simulate {}
    rename ::ed::run::simulate_saved ::ed::run::simulate
    lassign [crossings $::seen] open close last
    regexp {@vd\[pwl\] = \[ \S+ \S+ (\S+) \S+ (\S+) } $::seen -> dataStart dataEnd
    # The clock is high once the data starts, and falls 2 ns after it ends
    list [format %.1f [expr {($last - $close) * 1e12}]] \
        [expr {$dataStart >= $open + 416.6e-12}] \
        [format %.1f [expr {($close - 416.67e-12 - $dataEnd) * 1e12}]] \
        [regexp {trig v\(clk\) \S+ rise=2 targ v\(q\) \S+ rise=1} $::seen]
} -result {300.0 1 2000.0 1}

test contour-pulse-3 {each search lands within 0.25 ps above its limit} -body {
    set found {}
    foreach key {high1 high0 low1 low0} {
        set level [string range $key 0 end-1]
        set value [with_pulses $limits {ed::contour::pulse_search $context $level [string index $key end] 10e-12}]
        set limit [dict get $limits $key]
        lappend found [expr {$value >= $limit && $value - $limit < 0.25e-12}]
    }
    set found
} -result {1 1 1 1}

test contour-pulse-4 {the table entry is the wider captured value, in either order} -body {
    set swapped {high1 124.1e-12 high0 163.4e-12 low1 235.2e-12 low0 196.4e-12}
    lmap set [list $limits $swapped] {
        with_pulses $set {
            set high [ed::contour::pulse_worst $context high 10e-12]
            set low [ed::contour::pulse_worst $context low 10e-12]
            list [expr {$high >= 163.4e-12 && $high - 163.4e-12 < 0.25e-12}] \
                [expr {$low >= 235.2e-12 && $low - 235.2e-12 < 0.25e-12}]
        }
    }
} -result {{1 1} {1 1}}

test contour-pulse-5 {a cell that captures at the narrowest full-swing pulse gets that floor} -body {
    set value [with_pulses $limits {ed::contour::pulse_search $context low 0 500e-12}]
    format %.2f [expr {$value * 1e12}]
} -result 833.33

test contour-pulse-6 {a pulse search with no passing end or no reference fails} -body {
    set wide {high1 2e-9 high0 2e-9 low1 2e-9 low0 2e-9}
    list [errorof {with_pulses $wide {ed::contour::pulse_search $context high 1 10e-12}}] \
        [errorof {with_pulses {high1 3e-9} {ed::contour::pulse_search $context high 1 10e-12}}]
} -result {{high pulse capturing a 1 at clock slew 1e-11 s: the search gave status unbounded over [1.667e-11, 1.017e-09] s, so it has no value} {high pulse capturing a 1 at clock slew 1e-11 s: the reference delay is missing (the output never reached the captured value with the data settled)}}

test contour-pulse-7 {a midpoint past the budget splits the line in its round} -body {
    set line [ed::contour::refine_line {} {fake {$x1 < 0.5 ? 0.2 : $x1}} {0.0 1.0} value {0 0.01} 1]
    list [dict get $line index_1] [dict get $line tables value] [dict get $line settled]
} -result {{0.0 0.5 1.0} {0.2 0.5 1.0} 0}

test contour-pulse-8 {a straight line gains no point} -body {
    set line [ed::contour::refine_line {} {fake {2.0 * $x1 + 1.0}} {0.0 1.0 3.0} value {0 0.01} 2]
    list [dict get $line index_1] [dict get $line settled] [dict get $line misses]
} -result {{0.0 1.0 3.0} 1 {}}

test contour-pulse-9 {a line midpoint just inside the budget stays, just past it splits} -body {
    # Midpoint value 0.25 against 0.5 interpolated
    lmap bound {0.2501 0.2499} {
        dict get [ed::contour::refine_line {} {fake {$x1 * $x1}} {0.0 1.0} value [list 0 $bound] 1] index_1
    }
} -result {{0.0 1.0} {0.0 0.5 1.0}}

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

test contour-leak-1 {eight held states, each with its when string} -body {
    lmap state [ed::contour::leakage_states $context] {lindex $state 3}
} -result {!CLK&!D&!Q !CLK&!D&Q !CLK&D&!Q !CLK&D&Q CLK&!D&!Q CLK&!D&Q CLK&D&!Q CLK&D&Q}

test contour-leak-2 {the master follows D with the clock low and holds Q with it high} -body {
    set found {}
    foreach {clock data output} {0 1 0 1 0 1} {
        set deck [ed::contour::leakage_deck $context $clock $data $output]
        regexp -line {^\.nodeset (.*)$} $deck -> nodeset
        lappend found $nodeset [regexp -line {^Vclk\s+clk\s+0\s+(\S+)$} $deck -> level] $level
    }
    set found
} -result {{v(x1.a_466_413#)=0.0 v(x1.a_634_159#)=1.8 v(x1.a_891_413#)=0.0 v(x1.a_1059_315#)=1.8 v(q)=0.0} 1 0.0 {v(x1.a_466_413#)=0.0 v(x1.a_634_159#)=1.8 v(x1.a_891_413#)=1.8 v(x1.a_1059_315#)=0.0 v(q)=1.8} 1 1.8}

test contour-leak-3 {5 pA drawn from 1.8 V is 9 pW; a reversed current, a lost state or a failed measure stops} -body {
    set deck [ed::contour::leakage_deck $context 0 0 0]
    set cases {}
    foreach measures {
        {ileak -5e-12 qlevel 0.0}
        {ileak 5e-12 qlevel 0.0}
        {ileak -5e-12 qlevel 1.8}
        {ileak failed qlevel 0.0}
        {qlevel 0.0}
    } {
        set message [errorof {set power [with_measures $measures {ed::contour::leakage_point $context $deck 0 here}]}]
        lappend cases [expr {$message eq "" ? [format %.3g $power] : $message}]
    }
    join $cases \n
} -result {9e-12
here: the supply delivers no power (-9e-12 W)
here: the output did not hold level 0 (1.800 V)
here: the ileak measure failed
here: the ileak measure failed}

# The simulator is replaced by one whose supply current codes the clock and
# data levels and the output level set in the deck
proc with_coded_leakage {script} {
    rename ::ed::run::simulate ::ed::run::simulate_saved
    proc ::ed::run::simulate {deck commands} {
        regexp -line {^Vclk\s+\S+\s+0\s+(\S+)$} $deck -> clock
        regexp -line {^Vd\s+\S+\s+0\s+(\S+)$} $deck -> data
        regexp {v\(q\)=(\S+)} $deck -> output
        set code [expr {1 + round(4 * $clock / 1.8 + 2 * $data / 1.8 + $output / 1.8)}]
        return [list ileak [expr {-$code * 1e-12}] qlevel $output]
    }
    set status [catch {uplevel 1 $script} result]
    rename ::ed::run::simulate {}
    rename ::ed::run::simulate_saved ::ed::run::simulate
    return -code $status $result
}

test contour-leak-4 {each state's power comes from the deck of that state} -body {
    set result [with_coded_leakage {ed::contour::leakage $context}]
    dict map {when power} $result {expr {round($power / 1.8e-12)}}
} -result {!CLK&!D&!Q 1 !CLK&!D&Q 2 !CLK&D&!Q 3 !CLK&D&Q 4 CLK&!D&!Q 5 CLK&!D&Q 6 CLK&D&!Q 7 CLK&D&Q 8}

# ----------------------------------------------------------------------------
# Input pin energy
# ----------------------------------------------------------------------------

test contour-input-1 {input edges leave the output alone} -body {
    list [ed::contour::input_states $context CLK] [ed::contour::input_states $context D]
} -result {{{0 0 0} {0 1 1}} {{0 0 0} {0 0 1}}}

test contour-input-2 {edge energy is the supply energy less the leakage over its window} -body {
    set leaky [dict replace $context leakage_mean 1e-11]
    set measures {rise -1e-14 fall -2e-14 qend 0.0}
    set energies [with_measures $measures {ed::contour::input_point $leaky CLK 1e-11 {0 0 0}}]
    # 1.8 V * 10 fC and 20 fC, less 10 pW over a 16.7 ps ramp and 2 ns
    set leak [expr {1e-11 * (1e-11 / 0.6 + 2e-9)}]
    list [expr {abs([lindex $energies 0] - (1.8e-14 - $leak)) < 1e-22}] \
        [expr {abs([lindex $energies 1] - (3.6e-14 - $leak)) < 1e-22}]
} -result {1 1}

test contour-input-3 {a failed measure, a lost output or no leakage stops the point} -body {
    set leaky [dict replace $context leakage_mean 1e-11]
    list [errorof {with_measures {rise failed fall -2e-14 qend 0.0} {ed::contour::input_point $leaky D 1e-11 {0 0 0}}}] \
        [errorof {with_measures {rise -1e-14 fall -2e-14 qend 1.8} {ed::contour::input_point $leaky D 1e-11 {0 0 0}}}] \
        [errorof {with_measures {rise -1e-14 fall -2e-14 qend 0.0} {ed::contour::input_point $context D 1e-11 {0 0 0}}}]
} -result {{energy of D at slew 1e-11 s with CLK, D and the output at 0 0 0: the rise measure failed} {energy of D at slew 1e-11 s with CLK, D and the output at 0 0 0: the output did not hold level 0} {energy of D at slew 1e-11 s with CLK, D and the output at 0 0 0: the internal energy needs the cell's leakage first}}

# The simulator is replaced by one that upsets when the hit starts less than
# EDGE before the clock's threshold crossing, or more than EDGE before it
# when LATE is set
proc with_onset {edge late script} {
    rename ::ed::run::simulate ::ed::run::simulate_saved
    proc ::ed::run::simulate {deck commands} [string map [list EDGE $edge LATE $late] {
        regexp {@vclk\[pwl\] = \[ \S+ \S+ (\S+) \S+ (\S+) } $commands -> start end
        regexp {@ihit\[pwl\] = \[ (\S+) } $commands -> hit
        set tskew [expr {($start + $end) / 2.0 - $hit}]
        if {($tskew < EDGE) != LATE} {
            return {q0 1.8 delay 3e-10 slew 2e-11 qend 1.8}
        }
        return {q0 1.8 delay 3e-10 slew 2e-11 qend 0.0}
    }]
    set status [catch {uplevel 1 $script} result]
    rename ::ed::run::simulate {}
    rename ::ed::run::simulate_saved ::ed::run::simulate
    return -code $status $result
}

set hit {charge 10f tau 90p diff n}

test contour-onset-1 {the onset is bracketed to 0.5 ps from either end, in 8 halvings} -body {
    set found {}
    foreach {first second} {150p 250p 250p 150p} {
        set result [with_onset 190.2e-12 0 {ed::contour::onset $context setup 0 10p 10p $hit $first $second}]
        set upset [dict get $result upset]
        set clear [dict get $result clear]
        lappend found [expr {$upset < 190.2e-12 && $clear >= 190.2e-12 && $clear - $upset < 0.5e-12}] \
            [dict get $result transients]
    }
    set found
} -result {1 10 1 10}

test contour-onset-2 {an upset band above the clear side is bracketed too} -body {
    set result [with_onset 190.2e-12 1 {ed::contour::onset $context setup 0 10p 10p $hit 150p 250p}]
    set upset [dict get $result upset]
    set clear [dict get $result clear]
    expr {$upset >= 190.2e-12 && $clear < 190.2e-12 && $upset - $clear < 0.5e-12}
} -result 1

test contour-onset-3 {a resolution just above the bracket needs no halving} -body {
    set result [with_onset 190.2e-12 0 {ed::contour::onset $context setup 0 10p 10p $hit 150p 250p 100.001p}]
    list [format %.0f [expr {[dict get $result upset] * 1e12}]] [format %.0f [expr {[dict get $result clear] * 1e12}]] \
        [dict get $result transients]
} -result {150 250 2}

test contour-onset-4 {ends that bracket no onset, and garbled input, are refused} -body {
    list [errorof {with_onset 100e-12 0 {ed::contour::onset $context setup 0 10p 10p $hit 150p 250p}}] \
        [errorof {with_onset 300e-12 0 {ed::contour::onset $context setup 0 10p 10p $hit 150p 250p}}] \
        [errorof {with_onset 190e-12 0 {ed::contour::onset $context setup 0 10p 10p $hit 150p 250p 0}}] \
        [errorof {with_onset 190e-12 0 {ed::contour::onset $context setup 0 10p 10p $hit 150p later}}] \
        [errorof {with_onset 190e-12 0 {ed::contour::onset $context setup 0 10p 10p {charge 10f tau 90p} 150p 250p}}]
} -match glob -result {{setup at clock slew 1e-11 s, data slew 1e-11 s: t_skew 150 ps and 250 ps both do not upset, so they bracket no onset} {setup at clock slew 1e-11 s, data slew 1e-11 s: t_skew 150 ps and 250 ps both upset, so they bracket no onset} {onset resolution 0 s is not positive} {bad t_skew 'later': *} {strike {charge 10f tau 90p} has no diff}}

cleanupTests
