# ----------------------------------------------------------------------------
# predict.tcl  KCL model of the struck node
# ----------------------------------------------------------------------------
namespace eval ed::predict {
    variable models     {shichman}
    variable diffusions {n p}
    variable fewest     10

    # Node source ramps
    variable ramp       100e-12
    variable swing      0.2
    variable start      50e-12
    variable follow     1e-3
    variable frequency  1e9

    # Simulated hits: settled time before the hit, clock slew, and how far
    # the node may sit from its rail before the hit
    variable lead       100e-12
    variable slew       10e-12
    variable drift      0.05

    variable found
    array set found {}
}

namespace eval ed::node_capacitance {}

# ============================================================================
# Held cell
# ============================================================================

# Kit, cell, testbench context and the decks of one loaded cell. Node decks
# are keyed by the stored level, struck decks by the diffusion.
proc ed::predict::setup {name} {
    set kit [ed::util::state kit]
    set cell [ed::contour::loaded $name]
    if {[dict get $cell table clock edge] ne "rise"} {
        ed::util::fail "[dict get $cell short] is clocked on a falling edge; the node decks hold a rising-edge cell only"
    }
    set context [ed::contour::context $kit $cell {pushout 0.1 constraint_load 1.7e-15 settled 2e-9}]
    set vdd [dict get $kit vdd]
    set node [dict get $cell node]
    set inverter [inverter $cell]

    set decks [dict create]
    set struck [dict create]
    foreach stored {1 0} {
        set data [data_level $cell $stored]
        set values [ed::contour::deck_values $kit $cell $context $data $data]
        dict set values CLOCK  0
        dict set values DATA   [expr {$data * $vdd}]
        dict set values NODE   $node
        dict set values LEVEL  [expr {$stored * $vdd}]
        dict set values LOOP   [dict get $inverter output]
        dict set values POINT  ""
        dict set decks $stored [ed::deck::fill node_held $values]

        set diff [expr {$stored ? "n" : "p"}]
        set values [ed::contour::deck_values $kit $cell $context $data $data]
        dict set values CLOCK0 0
        dict set values DATA0  [expr {$data * $vdd}]
        dict set values SIDE   ""
        dict set values HIT    "Ihit x1.$node 0 PWL(0 0 1 0)"
        dict set values POINT  ""
        dict set values PROBES " v(x1.$node)"
        dict set struck $diff [ed::deck::fill ff_timing $values]
    }
    dict create kit $kit cell $cell context $context vdd $vdd node $node \
        inverter $inverter decks $decks struck $struck
}

# Data level that leaves STORED on the struck node with the clock low
proc ed::predict::data_level {cell stored} {
    set node [dict get $cell node]
    dict for {net expression} [dict get $cell levels] {
        if {[ed::util::netkey $net] ne [ed::util::netkey $node]} {
            continue
        }
        switch -- $expression {
            D  {return $stored}
            !D {return [expr {!$stored}]}
        }
        ed::util::fail "struck node $node of [dict get $cell short] holds $expression before the edge, not D or !D, so no data level sets it"
    }
    ed::util::fail "the role table of [dict get $cell short] gives no level for the struck node $node"
}

