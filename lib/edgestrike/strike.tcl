# ----------------------------------------------------------------------------
# strike.tcl  particle-hit current pulse and strike state
# ----------------------------------------------------------------------------
namespace eval ed::strike {
    variable shapes     {freeman}
    variable diffusions {n p both}
    variable intervals  120
    variable span       12.0
    variable tolerance  0.01
    variable maxpoints  10000
    variable study      "Analysis and Optimization of Sequential Circuit Elements to Combat Single-Event Timing Upsets, section II.A"
}

# ----------------------------------------------------------------------------
# Strike definition
# ----------------------------------------------------------------------------

proc ed::strike {args} {
    set defaults {shape freeman tau 90p q {0 5f 10f 20f} tskew {-200p 400p 10p} diff n guard 5p}
    set options [ed::util::options $args $defaults ed::strike]

    set shape [ed::util::oneof [dict get $options shape] $ed::strike::shapes shape]
    ed::strike::tau [dict get $options tau]
    set tau   [ed::util::quantity [dict get $options tau] tau "ed::strike: -tau"]

    set charges {}
    foreach item [ed::strike::words [dict get $options q] -q] {
        ed::strike::charge $item
        lappend charges [ed::util::quantity $item charge "ed::strike: -q"]
    }
    if {![llength $charges]} {
        ed::util::fail "ed::strike: -q names no charge"
    }

    set window [ed::strike::window [dict get $options tskew]]
    set points [ed::strike::expand {*}$window]
    set diff   [ed::strike::diffusions [dict get $options diff]]
    set guard  [ed::strike::guard [dict get $options guard] [expr {"-guard" in $args ? $window : {}}]]

    set strike [dict create \
        shape    $shape \
        tau      $tau \
        q        $charges \
        tskew    $window \
        points   $points \
        diff     $diff \
        guard    $guard \
        borrowed [ed::strike::borrowed $tau]]
    ed::util::setstate strike $strike
    return $strike
}

# Guard width next to an onset: positive, and no wider than the t_skew
# WINDOW where one is given. The default is not held to a short window.
proc ed::strike::guard {text window} {
    set guard [ed::util::value $text "ed::strike -guard"]
    if {$guard <= 0} {
        ed::util::fail "ed::strike: -guard '$text' is not positive"
    }
    if {![llength $window]} {
        return $guard
    }
    lassign $window start stop
    set range [expr {$stop - $start}]
    if {$guard > $range * (1 + 1e-9)} {
        ed::util::fail [format "ed::strike: -guard '%s' (%g ps) is wider than the t_skew range of %g ps" \
            $text [expr {$guard * 1e12}] [expr {$range * 1e12}]]
    }
    return $guard
}

# Option words
proc ed::strike::words {text option} {
    if {[catch {llength $text}]} {
        ed::util::fail "ed::strike: $option '$text' is not a list"
    }
    return $text
}

proc ed::strike::tau {text} {
    set tau [ed::util::value $text tau]
    if {$tau <= 0} {
        ed::util::fail "tau '$text' is not positive"
    }
    return $tau
}

# The sign of the current comes from the diffusion, never from Q.
proc ed::strike::charge {text} {
    set charge [ed::util::value $text charge]
    if {$charge < 0} {
        ed::util::fail "charge '$text' is negative; the direction of the current is set by -diff"
    }
    return $charge
}

proc ed::strike::diffusions {text} {
    set result {}
    foreach word [words $text -diff] {
        ed::util::oneof $word $ed::strike::diffusions diffusion
        if {$word eq "both"} {
            set word {n p}
        }
        foreach diff $word {
            if {$diff ni $result} {
                lappend result $diff
            }
        }
    }
    if {![llength $result]} {
        ed::util::fail "ed::strike: -diff names no diffusion; accepted: [join $ed::strike::diffusions {, }]"
    }
    return $result
}

# ----------------------------------------------------------------------------
# t_skew sweep
# ----------------------------------------------------------------------------

proc ed::strike::window {text} {
    set items [words $text -tskew]
    if {[llength $items] != 3} {
        ed::util::fail "t_skew '$text' needs three values: start stop step"
    }
    lassign [ed::util::values $items t_skew] start stop step
    if {$stop <= $start} {
        ed::util::fail "t_skew stop [lindex $items 1] is not after start [lindex $items 0]"
    }
    if {$step <= 0} {
        ed::util::fail "t_skew step [lindex $items 2] is not positive"
    }
    foreach item $items kind {tskew tskew step} what {"t_skew start" "t_skew stop" "t_skew step"} {
        ed::util::quantity $item $kind $what
    }
    return [list $start $stop $step]
}

# Points are rounded to the attosecond so that a 10 ps grid prints as such.
proc ed::strike::expand {start stop step} {
    variable maxpoints
    set count [expr {int(floor(($stop - $start) / $step + 1e-9)) + 1}]
    if {$count > $maxpoints} {
        ed::util::fail "t_skew sweep has $count points; the limit is $maxpoints"
    }
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$start + $index * $step}]
        lappend points [expr {double(round($time * 1e18)) / 1e18}]
    }
    return $points
}

# ----------------------------------------------------------------------------
# Pulse
# ----------------------------------------------------------------------------

# Source study, section II.A, equation 1
proc ed::strike::current {charge tau time} {
    set charge [charge $charge]
    set tau    [tau $tau]
    set time   [ed::util::value $time time]
    return [pulse $charge $tau $time]
}

