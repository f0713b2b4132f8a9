# ----------------------------------------------------------------------------
# history.test  clocked start of the constraint transients
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set ed::cache::dir [file join [scratch history] cache]
set kit [ed::kit sky130A]
set cell [ed::cell dfxtp_1 -node auto]
set options {pushout 0.1 constraint_load 1.7e-15 settled 2e-9}
set context [ed::contour::context $kit $cell $options]

# Threshold crossings of one PWL breakpoint list, rising and falling
proc crossings {points} {
    set found {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            continue
        }
        if {$v0 < 0.9 && $v1 >= 0.9} {
            lappend found [list rise $t1]
        } elseif {$v0 > 0.9 && $v1 <= 0.9} {
            lappend found [list fall $t1]
        }
    }
    return $found
}

proc increasing {points} {
    set times [lmap {time value} $points {set time}]
    expr {$times eq [lsort -real -unique $times]}
}

# The simulator is replaced by one that keeps the commands of each point and
# answers a history with MEASURES and a point with a captured 1
proc with_kept {measures script} {
    set ::kept {}
    rename ::ed::run::simulate ::ed::run::simulate_saved
    proc ::ed::run::simulate {deck commands {state ""}} [string map [list MEASURES [list $measures]] {
        lappend ::kept [list $deck $commands $state]
        if {[string match {*meas tran icq*} $commands]} {
            return MEASURES
        }
        return {q0 0.0 delay 2e-10 slew 2e-11 qend 1.8}
    }]
    set status [catch {uplevel 1 $script} result]
    rename ::ed::run::simulate {}
    rename ::ed::run::simulate_saved ::ed::run::simulate
    return -code $status $result
}

# A history that left every net at 0.9 V and the output at LEVEL
proc history_measures {level} {
    set measures [dict create]
    foreach param [dict values [dict get $::context state_nets]] {
        dict set measures $param 0.9
    }
    dict set measures icq $level
    return $measures
}

