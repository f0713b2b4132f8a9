# ----------------------------------------------------------------------------
# units.test  physical ranges of times, capacitances and charges
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set kit [ed::kit sky130A]
set cell [ed::cell dfxtp_1 -node auto]

# Options are checked before any simulation, so each case only configures
proc contour {args} {
    ed::contour::start dfxtp_1 -jobs 2 {*}$args
    return ok
}

proc strike {args} {
    ed::strike {*}$args
    return ok
}

# ============================================================================
# Quantities
# ============================================================================

test units-1 {each end of each range passes and a value just past it fails} -body {
    set result {}
    foreach {kind low high below above} {
        slew       1p     10n   0.999p   10.001n
        tau        1p     10n   0.999p   10.001n
        load       0.01f  1p    0.00999f 1.001p
        charge     0.01f  1p    0.00999f 1.001p
        tskew      -10n   10n   -10.001n 10.001n
        step       0.1p   10n   0.0999p  10.001n
        settle     1p     20n   0.999p   20.001n
        margin     0      10n   -0.001p  10.001n
        resolution 0.01p  10n   0.00999p 10.001n
    } {
        set passes [lmap value [list $low $high] {expr {[errorof {ed::util::quantity $value $kind x}] eq ""}}]
        set fails [lmap value [list $below $above] {string match "x '$value' is * outside the range *" [errorof {ed::util::quantity $value $kind x}]}]
        lappend result "$kind $passes $fails"
    }
    join $result \n
} -result {slew 1 1 1 1
tau 1 1 1 1
load 1 1 1 1
charge 1 1 1 1
tskew 1 1 1 1
step 1 1 1 1
settle 1 1 1 1
margin 1 1 1 1
resolution 1 1 1 1}

test units-2 {a charge of exactly zero is the row without a hit} -body {
    list [ed::util::quantity 0 charge -q] [ed::util::quantity 0f charge -q] \
        [errorof {ed::util::quantity 1e-30 charge -q}]
} -result {0.0 0.0 {-q '1e-30' is 1e-30 C, outside the range 0.01 fC to 1 pC, or 0; a bare number is SI (C), so write a suffix such as 10f}}

test units-3 {garbled and missing values are refused, and so is an unknown kind} -body {
    list [errorof {ed::util::quantity 10x slew -slew}] [errorof {ed::util::quantity {} slew -slew}] \
        [errorof {ed::util::quantity 10p speed -slew}]
} -result {{bad -slew '10x': expected a number with an optional SPICE suffix (f p n u m k meg)} {bad -slew '': expected a number with an optional SPICE suffix (f p n u m k meg)} {unknown quantity 'speed'; accepted: slew, tau, load, charge, tskew, step, settle, margin, resolution}}

# ============================================================================
# The newcomer's commands
# ============================================================================

test units-4 {bare slews and loads read as seconds and farads are refused with their SI reading} -body {
    list [errorof {contour -slew {0.01 0.5} -load {0.0017 0.005}}] \
        [errorof {contour -load {0.0017 0.005}}]
} -result {{-slew value '0.01' is 0.01 s, outside the range 1 ps to 10 ns; a bare number is SI (s), so write a suffix such as 10p} {-load value '0.0017' is 0.0017 F, outside the range 0.01 fF to 1 pF; a bare number is SI (F), so write a suffix such as 1.7f}}

test units-5 {a bare charge of 10 is 10 C and refused} -body {
    errorof {strike -q {10}}
} -result {ed::strike: -q '10' is 10 C, outside the range 0.01 fC to 1 pC, or 0; a bare number is SI (C), so write a suffix such as 10f}

test units-6 {the same values with suffixes pass} -body {
    list [contour -slew {0.01n 0.5n} -load {0.0017p 0.005p}] [strike -q {10f}]
} -result {ok ok}

# ============================================================================
# Ends of each option
# ============================================================================

