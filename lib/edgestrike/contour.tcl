# ----------------------------------------------------------------------------
# contour.tcl  no-hit delay, constraint and capacitance characterisation
# ----------------------------------------------------------------------------
namespace eval ed::contour {
    # Clocked start states by run key, and the tasks waiting for one
    variable states
    array set states {}
    variable awaited
    array set awaited {}
    variable histories 0

    # Transients of each search run this session, its reference included
    variable searches {}

    # Results of the tasks of each gathering, by call and key
    variable collected
    array set collected {}
    variable calls 0

    # Search brackets: 13 halvings of 2 ns reach 0.244 ps
    variable brackets {setup {-0.5e-9 1.5e-9} hold {-1.0e-9 1.0e-9}}
    variable margin   0.2e-9

    # Output settling time per farad of load, about twice the slowest
    # clock-to-output delay the kit's index reaches at 0.16 pF
    variable settle   2.0e4
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc ed::contour {name args} {
    set kit [ed::util::state kit]
    lassign [ed::contour::configure $name $args] cell options
    set context [ed::contour::context $kit $cell $options]
    try {
        ed::progress::around "ed::contour [dict get $cell short]" {
            set result [ed::contour::characterise $context $cell $options]
        }
    } finally {
        ed::run::shutdown
    }
    set results [expr {[dict exists $::ed::session results] ? [dict get $::ed::session results] : {}}]
    dict set results [dict get $cell name] $result
    ed::util::setstate results $results
    if {[dict get $options report] ne ""} {
        ed::report::contour [dict get $options report] $kit $cell $result [ed::run::statistics]
    }
    return $result
}

# Context of single searches, with the options of ed::contour
proc ed::contour::start {name args} {
    set kit [ed::util::state kit]
    lassign [ed::contour::configure $name $args] cell options
    return [ed::contour::context $kit $cell $options]
}

# Options checked and completed from the kit's axes
proc ed::contour::configure {name arguments} {
    set kit  [ed::util::state kit]
    set cell [ed::contour::loaded $name]
    set axes [ed::kit::axes $kit [dict get $cell name]]
    set defaults [dict create \
        edge            rise \
        pushout         0.1 \
        slew            [dict get $axes delay index_1] \
        load            [dict get $axes delay index_2] \
        clock_slew      [dict get $axes constraint index_1] \
        data_slew       [dict get $axes constraint index_2] \
        constraint_load 1.7f \
        settled         2n \
        budget          {2.5 1e-12} \
        constraint_budget {5 2e-12} \
        rounds          3 \
        constraint_rounds 1 \
        start           clocked \
        cycles          1 \
        jobs            0 \
        run             {ed::contour} \
        report          {}]
    set options [ed::util::options $arguments $defaults ed::contour]
    set clock [dict get $cell table clock]
    ed::util::oneof [dict get $options edge] [list [dict get $clock edge]] "active edge of [dict get $cell short]"
    set pushout [ed::util::value [dict get $options pushout] pushout]
    if {$pushout <= 0 || $pushout >= 1} {
        ed::util::fail "ed::contour: -pushout must lie between 0 and 1, got $pushout"
    }
    foreach {key kind} {slew slew load load clock_slew slew data_slew slew} {
        if {[catch {llength [dict get $options $key]}]} {
            ed::util::fail "ed::contour: -$key '[dict get $options $key]' is not a list"
        }
        set values [ed::util::quantities [dict get $options $key] $kind "-$key value"]
        if {[llength [lsort -real -unique $values]] < 2} {
            ed::util::fail "ed::contour: -$key needs at least two values"
        }
        dict set options $key [lsort -real -unique $values]
    }
    dict set options constraint_load [ed::util::quantity [dict get $options constraint_load] load -constraint_load]
    set settled [ed::util::quantity [dict get $options settled] settle -settled]
    if {$settled <= [lindex [dict get $ed::contour::brackets setup] 1]} {
        ed::util::fail "ed::contour: -settled must lie beyond the setup bracket, got $settled s"
    }
    dict set options settled $settled
    dict set options pushout $pushout
    foreach key {budget constraint_budget} {
        set budget [dict get $options $key]
        if {[llength $budget] != 2 || ![string is double -strict [lindex $budget 0]]
                || ![string is double -strict [lindex $budget 1]]
                || [lindex $budget 0] < 0 || [lindex $budget 1] < 0} {
            ed::util::fail "ed::contour: -$key takes a percentage and an absolute bound in seconds, got '$budget'"
        }
    }
    ed::util::oneof [dict get $options start] {clocked op inline} "ed::contour -start"
    set cycles [dict get $options cycles]
    if {![string is integer -strict $cycles] || $cycles < 1 || $cycles > 4} {
        ed::util::fail "ed::contour: -cycles takes a whole number of clock cycles from 1 to 4, got '$cycles'"
    }
    foreach key {rounds constraint_rounds} {
        if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 0} {
            ed::util::fail "ed::contour: -$key takes a whole number of rounds, got '[dict get $options $key]'"
        }
    }
    ed::run::configure -jobs [dict get $options jobs]
    return [list $cell $options]
}