proc kept {key script} {
    set ::found($key) [uplevel #0 $script]
}

# ----------------------------------------------------------------------------
# History and decks
# ----------------------------------------------------------------------------

test history-wave-1 {one cycle captures the old value, and a data edge follows only where the data differs} -body {
    set same [ed::contour::history_wave $context 1 1 0.5e-9 0.5e-9 1.7e-15 1]
    set other [ed::contour::history_wave $context 1 0 0.5e-9 0.5e-9 1.7e-15 2]
    list [lmap item [crossings [dict get $same clock]] {lindex $item 0}] [crossings [dict get $same data]] \
        [lmap item [crossings [dict get $other clock]] {lindex $item 0}] \
        [lmap item [crossings [dict get $other data]] {lindex $item 0}] \
        [increasing [dict get $same clock]] [increasing [dict get $other data]] \
        [expr {[dict get $same span] > [lindex [dict get $same clock] end-1]}] \
        [expr {[dict get $other span] > [lindex [dict get $other data] end-1]}] \
        [dict get $same edges] [dict get $other edges]
} -result {{rise fall} {} {rise fall rise fall} fall 1 1 1 1 1 2}

test history-wave-2 {the clock settles in each phase: every level is held 1 ns past its ramp} -body {
    set wave [ed::contour::history_wave $context 0 0 1.5e-9 10e-12 1.7e-15 1]
    set times [lmap {time value} [dict get $wave clock] {set time}]
    # 0, ramp start and end of the rise, ramp start and end of the fall
    lassign $times - riseStart riseEnd fallStart fallEnd
    list [expr {$fallStart - $riseEnd >= 1e-9}] [expr {[dict get $wave span] - $fallEnd >= 1e-9}]
} -result {1 1}

test history-deck-1 {a clocked deck takes every net of the cell and the output from .ic parameters} -body {
    set deck [dict get $context clocked 0]
    set line [lsearch -inline -regexp [split $deck \n] {^\.ic }]
    set nets [lmap item [regexp -all -inline {v\(([^)]+)\)=\{ic[0-9q]+\}} $line] {
        if {[string match v(* $item]} continue
        set item
    }]
    set internal [lmap net [lsort [dict get $cell nets]] {string cat x1. [string tolower $net]}]
    list [expr {[lsort $nets] eq [lsort [concat $internal q]]}] \
        [regexp -line {^\.nodeset } $deck] [regexp -line {^\.nodeset } [dict get $context decks 0]] \
        [regexp -line {^\.ic } [dict get $context decks 0]]
} -result {1 0 1 0}


test history-point-1 {a clocked point loads the state of its history before the transient} -body {
    set clocked [dict replace $context start clocked]
    with_kept [history_measures 0.0] {
        ed::run::task [list kept point [list ed::contour::prepare $clocked setup 1 10e-12 10e-12]]
        ed::run::wait
    }
    lassign [lindex $::kept 0] historyDeck historyCommands
    lassign [lindex $::kept 1] deck commands state
    set assigned [regexp -all -line {^alterparam ic[0-9q]+=[0-9.]+$} $state]
    set line [lsearch -inline -regexp [split $historyCommands \n] {^save }]
    set unsaved [lmap net [dict get $cell nets] {
        if {[string first "v(x1.[string tolower $net])" $line] >= 0} continue
        set net
    }]
    list [expr {$historyDeck eq [dict get $context decks 0]}] [expr {$deck eq [dict get $context clocked 0]}] \
        [expr {$assigned == [dict size [dict get $context state_nets]] + 1}] \
        [regexp {alterparam icq=0.000000} $state] [llength $::kept] $unsaved
} -result {1 1 1 1 2 {}}

test history-point-2 {points of one state share a single history run} -body {
    set clocked [dict replace $context start clocked]
    set ed::contour::histories 0
    array unset ed::contour::states
    with_kept [history_measures 1.8] {
        foreach slew {10e-12 0.5e-9 1.5e-9} {
            ed::run::task [list kept $slew [list ed::contour::prepare $clocked setup 0 10e-12 $slew]]
        }
        ed::run::wait
    }
    set histories [llength [lsearch -all -inline -glob $::kept {*meas tran icq*}]]
    list $histories $ed::contour::histories [llength [lsort -unique [lmap item $::kept {lindex $item 2}]]]
} -result {1 1 2}

test history-point-3 {a history that does not store the old value, or loses a net, stops the point} -body {
    set clocked [dict replace $context start clocked]
    set messages {}
    foreach measures [list [history_measures 1.8] [dict replace [history_measures 0.0] ic1 failed]] {
        array unset ed::contour::states
        lappend messages [with_kept $measures {
            ed::run::task [list kept bad [list ed::contour::prepare $clocked setup 1 10e-12 10e-12]]
            errorof {ed::run::wait}
        }]
    }
    join $messages \n
} -match glob -result {1 task(s) failed; first: clocked history storing 0 with the data at 0, clock slew 1e-11 s, data slew 0 s, load 1.7e-15 F: the output holds 1.800 V, not level 0*
1 task(s) failed; first: clocked history storing 0 with the data at 0, clock slew 1e-11 s, data slew 0 s, load 1.7e-15 F: the level of ic1 could not be read*}

test history-point-4 {an inline history moves the point by its span and counts its clock edges} -body {
    set inline [dict replace $context start inline cycles 2]
    with_kept {} {
        ed::run::task [list kept point [list ed::contour::prepare $inline hold 0 10e-12 10e-12 \
            {charge 10e-15 tau 90e-12 tskew 50e-12 diff n}]]
        ed::run::wait
    }
    set wave [ed::contour::history_wave $context 1 0 10e-12 10e-12 1.7e-15 2]
    set span [dict get $wave span]
    lassign [lindex $::kept end] deck commands state
    regexp {meas tran q0 find v\(q\) at=(\S+)} $commands -> origin
    regexp {val=0.9 rise=(\d+) } $commands -> edge
    regexp {@ihit\[pwl\] = \[ (\S+) } $commands -> hit
    set clockTime [dict get $found(point) clock_time]
    list [expr {abs($origin - $span - 2e-12) < 1e-14}] $edge \
        [expr {abs(($span + $clockTime - $hit) - 50e-12) < 1e-15}] \
        [expr {$deck eq [dict get $context struck 1]}] $state
} -result {1 3 1 1 {}}

test history-option-1 {a start or cycle count that is not known is refused} -body {
    set messages {}
    foreach option {{-start warm} {-cycles 0} {-cycles 5} {-cycles two}} {
        lappend messages [errorof {ed::contour::start dfxtp_1 {*}$option}]
    }
    join $messages \n
} -result {unknown ed::contour -start 'warm'; accepted: clocked, op, inline
ed::contour: -cycles takes a whole number of clock cycles from 1 to 4, got '0'
ed::contour: -cycles takes a whole number of clock cycles from 1 to 4, got '5'
ed::contour: -cycles takes a whole number of clock cycles from 1 to 4, got 'two'}

test history-option-2 {zone measures are refused with an inline history} -body {
    set inline [dict replace $context start inline]
    errorof {ed::contour::launch $inline decks {q0 0 d0 0 clock_slew 1e-11 data_slew 1e-11} {0 0} {0 0} \
        1.7e-15 1 1e-9 1 {} {{meas tran x find v(q) at=1n}}}
} -result {measures of their own need a saved or operating-point start, not an inline history}

# ----------------------------------------------------------------------------
# Saved state against a history in every transient
# ----------------------------------------------------------------------------
# Extracted dfxtp_1 at the centre kit entry (0.5 ns clock and data slew). For
# each class the search from the saved state of one clocked cycle is held to
# one whose transients run two clock cycles themselves, and the search from
# the operating point to the difference measured on the 36 kit entries (the
# falling-D classes move most, because the keeper net a_561_413# is pumped
# above the supply by the clock's fall). The written measurement sample is
# held to the two-cycle search within 2 ps.
set netlist [ed::extract::run dfxtp_1 [file join $::testroot build tests history extract]]
set extracted [ed::cell dfxtp_1 -node auto -kind extracted -netlist $netlist]
set ed::cache::dir [file join [scratch history-search] cache]
foreach {mode cycles} {clocked 1 inline 2 op 1} {
    set modes($mode) [ed::contour::context $kit $extracted [dict merge $options [list start $mode cycles $cycles]]]
}
ed::run::configure -jobs 2
set classes {setup 1 rise_constraint setup 0 fall_constraint hold 0 rise_constraint hold 1 fall_constraint}
foreach {type new table} $classes {
    foreach mode {clocked inline op} {
        ed::run::task [list kept [list $mode $type $table] \
            [list ed::contour::constraint_search $modes($mode) $type $new 0.5e-9 0.5e-9]]
    }
}
set problem [errorof {ed::run::wait}]
ed::run::shutdown

# Written values of the committed extracted measurement sample
set sample [file join $::testroot samples measure edgestrike_tt_025C_1v80_nohit_rcx.lib]
set tables [dict get [ed::liberty::tables $sample] sky130_fd_sc_hd__dfxtp_1 D]
proc written {type table} {
    set values [dict get $::tables ${type}_rising $table]
    set row [lsearch -exact -real [dict get $values index_1] 0.5]
    set column [lsearch -exact -real [dict get $values index_2] 0.5]
    expr {[lindex [dict get $values values] $row $column] * 1e-9}
}

# Operating point less clocked start at the centre entry, in ps, from the run
# of ed::contour on the 36 kit entries of extracted dfxtp_1
set measured {rise_constraint,setup -0.49 fall_constraint,setup -6.10 rise_constraint,hold -0.73 fall_constraint,hold -4.64}

foreach {type new table} $classes {
    test history-search-$type-$table "$type $table: the saved state gives the two-cycle search within 0.5 ps" -body {
        list $problem [expr {abs($found([list clocked $type $table]) - $found([list inline $type $table])) <= 0.5e-12}]
    } -result {{} 1}

    test history-op-$type-$table "$type $table: the operating-point start lies off by the measured amount within 0.5 ps" -body {
        set apart [expr {($found([list op $type $table]) - $found([list clocked $type $table])) * 1e12}]
        set expected [dict get $measured $table,$type]
        expr {abs($apart - $expected) <= 0.5 ? "as measured" : [format "%.2f ps, measured %.2f ps" $apart $expected]}
    } -result {as measured}

    test history-written-$type-$table "$type $table: the written sample lies within 2 ps of the two-cycle search" -body {
        set apart [expr {abs([written $type $table] - $found([list inline $type $table]))}]
        expr {$apart <= 2e-12 ? "within 2 ps" : [format "%.2f ps apart" [expr {$apart * 1e12}]]}
    } -result {within 2 ps}
}

cleanupTests
