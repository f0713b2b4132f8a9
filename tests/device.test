# ----------------------------------------------------------------------------
# device.test  restoring-path sweeps, fits and their checks
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set ed::cache::dir [file join [scratch device] cache]
set kit [ed::kit sky130A]
set vdd [dict get $kit vdd]
set plain [ed::cell dfxtp_1]

# Synthetic sweep from known k and Vth, on the default grids unless CHANGES
# gives its own
proc synthetic {k threshold {changes {}}} {
    set sweep [dict create cell dfxtp_1 kind plain role master_pd family nfet_01v8 polarity n \
        vdd $::vdd vgs [ed::device::gatelist {} $::vdd] vds [ed::device::drainlist {} $::vdd] \
        devices {X21 X17 X4}]
    set sweep [dict merge $sweep $changes]
    set model [dict create k $k Vth $threshold]
    if {![dict exists $changes current]} {
        dict set sweep current [lmap gate [dict get $sweep vgs] {
            lmap drain [dict get $sweep vds] {ed::fit::current $model $gate $drain}
        }]
    }
    return $sweep
}

proc near {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# ============================================================================
# Refused inputs
# ============================================================================

test device-1.1 {a type that is not the family of the path's first device is refused} -body {
    list \
        [errorof {ed::sweep_device pfet_01v8_hvt -from-cell dfxtp_1 -inst master_pd}] \
        [errorof {ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst master_pu}] \
        [errorof {ed::sweep_device special_nfet_01v8 -from-cell dfxtp_1 -inst master_pd}]
} -result [list \
    {device type 'pfet_01v8_hvt' is not the family of master_pd, whose first device X21 is nfet_01v8; accepted: nfet_01v8} \
    {device type 'nfet_01v8' is not the family of master_pu, whose first device X5 is pfet_01v8_hvt; accepted: pfet_01v8_hvt} \
    {device type 'special_nfet_01v8' is not the family of master_pd, whose first device X21 is nfet_01v8; accepted: nfet_01v8}]

test device-1.2 {nfet_01v8 passes for a special_nfet_01v8 path, so the range check is reached} -body {
    errorof {ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst M3 -vds {0 2.5 0.1}}
} -result {Vds 2.5 V is outside the supply range 0 to 1.8 V}

test device-1.3 {an unknown role and a role without devices are refused} -body {
    set cells [ed::util::state cells]
    ed::util::setstate cells [dict set cells dfxtp_1 roles master_pd {}]
    set empty [errorof {ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst master_pd}]
    ed::cell dfxtp_1
    list \
        [errorof {ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst slave_pd}] \
        $empty \
        [errorof {ed::sweep_device nfet_01v8 -from-cell dfxtp_2 -inst master_pd}]
} -result [list \
    {unknown role 'slave_pd' of dfxtp_1; accepted: master_pd, master_pu, M1, M2, M3, M4} \
    {role master_pd resolves to no device of dfxtp_1; a path needs at least one} \
    {cell 'dfxtp_2' is not loaded; run ed::cell dfxtp_2 first (loaded: dfxtp_1)}]

test device-1.4 {voltages outside the supply and malformed ranges are refused} -body {
    list \
        [errorof {ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst master_pd -vds {0 1.9 0.02}}] \
        [errorof {ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst master_pd -vds {-0.1 1.8 0.02}}] \
        [errorof {ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst master_pd -vgs {1.0 1.5 2.0}}] \
        [errorof {ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst master_pd -vgs {-0.5 0 0.5}}] \
        [errorof {ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst master_pd -vds {1 0.5 0.02}}] \
        [errorof {ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst master_pd -vds {0 1.8}}] \
        [errorof {ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst master_pd -vgs {1.0 1.2 1.3}}] \
        [errorof {ed::sweep_device nfet_01v8 -from-cell dfxtp_1}]
} -result [list \
    {Vds 1.9 V is outside the supply range 0 to 1.8 V} \
    {Vds -0.1 V is outside the supply range 0 to 1.8 V} \
    {Vgs 2.0 V is outside the supply range 0 to 1.8 V} \
    {Vgs -0.5 V is outside the supply range 0 to 1.8 V} \
    {-vds end 0.5 V is not above its start 1.0 V} \
    {-vds '0 1.8' needs three values: from to step} \
    {-vgs {1.0 1.2 1.3} must rise in equal steps} \
    {ed::sweep_device needs -inst}]

test device-1.5 {default grids: vdd/2 to vdd by 0.1 V, 0 to vdd by 7.5 mV} -body {
    set vgs [ed::device::gatelist {} $vdd]
    set vds [ed::device::drainlist {} $vdd]
    list $vgs [llength $vds] [lindex $vds 1] [lindex $vds end] [ed::device::dcline $vgs $vds]
} -result {{0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8} 241 0.0075 1.8 {dc vnode 0 1.8 0.0075 vgate 0.9 1.8 0.1}}

test device-1.6 {a fit with too few points, an unknown model word or region is refused} -body {
    ed::util::setstate sweep [synthetic 2e-4 0.45 {vgs {1.5 1.8} vds {0 0.02 0.04}
        current {{0 1e-6 2e-6} {0 2e-6 4e-6}}}]
    list \
        [errorof {ed::fit shichman -vds linear}] \
        [errorof {ed::fit gummel -vds linear}] \
        [errorof {ed::fit shichman -vds saturation}] \
        [errorof {ed::fit shichman -region linear}]
} -result [list \
    {fit of master_pd has 4 points with Vds above 0; at least 5 are needed} \
    {unknown fit model 'gummel'; accepted: shichman} \
    {unknown -vds region 'saturation'; accepted: linear} \
    {ed::fit: unknown option '-region'; accepted: -vds}]

test device-1.7 {a selection that leaves fewer than 5 points is refused} -body {
    ed::util::setstate sweep [synthetic 2e-4 0.45 {vgs {0.5 0.6} vds {0 0.02 0.04 0.06 0.08 0.1}}]
    errorof {ed::fit shichman -vds linear}
} -result {fit of master_pd has 4 points with 0 < Vds <= (Vgs - Vth) / 2 at Vth 0.4500 V; at least 5 are needed}

test device-1.8 {a least residual at the end of the Vth search is refused} -body {
    set sweep [synthetic 2e-4 0.45]
    dict set sweep current [lmap gate [dict get $sweep vgs] {
        set overdrive [expr {$gate - 0.45}]
        lmap drain [dict get $sweep vds] {
            set inner [expr {min($drain, $overdrive)}]
            expr {2e-4 / (1.0 + $overdrive) * ($overdrive * $inner - $inner * $inner / 2.0)}
        }
    }]
    ed::util::setstate sweep $sweep
    errorof {ed::fit shichman -vds linear}
} -result {fit of master_pd finds its least residual at Vth 0.0000 V, the end of the search from 0 to 1.8 V}

# ============================================================================
# Fit against a hand calculation
# ============================================================================

# k = 2e-4 A/V^2 and Vth = 0.45 V. At Vgs 1.8 V and Vds 0.1 V the current
# is 2e-4 * (1.35 * 0.1 - 0.005) = 26 uA. With Vds <= (Vgs - 0.45) / 2 the
# rows from 0.9 V to 1.8 V keep 11, 13, 16, 18, 21, 23, 26, 28, 31 and 33
# points of the 0.02 V grid, 220 in all.
test device-2.1 {synthetic I-V data gives back k and Vth within 0.1%} -body {
    ed::util::setstate sweep [synthetic 2e-4 0.45 [list vds [ed::device::drainlist {0 1.8 0.02} $vdd]]]
    set fit [ed::fit shichman -vds linear]
    list [near [dict get $fit k] 2e-4 1e-3] [near [dict get $fit Vth] 0.45 1e-3] \
        [dict get $fit points] [expr {[dict get $fit residual] < 1e-9}] \
        [format %.4g [ed::fit::current $fit 1.8 0.1]] \
        [expr {[dict get [ed::util::state fits] master_pd] eq $fit}]
} -result {1 1 220 1 2.6e-05 1}

test device-2.2 {the fit does not depend on the order of the sweep} -body {
    set forward [synthetic 3e-5 0.42 {role master_pu family pfet_01v8_hvt polarity p}]
    set backward [dict merge $forward [dict create \
        vgs [lreverse [dict get $forward vgs]] \
        vds [lreverse [dict get $forward vds]] \
        current [lreverse [lmap row [dict get $forward current] {lreverse $row}]]]]
    ed::util::setstate sweep $forward
    set one [ed::fit shichman -vds linear]
    ed::util::setstate sweep $backward
    set two [ed::fit shichman -vds linear]
    list [expr {$one eq $two}] [near [dict get $one k] 3e-5 1e-3] [near [dict get $one Vth] 0.42 1e-3] \
        [dict keys [ed::util::state fits]]
} -result {1 1 1 {master_pd master_pu}}

test device-2.3 {the fitted current is linear below Vgs - Vth, saturated above, zero below threshold} -body {
    set fit {k 2e-4 Vth 0.45}
    lmap point {{1.8 0.1} {1.8 1.35} {1.8 1.7} {0.4 0.5} {1.8 0}} {
        format %.4g [ed::fit::current $fit {*}$point]
    }
} -result {2.6e-05 0.0001823 0.0001823 0 0}

# ============================================================================
# Simulated sweeps
# ============================================================================

# The fit selects its points again from each new Vth until Vth settles. On a
# 0.02 V grid the selection of master_pd alternates between two sets, which
# is why the default grid is 7.5 mV, on which both paths settle.
set grid {0 1.8 0.0075}
set excursions {0.1 0.4 0.6 0.9}

proc characterise {key type role} {
    if {[catch {
        set sweep [ed::sweep_device $type -from-cell dfxtp_1 -inst $role -vds $::grid]
        set fit [ed::fit shichman -vds linear]
        set checks [dict create]
        foreach vds $::excursions {
            dict set checks $vds [ed::fit::check $fit $vds]
        }
        dict create sweep $sweep fit $fit checks $checks
    } result]} {
        set result [dict create error $result]
    }
    set ::found($key) $result
}

proc unsettled {key} {
    set ::found($key) [errorof {
        ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst master_pd -vds {0 1.8 0.02}
        ed::fit shichman -vds linear
    }]
}

ed::run::configure -jobs 2
ed::run::task {characterise plain_pd nfet_01v8 master_pd}
ed::run::task {characterise plain_pu pfet_01v8_hvt master_pu}
ed::run::task {unsettled default_pd}
ed::run::wait

set extracted [ed::extract::run dfxtp_1 [scratch device_extract]]
ed::cell dfxtp_1 -kind extracted -netlist $extracted
ed::run::task {characterise extracted_pd nfet_01v8 master_pd}
ed::run::task {characterise extracted_pu pfet_01v8_hvt master_pu}
ed::run::wait
ed::run::shutdown

# Ratio of fitted to cell current at one excursion, or what went wrong
proc within {key vds} {
    set found $::found($key)
    if {[dict exists $found error]} {
        return "$key: [dict get $found error]"
    }
    set ratio [dict get $found checks $vds ratio]
    if {abs($ratio - 1.0) > 0.10} {
        return [format "%s at Vds %s V: fitted %.4g A, cell %.4g A, ratio %.3f" $key $vds \
            [dict get $found checks $vds fitted] [dict get $found checks $vds cell] $ratio]
    }
    return within
}

test device-3.1 {sweep of master_pd: devices by role, grids and positive currents} -body {
    set sweep [dict get $found(plain_pd) sweep]
    set fit [dict get $found(plain_pd) fit]
    set currents [concat {*}[dict get $sweep current]]
    list [dict get $sweep devices] [dict get $found(extracted_pd) sweep devices] \
        [dict get $sweep vgs] [llength [dict get $sweep vds]] [llength $currents] \
        [expr {[tcl::mathfunc::min {*}$currents] >= 0}] \
        [dict get $fit family] [dict get $fit polarity] [dict get $fit kind] [dict get $found(extracted_pd) fit kind]
} -result {{X21 X17 X4} {X22 X20 X8} {0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8} 241 2410 1 nfet_01v8 n plain extracted}

test device-3.2 {sweep of master_pu is a p path measured from VPWR} -body {
    set sweep [dict get $found(plain_pu) sweep]
    set fit [dict get $found(plain_pu) fit]
    set last [lindex [dict get $sweep current] end]
    list [dict get $sweep devices] [dict get $fit family] [dict get $fit polarity] \
        [expr {[lindex $last end] > [lindex $last 10] && [lindex $last 10] > [lindex $last 1]}] \
        [expr {[dict get $fit Vth] > 0 && [dict get $fit k] > 0}]
} -result {{X5 X4 X17} pfet_01v8_hvt p 1 1}

test device-3.3 {on a 20 mV grid the fit of master_pd does not settle and gives no value} -body {
    set found(default_pd)
} -match glob -result {fit of master_pd did not settle in 10 rounds: *}

test device-4.1 {master_pd on plain dfxtp_1 at Vds 0.1 V within 10% of the cell} -body {
    within plain_pd 0.1
} -result within

test device-4.2 {master_pd on extracted dfxtp_1 at Vds 0.1 V within 10% of the cell} -body {
    within extracted_pd 0.1
} -result within

test device-4.3 {master_pu on plain dfxtp_1 at Vds 0.1 V within 10% of the cell} -body {
    within plain_pu 0.1
} -result within

test device-4.4 {master_pu on extracted dfxtp_1 at Vds 0.1 V within 10% of the cell} -body {
    within extracted_pu 0.1
} -result within

test device-4.5 {both paths within 10% of the cell at excursions of 0.4 to 0.9 V} -body {
    set misses {}
    foreach key {plain_pd plain_pu extracted_pd extracted_pu} {
        foreach vds [lrange $excursions 1 end] {
            set verdict [within $key $vds]
            if {$verdict ne "within"} {
                lappend misses $verdict
            }
        }
    }
    join $misses \n
} -result {}

# ============================================================================
# Kept fit
# ============================================================================

test device-5.1 {fit of the plain netlist as read now within 10% of the kept fit} -body {
    set kept [casedict device_kept_fit]
    set moved {}
    foreach {role key} {master_pd plain_pd master_pu plain_pu} {
        if {[dict exists $found($key) error]} {
            lappend moved "$role: [dict get $found($key) error]"
            continue
        }
        set fit [dict get $found($key) fit]
        foreach name {k Vth} {
            set now [dict get $fit $name]
            set then [dict get $kept $role $name]
            if {![near $now $then 0.10]} {
                lappend moved [format "%s %s %.4g against %.4g kept" $role $name $now $then]
            }
        }
    }
    join $moved \n
} -result {}

cleanupTests