# Every part of the tables is issued at once, so that the pool has work for
# each worker while any waits. The energies need the leakage first.
proc ed::contour::characterise {context cell options} {
    set result [dict create \
        cell      [dict get $cell name] \
        kind      [dict get $cell kind] \
        criterion [ed::search::criterion [dict get $options pushout] [dict get $options settled] \
            [dict get $options constraint_load] [dict get $options start] [dict get $options cycles]] \
        run       [dict get $options run] \
        misses    {} \
        unsettled {}]

    # Parts
    set jobs [list delay [list ::ed::contour::delay_part $context $options] {0 0} delay]
    foreach pin [dict get $cell table constrained] {
        foreach arcType {setup hold} {
            lappend jobs [list $pin $arcType] [list ::ed::contour::refine $context \
                [list ::ed::contour::constraint_values $arcType] \
                [dict get $options clock_slew] [dict get $options data_slew] \
                {rise_constraint fall_constraint} \
                [dict get $options constraint_budget] [dict get $options constraint_rounds]] {0 0} $arcType
        }
    }
    lappend jobs pulse [list ::ed::contour::refine_line $context ::ed::contour::pulse_values \
        [dict get $options clock_slew] {rise_constraint fall_constraint} \
        [dict get $options constraint_budget] [dict get $options constraint_rounds]] {0 0} pulse
    lappend jobs capacitance [list ::ed::contour::capacitance $context] {0 0} capacitance
    set parts [gather $jobs]

    # Leakage, delay, transition and internal energy tables
    set delay [dict get $parts delay]
    dict set result leakage [dict get $delay leakage]
    set grid [dict get $delay grid]
    set output [dict get $context output]
    set arc [dict create sense non_unate type rising_edge \
        index_1 [dict get $grid index_1] index_2 [dict get $grid index_2]]
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        dict set arc $table [dict get $grid tables $table]
    }
    foreach table {rise_power fall_power} {
        dict set arc $table [lmap x1 [dict get $grid index_1] {
            lmap x2 [dict get $grid index_2] {dict get $grid values [list $x1 $x2] $table}
        }]
    }
    dict set result delay [dict get $context clock] $output $arc
    dict set result misses [concat [dict get $result misses] [dict get $grid misses]]
    if {![dict get $grid settled]} {
        dict lappend result unsettled "$output delay"
    }

    # Setup and hold
    foreach pin [dict get $cell table constrained] {
        foreach arcType {setup hold} {
            set grid [dict get $parts [list $pin $arcType]]
            dict set result constraint $pin ${arcType}_rising [dict create \
                related   [dict get $context clock] \
                index_1   [dict get $grid index_1] \
                index_2   [dict get $grid index_2] \
                rise_constraint [dict get $grid tables rise_constraint] \
                fall_constraint [dict get $grid tables fall_constraint]]
            dict set result misses [concat [dict get $result misses] [dict get $grid misses]]
            if {![dict get $grid settled]} {
                dict lappend result unsettled "$pin $arcType"
            }
        }
    }

    # Minimum pulse width of the clock
    set clock [dict get $context clock]
    set line [dict get $parts pulse]
    dict set result pulse $clock [dict create \
        index_1         [dict get $line index_1] \
        rise_constraint [dict get $line tables rise_constraint] \
        fall_constraint [dict get $line tables fall_constraint]]
    dict set result pulse_criterion [ed::search::pulse_criterion [dict get $options pushout] \
        [dict get $options settled] [dict get $options constraint_load] [dict get $options start] \
        [dict get $options cycles]]
    dict set result misses [concat [dict get $result misses] [dict get $line misses]]
    if {![dict get $line settled]} {
        dict lappend result unsettled "$clock pulse width"
    }

    # Input capacitance and the internal energy of input edges
    dict set result pins [dict get $parts capacitance]
    set slews [dict get $options slew]
    set energies [dict get $delay energies]
    foreach pin [list [dict get $context clock] [dict get $context data]] {
        dict set result pins $pin energy [dict create index_1 $slews \
            rise_power [lmap slew $slews {dict get $energies [list $slew {}] ${pin}_rise}] \
            fall_power [lmap slew $slews {dict get $energies [list $slew {}] ${pin}_fall}]]
    }
    return $result
}

# Leakage, then the delay grid and the input edge energies together, both
# of which leave the leakage out
proc ed::contour::delay_part {context options} {
    set leakage [leakage $context]
    set powers [dict values $leakage]
    dict set context leakage_mean [expr {[tcl::mathop::+ {*}$powers] / [llength $powers]}]
    set slews [dict get $options slew]
    set parts [gather [list \
        grid [list ::ed::contour::refine $context ::ed::contour::delay_values \
            $slews [dict get $options load] \
            {cell_rise rise_transition cell_fall fall_transition} \
            [dict get $options budget] [dict get $options rounds]] {0 0} delay \
        energies [list ::ed::contour::evaluate $context ::ed::contour::input_values \
            [lmap slew $slews {list $slew {}}] {}] {0 0} energy]]
    return [dict create leakage $leakage grid [dict get $parts grid] energies [dict get $parts energies]]
}

# A search finished, with the transients it took
proc ed::contour::searched {transients} {
    variable searches
    lappend searches $transients
    ed::progress::note search
}

proc ed::contour::loaded {name} {
    set cells [ed::util::state cells]
    set short [ed::util::shortname $name]
    if {![dict exists $cells $short]} {
        ed::util::fail "cell '$name' is not loaded; loaded: [join [dict keys $cells] {, }]"
    }
    return [dict get $cells $short]
}

# ----------------------------------------------------------------------------
# Context
# ----------------------------------------------------------------------------

# Everything a point needs: supply, thresholds, nets and the deck per stored
# state. Decks differ only in their .nodeset lines.
proc ed::contour::context {kit cell options} {
    set table [dict get $cell table]
    if {[dict get $table class] ne "flip-flop"} {
        ed::util::fail "ed::contour: class '[dict get $table class]' of [dict get $cell short] has no criterion yet; accepted: flip-flop"
    }
    set attributes [dict get $kit header attributes]
    set vdd [dict get $kit vdd]
    set context [dict create kit $kit cell $cell options $options vdd $vdd]
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
                  output_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
                  slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall slew_derate_from_library} {
        if {![dict exists $attributes $name]} {
            ed::util::fail "the kit header has no $name"
        }
        dict set context $name [dict get $attributes $name]
    }

    # The testbench drives one data pin; side pins need their own states
    set constrained [dict get $table constrained]
    if {[llength $constrained] != 1 || [llength [dict get $table side]]} {
        ed::util::fail "ed::contour: [dict get $cell short] has constrained pins {$constrained} and side pins {[dict get $table side]}; only one data pin and no side pin are characterised yet"
    }
    set clock [dict get $table clock pin]
    set data  [lindex $constrained 0]
    set output ""
    dict for {pin info} [dict get $table pins] {
        if {[dict get $info direction] eq "output" && $output eq ""} {
            set output $pin
        }
    }
    dict set context clock $clock
    dict set context data $data
    dict set context output $output

    dict set context ports [ports $cell]

    # Start of the transients: a state saved from a clocked history, a
    # history in every transient, or the operating point
    foreach {key default} {start clocked cycles 1} {
        dict set context $key [expr {[dict exists $options $key] ? [dict get $options $key] : $default}]
    }

    # One deck per stored output level. With the clock inactive the master
    # follows the data, so only the nets that hold Q are given a .nodeset and
    # every data level shares the deck. The clocked decks take every net of
    # the cell from .ic parameters.
    dict set context state_nets [state_nets $cell]
    foreach family {decks struck clocked clocked_struck} {
        dict set context $family [dict create]
    }
    foreach q0 {0 1} {
        dict set context decks $q0 [deck $kit $cell $context $q0 ""]
        dict set context struck $q0 [deck $kit $cell $context $q0 "" [dict get $cell node]]
        dict set context clocked $q0 [deck $kit $cell $context $q0 "" "" {} 1]
        dict set context clocked_struck $q0 [deck $kit $cell $context $q0 "" [dict get $cell node] {} 1]
    }
    dict set context node [dict get $cell node]
    return $context
}

