# ----------------------------------------------------------------------------
# deck.test  template filling and the timing testbench
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set folder [scratch deck]
set kit  [ed::kit sky130A]
set cell [ed::cell dfxtp_1 -node auto]
set context [ed::contour::context $kit $cell [dict create pushout 0.1 constraint_load 1.7e-15 settled 2e-9]]

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Filling
# ----------------------------------------------------------------------------

test deck-fill-1 {every placeholder is replaced} -body {
    write [file join $folder one.sp] "title {{NAME}}\nR1 a 0 {{VALUE}}\n.end\n"
    ed::deck::fill [file join $folder one.sp] {NAME rc VALUE 1k}
} -result "title rc\nR1 a 0 1k\n.end\n"

test deck-fill-2 {a placeholder left without a value is an error} -body {
    errorof {ed::deck::fill [file join $folder one.sp] {NAME rc}}
} -match glob -result {deck template '*one.sp' needs a value for {{VALUE}}}

test deck-fill-3 {an unknown template names the accepted ones} -body {
    errorof {ed::deck::fill nosuch {}}
} -result {unknown deck template 'nosuch'; accepted: device_cell, device_dc, ff_leakage, ff_timing, node_held, strike_polarity}

test deck-fill-4 {a template must begin with a title line} -body {
    write [file join $folder notitle.sp] ".option scale=1e-6\n.end\n"
    errorof {ed::deck::fill [file join $folder notitle.sp] {}}
} -match glob -result {deck template '*notitle.sp' must begin with a title line}

# ----------------------------------------------------------------------------
# Timing testbench
# ----------------------------------------------------------------------------

test deck-timing-1 {the filled deck saves only the measured nets} -body {
    set deck [dict get $context decks 0]
    lmap line [lsearch -all -inline -regexp [split $deck \n] {^\s*\.save}] {string trim $line}
} -result {{.save v(clk) v(d) v(q) i(vclk) i(vd) i(vpwr)}}

test deck-timing-2 {the stored state is set on the slave nets only} -body {
    set deck [dict get $context decks 1]
    lsearch -inline -regexp [split $deck \n] {^\.nodeset}
} -result {.nodeset v(x1.a_891_413#)=1.8 v(x1.a_1059_315#)=0.0 v(q)=1.8}

test deck-timing-3 {one point runs by hand in ngspice and prints its measures} -body {
    set clockTime [expr {[ed::contour::ramp $context 50e-12 rise] + 0.2e-9}]
    set commands [ed::contour::commands $context $clockTime 50e-12 1 {} 1.7e-15 1 [expr {$clockTime + 3e-9}]]
    set deck [ed::contour::deck $kit $cell $context 0 "$commands\nquit"]
    write [file join $folder byhand.sp] $deck
    set output [exec ngspice -b [file join $folder byhand.sp] 2>@1]
    set measures [ed::run::parse [split $output \n] $commands]
    list [expr {[dict get $measures delay] > 100e-12 && [dict get $measures delay] < 400e-12}] \
         [expr {[dict get $measures qend] > 1.7}] [expr {[dict get $measures q0] < 0.1}]
} -result {1 1 1}

test deck-timing-4 {ramps follow the kit's 20 to 80 percent slew} -body {
    format %.4g [ed::contour::ramp $context 1.5e-9 rise]
} -result 2.5e-09

test deck-timing-5 {an edge crosses the input threshold at its time} -body {
    lassign [ed::contour::edge $context 1e-9 60e-12 0 1] start low end high
    list [format %.4g $start] [format %.4g $end] $low $high
} -result {9.5e-10 1.05e-09 0.0 1.8}

test deck-timing-6 {a falling edge runs from the supply to zero} -body {
    lassign [ed::contour::edge $context 1e-9 60e-12 1 0] start high end low
    list [format %.4g $start] $high $low
} -result {9.5e-10 1.8 0.0}

cleanupTests