# The inverter that the struck node drives inside the master loop: an n and
# a p device gated by the node, each from its own rail to one output that
# gates a device within two diffusion steps of the node
proc ed::predict::inverter {cell} {
    lassign [ed::device::supplies $cell] power ground
    set rails [concat $power $ground]
    set node [ed::util::netkey [dict get $cell node]]

    # Pull-up and pull-down devices by output
    set halves [dict create]
    set spelled [dict create]
    foreach device [dict get $cell devices] {
        if {[ed::util::netkey [dict get $device gate]] ne $node} {
            continue
        }
        set family [dict get $device family]
        if {[string match *nfet* $family]} {
            set type n
            set rail $ground
        } elseif {[string match *pfet* $family]} {
            set type p
            set rail $power
        } else {
            continue
        }
        set drain [ed::util::netkey [dict get $device drain]]
        set source [ed::util::netkey [dict get $device source]]
        if {$source in $rail && $drain ni $rails} {
            set output [dict get $device drain]
        } elseif {$drain in $rail && $source ni $rails} {
            set output [dict get $device source]
        } else {
            continue
        }
        dict set spelled [ed::util::netkey $output] $output
        dict lappend halves [ed::util::netkey $output] [list $type [dict get $device name]]
    }

    # Nets within two diffusion steps of the node
    set near [list $node]
    for {set round 0} {$round < 2} {incr round} {
        set reached $near
        foreach device [dict get $cell devices] {
            set pair [list [ed::util::netkey [dict get $device drain]] [ed::util::netkey [dict get $device source]]]
            foreach {a b} [list {*}$pair {*}[lreverse $pair]] {
                if {$a in $near && $b ni $rails && $b ni $reached} {
                    lappend reached $b
                }
            }
        }
        set near $reached
    }

    set found {}
    dict for {output members} $halves {
        set types [lsort -unique [lmap member $members {lindex $member 0}]]
        if {$types ne {n p}} {
            continue
        }
        foreach device [dict get $cell devices] {
            if {[ed::util::netkey [dict get $device gate]] ne $output} {
                continue
            }
            if {[ed::util::netkey [dict get $device drain]] in $near || [ed::util::netkey [dict get $device source]] in $near} {
                lappend found [dict create output [dict get $spelled $output] \
                    devices [lmap member $members {lindex $member 1}]]
                break
            }
        }
    }
    if {[llength $found] != 1} {
        set outputs [lmap item $found {dict get $item output}]
        ed::util::fail "struck node [dict get $cell node] of [dict get $cell short] drives [llength $found] inverters inside its loop ([join $outputs {, }]); the trip voltage needs exactly one"
    }
    return [lindex $found 0]
}

# ============================================================================
# Tasks
# ============================================================================