# Nets of the testbench in the subcircuit's port order: pins by their own
# names, supplies and wells on vpwr or vgnd
proc ed::contour::ports {cell} {
    set table [dict get $cell table]
    set ports {}
    foreach port [dict get $cell ports] {
        if {[dict exists $table pins $port]} {
            lappend ports [string tolower $port]
        } elseif {[dict exists $table supplies $port]} {
            set type [dict get $table supplies $port pg_type]
            lappend ports [expr {$type in {primary_power nwell} ? "vpwr" : "vgnd"}]
        } else {
            ed::util::fail "port $port of [dict get $cell name] is neither a pin nor a supply of its role table"
        }
    }
    return [join $ports]
}

# PROBES names internal nets of the cell that the deck saves for its measures.
# A CLOCKED deck starts from the .ic parameters of the state nets.
proc ed::contour::deck {kit cell context q0 point {struck ""} {probes {}} {clocked 0}} {
    set values [deck_values $kit $cell $context $q0]
    if {$clocked} {
        dict set values STATE [state_lines $context]
    }
    dict set values CLOCK0     0
    dict set values DATA0      0
    dict set values SIDE       ""
    # The struck deck carries a silent hit source that each point shapes
    dict set values HIT        [expr {$struck eq "" ? "" : "Ihit x1.$struck 0 PWL(0 0 1 0)"}]
    dict set values POINT      $point
    dict set values PROBES     [join [lmap net $probes {string cat " v(x1.[string tolower $net])"}] ""]
    return [ed::deck::fill ff_timing $values]
}

# Values every cell deck shares: nets, ports and the stored state. MASTER is
# the level held by the master's nets, or empty where they follow the data.
proc ed::contour::deck_values {kit cell context output {master {}}} {
    set vdd [dict get $context vdd]
    set nodeset {}
    dict for {net expression} [dict get $cell levels] {
        switch -- $expression {
            Q  {set level $output}
            !Q {set level [expr {!$output}]}
            D - !D {
                if {$master eq ""} {
                    continue
                }
                set level [expr {$expression eq "D" ? $master : !$master}]
            }
            default {ed::util::fail "role table level '$expression' of $net is not D, !D, Q or !Q"}
        }
        lappend nodeset "v(x1.$net)=[expr {$level * $vdd}]"
    }
    set outputNet [string tolower [dict get $context output]]
    lappend nodeset "v($outputNet)=[expr {$output * $vdd}]"
    set values [ed::deck::common $kit $cell]
    dict set values STATE      ".nodeset [join $nodeset { }]"
    dict set values CLOCK_NET  [string tolower [dict get $context clock]]
    dict set values DATA_NET   [string tolower [dict get $context data]]
    dict set values OUTPUT_NET $outputNet
    dict set values PORTS      [dict get $context ports]
    return $values
}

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

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

# Full 0-100% ramp time of a threshold-to-threshold slew
proc ed::contour::ramp {context slew edge} {
    set low  [dict get $context slew_lower_threshold_pct_$edge]
    set high [dict get $context slew_upper_threshold_pct_$edge]
    return [expr {$slew * [dict get $context slew_derate_from_library] / (($high - $low) / 100.0)}]
}

# PWL breakpoints of one edge whose input threshold crossing lies at TIME
proc ed::contour::edge {context time slew from to} {
    set vdd  [dict get $context vdd]
    set edge [expr {$to > $from ? "rise" : "fall"}]
    set full [ramp $context $slew $edge]
    set share [expr {[dict get $context input_threshold_pct_$edge] / 100.0}]
    set fraction [expr {$edge eq "rise" ? $share : 1.0 - $share}]
    set start [expr {$time - $fraction * $full}]
    return [list $start [expr {$from * $vdd}] [expr {$start + $full}] [expr {$to * $vdd}]]
}

proc ed::contour::pwl {breakpoints} {
    set words {}
    foreach {time value} $breakpoints {
        lappend words [format %.6e $time] [format %.6g $value]
    }
    return "\[ [join $words { }] \]"
}

# Control commands of one transient: clock edge at CLOCKTIME, data as a list
# of {time from to slew} changes after starting at DATA0, output edge NEW,
# and the breakpoints of the hit current on a struck deck.
proc ed::contour::commands {context clockTime clockSlew data0 changes load new stop {hit {}}} {
    set clock [clock_edge $context $clockTime $clockSlew]
    set data [wave $context $data0 $changes]
    return [transient $context $clock $data $load $new $stop 1 $hit]
}

# Breakpoints of a clock that rises once, crossing its threshold at TIME
proc ed::contour::clock_edge {context time slew} {
    return [wave $context 0 [list [list $time 0 1 $slew]]]
}

# Breakpoints of a level START followed by {time from to slew} changes
proc ed::contour::wave {context start changes} {
    set points [list 0 [expr {$start * [dict get $context vdd]}]]
    foreach change $changes {
        lassign $change time from to slew
        lappend points {*}[edge $context $time $slew $from $to]
    }
    return $points
}

