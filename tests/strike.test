# ----------------------------------------------------------------------------
# strike.test  hit pulse, source line and polarity in ngspice
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Breakpoints read back from a source line, hit time removed, sign dropped
proc emitted {line hit} {
    if {![regexp {PWL\((.*)\)} $line -> body]} {
        error "no PWL in source line '$line'"
    }
    set result {}
    foreach {time value} [string map {\n+ " "} $body] {
        lappend result [expr {$time - $hit}] [expr {abs($value)}]
    }
    return $result
}

proc values {line} {
    regexp {PWL\((.*)\)} $line -> body
    return [lmap {time value} [string map {\n+ " "} $body] {set value}]
}

# Every breakpoint current scaled by one factor
proc scaled {breakpoints factor} {
    concat {*}[lmap {time value} $breakpoints {list $time [expr {$value * $factor}]}]
}

proc strikes {} {
    list [ed::strike -diff both] \
         [ed::strike -tau 30p -diff both] \
         [ed::strike -tau 200p -diff both]
}

# ----------------------------------------------------------------------------
# Pulse integral and peak
# ----------------------------------------------------------------------------

test strike-1.1 {emitted pulse integrates to Q within 1% for every strike} -body {
    set hit 1e-9
    set checked 0
    set failures {}
    foreach strike [strikes] {
        set tau [dict get $strike tau]
        foreach charge [dict get $strike q] {
            foreach diff [dict get $strike diff] {
                set line [ed::strike::source a_466_413# $charge $tau $hit $diff]
                if {[catch {ed::strike::check_integral [emitted $line $hit] $charge} message]} {
                    lappend failures "Q $charge tau $tau diff $diff: $message"
                }
                incr checked
            }
        }
    }
    list $checked $failures
} -result {24 {}}

test strike-1.2 {peak lies at tau/2 within one breakpoint and equals 0.484 Q/tau within 2%} -body {
    set hit 1e-9
    set failures {}
    foreach strike [strikes] {
        set tau [dict get $strike tau]
        foreach charge [dict get $strike q] {
            foreach diff [dict get $strike diff] {
                set points [emitted [ed::strike::source a_466_413# $charge $tau $hit $diff] $hit]
                if {$charge == 0} {
                    if {[lindex [ed::strike::peak $points] 1] != 0} {
                        lappend failures "Q 0 tau $tau diff $diff: current is not zero"
                    }
                    continue
                }
                set times [lmap {time value} $points {set time}]
                lassign [ed::strike::peak $points] when height
                set index [lsearch -exact $times $when]
                set gap [expr {max([lindex $times $index] - [lindex $times $index-1], [lindex $times $index+1] - [lindex $times $index])}]
                if {abs($when - $tau / 2) > $gap} {
                    lappend failures "Q $charge tau $tau diff $diff: peak at $when s, more than $gap s from tau/2"
                }
                set expected [expr {0.484 * $charge / $tau}]
                if {abs($height - $expected) > 0.02 * $expected} {
                    lappend failures "Q $charge tau $tau diff $diff: peak $height A against $expected A"
                }
            }
        }
    }
    set failures
} -result {}

test strike-1.3 {peak of 10 fC at 90 ps is 53.8 uA at 45 ps} -body {
    format %.1f [expr {[ed::strike::current 10f 90p 45p] * 1e6}]
} -result 53.8

test strike-1.4 {current is zero before the hit and at its start} -body {
    list [ed::strike::current 10f 90p -5p] [ed::strike::current 10f 90p 0]
} -result {0.0 0.0}

test strike-1.5 {breakpoints: fixed count from 0 to 12 tau, ending at zero current} -body {
    set short [ed::strike::breakpoints 5f 30p]
    set long  [ed::strike::breakpoints 20f 200p]
    list [llength $short] [llength $long] \
        [lindex $short 0] [format %.4g [lindex $short end-1]] [lindex $short end] \
        [format %.4g [lindex $long end-1]]
} -result {242 242 0.0 3.6e-10 0.0 2.4e-09}

# ----------------------------------------------------------------------------
# Integral comparison at its limit
# ----------------------------------------------------------------------------

test strike-2.1 {a pulse 1.2% high is outside 1%} -body {
    errorof {ed::strike::check_integral [scaled [ed::strike::breakpoints 10f 90p] 1.012] 10f}
} -match regexp -result {^pulse integral 1\.012e-14 C is 1\.2.% off the requested Q 1e-14 C; the limit is 1%$}

test strike-2.2 {a pulse 1.2% low is outside 1%} -body {
    errorof {ed::strike::check_integral [scaled [ed::strike::breakpoints 10f 90p] 0.988] 10f}
} -match regexp -result {is 1\.2.% off the requested Q}

test strike-2.3 {a pulse 0.8% high or low is inside 1%} -body {
    set breakpoints [ed::strike::breakpoints 10f 90p]
    list [format %.3f [ed::strike::check_integral [scaled $breakpoints 1.008] 10f]] \
         [format %.3f [ed::strike::check_integral [scaled $breakpoints 0.992] 10f]]
} -result {0.008 0.008}

test strike-2.4 {a current with no requested charge fails} -body {
    errorof {ed::strike::check_integral {0 0 1e-12 1e-6 2e-12 0} 0}
} -result {pulse integral 1e-18 C for a requested Q of 0}

test strike-2.5 {an all-zero pulse matches a zero charge} -body {
    ed::strike::check_integral [ed::strike::breakpoints 0 90p] 0
} -result 0.0

test strike-2.6 {trapezoid of a hand-made triangle} -body {
    format %.6g [ed::strike::integral {0 0 1e-12 2e-6 3e-12 0}]
} -result 3e-18

test strike-2.7 {garbled breakpoint lists fail naming the cause} -body {
    list \
        [errorof {ed::strike::integral {0 0 1e-12}}] \
        [errorof {ed::strike::integral {0 0}}] \
        [errorof {ed::strike::integral {0 0 1e-12 abc}}] \
        [errorof {ed::strike::integral {0 0 1e-12 nan}}] \
        [errorof {ed::strike::integral {0 0 1e999 0}}] \
        [errorof {ed::strike::integral {0 0 2e-12 1 1e-12 0}}] \
        [errorof {ed::strike::integral {0 0 0 1}}] \
        [errorof {ed::strike::integral "0 \{0"}] \
        [errorof {ed::strike::check_integral {0 0 1e-12 1} -1f}]
} -result [list \
    {breakpoints hold an odd count of numbers (3); expected time and current pairs} \
    {breakpoints hold 1 point(s); a pulse needs at least two} \
    {breakpoint value 'abc' is not a finite number} \
    {breakpoint value 'nan' is not a finite number} \
    {breakpoint value '1e999' is not a finite number} \
    {breakpoint time 1e-12 does not follow 2e-12; times must increase} \
    {breakpoint time 0 does not follow 0; times must increase} \
    {breakpoints are not a list} \
    {charge '-1f' is negative; the direction of the current is set by -diff}]

test strike-2.8 {peak takes the greatest magnitude in either order} -body {
    list \
        [ed::strike::peak {0 0 1 2e-6 2 5e-6 3 0}] \
        [ed::strike::peak {0 0 1 5e-6 2 2e-6 3 0}] \
        [ed::strike::peak {0 0 1 -2e-6 2 -5e-6 3 0}] \
        [ed::strike::peak {0 0 1 -5e-6 2 -2e-6 3 0}]
} -result {{2 5e-6} {1 5e-6} {2 -5e-6} {1 -5e-6}}

# ----------------------------------------------------------------------------
# Source line
# ----------------------------------------------------------------------------

test strike-3.1 {source attaches to the struck net from the top level} -body {
    set line [ed::strike::source a_466_413# 10f 90p 300p n]
    list [lindex [split $line \n] 0] [string range $line end-2 end] \
        [lrange [emitted $line 300e-12] 0 1]
} -result {{Ihit x1.a_466_413# 0 PWL(} {+ )} {0.0 0}}

test strike-3.2 {n draws current out of the node, p drives it in} -body {
    set n [values [ed::strike::source a_466_413# 10f 90p 300p n]]
    set p [values [ed::strike::source a_466_413# 10f 90p 300p p]]
    list [expr {[tcl::mathfunc::min {*}$n] >= 0 && [tcl::mathfunc::max {*}$n] > 0}] \
         [expr {[tcl::mathfunc::max {*}$p] <= 0 && [tcl::mathfunc::min {*}$p] < 0}]
} -result {1 1}

test strike-3.3 {Q = 0 gives a valid all-zero source} -body {
    set line [ed::strike::source a_466_413# 0 90p 300p p]
    set values [values $line]
    list [llength $values] [lsort -unique $values] [string match {Ihit x1.a_466_413# 0 PWL(*+ )} $line]
} -result {121 0 1}

test strike-3.4 {vector adds the hit time and applies the sign} -body {
    set vector [ed::strike::vector a_466_413# 10f 90p 300p p]
    list [lindex $vector 0] [lindex $vector 1] [lindex $vector end-1] [lindex $vector end]
} -result {3e-10 0 1.38e-09 0}

test strike-3.5 {source and vector errors} -body {
    list \
        [errorof {ed::strike::vector a_466_413# 10f 90p -1p n}] \
        [errorof {ed::strike::vector a_466_413# 10f 90p 0 x}] \
        [errorof {ed::strike::vector {a b} 10f 90p 0 n}] \
        [errorof {ed::strike::vector a_466_413# 10f 90p later n}] \
        [errorof {ed::strike::source a_466_413# 10f 0 0 n}] \
        [errorof {ed::strike::vector a_466_413# 10f 1f 1 n}]
} -result [list \
    {hit time -1e-12 s on a_466_413# is negative} \
    {unknown diffusion 'x'; accepted: n, p} \
    {bad struck net 'a b'} \
    {bad hit time 'later': expected a number with an optional SPICE suffix (f p n u m k meg)} \
    {tau '0' is not positive} \
    {pulse on a_466_413# at hit time 1.0 s cannot be resolved: tau 1e-15 s is too short for the printed time steps}]

# ----------------------------------------------------------------------------
# Strike state and options
# ----------------------------------------------------------------------------

test strike-4.1 {defaults} -body {
    set strike [ed::strike]
    set points [dict get $strike points]
    list [dict get $strike shape] [dict get $strike tau] [llength [dict get $strike q]] \
        [dict get $strike tskew] [llength $points] [lindex $points 0] [lindex $points 20] [lindex $points end] \
        [dict get $strike diff] [expr {[ed::util::state strike] eq $strike}]
} -result {freeman 9e-11 4 {-2e-10 4e-10 1e-11} 61 -2e-10 0.0 4e-10 n 1}

test strike-4.2 {diffusion choices} -body {
    list [dict get [ed::strike -diff p] diff] [dict get [ed::strike -diff both] diff] \
         [dict get [ed::strike -diff {p n}] diff]
} -result {p {n p} {p n}}

test strike-4.3 {borrowed tau is stated} -body {
    list [dict get [ed::strike] borrowed] [ed::strike::borrowed 30p]
} -result [list \
    {tau = 90 ps is taken from a 90 nm study (Analysis and Optimization of Sequential Circuit Elements to Combat Single-Event Timing Upsets, section II.A) and is not calibrated for sky130.} \
    {tau = 30 ps is not calibrated for sky130. The only published figure, 90 ps, comes from a 90 nm study (Analysis and Optimization of Sequential Circuit Elements to Combat Single-Event Timing Upsets, section II.A).}]

test strike-4.4 {a sweep that does not land on stop ends below it} -body {
    dict get [ed::strike -tskew {0 25p 10p}] points
} -result {0.0 1e-11 2e-11}

test strike-4.5 {limits: zero charge, 0.01 fC and a 1 ps tau pass, just past them fails} -body {
    list [dict get [ed::strike -q {0 0.01f}] q] [dict get [ed::strike -tau 1p] tau] \
         [errorof {ed::strike -q -1e-18}] [errorof {ed::strike -q {0 1e-18}}] [errorof {ed::strike -tau 1e-18}] \
         [errorof {ed::strike -tau 0}] [errorof {ed::strike -tau -1e-18}]
} -result [list {0.0 1e-17} 1e-12 \
    {charge '-1e-18' is negative; the direction of the current is set by -diff} \
    {ed::strike: -q '1e-18' is 1e-18 C, outside the range 0.01 fC to 1 pC, or 0; a bare number is SI (C), so write a suffix such as 10f} \
    {ed::strike: -tau '1e-18' is 1e-18 s, outside the range 1 ps to 10 ns; a bare number is SI (s), so write a suffix such as 90p} \
    {tau '0' is not positive} {tau '-1e-18' is not positive}]

test strike-4.6 {sweep point limit: 10000 points pass, 10001 fail} -body {
    list [llength [dict get [ed::strike -tskew {0 9999p 1p}] points]] \
         [errorof {ed::strike -tskew {0 10n 1p}}]
} -result {10000 {t_skew sweep has 10001 points; the limit is 10000}}

test strike-4.7 {t_skew errors} -body {
    list \
        [errorof {ed::strike -tskew {100p 100p 10p}}] \
        [errorof {ed::strike -tskew {100p 90p 10p}}] \
        [errorof {ed::strike -tskew {0 100p 0}}] \
        [errorof {ed::strike -tskew {0 100p -10p}}] \
        [errorof {ed::strike -tskew {0 100p}}] \
        [errorof {ed::strike -tskew {0 100p 10p 5p}}] \
        [errorof {ed::strike -tskew {0 soon 10p}}]
} -result [list \
    {t_skew stop 100p is not after start 100p} \
    {t_skew stop 90p is not after start 100p} \
    {t_skew step 0 is not positive} \
    {t_skew step -10p is not positive} \
    {t_skew '0 100p' needs three values: start stop step} \
    {t_skew '0 100p 10p 5p' needs three values: start stop step} \
    {bad t_skew 'soon': expected a number with an optional SPICE suffix (f p n u m k meg)}]

test strike-4.8 {option and value errors} -body {
    list \
        [errorof {ed::strike -shape gauss}] \
        [errorof {ed::strike -diff x}] \
        [errorof {ed::strike -diff {}}] \
        [errorof {ed::strike -charge 10f}] \
        [errorof {ed::strike -tau}] \
        [errorof {ed::strike -q {}}] \
        [errorof {ed::strike -q "10f \{"}] \
        [errorof {ed::strike -q 10x}] \
        [errorof {ed::strike -tau -90p}]
} -result [list \
    {unknown shape 'gauss'; accepted: freeman} \
    {unknown diffusion 'x'; accepted: n, p, both} \
    {ed::strike: -diff names no diffusion; accepted: n, p, both} \
    {ed::strike: unknown option '-charge'; accepted: -shape, -tau, -q, -tskew, -diff, -guard} \
    {ed::strike: options come in pairs, got '-tau'} \
    {ed::strike: -q names no charge} \
    "ed::strike: -q '10f \{' is not a list" \
    {bad charge '10x': expected a number with an optional SPICE suffix (f p n u m k meg)} \
    {tau '-90p' is not positive}]

test strike-4.9 {a rejected strike leaves the session strike unchanged} -body {
    set before [ed::strike -q 10f -diff p]
    errorof {ed::strike -q 10f -diff x}
    expr {[ed::util::state strike] eq $before}
} -result 1

# ----------------------------------------------------------------------------
# Polarity in ngspice
# ----------------------------------------------------------------------------

# The inverter driven by the struck node closes its storage loop
proc loopnet {cell node} {
    set found {}
    foreach device [dict get $cell devices] {
        if {[ed::util::netkey [dict get $device gate]] ne [ed::util::netkey $node]} {
            continue
        }
        foreach net [list [dict get $device drain] [dict get $device source]] {
            if {[ed::util::netkey $net] ni {vpwr vgnd} && $net ni $found} {
                lappend found $net
            }
        }
    }
    if {[llength $found] != 1} {
        error "struck node $node drives [llength $found] loop nets ([join $found {, }]); expected one"
    }
    return [lindex $found 0]
}

# Printed measures by name; a missing or non-numeric one is an error
proc measures {output names} {
    set result {}
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $output -> level]} {
            error "ngspice printed no '$name' measure"
        }
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $level]} {
            error "ngspice printed '$level' for the '$name' measure"
        }
        dict set result $name $level
    }
    return $result
}

# One 20 fC hit on the master storage node of plain dfxtp_1 at tt; returns
# the node level at the hit and its extreme afterwards.
proc polarity {diff stored} {
    set kit  [ed::kit sky130A]
    set cell [ed::cell dfxtp_1 -node auto]
    set node [dict get $cell node]
    set vdd  [dict get $kit vdd]
    set high [expr {$stored ? $vdd : 0.0}]
    set low  [expr {$stored ? 0.0 : $vdd}]

    # CLK is held high, which turns the master input gate off and its keeper
    # on, so the struck node keeps its level until the hit moves it.
    set values [ed::deck::common $kit $cell]
    dict set values PINS      [join [lmap port [dict get $cell ports] {string tolower $port}]]
    dict set values CLK       $vdd
    dict set values D         $low
    dict set values NODE      $node
    dict set values LOOP      [loopnet $cell $node]
    dict set values STORED    $high
    dict set values LOOPLEVEL $low
    dict set values HIT       [ed::strike::source $node 20f 90p 300p $diff]
    dict set values THIT      300p
    dict set values TSTEP     1p
    dict set values TSTOP     1.7n
    dict set values EXTREME   [expr {$diff eq "n" ? "min" : "max"}]

    set folder [scratch strike_polarity_$diff]
    set deck [ed::util::writefile [file join $folder deck.sp] [ed::deck::fill strike_polarity $values]]
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice failed on $deck: [string range $output end-600 end]"
    }
    ed::util::writefile [file join $folder deck.log] $output

    if {[catch {measures $output {before after}} result]} {
        error "$diff hit: $result (see $folder/deck.log)"
    }
    return [dict merge $result [dict create node $node level $high]]
}

test strike-5.1 {an n hit of 20 fC lowers a stored 1 by at least 0.3 V} -body {
    set measured [polarity n 1]
    dict with measured {
        if {abs($before - $level) > 0.2 || $before - $after < 0.3} {
            return "n hit on $node: $before V at the hit, least $after V after it"
        }
    }
    return lowered
} -result lowered

test strike-5.2 {a p hit of 20 fC raises a stored 0 by at least 0.3 V} -body {
    set measured [polarity p 0]
    dict with measured {
        if {abs($before - $level) > 0.2 || $after - $before < 0.3} {
            return "p hit on $node: $before V at the hit, greatest $after V after it"
        }
    }
    return raised
} -result raised

test strike-5.3 {a missing or garbled measure fails} -body {
    list \
        [measures "before = 1.8e+00\nafter = -3.9e-01\n" {before after}] \
        [errorof {measures "before = 1.8e+00\n" {before after}}] \
        [errorof {measures "before = 1.8e+00\nafter = nan\n" {before after}}] \
        [errorof {measures "" {before after}}]
} -result [list {before 1.8e+00 after -3.9e-01} \
    {ngspice printed no 'after' measure} \
    {ngspice printed 'nan' for the 'after' measure} \
    {ngspice printed no 'before' measure}]

cleanupTests