test units-7 {ed::contour slews: the ends pass, just past them fails} -body {
    set result {}
    foreach key {-slew -clock_slew -data_slew} {
        lappend result [contour $key {1p 10n}] \
            [string match "$key value '0.999p' is 9.99e-13 s, outside*" [errorof {contour $key {0.999p 1n}}]] \
            [string match "$key value '10.001n' is 1.0001e-08 s, outside*" [errorof {contour $key {10p 10.001n}}]]
    }
    set result
} -result {ok 1 1 ok 1 1 ok 1 1}

test units-8 {ed::contour loads: the ends pass, just past them fails} -body {
    list [contour -load {0.01f 1p}] [contour -constraint_load 0.01f] [contour -constraint_load 1p] \
        [errorof {contour -load {0.00999f 1f}}] [errorof {contour -load {1f 1.001p}}] \
        [errorof {contour -constraint_load 1.001p}]
} -result {ok ok ok {-load value '0.00999f' is 9.99e-18 F, outside the range 0.01 fF to 1 pF; a bare number is SI (F), so write a suffix such as 1.7f} {-load value '1.001p' is 1.001e-12 F, outside the range 0.01 fF to 1 pF; a bare number is SI (F), so write a suffix such as 1.7f} {-constraint_load '1.001p' is 1.001e-12 F, outside the range 0.01 fF to 1 pF; a bare number is SI (F), so write a suffix such as 1.7f}}

test units-9 {ed::contour -settled: past the setup bracket to 20 ns} -body {
    list [contour -settled 1.501n] [contour -settled 20n] \
        [string match "ed::contour: -settled must lie beyond the setup bracket, got 1.499*e-9 s" [errorof {contour -settled 1.499n}]] \
        [errorof {contour -settled 20.001n}] [errorof {contour -settled 2}]
} -result {ok ok 1 {-settled '20.001n' is 2.0001e-08 s, outside the range 1 ps to 20 ns; a bare number is SI (s), so write a suffix such as 2n} {-settled '2' is 2 s, outside the range 1 ps to 20 ns; a bare number is SI (s), so write a suffix such as 2n}}

test units-10 {ed::contour garbled and missing lists} -body {
    set open "1f \{"
    list [errorof {contour -slew {10p 1x}}] [errorof {contour -slew {}}] [errorof {contour -load {1f}}] \
        [errorof {contour -load {1f 1f}}] [string match "ed::contour: -load '1f ?' is not a list" [errorof {contour -load $open}]]
} -result {{bad -slew value '1x': expected a number with an optional SPICE suffix (f p n u m k meg)} {ed::contour: -slew needs at least two values} {ed::contour: -load needs at least two values} {ed::contour: -load needs at least two values} 1}

test units-11 {ed::strike tau and charge: the ends pass, just past them fails} -body {
    list [strike -tau 1p] [strike -tau 10n] [strike -q {0 0.01f 1p}] \
        [errorof {strike -tau 0.999p}] [errorof {strike -tau 10.001n}] \
        [errorof {strike -q {0.00999f}}] [errorof {strike -q {1.001p}}]
} -result {ok ok ok {ed::strike: -tau '0.999p' is 9.99e-13 s, outside the range 1 ps to 10 ns; a bare number is SI (s), so write a suffix such as 90p} {ed::strike: -tau '10.001n' is 1.0001e-08 s, outside the range 1 ps to 10 ns; a bare number is SI (s), so write a suffix such as 90p} {ed::strike: -q '0.00999f' is 9.99e-18 C, outside the range 0.01 fC to 1 pC, or 0; a bare number is SI (C), so write a suffix such as 10f} {ed::strike: -q '1.001p' is 1.001e-12 C, outside the range 0.01 fC to 1 pC, or 0; a bare number is SI (C), so write a suffix such as 10f}}

