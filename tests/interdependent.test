# ----------------------------------------------------------------------------
# interdependent.test  setup and hold contour, modelled and simulated
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set ed::cache::dir [file join [scratch interdependent] cache]
set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
set cell [ed::cell dfxtp_1 -node auto]
# The modelled flip-flop answers every transient, so its contours start from
# the operating point and run no clocked history
set context [ed::contour::start dfxtp_1 -pushout 0.1 -jobs 2 -start op]
set margins {0 10p 20p 50p 100p 200p 1.9n}
set strike {charge 10f tau 90p tskew 250p diff n}

# ----------------------------------------------------------------------------
# Modelled flip-flop
# ----------------------------------------------------------------------------

# Crossings of half the supply by the breakpoints of one PWL
proc crossings {words} {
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

# The simulator is replaced by a flip-flop that captures when the data holds
# the new value from SETUP before the clock crossing to HOLD after it, in a
# span at least WIDTH long. A data pulse never captures when PULSES is 0, and a
# hit loses the new value when UPSET is 1. Every point with a data pulse adds
# to ::pulses whether its deck is the struck one and its t_skew.
proc with_window {setup hold width pulses upset script} {
    set ::pulses {}
    rename ::ed::run::simulate ::ed::run::simulate_saved
    proc ::ed::run::simulate {deck commands} [string map \
            [list SETUP $setup HOLD $hold WIDTH $width PULSES $pulses UPSET $upset] {
        regexp {@vclk\[pwl\] = \[ ([^\]]*) \]} $commands -> clock
        regexp {@vd\[pwl\] = \[ ([^\]]*) \]} $commands -> data
        set new [regexp {targ v\(q\) \S+ rise=1} $commands]
        set old [expr {$new ? 0.0 : 1.8}]
        set edge [lindex [crossings $clock] 0]
        set changes [crossings $data]
        set struck [regexp {@ihit\[pwl\] = \[ (\S+) } $commands -> hit]
        if {[llength $changes] == 2} {
            lappend ::pulses [list [regexp -line {^Ihit } $deck] [expr {$struck ? $edge - $hit : {}}]]
        }

        # Spans of the new value, each from its entry to its exit
        set level [expr {[lindex $data 1] > 0.9}]
        set entry 0.0
        set spans {}
        foreach time $changes {
            set level [expr {!$level}]
            if {$level == $new} {
                set entry $time
            } else {
                lappend spans [list $entry $time]
            }
        }
        if {$level == $new} {
            lappend spans [list $entry 1.0]
        }
        set captured 0
        foreach span $spans {
            lassign $span entry exit
            if {$entry <= $edge - SETUP && $exit >= $edge + HOLD && $exit - $entry >= WIDTH} {
                set captured 1
            }
        }
        if {(!PULSES && [llength $changes] == 2) || (UPSET && $struck)} {
            set captured 0
        }
        if {$captured} {
            return [list q0 $old delay 2e-10 slew 2e-11 qend [expr {1.8 - $old}]]
        }
        return [list q0 $old delay failed slew failed qend $old]
    }]
    set status [catch {uplevel 1 $script} result]
    rename ::ed::run::simulate {}
    rename ::ed::run::simulate_saved ::ed::run::simulate
    return -code $status $result
}

# A found value lies at most the resolution above its limit; printed
# breakpoints move a crossing by about 1e-15 s
proc near {value limit} {
    expr {$value > $limit - 1e-14 && $value < $limit + 0.25e-12 + 1e-14}
}

# Found values against a window of 60 ps setup, -20 ps hold and 100 ps width:
# S0, H0 and each hold at the larger of -20 ps and 100 ps less the setup
proc window_check {result} {
    set s0 [dict get $result s0]
    set found [list [near $s0 60e-12] [near [dict get $result h0] -20e-12]]
    foreach point [dict get $result points] {
        set setup [dict get $point setup]
        lappend found [list [dict get $point status] \
            [expr {abs($setup - $s0 - [dict get $point margin]) < 1e-18}] \
            [near [dict get $point hold] [expr {max(-20e-12, 100e-12 - $setup)}]]]
    }
    return $found
}

test interdependent-model-1 {each hold lands within 0.25 ps above the window, for either captured value} -body {
    lmap new {1 0} {
        window_check [with_window 60e-12 -20e-12 100e-12 1 0 {
            ed::contour::interdependent $context $new 10p 10p {0 10p 20p 50p 100p 3n}
        }]
    }
} -result [lrepeat 2 [list 1 1 {*}[lrepeat 6 {ok 1 1}]]]

test interdependent-model-2 {every pulse point of a struck contour uses the struck deck with the hit at its t_skew} -body {
    set result [with_window 60e-12 -20e-12 100e-12 1 0 {
        ed::contour::interdependent $context 1 10p 10p {0 3n} $strike
    }]
    list [window_check $result] [lsort -unique [lmap pulse $::pulses {lindex $pulse 0}]] \
        [lsort -unique [lmap pulse $::pulses {expr {abs([lindex $pulse 1] - 250e-12) < 1e-14}}]]
} -result {{1 1 {ok 1 1} {ok 1 1}} 1 1}

