# ----------------------------------------------------------------------------
# search.tcl  pass criterion and bisection of constraint searches
# ----------------------------------------------------------------------------
namespace eval ed::search {
    variable resolution 0.25e-12
}

# ----------------------------------------------------------------------------
# Criterion
# ----------------------------------------------------------------------------

proc ed::search::criterion {pushout {settled 2e-9} {load 1.7e-15} {start clocked} {cycles 1}} {
    set percent [format %g [expr {$pushout * 100}]]
    set ns [format %g [expr {$settled * 1e9}]]
    set fF [format %g [expr {$load * 1e15}]]
    return "setup is the least data-to-clock time and hold the least clock-to-data\
time at which the output reaches the captured value, keeps it, and its delay is\
at most (1 + $pushout) times the reference delay measured with the data settled\
$ns ns from the edge at the same slews, load and hit ($percent% push-out, as the\
kit's violation_delay_degrade_pct), with $fF fF on the output, the header's\
thresholds and its ramp driver waveform. [start $start $cycles]"
}

# How each constraint transient starts
proc ed::search::start {start {cycles 1}} {
    set count [expr {$cycles == 1 ? "a full clock cycle" : "$cycles full clock cycles"}]
    switch -- $start {
        clocked {
            return "Each transient starts from the state that $count capturing the old\
value at the same slews and load leaves, simulated once and loaded with .ic"
        }
        inline {
            return "Each transient first runs $count capturing the old value at the\
same slews and load"
        }
        op {
            return "Each transient starts from the operating point with the old value\
placed by .nodeset"
        }
    }
    ed::util::fail "unknown start '$start'; accepted: clocked, inline, op"
}

proc ed::search::pulse_criterion {pushout {settled 2e-9} {load 1.7e-15} {start clocked} {cycles 1}} {
    set percent [format %g [expr {$pushout * 100}]]
    set ns [format %g [expr {$settled * 1e9}]]
    set fF [format %g [expr {$load * 1e15}]]
    return "minimum pulse width is the least clock pulse, between its input\
threshold crossings, after which the output reaches the captured value, keeps\
it, and its delay from the capturing edge is at most (1 + $pushout) times that\
after a pulse $ns ns wider ($percent% push-out), taken over both captured\
values with $fF fF on the output. A high pulse captures on its own rising\
edge, a low pulse on its closing one. No pulse is narrower than its full\
ramps, so that it reaches the rail. [start $start $cycles]"
}

# The reference delay must exist and be positive, or no search can start
proc ed::search::reference {measures what} {
    set delay [dict get $measures delay]
    if {$delay eq "failed"} {
        ed::util::fail "$what: the reference delay is missing (the output never reached the captured value with the data settled)"
    }
    if {$delay <= 0} {
        ed::util::fail "$what: the reference delay is not positive ([format %.4g $delay] s)"
    }
    return $delay
}

# A point passes when the output starts from the old level, ends at the new
# one and its delay is within the push-out bound. Levels are 0 or 1.
proc ed::search::passes {measures reference pushout old new vdd} {
    foreach name {q0 delay qend} {
        if {![dict exists $measures $name]} {
            ed::util::fail "measure '$name' is missing from the point"
        }
    }
    set start [dict get $measures q0]
    set end   [dict get $measures qend]
    set delay [dict get $measures delay]
    if {$start eq "failed" || $end eq "failed"} {
        ed::util::fail "the output level could not be read at the start or end of the transient"
    }
    if {[level $start $vdd] != $old} {
        ed::util::fail "the cell did not hold its old state ([format %.3f $start] V at the start, expected level $old)"
    }
    if {$delay eq "failed" || [level $end $vdd] != $new} {
        return 0
    }
    return [expr {$delay <= (1.0 + $pushout) * $reference}]
}

# Logic level of a voltage; between 10% and 90% of the supply it is neither
proc ed::search::level {voltage vdd} {
    if {![string is double -strict $voltage]} {
        ed::util::fail "output level '$voltage' is not a number"
    }
    if {$voltage < 0.1 * $vdd} {
        return 0
    }
    if {$voltage > 0.9 * $vdd} {
        return 1
    }
    return x
}

# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

# Number of halvings that bring the bracket below the resolution, fixed
# before the search starts
proc ed::search::halvings {low high {resolution ""}} {
    if {$resolution eq ""} {
        set resolution $::ed::search::resolution
    }
    if {!($high > $low)} {
        ed::util::fail "bracket end [format %.4g $high] is not above its start [format %.4g $low]"
    }
    set count 0
    set width [expr {double($high - $low)}]
    while {$width >= $resolution} {
        set width [expr {$width / 2.0}]
        incr count
    }
    return $count
}

# Least passing value in [low, high], with passes at high and failures at low.
# EVALUATE is a command prefix called with a value and returning 1 or 0; it
# may yield inside a task. Ends that do not bracket give no value.
proc ed::search::bisect {evaluate low high {resolution ""}} {
    set count [halvings $low $high $resolution]
    set passLow  [{*}$evaluate $low]
    set passHigh [{*}$evaluate $high]
    set result [dict create low $low high $high low_pass $passLow high_pass $passHigh \
        transients 2 halvings $count]
    if {!$passLow && !$passHigh} {
        return [dict merge $result {status unbounded value {}}]
    }
    if {$passLow && $passHigh} {
        return [dict merge $result {status unconstrained value {}}]
    }
    if {$passLow && !$passHigh} {
        return [dict merge $result {status inverted value {}}]
    }
    set fail $low
    set pass $high
    for {set step 0} {$step < $count} {incr step} {
        set middle [expr {($fail + $pass) / 2.0}]
        if {[{*}$evaluate $middle]} {
            set pass $middle
        } else {
            set fail $middle
        }
    }
    dict set result transients [expr {$count + 2}]
    dict set result status ok
    dict set result value $pass
    dict set result failing $fail
    return $result
}
