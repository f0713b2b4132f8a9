# ----------------------------------------------------------------------------
# predict.test  KCL model of the struck node, C_node and trip voltage
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set ed::cache::dir [file join [scratch predict] cache]
set ed::cell::folder [file join [scratch predict_netlists] netlists]
ed::run::configure -jobs 2
set kit [ed::kit sky130A]
set vdd [dict get $kit vdd]
set full sky130_fd_sc_hd__dfxtp_1

# Synthetic fits and capacitance
proc synthetic {pu pd {capacitance 4e-15}} {
    set fits [dict create]
    foreach role {master_pu master_pd} values [list $pu $pd] {
        lassign $values k vth
        dict set fits $role [dict create model shichman role $role k $k Vth $vth cell dfxtp_1]
    }
    ed::util::setstate fits $fits
    ed::util::setstate cnode [dict create $::full $capacitance]
}

proc voltage {args} {
    dict get [ed::predict dfxtp_1 {*}$args] voltage
}

# ============================================================================
# Euler against hand calculations
# ============================================================================

# With k = 0 the node moves by the whole pulse charge over C. Twenty tau
# leave a tail of the pulse below 1e-8 of Q.
test predict-1 {with no restoring current the node moves by Q/C} -body {
    synthetic {0 0.5} {0 0.5}
    set moved [expr {1e-15 / 4e-15}]
    set fall [expr {$vdd - [voltage -tskew 1.8n -q 1f -diff n]}]
    set rise [voltage -tskew 1.8n -q 1f -diff p]
    list [expr {abs($fall - $moved) / $moved < 0.01}] [expr {abs($rise - $moved) / $moved < 0.01}]
} -result {1 1}

test predict-2 {with no hit the node stays at its stored level} -body {
    synthetic {1e-4 0.5} {2e-4 0.6}
    set up [ed::predict dfxtp_1 -tskew 150p -q 0 -diff n]
    set down [ed::predict dfxtp_1 -tskew 150p -q 0 -diff p]
    list [dict get $up voltage] [dict get $up excursion] [dict get $down voltage] [dict get $down excursion]
} -result [list $vdd 0.0 0.0 0.0]

# k = 1e-4 A/V^2 at an overdrive of 1 V: 37.5 uA at Vds 0.5 V, 50 uA from
# 1 V up, and the mirrored current past the rail
test predict-3 {restoring current in the linear and saturated regions} -body {
    lmap drain {0.5 0.999999 1.0 1.5 -0.5 0} {
        format %.4g [ed::predict::restore 1e-4 1.0 $drain]
    }
} -result {3.75e-05 5e-05 5e-05 5e-05 -3.75e-05 0}

test predict-4 {an overdrive at or below zero gives no current} -body {
    list [ed::predict::restore 1e-4 0.0 0.5] [ed::predict::restore 1e-4 -0.2 0.5]
} -result {0.0 0.0}

# One fit switched off (Vth above the supply) in each order. The diffusion
# whose fit is off moves by Q/C, the other far less, so a swapped role is
# caught from either side.
test predict-5 {-diff n uses master_pu and -diff p uses master_pd, pull-down off} -body {
    synthetic {2e-4 0.5} {2e-4 2.0}
    set moved [expr {1e-15 / 4e-15}]
    set fall [expr {$vdd - [voltage -tskew 1.8n -q 1f -diff n]}]
    set rise [voltage -tskew 1.8n -q 1f -diff p]
    list [expr {$fall < 0.01 * $moved}] [expr {abs($rise - $moved) / $moved < 0.01}]
} -result {1 1}

test predict-6 {-diff n uses master_pu and -diff p uses master_pd, pull-up off} -body {
    synthetic {2e-4 2.0} {2e-4 0.5}
    set moved [expr {1e-15 / 4e-15}]
    set fall [expr {$vdd - [voltage -tskew 1.8n -q 1f -diff n]}]
    set rise [voltage -tskew 1.8n -q 1f -diff p]
    list [expr {abs($fall - $moved) / $moved < 0.01}] [expr {$rise < 0.01 * $moved}]
} -result {1 1}

