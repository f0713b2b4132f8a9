# ----------------------------------------------------------------------------
# history.tcl  clocked start states and the launch of transients
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Clocked start
# ----------------------------------------------------------------------------
# A cell in a design has seen clock edges before the one under test, and
# some of its nets float between them. The keeper net a_561_413# of dfxtp_1
# is left at 1.13 V by a cycle that stores a 1 and at 2.21 V by a rising
# data edge after one that stores a 0, where the operating point gives
# 1.80 V. The state after a clocked history is simulated once for each
# stored level, data level, slews and load, and every point of a clocked
# deck loads it through .ic parameters.

# Internal nets of the cell by their .ic parameter
proc ed::contour::state_nets {cell} {
    set nets [dict create]
    set index 0
    foreach net [lsort [dict get $cell nets]] {
        dict set nets $net ic[incr index]
    }
    return $nets
}

# .param and .ic lines of a clocked deck; the output net takes icq
proc ed::contour::state_lines {context} {
    set params {}
    set conditions {}
    dict for {net param} [dict get $context state_nets] {
        lappend params $param=0
        lappend conditions "v(x1.[string tolower $net])=\{$param\}"
    }
    lappend params icq=0
    lappend conditions "v([string tolower [dict get $context output]])=\{icq\}"
    return ".param [join $params { }]\n.ic [join $conditions { }]"
}

# Clock and data of a history of CYCLES full clock cycles that capture Q0
# with the data at Q0, followed by a data edge to D0 where it differs. The
# result holds both waves and the time at which the state is taken.
proc ed::contour::history_wave {context q0 d0 clockSlew dataSlew load cycles} {
    variable margin
    variable settle
    set riseRamp [ramp $context $clockSlew rise]
    set fallRamp [ramp $context $clockSlew fall]
    set phase [expr {$riseRamp + $fallRamp + 1.0e-9 + $load * $settle}]
    set time [expr {$riseRamp + $margin}]
    set clock {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend clock [list $time 0 1 $clockSlew]
        set time [expr {$time + $phase}]
        lappend clock [list $time 1 0 $clockSlew]
        set time [expr {$time + $phase}]
    }
    set low [expr {[lindex $clock end 0] + $fallRamp + $margin}]
    set data {}
    if {$d0 != $q0} {
        set dataRamp [ramp $context $dataSlew [expr {$d0 ? "rise" : "fall"}]]
        lappend data [list [expr {$low + $dataRamp}] $q0 $d0 $dataSlew]
        set low [expr {$low + 2.0 * $dataRamp}]
    }
    return [dict create clock [wave $context 0 $clock] data [wave $context $q0 $data] \
        span [expr {$low + 1.0e-9}] edges $cycles]
}