proc ed::predict::gather {key script} {
    variable found
    set found($key) [ed::progress::job 0 1 [list uplevel #0 $script]]
}

proc ed::predict::finish {} {
    try {
        ed::run::wait
    } finally {
        ed::run::shutdown
    }
}

proc ed::predict::measured {measures names what} {
    foreach name $names {
        if {![dict exists $measures $name] || [dict get $measures $name] eq "failed"} {
            ed::util::fail "$what: the $name measure failed"
        }
    }
}

# ============================================================================
# Node capacitance
# ============================================================================

# Charge drawn by the node source over one ramp of SPAN away from the stored
# level. The restoring path conducts throughout, so the charge holds C dV
# plus that current over the ramp.
proc ed::predict::ramp_charge {setup stored span} {
    variable start
    variable swing
    variable follow
    set vdd [dict get $setup vdd]
    set node [dict get $setup node]
    set level [expr {$stored * $vdd}]
    set target [expr {$stored ? $level - $swing : $level + $swing}]
    set end [expr {$start + $span}]
    set stop [expr {$end + 0.1 * $span}]
    set commands [join [list \
        "alter @vnode\[pwl\] = [ed::contour::pwl [list 0 $level $start $level $end $target [expr {$end + $span}] $target]]" \
        "tran [format %.6e [expr {$span / 200.0}]] [format %.6e $stop] 0 [format %.6e [expr {$span / 100.0}]]" \
        "meas tran charge integ i(vnode) from=[format %.6e $start] to=[format %.6e $end]" \
        "meas tran reached find v(x1.$node) at=[format %.6e $end]"] \n]
    set what [format "ramp of %s from %g V over %g ps" $node $level [expr {$span * 1e12}]]
    set measures [ed::run::simulate [dict get $setup decks $stored] $commands]
    measured $measures {charge reached} $what
    if {abs([dict get $measures reached] - $target) > $follow} {
        ed::util::fail [format "%s: the node reaches %.4f V, not the source's %.4f V, so the ramp did not settle" \
            $what [dict get $measures reached] $target]
    }
    # A falling node pushes current into the source
    set charge [expr {$stored ? [dict get $measures charge] : -[dict get $measures charge]}]
    if {$charge <= 0} {
        ed::util::fail [format "%s: the source draws %.4g C, which is not positive" $what $charge]
    }
    return $charge
}

# Small-signal capacitance at the held operating point
proc ed::predict::susceptance {setup stored} {
    variable frequency
    set commands [join [list \
        "ac lin 1 [format %g $frequency] [format %g $frequency]" \
        "let bnode = -imag(i(vnode))" \
        "print bnode"] \n]
    set what "small-signal admittance of [dict get $setup node] at level $stored"
    set measures [ed::run::simulate [dict get $setup decks $stored] $commands]
    measured $measures bnode $what
    set capacitance [expr {[dict get $measures bnode] / (2.0 * acos(-1) * $frequency)}]
    if {$capacitance <= 0} {
        ed::util::fail [format "%s: the susceptance gives %.4g F, which is not positive" $what $capacitance]
    }
    return $capacitance
}

proc ed::node_capacitance {name args} {
    set options [ed::node_capacitance::configure $args ed::node_capacitance]
    dict get [ed::node_capacitance::run $name $options 0] charge
}

# Charge and ac capacitance of the struck node with their ratio
proc ed::node_capacitance::check {name args} {
    set options [configure $args ed::node_capacitance::check]
    run $name $options 1
}

proc ed::node_capacitance::configure {arguments command} {
    set options [ed::util::options $arguments [dict create ramp $::ed::predict::ramp] $command]
    set ramp [ed::util::value [dict get $options ramp] -ramp]
    if {$ramp <= 0} {
        ed::util::fail "$command: -ramp must be positive, got [dict get $options ramp]"
    }
    dict set options ramp [ed::util::quantity [dict get $options ramp] slew "$command: -ramp"]
    return $options
}

# C = (2 Q_T - Q_2T) / dV at each stored level, and C_node their mean
proc ed::node_capacitance::run {name options ac} {
    variable ::ed::predict::found
    variable ::ed::predict::swing
    array unset found
    set setup [ed::predict::setup $name]
    set ramp [dict get $options ramp]
    foreach stored {1 0} {
        foreach span [list $ramp [expr {2.0 * $ramp}]] {
            ed::run::task [list ::ed::predict::gather [list charge $stored $span] \
                [list ::ed::predict::ramp_charge $setup $stored $span]]
        }
        if {$ac} {
            ed::run::task [list ::ed::predict::gather [list ac $stored] \
                [list ::ed::predict::susceptance $setup $stored]]
        }
    }
    ed::predict::finish

    set full [dict get $setup cell name]
    set levels [dict create]
    foreach stored {1 0} {
        set single $found([list charge $stored $ramp])
        set double $found([list charge $stored [expr {2.0 * $ramp}]])
        set capacitance [expr {(2.0 * $single - $double) / $swing}]
        if {$capacitance <= 0} {
            ed::util::fail [format "C_node of %s at level %d: the ramps draw %.4g C and %.4g C, which give no positive capacitance" \
                $full $stored $single $double]
        }
        dict set levels $stored [dict create charge $capacitance q_ramp $single q_double $double]
        if {$ac} {
            dict set levels $stored ac $found([list ac $stored])
        }
    }
    set charge [expr {([dict get $levels 1 charge] + [dict get $levels 0 charge]) / 2.0}]

    if {[catch {ed::util::state cnode} stored]} {
        set stored [dict create]
    }
    dict set stored $full $charge
    ed::util::setstate cnode $stored

    set result [dict create cell $full kind [dict get $setup cell kind] ramp $ramp charge $charge levels $levels]
    if {$ac} {
        set susceptance [expr {([dict get $levels 1 ac] + [dict get $levels 0 ac]) / 2.0}]
        dict set result ac $susceptance
        dict set result ratio [expr {$charge / $susceptance}]
    }
    return $result
}

# ============================================================================
# Trip voltage
# ============================================================================

# Input of the storage inverter at which its output crosses half the supply,
# from a DC sweep of the node source with the clock low
proc ed::predict::trip {name} {
    variable found
    array unset found
    set setup [setup $name]
    ed::run::task [list ::ed::predict::gather trip [list ::ed::predict::sweep $setup]]
    finish
    set full [dict get $setup cell name]
    if {[catch {ed::util::state trip} trips]} {
        set trips [dict create]
    }
    dict set trips $full $found(trip)
    ed::util::setstate trip $trips
    return $found(trip)
}

proc ed::predict::sweep {setup} {
    set vdd [dict get $setup vdd]
    set node [dict get $setup node]
    set output [dict get $setup inverter output]
    set half [expr {$vdd / 2.0}]
    set commands [join [list \
        "dc vnode 0 $vdd 1m" \
        "meas dc trip find v(x1.$node) when v(x1.$output)=$half fall=1" \
        "meas dc top max v(x1.$output)" \
        "meas dc bottom min v(x1.$output)"] \n]
    set what "trip voltage of the inverter from $node to $output"
    set measures [ed::run::simulate [dict get $setup decks 1] $commands]
    measured $measures {top bottom} $what
    if {[dict get $measures trip] eq "failed"} {
        ed::util::fail [format "%s: the output spans %.3f V to %.3f V and never falls through %.3f V" \
            $what [dict get $measures bottom] [dict get $measures top] $half]
    }
    return [dict get $measures trip]
}

# ============================================================================
# Euler model
# ============================================================================

# Shichman-Hodges current of the restoring path at the overdrive Vgs - Vth,
# linear below Vds = Vgs - Vth and saturated above. A node past its rail
# takes the current of the mirrored bias with its sign turned.
proc ed::predict::restore {k overdrive drain} {
    if {$overdrive <= 0} {
        return 0.0
    }
    set sign [expr {$drain < 0 ? -1.0 : 1.0}]
    set drain [expr {abs($drain)}]
    if {$drain < $overdrive} {
        return [expr {$sign * $k * ($overdrive * $drain - $drain * $drain / 2.0)}]
    }
    return [expr {$sign * $k * $overdrive * $overdrive / 2.0}]
}

# KCL of the struck node as in Analysis and Optimization of Sequential
# Circuit Elements to Combat Single-Event Timing Upsets, section III.A,
# equations 2 and 3, C dV/dt = I_hit(t - t_hit) - I_restore(V), by forward
# Euler from the stored level at the hit to the clock edge in STEPS steps.
# The restoring current carries the saturated form as well, because a large
# hit takes Vds past Vgs - Vth.
proc ed::predict::euler {capacitance k vth vdd diff charge tau tskew steps} {
    set stored [expr {$diff eq "n" ? double($vdd) : 0.0}]
    set sign [expr {$diff eq "n" ? -1.0 : 1.0}]
    set overdrive [expr {$vdd - $vth}]
    set step [expr {double($tskew) / $steps}]
    set voltage $stored
    set excursion 0.0
    set peak 0.0
    for {set index 0} {$index < $steps} {incr index} {
        set time [expr {$index * $step}]
        set drain [expr {$diff eq "n" ? $vdd - $voltage : $voltage}]
        set current [expr {[ed::strike::pulse $charge $tau $time] - [restore $k $overdrive $drain]}]
        set voltage [expr {$voltage + $sign * $step * $current / $capacitance}]
        if {abs($voltage - $stored) > $excursion} {
            set excursion [expr {abs($voltage - $stored)}]
            set peak [expr {$time + $step}]
        }
    }
    dict create voltage $voltage excursion $excursion peak $peak stored $stored step $step
}

proc ed::predict {name args} {
    variable ::ed::predict::models
    variable ::ed::predict::fewest
    set defaults {tskew {} q {} diff {} tau {} steps 2000 model shichman}
    set options [ed::util::options $args $defaults ed::predict]
    set full [ed::util::fullname $name]

    # Inputs, with the diffusion and tau of the session strike unless given
    set model [ed::util::oneof [dict get $options model] $models model]
    set hit {}
    dict for {key value} [dict remove $options steps model] {
        lappend hit -$key $value
    }
    set strike [ed::predict::strike $hit ed::predict]
    foreach key {tskew charge tau diff} {
        set $key [dict get $strike $key]
    }
    set steps [dict get $options steps]
    if {![string is integer -strict $steps]} {
        ed::util::fail "ed::predict: -steps takes a whole number, got '$steps'"
    }
    if {$steps < $fewest} {
        ed::util::fail "ed::predict: $steps steps are fewer than the least of $fewest"
    }

    # Session state
    set vdd [dict get [ed::util::state kit] vdd]
    set role [expr {$diff eq "n" ? "master_pu" : "master_pd"}]
    ed::predict::complete $full $role $model
    set fit [ed::predict::fit $full $role $model]
    if {[catch {ed::util::state cnode} capacitances] || ![dict exists $capacitances $full]} {
        ed::util::fail "ed::predict: no C_node of $full is loaded; run ed::node_capacitance [ed::util::shortname $full] first"
    }
    set capacitance [dict get $capacitances $full]
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        ed::util::fail "ed::predict: C_node of $full is '$capacitance', not a positive capacitance"
    }

    set result [ed::predict::euler $capacitance [dict get $fit k] [dict get $fit Vth] $vdd $diff \
        $charge $tau $tskew $steps]
    dict merge $result [dict create cell $full diff $diff role $role model $model \
        capacitance $capacitance k [dict get $fit k] Vth [dict get $fit Vth] \
        charge $charge tau $tau tskew $tskew steps $steps]
}

# Diffusion given, else that of the session strike, else n
proc ed::predict::diffusion {given} {
    variable diffusions
    if {$given ne ""} {
        return [ed::util::oneof $given $diffusions diffusion]
    }
    if {[catch {ed::util::state strike} strike]} {
        return n
    }
    set held [dict get $strike diff]
    if {[llength $held] != 1} {
        ed::util::fail "ed::predict: the session strike holds the diffusions [join $held { and }]; give -diff with one of [join $diffusions {, }]"
    }
    return $held
}

# A restoring path without a fit is swept and fitted with the defaults, and
# a cell without C_node has it measured, each said in one line
proc ed::predict::complete {full role model} {
    set short [ed::util::shortname $full]
    if {[catch {ed::util::state fits} fits] || ![dict exists $fits $role]} {
        set cell [ed::contour::loaded $full]
        set family [dict get [ed::device::path $cell $role] family]
        puts "ed::predict: no fit of $role yet, so ed::sweep_device $family -from-cell $short -inst $role and ed::fit $model -vds linear run first"
        ed::sweep_device $family -from-cell $short -inst $role
        ed::fit $model -vds linear
    }
    if {[catch {ed::util::state cnode} capacitances] || ![dict exists $capacitances $full]} {
        ed::contour::loaded $full
        puts "ed::predict: no C_node of $short yet, so ed::node_capacitance $short runs first"
        ed::node_capacitance $short
    }
}

# Fit of ROLE for the cell, as ed::fit leaves it in the session
proc ed::predict::fit {full role model} {
    if {[catch {ed::util::state fits} fits] || ![dict exists $fits $role]} {
        ed::util::fail "ed::predict: no fit of $role is loaded; run ed::sweep_device and ed::fit $model -vds linear on $role first"
    }
    set fit [dict get $fits $role]
    foreach key {model k Vth} {
        if {![dict exists $fit $key]} {
            ed::util::fail "ed::predict: the fit of $role has no $key"
        }
    }
    if {[dict get $fit model] ne $model} {
        ed::util::fail "ed::predict: the fit of $role is a [dict get $fit model] fit, not $model"
    }
    if {[dict exists $fit role] && [dict get $fit role] ne $role} {
        ed::util::fail "ed::predict: the fit stored under $role is of [dict get $fit role]"
    }
    if {[dict exists $fit cell] && [ed::util::fullname [dict get $fit cell]] ne $full} {
        ed::util::fail "ed::predict: the fit of $role is of [dict get $fit cell], not $full"
    }
    if {[dict exists $fit kind] && ![catch {ed::contour::loaded $full} cell]
            && [dict get $fit kind] ne [dict get $cell kind]} {
        ed::util::fail "ed::predict: the fit of $role is of the [dict get $fit kind] netlist, but the $full loaded is [dict get $cell kind]"
    }
    foreach key {k Vth} {
        if {![string is double -strict [dict get $fit $key]]} {
            ed::util::fail "ed::predict: $key of the $role fit is '[dict get $fit $key]', not a number"
        }
    }
    if {[dict get $fit k] < 0} {
        ed::util::fail "ed::predict: k of the $role fit is negative ([dict get $fit k] A/V^2)"
    }
    return $fit
}

# ============================================================================
# Simulated hit
# ============================================================================

# V(node) at the clock edge from ngspice, with the data held at the level
# that stores the attacked value and the clock low until its edge
proc ed::predict::simulated {name args} {
    variable found
    set strike [strike $args ed::predict::simulated]
    array unset found
    set setup [setup $name]
    ed::run::task [list ::ed::predict::gather hit [list ::ed::predict::transient $setup $strike]]
    finish
    return $found(hit)
}

proc ed::predict::strike {arguments command} {
    set options [ed::util::options $arguments {tskew {} q {} diff {} tau {}} $command]
    foreach key {tskew q} {
        if {[dict get $options $key] eq ""} {
            ed::util::fail "$command: -$key is required"
        }
    }
    dict set options diff [diffusion [dict get $options diff]]
    if {[dict get $options tau] eq ""} {
        dict set options tau [ed::liberty::tau]
    }
    set tskew [ed::util::value [dict get $options tskew] t_skew]
    if {$tskew <= 0} {
        ed::util::fail "$command: t_skew [dict get $options tskew] is not positive; the hit must land before the clock edge"
    }
    set tskew [ed::util::quantity [dict get $options tskew] tskew "$command: -tskew"]
    set strike [ed::contour::checked_strike [dict create charge [dict get $options q] \
        tau [dict get $options tau] tskew $tskew diff [dict get $options diff]]]
    return $strike
}

# One transient of a checked strike; runs inside a task
proc ed::predict::transient {setup strike} {
    variable lead
    variable slew
    variable drift
    set context [dict get $setup context]
    set vdd [dict get $setup vdd]
    set node [dict get $setup node]
    set diff [dict get $strike diff]
    set hit $lead
    set edge [expr {$hit + [dict get $strike tskew]}]
    set stop [expr {$edge + 20e-12}]
    set clock [ed::contour::clock_edge $context $edge $slew]
    set current [ed::strike::vector $node [dict get $strike charge] [dict get $strike tau] $hit $diff]
    set extreme [expr {$diff eq "n" ? "min" : "max"}]
    set commands [join [list \
        "alter @vclk\[pwl\] = [ed::contour::pwl $clock]" \
        "alter @ihit\[pwl\] = [ed::contour::pwl $current]" \
        "tran 0.5p [format %.6e $stop] 0 1p" \
        "meas tran before find v(x1.$node) at=[format %.6e $hit]" \
        "meas tran edge find v(x1.$node) at=[format %.6e $edge]" \
        "meas tran extreme $extreme v(x1.$node) from=[format %.6e $hit] to=[format %.6e $edge]"] \n]
    set what [format "%s %g fC %s hit at t_skew %g ps" [dict get $setup cell short] \
        [expr {[dict get $strike charge] * 1e15}] $diff [expr {[dict get $strike tskew] * 1e12}]]
    set measures [ed::run::simulate [dict get $setup struck $diff] $commands]
    measured $measures {before edge extreme} $what
    set stored [expr {$diff eq "n" ? $vdd : 0.0}]
    set before [dict get $measures before]
    if {abs($before - $stored) > $drift * $vdd} {
        ed::util::fail [format "%s: the node sits at %.3f V before the hit, not at its stored %.3f V" $what $before $stored]
    }
    dict create voltage [dict get $measures edge] \
        excursion [expr {abs([dict get $measures extreme] - $before)}] \
        stored $before
}