test predict-7 {unequal fits: a weaker restoring path leaves a larger excursion} -body {
    synthetic {5e-5 0.7} {3e-4 0.6}
    set n [ed::predict dfxtp_1 -tskew 100p -q 5f -diff n]
    set p [ed::predict dfxtp_1 -tskew 100p -q 5f -diff p]
    list [dict get $n role] [dict get $n k] [dict get $p role] [dict get $p k] \
        [expr {[dict get $n excursion] > [dict get $p excursion]}]
} -result {master_pu 5e-5 master_pd 3e-4 1}

# ============================================================================
# Refused inputs
# ============================================================================

test predict-8 {nine steps are refused and ten accepted} -body {
    synthetic {1e-4 0.5} {2e-4 0.6}
    list [errorof {ed::predict dfxtp_1 -tskew 50p -q 5f -steps 9}] \
        [dict get [ed::predict dfxtp_1 -tskew 50p -q 5f -steps 10] steps]
} -result {{ed::predict: 9 steps are fewer than the least of 10} 10}

test predict-9 {a step count that is not a whole number is refused} -body {
    synthetic {1e-4 0.5} {2e-4 0.6}
    errorof {ed::predict dfxtp_1 -tskew 50p -q 5f -steps 10.5}
} -result {ed::predict: -steps takes a whole number, got '10.5'}

test predict-10 {a negative charge is refused} -body {
    synthetic {1e-4 0.5} {2e-4 0.6}
    errorof {ed::predict dfxtp_1 -tskew 50p -q -5f}
} -match glob -result {charge '-5f' is negative*}

test predict-11 {a tau of zero or below is refused} -body {
    synthetic {1e-4 0.5} {2e-4 0.6}
    list [errorof {ed::predict dfxtp_1 -tskew 50p -q 5f -tau 0}] \
        [errorof {ed::predict dfxtp_1 -tskew 50p -q 5f -tau -90p}]
} -result {{tau '0' is not positive} {tau '-90p' is not positive}}

test predict-12 {no fit of the restoring role and no cell to fit it on is refused, naming ed::cell} -body {
    synthetic {1e-4 0.5} {2e-4 0.6}
    ed::util::setstate fits [dict remove [ed::util::state fits] master_pu]
    list [errorof {ed::predict dfxtp_1 -tskew 50p -q 5f -diff n}] \
        [dict exists [ed::predict dfxtp_1 -tskew 50p -q 5f -diff p] voltage]
} -result {{no cells loaded; run ed::cell first} 1}

test predict-13 {no C_node of the cell and no cell to measure it on is refused, naming ed::cell} -body {
    synthetic {1e-4 0.5} {2e-4 0.6}
    ed::util::setstate cnode [dict create sky130_fd_sc_hd__dfxtp_2 4e-15]
    errorof {ed::predict dfxtp_1 -tskew 50p -q 5f}
} -result {no cells loaded; run ed::cell first}

test predict-13.1 {the diffusion comes from the session strike unless given} -body {
    synthetic {1e-4 0.5} {2e-4 0.6}
    ed::strike -q {5f} -tskew {0 10p 10p} -diff p
    set fromStrike [dict get [ed::predict dfxtp_1 -tskew 50p -q 5f] role]
    set given [dict get [ed::predict dfxtp_1 -tskew 50p -q 5f -diff n] role]
    ed::strike -q {5f} -tskew {0 10p 10p} -diff n
    set other [dict get [ed::predict dfxtp_1 -tskew 50p -q 5f] role]
    ed::strike -q {5f} -tskew {0 10p 10p} -diff both
    set both [errorof {ed::predict dfxtp_1 -tskew 50p -q 5f}]
    dict unset ::ed::session strike
    set none [dict get [ed::predict dfxtp_1 -tskew 50p -q 5f] role]
    list $fromStrike $given $other $both $none
} -result {master_pd master_pu master_pu {ed::predict: the session strike holds the diffusions n and p; give -diff with one of n, p} master_pu}

test predict-13.2 {tau comes from the session strike unless given} -body {
    synthetic {1e-4 0.5} {2e-4 0.6}
    ed::strike -tau 50p -q {5f} -tskew {0 10p 10p} -diff n
    set fromStrike [dict get [ed::predict dfxtp_1 -tskew 50p -q 5f] tau]
    set given [dict get [ed::predict dfxtp_1 -tskew 50p -q 5f -tau 90p] tau]
    dict unset ::ed::session strike
    list $fromStrike $given [dict get [ed::predict dfxtp_1 -tskew 50p -q 5f] tau]
} -result {5e-11 9e-11 9e-11}