# State of every net after the clocked history, as alterparam lines; runs
# inside a task. Tasks that ask for a state being simulated wait for it.
# States are kept by cache folder, so that a run from an empty cache
# simulates its histories again.
# The history runs on the operating-point deck of Q0, which the clock-to-q
# points load anyway. Its save command adds every net of the cell to what
# that worker saves from then on, which leaves every measure unchanged.
proc ed::contour::history {context q0 d0 clockSlew dataSlew load} {
    variable states
    variable awaited
    variable histories
    if {$d0 == $q0} {
        set dataSlew 0
    }
    set wave [history_wave $context $q0 $d0 $clockSlew $dataSlew $load [dict get $context cycles]]
    set span [dict get $wave span]
    set output [string tolower [dict get $context output]]
    set saved [lmap net [dict keys [dict get $context state_nets]] {string cat "v(x1." [string tolower $net] ")"}]
    set lines [list \
        "save [join $saved { }]" \
        "alter @vclk\[pwl\] = [pwl [dict get $wave clock]]" \
        "alter @vd\[pwl\] = [pwl [dict get $wave data]]" \
        "alter cload = [format %.6e $load]" \
        "tran 2p [format %.6e [expr {$span + 10e-12}]] 0 20p"]
    dict for {net param} [dict get $context state_nets] {
        lappend lines "meas tran $param find v(x1.[string tolower $net]) at=[format %.6e $span]"
    }
    lappend lines "meas tran icq find v($output) at=[format %.6e $span]"
    set commands [join $lines \n]
    set deck [dict get $context decks $q0]
    set key [list [ed::cache::folder] [ed::cache::key $deck $commands]]

    if {[info exists states($key)]} {
        return $states($key)
    }
    if {[info exists awaited($key)]} {
        lappend awaited($key) [info coroutine]
        ed::run::aside
        lassign [yield] status result
        if {$status ne "ok"} {
            ed::util::fail $result
        }
        return $result
    }
    set awaited($key) {}
    set status [catch {
        set measures [ed::run::simulate $deck $commands]
        set what [format "clocked history storing %d with the data at %d, clock slew %.4g s, data slew %.4g s, load %.4g F" \
            $q0 $d0 $clockSlew $dataSlew $load]
        set assignments {}
        dict for {name value} $measures {
            if {$value eq "failed"} {
                ed::util::fail "$what: the level of $name could not be read"
            }
            lappend assignments "alterparam $name=[format %.6f $value]"
        }
        if {[ed::search::level [dict get $measures icq] [dict get $context vdd]] ne $q0} {
            ed::util::fail "$what: the output holds [format %.3f [dict get $measures icq]] V, not level $q0"
        }
        join $assignments \n
    } result]
    set waiting $awaited($key)
    unset awaited($key)
    foreach task $waiting {
        after 0 [list $task [list [expr {$status ? "error" : "ok"}] $result]]
    }
    if {$status} {
        ed::util::fail $result
    }
    incr histories
    set states($key) $result
    return $result
}

# Simulate one transient of FAMILY (decks or struck) from the start the
# context names. START is {q0 d0 clock_slew data_slew}: the stored output,
# the data level at time zero and the slews of the history. EXTRA holds more
# measures, timed from the start of the point.
proc ed::contour::launch {context family start clock data load new stop edge {hit {}} {extra {}}} {
    dict with start {}
    set mode [dict get $context start]
    if {[llength $extra] && $mode eq "inline"} {
        ed::util::fail "measures of their own need a saved or operating-point start, not an inline history"
    }
    switch -- $mode {
        op {
            set deck [dict get $context $family $q0]
            set commands [transient $context $clock $data $load $new $stop $edge $hit]
            return [ed::run::simulate $deck [join [concat [list $commands] $extra] \n]]
        }
        clocked {
            set deck [dict get $context [expr {$family eq "decks" ? "clocked" : "clocked_$family"}] $q0]
            set state [history $context $q0 $d0 $clock_slew $data_slew $load]
            set commands [transient $context $clock $data $load $new $stop $edge $hit]
            return [ed::run::simulate $deck [join [concat [list $commands] $extra] \n] $state]
        }
        inline {
            # The history runs first in the same transient, and every time of
            # the point moves by its span
            set wave [history_wave $context $q0 $d0 $clock_slew $data_slew $load [dict get $context cycles]]
            set span [dict get $wave span]
            set shifted {}
            foreach {name points} [list clock $clock data $data hit $hit] {
                set moved {}
                foreach {time value} [lrange $points [expr {$name eq "hit" ? 0 : 2}] end] {
                    lappend moved [expr {$time + $span}] $value
                }
                dict set shifted $name $moved
            }
            set clock [concat [dict get $wave clock] [dict get $shifted clock]]
            set data [concat [dict get $wave data] [dict get $shifted data]]
            set deck [dict get $context $family $q0]
            return [ed::run::simulate $deck [transient $context $clock $data $load $new \
                [expr {$stop + $span}] [expr {$edge + [dict get $wave edges]}] [dict get $shifted hit] $span]]
        }
    }
}