# Control commands of one transient with clock and data breakpoints. The
# delay runs from the clock's rising crossing number EDGE to the output.
proc ed::contour::transient {context clock data load new stop edge {hit {}} {origin 0}} {
    set vdd [dict get $context vdd]
    set output [string tolower [dict get $context output]]
    set clockNet [string tolower [dict get $context clock]]
    set outEdge [expr {$new ? "rise" : "fall"}]
    set inLevel  [expr {[dict get $context input_threshold_pct_rise] / 100.0 * $vdd}]
    set outLevel [expr {[dict get $context output_threshold_pct_$outEdge] / 100.0 * $vdd}]
    set low  [expr {[dict get $context slew_lower_threshold_pct_$outEdge] / 100.0 * $vdd}]
    set high [expr {[dict get $context slew_upper_threshold_pct_$outEdge] / 100.0 * $vdd}]
    if {$new} {
        set slewMeasure "trig v($output) val=$low rise=1 targ v($output) val=$high rise=1"
    } else {
        set slewMeasure "trig v($output) val=$high fall=1 targ v($output) val=$low fall=1"
    }
    set lines [list \
        "alter @vclk\[pwl\] = [pwl $clock]" \
        "alter @vd\[pwl\] = [pwl $data]" \
        "alter cload = [format %.6e $load]"]
    if {[llength $hit]} {
        lappend lines "alter @ihit\[pwl\] = [pwl $hit]"
    }
    lappend lines \
        "tran 2p [format %.6e $stop] 0 20p" \
        "meas tran q0 find v($output) at=[expr {$origin > 0 ? [format %.6e [expr {$origin + 2e-12}]] : "2p"}]" \
        "meas tran delay trig v($clockNet) val=$inLevel rise=$edge targ v($output) val=$outLevel $outEdge=1" \
        "meas tran slew $slewMeasure" \
        "meas tran qend find v($output) at=[format %.6e [expr {$stop - 5e-12}]]"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Delay points
# ----------------------------------------------------------------------------

# Clock-to-output delay and transition with the data settled from time zero
proc ed::contour::delay_point {context slew load new} {
    set clockTime [expr {[ramp $context $slew rise] + [set ::ed::contour::margin]}]
    set stop [expr {$clockTime + [ramp $context $slew rise] + 4.0e-9}]
    set data0 $new
    set q0 [expr {!$new}]
    set deck [dict get $context decks $q0]
    set vdd [dict get $context vdd]

    # Supply charge from the start of the clock ramp to the end
    set start [expr {$clockTime - [dict get $context input_threshold_pct_rise] / 100.0 * [ramp $context $slew rise]}]
    set end [expr {$stop - 5e-12}]
    set commands [commands $context $clockTime $slew $data0 {} $load $new $stop]
    append commands "\nmeas tran charge integ i(vpwr) from=[format %.6e $start] to=[format %.6e $end]"
    set measures [ed::run::simulate $deck $commands]
    set what "clock-to-output [expr {$new ? {rise} : {fall}}] at slew [format %.4g $slew] s, load [format %.4g $load] F"
    ed::search::passes $measures 1 1e9 $q0 $new $vdd
    foreach name {delay slew charge} {
        if {![dict exists $measures $name] || [dict get $measures $name] eq "failed"} {
            ed::util::fail "$what: the $name measure failed"
        }
    }
    if {[dict get $measures delay] <= 0} {
        ed::util::fail "$what: the delay is not positive"
    }
    if {![dict exists $context leakage_mean]} {
        ed::util::fail "$what: the internal energy needs the cell's leakage first"
    }

    # Internal energy leaves out half the load's CV^2 on either edge, as the
    # switching power that STA adds per toggle, and the leakage over the window
    set energy [expr {-[dict get $measures charge] * $vdd - 0.5 * $load * $vdd * $vdd
                      - [dict get $context leakage_mean] * ($end - $start)}]
    return [list [dict get $measures delay] [dict get $measures slew] $energy]
}

# Jobs for one grid point: each returns one or two table values
proc ed::contour::delay_values {context x1 x2} {
    return [list \
        [list {cell_rise rise_transition rise_power} [list ::ed::contour::delay_point $context $x1 $x2 1] {0 1}] \
        [list {cell_fall fall_transition fall_power} [list ::ed::contour::delay_point $context $x1 $x2 0] {0 1}]]
}

# ----------------------------------------------------------------------------
# Constraint searches
# ----------------------------------------------------------------------------

# rise_constraint belongs to a rising data pin: for setup the cell captures
# the new 1, for hold the data rises after the edge and the cell keeps a 0.
proc ed::contour::constraint_values {type context x1 x2} {
    set rise [expr {$type eq "setup" ? 1 : 0}]
    return [list \
        [list rise_constraint [list ::ed::contour::constraint_search $context $type $rise $x1 $x2] {1 16}] \
        [list fall_constraint [list ::ed::contour::constraint_search $context $type [expr {!$rise}] $x1 $x2] {1 16}]]
}

# One search: setup (data NEW arriving before the edge) or hold (data leaving
# NEW after the edge), against the reference with the data settled 2 ns away.
# NEW is the value the cell must capture.
proc ed::contour::constraint_search {context type new clockSlew dataSlew} {
    variable brackets
    set bench [prepare $context $type $new $clockSlew $dataSlew]
    lassign [dict get $brackets $type] low high
    set found [ed::search::bisect [list ::ed::contour::judge $context $bench] $low $high]
    searched [expr {[dict get $found transients] + 1}]
    if {[dict get $found status] ne "ok"} {
        ed::util::fail "[dict get $bench what]: the search gave status [dict get $found status] over \[$low, $high\] s, so it has no value"
    }
    return [dict get $found value]
}

# Timing of one search and its reference delay. The clock edge is placed late
# enough for the earliest data edge of the bracket and the settled reference.
# With a strike {charge tau tskew diff} the deck is the struck one, the hit
# lands TSKEW before the clock's threshold crossing, and a reference that does
# not capture the new value marks the point upset.
proc ed::contour::prepare {context type new clockSlew dataSlew {strike {}}} {
    variable brackets
    variable margin
    variable settle
    set load [dict get $context options constraint_load]
    set settled [dict get $context options settled]
    set dataEdge [expr {($type eq "setup") == $new ? "rise" : "fall"}]
    set dataRamp [ramp $context $dataSlew $dataEdge]
    set clockRamp [ramp $context $clockSlew rise]
    lassign [dict get $brackets $type] low high
    if {$type eq "setup"} {
        set clockTime [expr {max($settled + $dataRamp, $clockRamp) + $margin}]
        set stop [expr {$clockTime + $clockRamp + 2.0e-9 + $load * $settle}]
    } else {
        set clockTime [expr {max(-$low + $dataRamp, $clockRamp) + $margin}]
        set stop [expr {$clockTime + $settled + $dataRamp + 1.5e-9 + $load * $settle}]
    }
    set what "$type $dataEdge at clock slew [format %.4g $clockSlew] s, data slew [format %.4g $dataSlew] s"
    set family decks
    set hit {}
    if {[llength $strike]} {
        set family struck
        set hit [ed::strike::vector [dict get $context node] [dict get $strike charge] \
            [dict get $strike tau] [expr {$clockTime - [dict get $strike tskew]}] [dict get $strike diff]]
        append what [format ", %g fC %s hit at t_skew %g ps" [expr {[dict get $strike charge] * 1e15}] \
            [dict get $strike diff] [expr {[dict get $strike tskew] * 1e12}]]
    }
    set bench [dict create type $type new $new clock_time $clockTime clock_slew $clockSlew \
        data_slew $dataSlew load $load stop $stop family $family hit $hit what $what]
    set measures [point_delay $context $bench $settled]
    if {[llength $hit] && [upset $measures $new [dict get $context vdd]]} {
        dict set bench upset 1
        return $bench
    }
    dict set bench reference [ed::search::reference $measures $what]
    return $bench
}

# The settled reference under a hit fails to reach or keep the new value
proc ed::contour::upset {measures new vdd} {
    foreach name {delay qend} {
        if {![dict exists $measures $name]} {
            ed::util::fail "measure '$name' is missing from the point"
        }
    }
    set end [dict get $measures qend]
    if {$end eq "failed"} {
        ed::util::fail "the output level could not be read at the end of the transient"
    }
    return [expr {[dict get $measures delay] eq "failed" || [ed::search::level $end $vdd] ne $new}]
}

# Criterion at one data offset from the clock edge
proc ed::contour::judge {context bench offset} {
    set measures [point_delay $context $bench $offset]
    set new [dict get $bench new]
    set pushout [dict get $context options pushout]
    return [ed::search::passes $measures [dict get $bench reference] $pushout [expr {!$new}] $new [dict get $context vdd]]
}

# One transient of a search bench with the data OFFSET from the clock edge
proc ed::contour::point_delay {context bench offset} {
    dict with bench {}
    if {$type eq "setup"} {
        set change [list [expr {$clock_time - $offset}] [expr {!$new}] $new $data_slew]
        set data0 [expr {!$new}]
    } else {
        set change [list [expr {$clock_time + $offset}] $new [expr {!$new}] $data_slew]
        set data0 $new
    }
    set clock [clock_edge $context $clock_time $clock_slew]
    set data [wave $context $data0 [list $change]]
    set start [dict create q0 [expr {!$new}] d0 $data0 clock_slew $clock_slew data_slew $data_slew]
    return [launch $context $family $start $clock $data $load $new $stop 1 $hit]
}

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

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

# Held states as clock, data and output levels with their Liberty when string
proc ed::contour::leakage_states {context} {
    set pins [list [dict get $context clock] [dict get $context data] [dict get $context output]]
    set states {}
    foreach clock {0 1} {
        foreach data {0 1} {
            foreach output {0 1} {
                set terms [lmap pin $pins level [list $clock $data $output] {
                    expr {$level ? $pin : "!$pin"}
                }]
                lappend states [list $clock $data $output [join $terms &]]
            }
        }
    }
    return $states
}

# Deck of one held state. The master follows the data while the clock is
# low and holds the captured output while it is high.
proc ed::contour::leakage_deck {context clock data output} {
    set vdd [dict get $context vdd]
    set master [expr {$clock ? $output : $data}]
    set values [deck_values [dict get $context kit] [dict get $context cell] $context $output $master]
    dict set values CLOCK      [expr {$clock * $vdd}]
    dict set values DATA       [expr {$data * $vdd}]
    dict set values POINT      ""
    return [ed::deck::fill ff_leakage $values]
}

# Power drawn from the supply in one held state, in watts
proc ed::contour::leakage_point {context deck output what} {
    set outputNet [string tolower [dict get $context output]]
    set vdd [dict get $context vdd]
    set measures [ed::run::simulate $deck [join [list op "let ileak = i(vpwr)" "print ileak" \
        "let qlevel = v($outputNet)" "print qlevel"] \n]]
    foreach name {ileak qlevel} {
        if {![dict exists $measures $name] || [dict get $measures $name] eq "failed"} {
            ed::util::fail "$what: the $name measure failed"
        }
    }
    if {[ed::search::level [dict get $measures qlevel] $vdd] ne $output} {
        ed::util::fail "$what: the output did not hold level $output ([format %.3f [dict get $measures qlevel]] V)"
    }
    set power [expr {-[dict get $measures ileak] * $vdd}]
    if {$power <= 0} {
        ed::util::fail "$what: the supply delivers no power ([format %.3g $power] W)"
    }
    return $power
}

# Leakage power of every held state, keyed by its when string
proc ed::contour::leakage {context} {
    set states [leakage_states $context]
    set jobs {}
    foreach state $states {
        lassign $state clock data output when
        set deck [leakage_deck $context $clock $data $output]
        lappend jobs $when [list ::ed::contour::leakage_point $context $deck $output "leakage at $when"] {0 1} leakage
    }
    set powers [gather $jobs]
    set result [dict create]
    foreach state $states {
        set when [lindex $state 3]
        dict set result $when [dict get $powers $when]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Input pin energy
# ----------------------------------------------------------------------------

# Held states {clock data output} in which an edge on PIN leaves the output
# alone: the clock toggles with the data equal to the output, and the data
# toggles with the clock low, when the master follows it
proc ed::contour::input_states {context pin} {
    if {$pin eq [dict get $context clock]} {
        return {{0 0 0} {0 1 1}}
    }
    return {{0 0 0} {0 0 1}}
}

# Internal energy of one rising and one falling edge of PIN at SLEW, with the
# other input at its level in {clock data output}: supply energy over each
# edge's window less the leakage over it
proc ed::contour::input_point {context pin slew state} {
    variable margin
    lassign $state clock data output
    set vdd [dict get $context vdd]
    set window 2.0e-9
    set ramp [ramp $context $slew rise]
    set rise [expr {$ramp + $margin}]
    set fall [expr {$rise + $ramp + $window}]
    set stop [expr {$fall + $ramp + $window}]
    set edges [list [list $rise 0 1 $slew] [list $fall 1 0 $slew]]
    set spans [dict create]
    if {$pin eq [dict get $context clock]} {
        set clockWave [wave $context 0 $edges]
        set dataWave [wave $context $data {}]
    } else {
        set clockWave [wave $context $clock {}]
        set dataWave [wave $context 0 $edges]
    }
    set lines [list \
        "alter @vclk\[pwl\] = [pwl $clockWave]" \
        "alter @vd\[pwl\] = [pwl $dataWave]" \
        "alter cload = [format %.6e [dict get $context options constraint_load]]" \
        "tran 2p [format %.6e $stop] 0 20p"]
    foreach {name time from to} [list rise $rise 0 1 fall $fall 1 0] {
        lassign [edge $context $time $slew $from $to] start
        dict set spans $name [expr {[ramp $context $slew $name] + $window}]
        lappend lines "meas tran $name integ i(vpwr) from=[format %.6e $start] to=[format %.6e [expr {$start + [dict get $spans $name]}]]"
    }
    set outputNet [string tolower [dict get $context output]]
    lappend lines "meas tran qend find v($outputNet) at=[format %.6e [expr {$stop - 5e-12}]]"
    set measures [ed::run::simulate [dict get $context decks $output] [join $lines \n]]
    set what "energy of $pin at slew [format %.4g $slew] s with CLK, D and the output at $clock $data $output"
    foreach name {rise fall qend} {
        if {![dict exists $measures $name] || [dict get $measures $name] eq "failed"} {
            ed::util::fail "$what: the $name measure failed"
        }
    }
    if {[ed::search::level [dict get $measures qend] $vdd] ne $output} {
        ed::util::fail "$what: the output did not hold level $output"
    }
    if {![dict exists $context leakage_mean]} {
        ed::util::fail "$what: the internal energy needs the cell's leakage first"
    }
    set leakage [dict get $context leakage_mean]
    return [lmap name {rise fall} {expr {-[dict get $measures $name] * $vdd - $leakage * [dict get $spans $name]}}]
}

# Jobs for one slew: the energy of each input pin in each held state, whose
# mean is the table entry
proc ed::contour::input_values {context x1 x2} {
    set jobs {}
    foreach pin [list [dict get $context clock] [dict get $context data]] {
        foreach state [input_states $context $pin] {
            lappend jobs [list [list [list mean ${pin}_rise] [list mean ${pin}_fall]] \
                [list ::ed::contour::input_point $context $pin $x1 $state] {0 1}]
        }
    }
    return $jobs
}

# ----------------------------------------------------------------------------
# Searches under a hit
# ----------------------------------------------------------------------------

# One setup or hold search under a strike {charge tau tskew diff} on the
# cell's struck node. The result holds the status (ok, upset, unbounded,
# unconstrained, inverted), the value where ok, the struck and no-hit
# references, and the delay push-out of the hit itself. BRACKET {low high}
# replaces the full bracket of the search type.
proc ed::contour::struck_search {context type new clockSlew dataSlew strike {bracket {}}} {
    variable brackets
    set strike [checked_strike $strike]
    ed::util::oneof $type {setup hold} "constraint type"
    set clockSlew [ed::util::quantity $clockSlew slew "clock slew"]
    set dataSlew  [ed::util::quantity $dataSlew slew "data slew"]

    set plain [prepare $context $type $new $clockSlew $dataSlew]
    set bench [prepare $context $type $new $clockSlew $dataSlew $strike]
    set result [dict create type $type new $new clock_slew $clockSlew data_slew $dataSlew \
        strike $strike nohit_reference [dict get $plain reference]]
    if {[dict exists $bench upset]} {
        searched 1
        return [dict merge $result {status upset value {} reference {} pushout {}}]
    }
    set reference [dict get $bench reference]
    dict set result reference $reference
    dict set result pushout [expr {$reference / [dict get $plain reference]}]

    if {![llength $bracket]} {
        set bracket [dict get $brackets $type]
    }
    lassign $bracket low high
    set found [ed::search::bisect [list ::ed::contour::judge $context $bench] $low $high]
    searched [expr {[dict get $found transients] + 1}]
    foreach key {status value low high low_pass high_pass transients} {
        dict set result $key [dict get $found $key]
    }
    return $result
}

# A strike {charge tau tskew diff} with its numbers converted; KEYS are the
# ones it must hold
proc ed::contour::checked_strike {strike {keys {charge tau tskew diff}}} {
    foreach key $keys {
        if {![dict exists $strike $key]} {
            ed::util::fail "strike {$strike} has no $key"
        }
    }
    ed::strike::charge [dict get $strike charge]
    ed::strike::tau [dict get $strike tau]
    dict set strike charge [ed::util::quantity [dict get $strike charge] charge charge]
    dict set strike tau    [ed::util::quantity [dict get $strike tau] tau tau]
    if {[dict exists $strike tskew]} {
        dict set strike tskew [ed::util::quantity [dict get $strike tskew] tskew t_skew]
    }
    ed::util::oneof [dict get $strike diff] {n p} diffusion
    return $strike
}

# Onset of upset between two t_skew values, one of which upsets with the data
# settled and one of which does not. The band edge is bisected to RESOLUTION
# with a count fixed before it starts; each step is one settled transient.
# The result holds the last t_skew that upsets, the first that does not, and
# the transients spent. Ends that do not bracket an onset are an error.
proc ed::contour::onset {context type new clockSlew dataSlew strike first second {resolution 0.5e-12}} {
    set strike [checked_strike [dict remove $strike tskew] {charge tau diff}]
    ed::util::oneof $type {setup hold} "constraint type"
    set clockSlew [ed::util::quantity $clockSlew slew "clock slew"]
    set dataSlew  [ed::util::quantity $dataSlew slew "data slew"]
    set first  [ed::util::quantity $first tskew t_skew]
    set second [ed::util::quantity $second tskew t_skew]
    if {[ed::util::value $resolution resolution] <= 0} {
        ed::util::fail "onset resolution [format %g [ed::util::value $resolution resolution]] s is not positive"
    }
    set resolution [ed::util::quantity $resolution resolution "onset resolution"]
    set count [ed::search::halvings [expr {min($first, $second)}] [expr {max($first, $second)}] $resolution]
    set ends {}
    foreach tskew [list $first $second] {
        dict set strike tskew $tskew
        lappend ends [dict exists [prepare $context $type $new $clockSlew $dataSlew $strike] upset]
    }
    if {[lindex $ends 0] == [lindex $ends 1]} {
        set state [expr {[lindex $ends 0] ? "upset" : "do not upset"}]
        ed::util::fail [format "%s: t_skew %g ps and %g ps both %s, so they bracket no onset" \
            "$type at clock slew [format %.4g $clockSlew] s, data slew [format %.4g $dataSlew] s" \
            [expr {$first * 1e12}] [expr {$second * 1e12}] $state]
    }
    if {[lindex $ends 0]} {
        lassign [list $first $second] upset clear
    } else {
        lassign [list $second $first] upset clear
    }
    for {set step 0} {$step < $count} {incr step} {
        set middle [expr {($upset + $clear) / 2.0}]
        dict set strike tskew $middle
        if {[dict exists [prepare $context $type $new $clockSlew $dataSlew $strike] upset]} {
            set upset $middle
        } else {
            set clear $middle
        }
    }
    searched [expr {$count + 2}]
    dict unset strike tskew
    return [dict create type $type new $new clock_slew $clockSlew data_slew $dataSlew \
        strike $strike upset $upset clear $clear transients [expr {$count + 2}]]
}

# ----------------------------------------------------------------------------
# Grid refinement
# ----------------------------------------------------------------------------

# Simulate a grid, then the midpoint of every interval and every cell, and
# split each interval where a midpoint misses the bilinear value by more than
# the budget {percent absolute}. ROUNDS bounds the number of passes.
proc ed::contour::refine {context measure index1 index2 tables budget rounds} {
    set values [dict create]
    set misses {}
    set settled 0
    for {set round 0} {$round <= $rounds} {incr round} {
        set points {}
        foreach x1 $index1 {
            foreach x2 $index2 {
                lappend points [list $x1 $x2]
            }
        }
        set values [dict merge $values [evaluate $context $measure $points $values]]
        set grid [dict create]
        foreach table $tables {
            dict set grid $table [lmap x1 $index1 {
                lmap x2 $index2 {dict get $values [list $x1 $x2] $table}
            }]
        }
        if {$round == $rounds} {
            break
        }

        # Midpoints of intervals along each axis and of cells
        set middle1 [ed::interp::midpoints $index1]
        set middle2 [ed::interp::midpoints $index2]
        set probes {}
        foreach m1 $middle1 {
            foreach x2 $index2 {
                lappend probes [list $m1 $x2]
            }
        }
        foreach x1 $index1 {
            foreach m2 $middle2 {
                lappend probes [list $x1 $m2]
            }
        }
        foreach m1 $middle1 {
            foreach m2 $middle2 {
                lappend probes [list $m1 $m2]
            }
        }
        set values [dict merge $values [evaluate $context $measure $probes $values]]
        # An interval is split where a midpoint on a grid line misses; a
        # cell centre that misses splits both of its intervals only when
        # neither edge through it did, since curvature along one axis also
        # shows at the centre
        set split1 {}
        set split2 {}
        set centres {}
        set misses {}
        foreach probe $probes {
            lassign $probe p1 p2
            foreach table $tables {
                set direct [dict get $values $probe $table]
                set estimate [ed::interp::bilinear $index1 $index2 [dict get $grid $table] $p1 $p2]
                if {![ed::interp::exceeds $direct $estimate {*}$budget]} {
                    continue
                }
                lappend misses [list $table $p1 $p2 $direct $estimate]
                set on1 [expr {$p1 in $middle1}]
                set on2 [expr {$p2 in $middle2}]
                if {$on1 && $on2} {
                    lappend centres $probe
                } elseif {$on1} {
                    lappend split1 $p1
                } else {
                    lappend split2 $p2
                }
            }
        }
        foreach probe $centres {
            lassign $probe p1 p2
            if {$p1 ni $split1 && $p2 ni $split2} {
                lappend split1 $p1
                lappend split2 $p2
            }
        }
        if {![llength $split1] && ![llength $split2]} {
            set misses {}
            set settled 1
            break
        }
        set index1 [lsort -real -unique [concat $index1 $split1]]
        set index2 [lsort -real -unique [concat $index2 $split2]]
    }
    return [dict create index_1 $index1 index_2 $index2 tables $grid misses $misses settled $settled values $values]
}

# The same midpoint rule along one axis, for tables of one index
proc ed::contour::refine_line {context measure index tables budget rounds} {
    set values [dict create]
    set misses {}
    set settled 0
    for {set round 0} {$round <= $rounds} {incr round} {
        set values [dict merge $values [evaluate $context $measure [lmap x $index {list $x {}}] $values]]
        set line [dict create]
        foreach table $tables {
            dict set line $table [lmap x $index {dict get $values [list $x {}] $table}]
        }
        if {$round == $rounds} {
            break
        }

        set middles [ed::interp::midpoints $index]
        set values [dict merge $values [evaluate $context $measure [lmap x $middles {list $x {}}] $values]]
        set split {}
        set misses {}
        foreach middle $middles {
            foreach table $tables {
                set direct [dict get $values [list $middle {}] $table]
                set estimate [ed::interp::linear $index [dict get $line $table] $middle]
                if {[ed::interp::exceeds $direct $estimate {*}$budget]} {
                    lappend misses [list $table $middle {} $direct $estimate]
                    lappend split $middle
                }
            }
        }
        if {![llength $split]} {
            set misses {}
            set settled 1
            break
        }
        set index [lsort -real -unique [concat $index $split]]
    }
    return [dict create index_1 $index tables $line misses $misses settled $settled]
}

# Run the jobs of every point not already known as tasks of one group. A
# job is {names command ?plan?}, with PLAN its searches and transients. A
# name {max NAME} or {mean NAME} gives NAME the greatest or the mean value
# of every job that names it so, in the order of the jobs.
proc ed::contour::evaluate {context measure points known} {
    set jobs {}
    set named [dict create]
    set index 0
    foreach point $points {
        if {[dict exists $known $point]} {
            continue
        }
        lassign $point x1 x2
        foreach job [{*}$measure $context $x1 $x2] {
            lassign $job names command plan
            set key [list $point [incr index]]
            lappend jobs $key $command $plan {}
            dict set named $key $names
        }
    }
    set found [dict create]
    set sums [dict create]
    dict for {key values} [gather $jobs] {
        set point [lindex $key 0]
        foreach name [dict get $named $key] value $values {
            if {[llength $name] == 1} {
                dict set found $point $name $value
                continue
            }
            lassign $name reduction table
            switch -- $reduction {
                max {
                    if {[dict exists $found $point $table]} {
                        set value [expr {max([dict get $found $point $table], $value)}]
                    }
                    dict set found $point $table $value
                }
                mean {
                    if {![dict exists $sums $point $table]} {
                        dict set sums $point $table {0.0 0}
                    }
                    lassign [dict get $sums $point $table] sum count
                    dict set sums $point $table [list [expr {$sum + $value}] [incr count]]
                }
                default {
                    ed::util::fail "unknown reduction '$reduction' of $table; accepted: max, mean"
                }
            }
        }
    }
    dict for {point tables} $sums {
        dict for {table entry} $tables {
            lassign $entry sum count
            dict set found $point $table [expr {$sum / $count}]
        }
    }
    return $found
}

# Run {key command plan tag} jobs as tasks of one group and return their
# results by key. Inside a task the caller yields until they are done. An
# empty plan is one transient, and an empty tag is the caller's.
proc ed::contour::gather {jobs} {
    variable collected
    variable calls
    set call [incr calls]
    set group [ed::run::group]
    foreach {key command plan tag} $jobs {
        if {$plan eq ""} {
            set plan {0 1}
        }
        ed::run::task [list ::ed::contour::keep $call $key $command $plan] $group $tag
    }
    ed::run::await $group
    set results [dict create]
    foreach {key command plan tag} $jobs {
        dict set results $key $collected([list $call $key])
        unset collected([list $call $key])
    }
    return $results
}

proc ed::contour::keep {call key command plan} {
    variable collected
    set collected([list $call $key]) [ed::progress::job {*}$plan $command]
}

# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------

# Charge drawn from the pin's source over a rising and a falling ramp, with
# the clock low and the output held, divided by the swing
proc ed::contour::capacitance {context} {
    set vdd [dict get $context vdd]
    set slew 50e-12
    set jobs {}
    foreach pin [list [dict get $context clock] [dict get $context data]] {
        set source [expr {$pin eq [dict get $context clock] ? "vclk" : "vd"}]
        set deck [dict get $context decks 0]
        set ramp [ramp $context $slew rise]
        set rise 0.5e-9
        set fall 2.5e-9
        set waveform [list 0 0 {*}[edge $context $rise $slew 0 1] {*}[edge $context $fall $slew 1 0]]
        set quiet [list 0 0 5e-9 0]
        set clockWave [expr {$source eq "vclk" ? $waveform : $quiet}]
        set dataWave  [expr {$source eq "vd" ? $waveform : $quiet}]
        set window 1.0e-9
        set commands [join [list \
            "alter @vclk\[pwl\] = [pwl $clockWave]" \
            "alter @vd\[pwl\] = [pwl $dataWave]" \
            "alter cload = 1.7e-15" \
            "tran 2p 4.5e-9 0 20p" \
            "meas tran qrise integ i($source) from=[format %.6e [expr {$rise - $ramp}]] to=[format %.6e [expr {$rise + $window}]]" \
            "meas tran qfall integ i($source) from=[format %.6e [expr {$fall - $ramp}]] to=[format %.6e [expr {$fall + $window}]]"] \n]
        lappend jobs $pin [list ::ed::contour::charges $deck $commands $pin] {0 1} {}
    }
    set charges [gather $jobs]
    set pins [dict create]
    foreach pin [list [dict get $context clock] [dict get $context data]] {
        lassign [dict get $charges $pin] qrise qfall
        set rise [expr {abs($qrise) / $vdd}]
        set fall [expr {abs($qfall) / $vdd}]
        dict set pins $pin [dict create capacitance [expr {max($rise, $fall)}] \
            rise_capacitance $rise fall_capacitance $fall]
    }
    return $pins
}

proc ed::contour::charges {deck commands pin} {
    set measures [ed::run::simulate $deck $commands]
    foreach name {qrise qfall} {
        if {[dict get $measures $name] eq "failed"} {
            ed::util::fail "capacitance of $pin: the $name charge measure failed"
        }
    }
    return [list [dict get $measures qrise] [dict get $measures qfall]]
}