test units-12 {ed::strike t_skew window: the ends pass, just past them fails} -body {
    list [strike -tskew {-10n 10n 10n}] [strike -tskew {0 1p 0.1p}] \
        [errorof {strike -tskew {-10.001n 0 1p}}] [errorof {strike -tskew {0 10.001n 1n}}] \
        [errorof {strike -tskew {0 1p 0.0999p}}] [errorof {strike -tskew {-200 400 10}}] \
        [errorof {strike -tskew {0 1p}}] [errorof {strike -tskew {0 late 1p}}]
} -result {ok ok {t_skew start '-10.001n' is -1.0001e-08 s, outside the range -10 ns to 10 ns; a bare number is SI (s), so write a suffix such as 50p} {t_skew stop '10.001n' is 1.0001e-08 s, outside the range -10 ns to 10 ns; a bare number is SI (s), so write a suffix such as 50p} {t_skew step '0.0999p' is 9.99e-14 s, outside the range 0.1 ps to 10 ns; a bare number is SI (s), so write a suffix such as 10p} {t_skew start '-200' is -200 s, outside the range -10 ns to 10 ns; a bare number is SI (s), so write a suffix such as 50p} {t_skew '0 1p' needs three values: start stop step} {bad t_skew 'late': expected a number with an optional SPICE suffix (f p n u m k meg)}}

test units-13 {ed::predict: t_skew up to 10 ns and a bare charge refused before any simulation} -body {
    list [errorof {ed::predict dfxtp_1 -tskew 10.001n -q 10f -diff n}] \
        [errorof {ed::predict dfxtp_1 -tskew 50p -q 10 -diff n}] \
        [errorof {ed::predict dfxtp_1 -tskew 50p -q 10f -tau 0.999p -diff n}]
} -result {{ed::predict: -tskew '10.001n' is 1.0001e-08 s, outside the range -10 ns to 10 ns; a bare number is SI (s), so write a suffix such as 50p} {charge '10' is 10 C, outside the range 0.01 fC to 1 pC, or 0; a bare number is SI (C), so write a suffix such as 10f} {tau '0.999p' is 9.99e-13 s, outside the range 1 ps to 10 ns; a bare number is SI (s), so write a suffix such as 90p}}

test units-14 {ed::sweep slew pairs are checked before any simulation} -body {
    strike -q {5f} -tskew {0 10p 10p}
    list [errorof {ed::sweep dfxtp_1 -slews {{0.5 500p}}}] [errorof {ed::sweep dfxtp_1 -slews {{500p 10.001n}}}] \
        [errorof {ed::sweep dfxtp_1 -slews {{500p}}}]
} -result {{ed::sweep: -slews clock slew '0.5' is 0.5 s, outside the range 1 ps to 10 ns; a bare number is SI (s), so write a suffix such as 10p} {ed::sweep: -slews data slew '10.001n' is 1.0001e-08 s, outside the range 1 ps to 10 ns; a bare number is SI (s), so write a suffix such as 10p} {ed::sweep: a slew pair is {clock data}, got '500p'}}

test units-15 {single searches, contours and C_node check their times before any simulation} -body {
    set context [ed::contour::start dfxtp_1 -jobs 2]
    list [errorof {ed::contour::struck_search $context setup 0 0.5 10p {charge 10f tau 90p tskew 250p diff n}}] \
        [errorof {ed::contour::struck_search $context setup 0 10p 10p {charge 10f tau 90p tskew 10.001n diff n}}] \
        [errorof {ed::contour::interdependent $context 0 10p 10p {0 10.001n}}] \
        [errorof {ed::node_capacitance dfxtp_1 -ramp 10.001n}]
} -result {{clock slew '0.5' is 0.5 s, outside the range 1 ps to 10 ns; a bare number is SI (s), so write a suffix such as 10p} {t_skew '10.001n' is 1.0001e-08 s, outside the range -10 ns to 10 ns; a bare number is SI (s), so write a suffix such as 50p} {setup margin '10.001n' is 1.0001e-08 s, outside the range 0 to 10 ns; a bare number is SI (s), so write a suffix such as 20p} {ed::node_capacitance: -ramp '10.001n' is 1.0001e-08 s, outside the range 1 ps to 10 ns; a bare number is SI (s), so write a suffix such as 10p}}

cleanupTests
