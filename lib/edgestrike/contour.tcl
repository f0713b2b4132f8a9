# ----------------------------------------------------------------------------
# contour.tcl  ed::contour command, delay points and constraint searches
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

    # Passing end of a struck search whose full bracket fails at both ends,
    # just short of the 2 ns at which the data is settled
    variable wide     1.95e-9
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
    # A resized copy takes the axes of its original, whose role table it has
    set axes [ed::kit::axes $kit [dict get $cell table name]]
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
# Task groups
# ----------------------------------------------------------------------------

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

# Criterion at one data offset from the clock edge. A transient that ngspice
# stops for want of convergence is run once more with the offset 0.01 ps
# larger, well inside the 0.25 ps of a search, because such a stop comes from
# where the data edge falls against the other breakpoints. A second stop
# fails the search.
proc ed::contour::judge {context bench offset} {
    if {[catch {point_delay $context $bench $offset} measures options]} {
        if {![string match "ngspice did not converge*" $measures]} {
            return -options $options $measures
        }
        set measures [point_delay $context $bench [expr {$offset + 0.01e-12}]]
    }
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
