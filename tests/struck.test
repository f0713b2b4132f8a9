# ----------------------------------------------------------------------------
# struck.test  setup searches under a hit, simulated
# ----------------------------------------------------------------------------
# Plain dfxtp_1 at tt, setup of a falling D (a stored 1 replaced by a 0) at
# 10 ps clock and data slews, with a 90 ps Freeman pulse on the n diffusion
# of the master's storage node. The hit current reaches the deck by an alter
# of the source's PWL; a second deck that carries the pulse as a source line
# checks that route.
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set ed::cache::dir [file join [scratch struck] cache]
set kit [ed::kit sky130A]
# The master storage node is named here, so that a fault in the -node auto
# rule reaches struck-6 below instead of stopping the whole file
set cell [ed::cell dfxtp_1 -node a_466_413#]
set context [ed::contour::context $kit $cell [dict create pushout 0.1 constraint_load 1.7e-15 settled 2e-9]]

proc strike {charge tskew} {
    dict create charge $charge tau 90p tskew $tskew diff n
}

proc collect {key script} {
    set ::found($key) [uplevel #0 $script]
}

# The context and bench of a setup point under STRIKE, with the struck decks
# carrying the pulse as a source line in place of the placeholder that the
# alter shapes, and the bench with no hit to alter
proc sourced {context strike} {
    set bench [ed::contour::prepare $context setup 0 10e-12 10e-12 [ed::contour::checked_strike $strike]]
    set start [lindex [dict get $bench hit] 0]
    set line [ed::strike::source [dict get $context node] [dict get $strike charge] \
        [dict get $strike tau] $start [dict get $strike diff]]
    set placeholder "Ihit x1.[dict get $context node] 0 PWL(0 0 1 0)"
    foreach family {struck clocked_struck} {
        set deck [string map [list $placeholder $line] [dict get $context $family 1]]
        if {$deck eq [dict get $context $family 1]} {
            error "the $family deck has no hit placeholder"
        }
        dict set context $family 1 $deck
    }
    dict set bench hit {}
    return [list $context $bench]
}

# Measures of one point of a sourced bench, without an alter of the hit
proc measures {sourced offset} {
    ed::contour::point_delay {*}$sourced $offset
}

# The searched point once more: the struck reference, then the verdicts at
# the found setup and 1 ps short of it
proc second {context result} {
    set bench [sourced $context [dict get $result strike]]
    set reference [ed::search::reference [measures $bench 2e-9] "second simulation"]
    set verdicts {}
    foreach offset [list [dict get $result value] [expr {[dict get $result value] - 1e-12}]] {
        lappend verdicts [ed::search::passes [measures $bench $offset] $reference 0.1 1 0 [dict get $context vdd]]
    }
    return [list $reference $verdicts]
}

# The onset once more: the settled reference on each side of it
proc sides {context result} {
    set verdicts {}
    foreach side {upset clear} {
        set strike [dict merge [dict get $result strike] [list tskew [dict get $result $side]]]
        set bench [sourced $context $strike]
        lappend verdicts [ed::contour::upset [measures $bench 2e-9] 0 [dict get $context vdd]]
    }
    return $verdicts
}

ed::run::configure -jobs 4
ed::run::task {collect nohit {ed::contour::constraint_search $context setup 0 10e-12 10e-12}}
ed::run::task {collect zero {ed::contour::struck_search $context setup 0 10p 10p [strike 0 250p]}}
ed::run::task {collect early {ed::contour::struck_search $context setup 0 10p 10p [strike 10f 180p]}}
ed::run::task {collect late {ed::contour::struck_search $context setup 0 10p 10p [strike 10f 250p]}}
ed::run::task {collect onset {ed::contour::onset $context setup 0 10p 10p [dict remove [strike 10f 0] tskew] 150p 250p}}
ed::run::wait
ed::run::task {collect second {second $context $found(late)}}
ed::run::task {collect sides {sides $context $found(onset)}}
ed::run::wait
ed::run::shutdown

test struck-1 {a zero charge gives the no-hit setup} -body {
    list [dict get $found(zero) status] \
        [expr {abs([dict get $found(zero) value] - $found(nohit)) <= 0.5e-12}] \
        [expr {abs([dict get $found(zero) pushout] - 1.0) < 1e-3}]
} -result {ok 1 1}

test struck-2 {10 fC 180 ps before the edge flips the settled reference} -body {
    list [dict get $found(early) status] [dict get $found(early) value]
} -result {upset {}}

test struck-3 {10 fC 250 ps before the edge pushes the setup out} -body {
    set late $found(late)
    list [dict get $late status] \
        [expr {[dict get $late value] > $found(nohit) + 100e-12}] \
        [expr {[dict get $late pushout] > 1.0}]
} -result {ok 1 1}

test struck-4 {the hit as a source line: same reference, pass at the setup, fail 1 ps short} -body {
    lassign $found(second) reference verdicts
    list [expr {abs($reference - [dict get $found(late) reference]) < 0.1e-12}] $verdicts
} -result {1 {1 0}}

test struck-5 {the onset lies between 180 ps and 250 ps, and a source-line hit upsets only on its upset side} -body {
    set onset $found(onset)
    list [expr {[dict get $onset upset] > 180e-12 && [dict get $onset clear] < 250e-12}] \
        [expr {[dict get $onset clear] - [dict get $onset upset] <= 0.5e-12}] $found(sides)
} -result {1 1 {1 0}}

# ============================================================================
# Struck node against the output buffer input
# ============================================================================

# Upset of the settled reference of a falling-D setup under STRIKE
proc settled {key context strike} {
    set bench [ed::contour::prepare $context setup 0 10e-12 10e-12 [ed::contour::checked_strike $strike]]
    set ::found($key) [dict exists $bench upset]
}

# At 20 fC the master upsets from -300 ps up to an onset near 348 ps. The same
# hit on a_1059_315#, the gate of the output buffer (X11, X23), only delays Q
# at every t_skew from -300 ps to 450 ps in 25 ps steps.
test struck-6 {20 fC 300 ps before the edge upsets on the node of the structural rule, not on the output buffer input} -body {
    set netlist [ed::netlist::read [dict get $kit spice] [dict get $cell name]]
    set picked [dict get [ed::cell::structure [dict get $cell table] $netlist] node]
    set auto [ed::contour::context $kit [ed::cell dfxtp_1 -node $picked] [dict get $context options]]
    set buffered [ed::contour::context $kit [ed::cell dfxtp_1 -node a_1059_315#] [dict get $context options]]
    ed::run::task {settled auto $auto [strike 20f 300p]}
    ed::run::task {settled buffer $buffered [strike 20f 300p]}
    try {
        ed::run::wait
    } finally {
        ed::run::shutdown
    }
    list [dict get $auto node] $found(auto) [dict get $buffered node] $found(buffer)
} -result {a_466_413# 1 a_1059_315# 0}

cleanupTests