proc ed::strike::pulse {charge tau time} {
    if {$time <= 0} {
        return 0.0
    }
    set ratio [expr {$time / $tau}]
    return [expr {2.0 * $charge / ($tau * sqrt(acos(-1))) * sqrt($ratio) * exp(-$ratio)}]
}

# Breakpoints sit at t = span * tau * (k / intervals)^2. The pulse rises as
# sqrt(t), which is linear in k under this mapping, so the trapezoid stays
# within 0.01% of Q while the tail is spread out. The last value is set to
# zero so that the PWL source carries no current after the pulse.
proc ed::strike::breakpoints {charge tau} {
    variable intervals
    variable span
    set charge [charge $charge]
    set tau    [tau $tau]

    set result {}
    for {set index 0} {$index <= $intervals} {incr index} {
        set fraction [expr {double($index) / $intervals}]
        set time [expr {$span * $tau * $fraction * $fraction}]
        lappend result $time [pulse $charge $tau $time]
    }
    lset result end 0.0
    return $result
}

# ----------------------------------------------------------------------------
# Breakpoint checks
# ----------------------------------------------------------------------------

# NaN and infinity pass "string is double" but fail any arithmetic
proc ed::strike::finite {number} {
    if {![string is double -strict $number]} {
        return 0
    }
    return [expr {![catch {expr {$number - $number}}]}]
}

proc ed::strike::pairs {breakpoints} {
    if {[catch {llength $breakpoints} length]} {
        ed::util::fail "breakpoints are not a list"
    }
    if {$length % 2} {
        ed::util::fail "breakpoints hold an odd count of numbers ($length); expected time and current pairs"
    }
    if {$length < 4} {
        ed::util::fail "breakpoints hold [expr {$length / 2}] point(s); a pulse needs at least two"
    }
    set previous {}
    foreach {time value} $breakpoints {
        foreach number [list $time $value] {
            if {![finite $number]} {
                ed::util::fail "breakpoint value '$number' is not a finite number"
            }
        }
        if {$previous ne "" && $time <= $previous} {
            ed::util::fail "breakpoint time $time does not follow $previous; times must increase"
        }
        set previous $time
    }
    return $breakpoints
}

proc ed::strike::integral {breakpoints} {
    set sum 0.0
    set first 1
    foreach {time value} [pairs $breakpoints] {
        if {!$first} {
            set sum [expr {$sum + ($time - $lasttime) * ($value + $lastvalue) / 2.0}]
        }
        set first 0
        set lasttime $time
        set lastvalue $value
    }
    return $sum
}

# Relative error of the trapezoid against Q; past the tolerance is an error.
proc ed::strike::check_integral {breakpoints charge} {
    variable tolerance
    set charge [charge $charge]
    set area [integral $breakpoints]

    if {$charge == 0} {
        if {$area != 0} {
            ed::util::fail "pulse integral [format %.4g $area] C for a requested Q of 0"
        }
        return 0.0
    }
    set error [expr {abs($area - $charge) / $charge}]
    if {$error > $tolerance} {
        ed::util::fail [format "pulse integral %.4g C is %.2f%% off the requested Q %.4g C; the limit is %g%%" \
            $area [expr {100.0 * $error}] $charge [expr {100.0 * $tolerance}]]
    }
    return $error
}

# Greatest magnitude; the first of equal values wins
proc ed::strike::peak {breakpoints} {
    set best {}
    foreach {time value} [pairs $breakpoints] {
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list $time $value]
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Source line
# ----------------------------------------------------------------------------

# A positive value on "Ihit x1.NET 0" draws current out of NET, which is what
# charge collected on an n diffusion does.
proc ed::strike::vector {net charge tau hit diff} {
    if {![regexp {^[^\s().=]+$} $net]} {
        ed::util::fail "bad struck net '$net'"
    }
    set hit [ed::util::value $hit "hit time"]
    if {$hit < 0} {
        ed::util::fail "hit time [format %g $hit] s on $net is negative"
    }
    set tau [tau $tau]
    ed::util::oneof $diff {n p} diffusion
    set sign [expr {$diff eq "n" ? 1.0 : -1.0}]

    set result {}
    set previous {}
    foreach {time value} [breakpoints $charge $tau] {
        set stamp [format %.10g [expr {$hit + $time}]]
        if {$previous ne "" && $stamp <= $previous} {
            ed::util::fail "pulse on $net at hit time $hit s cannot be resolved: tau [format %g $tau] s is too short for the printed time steps"
        }
        set previous $stamp
        set current [expr {$sign * $value}]
        if {$current == 0} {
            set current 0
        }
        lappend result $stamp [format %.10g $current]
    }
    return $result
}

proc ed::strike::source {net charge tau hit diff} {
    set lines [list "Ihit x1.$net 0 PWL("]
    set row {}
    foreach {time value} [vector $net $charge $tau $hit $diff] {
        lappend row $time $value
        if {[llength $row] == 8} {
            lappend lines "+ $row"
            set row {}
        }
    }
    if {[llength $row]} {
        lappend lines "+ $row"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Borrowed tau
# ----------------------------------------------------------------------------

proc ed::strike::borrowed {tau} {
    variable study
    set tau [tau $tau]
    set picoseconds [format %g [expr {$tau * 1e12}]]
    if {abs($tau - 90e-12) < 1e-18} {
        return "tau = 90 ps is taken from a 90 nm study ($study) and is not calibrated for sky130."
    }
    return "tau = $picoseconds ps is not calibrated for sky130. The only published figure, 90 ps, comes from a 90 nm study ($study)."
}