test interdependent-model-3 {a pulse that never captures leaves each margin unbounded, with no hold} -body {
    set result [with_window 60e-12 -20e-12 100e-12 0 0 {
        ed::contour::interdependent $context 1 10p 10p {0 50p}
    }]
    lmap point [dict get $result points] {
        list [dict get $point status] [dict get $point hold] [dict get $point transients]
    }
} -result {{unbounded {} 2} {unbounded {} 2}}

test interdependent-model-4 {a hit that upsets the settled reference stops the contour, naming the point} -body {
    errorof {with_window 60e-12 -20e-12 100e-12 1 1 {
        ed::contour::interdependent $context 1 10p 10p {0 10p} $strike
    }}
} -result {setup rise at clock slew 1e-11 s, data slew 1e-11 s, 10 fC n hit at t_skew 250 ps: the settled reference upsets under the hit, so the contour has no value}

test interdependent-refuse-1 {garbled arguments are refused before any transient} -body {
    set messages {}
    foreach {new slew given hit} {
        1 10p  {}         {}
        1 10p  {0 -10p}   {}
        1 10p  {0 soon}   {}
        1 10p  "0 \{10p"  {}
        2 10p  {0 10p}    {}
        1 fast {0 10p}    {}
        1 0    {0 10p}    {}
        1 10p  {0 10p}    {charge 10f tau 90p tskew 250p}
    } {
        lappend messages [errorof {with_window 60e-12 -20e-12 100e-12 1 0 {
            ed::contour::interdependent $context $new $slew 10p $given $hit
        }}]
    }
    join $messages \n
} -match glob -result {ed::contour::interdependent needs at least one setup margin
setup margin '-10p' is -1e-11 s, outside the range 0 to 10 ns; a bare number is SI (s), so write a suffix such as 20p
bad setup margin 'soon': *
setup margins '0 \{10p' are not a list
unknown captured value '2'; accepted: 0, 1
bad clock slew 'fast': *
clock slew '0' is 0 s, outside the range 1 ps to 10 ns; a bare number is SI (s), so write a suffix such as 10p
strike {charge 10f tau 90p tskew 250p} has no diff}

test interdependent-refuse-2 {the contour starts its own tasks and refuses to run inside one} -body {
    set ::inside {}
    ed::run::task {set ::inside [errorof {ed::contour::interdependent $context 1 10p 10p {0}}]}
    ed::run::wait
    set ::inside
} -result {ed::contour::interdependent runs its own tasks, so it cannot run inside one}

# ----------------------------------------------------------------------------
# Simulated contour
# ----------------------------------------------------------------------------

# Plain dfxtp_1 at tt, a rising data pulse captured as 1 at 10 ps slews, from
# the clocked start of the library
set context [ed::contour::start dfxtp_1 -pushout 0.1 -jobs 2]
set problem [errorof {set contour [ed::contour::interdependent $context 1 10p 10p $margins]}]

# One point once more with a cache of its own, so that the reference and both
# verdicts are simulated again
set ed::cache::dir [file join [scratch interdependent-second] cache]
proc again {context point} {
    set bench [ed::contour::prepare $context setup 1 10e-12 10e-12]
    set setup [dict get $point setup]
    set hold [dict get $point hold]
    set ::second [list [dict get $bench reference] \
        [ed::contour::pair_judge $context $bench $setup $hold] \
        [ed::contour::pair_judge $context $bench $setup [expr {$hold - 1e-12}]]]
}
set second {}
set secondProblem {}
if {$problem eq ""} {
    ed::run::task [list again $context [lindex [dict get $contour points] 2]]
    set secondProblem [errorof {ed::run::wait}]
}
ed::run::shutdown

proc holds {} {
    lmap point [dict get $::contour points] {dict get $point hold}
}

test interdependent-1 {S0, H0 and every margin give a value} -body {
    list $problem [string is double -strict [dict get $contour s0]] [string is double -strict [dict get $contour h0]] \
        [lmap point [dict get $contour points] {dict get $point status}]
} -result {{} 1 1 {ok ok ok ok ok ok ok}}

test interdependent-2 {a longer setup never needs a longer hold, within 0.5 ps} -body {
    set holds [holds]
    lmap earlier [lrange $holds 0 end-1] later [lrange $holds 1 end] {
        expr {$later <= $earlier + 0.5e-12}
    }
} -result {1 1 1 1 1 1}

test interdependent-3 {100 ps past S0 the hold is the independent one within 1 ps} -body {
    set apart [expr {abs([lindex [holds] 4] - [dict get $contour h0])}]
    expr {$apart <= 1e-12 ? "within 1 ps" : [format "%.2f ps apart" [expr {$apart * 1e12}]]}
} -result {within 1 ps}

test interdependent-4 {simulated again, the 20 ps point passes at its hold and fails 1 ps short} -body {
    lassign $::second reference pass short
    list $::secondProblem [expr {abs($reference - [dict get $contour reference]) < 0.1e-12}] $pass $short
} -result {{} 1 1 0}

test interdependent-5 {1.9 ns past S0 the hold is the independent one within 0.5 ps} -body {
    set apart [expr {abs([lindex [holds] end] - [dict get $contour h0])}]
    expr {$apart <= 0.5e-12 ? "within 0.5 ps" : [format "%.2f ps apart" [expr {$apart * 1e12}]]}
} -result {within 0.5 ps}

cleanupTests
