# ----------------------------------------------------------------------------
# search.test  criterion and bisection
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# A fake cell that passes at or above a threshold and counts its transients
proc threshold_cell {threshold value} {
    incr ::transients
    expr {$value >= $threshold}
}

# ----------------------------------------------------------------------------
# Halving count
# ----------------------------------------------------------------------------

test search-halvings-1 {2 ns bracket needs 13 halvings} -body {
    ed::search::halvings -0.5e-9 1.5e-9
} -result 13

test search-halvings-2 {a bracket just past 2.048 ns needs 14} -body {
    ed::search::halvings 0 2.0481e-9
} -result 14

test search-halvings-3 {80 ps bracket needs 9} -body {
    ed::search::halvings -40e-12 40e-12
} -result 9

test search-halvings-4 {an empty bracket is refused} -body {
    errorof {ed::search::halvings 1e-9 1e-9}
} -match glob -result {bracket end * is not above its start *}

# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

test search-bisect-1 {least passing value within the resolution, fixed count} -body {
    set ::transients 0
    set found [ed::search::bisect {threshold_cell 123.4e-12} -0.5e-9 1.5e-9]
    set value [dict get $found value]
    list [dict get $found status] [expr {$value >= 123.4e-12 && $value - 123.4e-12 < 0.25e-12}] \
        $::transients [dict get $found transients]
} -result {ok 1 15 15}

test search-bisect-2 {a threshold near the low end still costs the full count} -body {
    set ::transients 0
    set found [ed::search::bisect {threshold_cell -0.4999e-9} -0.5e-9 1.5e-9]
    list [dict get $found status] $::transients
} -result {ok 15}

test search-bisect-3 {both ends fail: unbounded, no value} -body {
    set found [ed::search::bisect {threshold_cell 2e-9} -0.5e-9 1.5e-9]
    list [dict get $found status] [dict get $found value] [dict get $found low_pass] [dict get $found high_pass]
} -result {unbounded {} 0 0}

test search-bisect-4 {both ends pass: unconstrained, no value} -body {
    set found [ed::search::bisect {threshold_cell -1e-9} -0.5e-9 1.5e-9]
    list [dict get $found status] [dict get $found value]
} -result {unconstrained {}}

test search-bisect-5 {low end passing and high end failing gives no value} -body {
    set found [ed::search::bisect {apply {value {expr {$value < 0}}}} -0.5e-9 1.5e-9]
    list [dict get $found status] [dict get $found value]
} -result {inverted {}}

# ----------------------------------------------------------------------------
# Criterion
# ----------------------------------------------------------------------------

set good [dict create q0 0.0 delay 110e-12 qend 1.8]

test search-passes-1 {delay exactly at 1.1 times the reference passes} -body {
    ed::search::passes $good 100e-12 0.1 0 1 1.8
} -result 1

test search-passes-2 {delay just past 1.1 times the reference fails} -body {
    ed::search::passes [dict replace $good delay 110.001e-12] 100e-12 0.1 0 1 1.8
} -result 0

test search-passes-3 {output that never switches fails} -body {
    ed::search::passes [dict replace $good delay failed qend 0.0] 100e-12 0.1 0 1 1.8
} -result 0

test search-passes-4 {output that switches and falls back fails} -body {
    ed::search::passes [dict replace $good qend 0.02] 100e-12 0.1 0 1 1.8
} -result 0

test search-passes-5 {output left between levels fails} -body {
    ed::search::passes [dict replace $good qend 0.9] 100e-12 0.1 0 1 1.8
} -result 0

test search-passes-6 {a cell that lost its old state is an error} -body {
    errorof {ed::search::passes [dict replace $good q0 1.8] 100e-12 0.1 0 1 1.8}
} -match glob -result {the cell did not hold its old state*}

test search-passes-7 {a missing measure is an error} -body {
    errorof {ed::search::passes [dict remove $good qend] 100e-12 0.1 0 1 1.8}
} -result {measure 'qend' is missing from the point}

test search-passes-8 {an unreadable start level is an error} -body {
    errorof {ed::search::passes [dict replace $good q0 failed] 100e-12 0.1 0 1 1.8}
} -match glob -result {the output level could not be read*}

test search-passes-10 {a garbled end level is an error} -body {
    errorof {ed::search::passes [dict replace $good qend 1.8V] 100e-12 0.1 0 1 1.8}
} -result {output level '1.8V' is not a number}

test search-passes-9 {falling output with the senses swapped} -body {
    list [ed::search::passes [dict create q0 1.8 delay 50e-12 qend 0.0] 100e-12 0.1 1 0 1.8] \
         [ed::search::passes [dict create q0 1.8 delay 50e-12 qend 1.8] 100e-12 0.1 1 0 1.8]
} -result {1 0}

# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

test search-reference-1 {a missing reference stops the search} -body {
    errorof {ed::search::reference {delay failed} {setup rise}}
} -match glob -result {setup rise: the reference delay is missing*}

test search-reference-2 {a negative reference stops the search} -body {
    errorof {ed::search::reference {delay -1.75e-9} {setup rise}}
} -match glob -result {setup rise: the reference delay is not positive*}

test search-reference-3 {a zero reference stops the search} -body {
    errorof {ed::search::reference {delay 0.0} {hold fall}}
} -match glob -result {hold fall: the reference delay is not positive*}

test search-reference-4 {a positive reference is returned} -body {
    ed::search::reference {delay 2.5e-10} {setup rise}
} -result 2.5e-10

test search-criterion-1 {the criterion names push-out, settling and load} -body {
    set text [ed::search::criterion 0.1 4e-9 0.5e-15]
    list [string match {*(1 + 0.1) times*} $text] [string match {*settled 4 ns*} $text] \
         [string match {*10% push-out*} $text] [string match {*0.5 fF on the output*} $text]
} -result {1 1 1 1}

test search-criterion-2 {the criterion names how each transient starts} -body {
    list [string match {*state that a full clock cycle capturing the old value*loaded with .ic} [ed::search::criterion 0.1]] \
        [string match {*first runs 2 full clock cycles*} [ed::search::criterion 0.1 2e-9 1.7e-15 inline 2]] \
        [string match {*operating point*} [ed::search::pulse_criterion 0.1 2e-9 1.7e-15 op]] \
        [errorof {ed::search::criterion 0.1 2e-9 1.7e-15 warm}]
} -result {1 1 1 {unknown start 'warm'; accepted: clocked, inline, op}}

cleanupTests
