# ----------------------------------------------------------------------------
# pulse.tcl  minimum pulse width searches of the clock
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Minimum pulse width
# ----------------------------------------------------------------------------

# Narrowest pulse at the input threshold that still reaches the other rail,
# for a high pulse (rise then fall) or a low one (fall then rise)
proc ed::contour::pulse_floor {context level slew} {
    set rise [expr {[dict get $context input_threshold_pct_rise] / 100.0}]
    set fall [expr {[dict get $context input_threshold_pct_fall] / 100.0}]
    set riseRamp [ramp $context $slew rise]
    set fallRamp [ramp $context $slew fall]
    switch -- $level {
        high {return [expr {(1.0 - $rise) * $riseRamp + (1.0 - $fall) * $fallRamp}]}
        low  {return [expr {$rise * $riseRamp + $fall * $fallRamp}]}
    }
    ed::util::fail "unknown pulse level '$level'; accepted: high, low"
}

# Clock edges of a pulse of WIDTH. A high pulse captures the settled data on
# its rising edge. A low pulse follows a first capture of the old value and a
# change of the data while the clock is high, and captures on its closing
# rising edge, the second one.
proc ed::contour::pulse_point {context level new slew width} {
    variable margin
    variable settle
    set settled [dict get $context options settled]
    set load [dict get $context options constraint_load]
    set rise [expr {[dict get $context input_threshold_pct_rise] / 100.0}]
    set fall [expr {[dict get $context input_threshold_pct_fall] / 100.0}]
    set riseRamp [ramp $context $slew rise]
    set fallRamp [ramp $context $slew fall]
    set open [expr {$riseRamp + $margin}]
    if {$level eq "high"} {
        set clock [list [list $open 0 1 $slew] [list [expr {$open + $width}] 1 0 $slew]]
        set data [wave $context $new {}]
        set last [expr {$open + $width}]
        set edge 1
    } else {
        # The data moves at the clock's slew once the clock is high, and the
        # clock falls only after the data has settled
        set dataRamp [ramp $context $slew [expr {$new ? "rise" : "fall"}]]
        set dataShare [expr {$new ? $rise : 1.0 - $fall}]
        set change [expr {$open + (1.0 - $rise) * $riseRamp + $margin + $dataShare * $dataRamp}]
        set close [expr {$change + (1.0 - $dataShare) * $dataRamp + $settled + (1.0 - $fall) * $fallRamp}]
        set clock [list [list $open 0 1 $slew] [list $close 1 0 $slew] [list [expr {$close + $width}] 0 1 $slew]]
        set data [wave $context [expr {!$new}] [list [list $change [expr {!$new}] $new $slew]]]
        set last [expr {$close + $width}]
        set edge 2
    }
    set stop [expr {$last + $riseRamp + $fallRamp + 2.0e-9 + $load * $settle}]
    set start [dict create q0 [expr {!$new}] d0 [expr {$level eq "high" ? $new : !$new}] \
        clock_slew $slew data_slew $slew]
    return [launch $context decks $start [wave $context 0 $clock] $data $load $new $stop $edge]
}

# Least pulse width at which the output reaches NEW within the push-out
# bound of a pulse held for the settling time. The floor is the answer when
# the narrowest full-swing pulse already passes.
proc ed::contour::pulse_search {context level new slew} {
    set floor [pulse_floor $context $level $slew]
    set what "$level pulse capturing [expr {$new ? {a 1} : {a 0}}] at clock slew [format %.4g $slew] s"
    set settled [dict get $context options settled]
    set reference [ed::search::reference [pulse_point $context $level $new $slew [expr {$floor + $settled}]] $what]
    set judge [list ::ed::contour::pulse_judge $context $level $new $slew $reference]
    if {[{*}$judge $floor]} {
        searched 2
        return $floor
    }
    set found [ed::search::bisect $judge $floor [expr {$floor + 1.0e-9}]]
    searched [expr {[dict get $found transients] + 1}]
    if {[dict get $found status] ne "ok"} {
        ed::util::fail "$what: the search gave status [dict get $found status] over \[[format %.4g $floor],\
[format %.4g [expr {$floor + 1.0e-9}]]\] s, so it has no value"
    }
    return [dict get $found value]
}

proc ed::contour::pulse_judge {context level new slew reference width} {
    set measures [pulse_point $context $level $new $slew $width]
    return [ed::search::passes $measures $reference [dict get $context options pushout] \
        [expr {!$new}] $new [dict get $context vdd]]
}

# The wider of the two captured values, as one table entry
proc ed::contour::pulse_worst {context level slew} {
    return [expr {max([pulse_search $context $level 1 $slew], [pulse_search $context $level 0 $slew])}]
}

# Jobs for one clock slew: high pulses fill rise_constraint, low ones
# fall_constraint, as Liberty's min_pulse_width reads them, each the wider
# of the two captured values searched apart
proc ed::contour::pulse_values {context x1 x2} {
    set jobs {}
    foreach {level table} {high rise_constraint low fall_constraint} {
        foreach new {1 0} {
            lappend jobs [list [list [list max $table]] [list ::ed::contour::pulse_search $context $level $new $x1] {1 16}]
        }
    }
    return $jobs
}