test predict-14 {a hit after the clock edge, an unknown model and an unknown diffusion are refused} -body {
    synthetic {1e-4 0.5} {2e-4 0.6}
    list [errorof {ed::predict dfxtp_1 -tskew -10p -q 5f}] \
        [errorof {ed::predict dfxtp_1 -tskew 50p -q 5f -model path}] \
        [errorof {ed::predict dfxtp_1 -tskew 50p -q 5f -diff both}]
} -result {{ed::predict: t_skew -10p is not positive; the hit must land before the clock edge} {unknown model 'path'; accepted: shichman} {unknown diffusion 'both'; accepted: n, p}}

test predict-15 {a fit of another cell is refused} -body {
    synthetic {1e-4 0.5} {2e-4 0.6}
    set fits [ed::util::state fits]
    dict set fits master_pu cell dfxtp_2
    ed::util::setstate fits $fits
    errorof {ed::predict dfxtp_1 -tskew 50p -q 5f -diff n}
} -result {ed::predict: the fit of master_pu is of dfxtp_2, not sky130_fd_sc_hd__dfxtp_1}

test predict-16 {a ramp of zero is refused before any simulation} -body {
    errorof {ed::node_capacitance dfxtp_1 -ramp 0}
} -result {ed::node_capacitance: -ramp must be positive, got 0}

# ============================================================================
# Simulated, extracted dfxtp_1
# ============================================================================

set cell [ed::cell dfxtp_1 -node auto -kind extracted -netlist [ed::extract::run dfxtp_1]]

test predict-17 {C_node by charge lies within 10% of the ac susceptance} -body {
    set check [ed::node_capacitance::check dfxtp_1]
    set stored [dict get [ed::util::state cnode] $full]
    list [expr {abs([dict get $check ratio] - 1.0) <= 0.1}] \
        [expr {$stored == [dict get $check charge]}] \
        [expr {[dict get $check charge] > 1e-15 && [dict get $check charge] < 20e-15}]
} -result {1 1 1}

test predict-18 {the trip voltage of the storage inverter lies between 0.3 and 0.7 of the supply} -body {
    set trip [ed::predict::trip dfxtp_1]
    list [dict get [ed::predict::inverter $cell] output] \
        [expr {$trip > 0.3 * $vdd && $trip < 0.7 * $vdd}]
} -result {a_634_159# 1}

# 5 fC on the n diffusion 50 ps before the edge leaves the node well above
# the trip voltage, inside the one-node domain
test predict-19 {the prediction lies within 60 mV of ngspice inside the domain} -body {
    ed::sweep_device pfet_01v8_hvt -from-cell dfxtp_1 -inst master_pu
    ed::fit shichman -vds linear
    ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst master_pd
    ed::fit shichman -vds linear
    set predicted [ed::predict dfxtp_1 -tskew 50p -q 5f -diff n]
    set simulated [ed::predict::simulated dfxtp_1 -tskew 50p -q 5f -diff n]
    set trip [ed::predict::trip dfxtp_1]
    list [expr {$vdd - [dict get $predicted excursion] > $trip}] \
        [expr {abs([dict get $predicted voltage] - [dict get $simulated voltage]) <= 0.060}]
} -result {1 1}

test predict-20 {a missing fit and C_node are made with the defaults, each said in one line} -body {
    set fits [ed::util::state fits]
    ed::util::setstate fits [dict remove $fits master_pu]
    dict unset ::ed::session cnode
    ed::strike -q {10f} -tskew {0 10p 10p} -diff n
    set predicted [ed::predict dfxtp_1 -tskew 50p -q 10f]
    set made [dict get [ed::util::state fits] master_pu]
    list [dict get $predicted role] [dict get $made cell] [dict get $made kind] \
        [expr {abs([dict get $made k] - [dict get $fits master_pu k]) < 1e-12 * [dict get $fits master_pu k] + 1e-15}] \
        [dict exists [ed::util::state cnode] $full]
} -output "ed::predict: no fit of master_pu yet, so ed::sweep_device pfet_01v8_hvt -from-cell dfxtp_1 -inst master_pu and ed::fit shichman -vds linear run first
ed::predict: no C_node of dfxtp_1 yet, so ed::node_capacitance dfxtp_1 runs first
" -result {master_pu dfxtp_1 extracted 1 1}

ed::run::shutdown
cleanupTests
