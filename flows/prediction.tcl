# ----------------------------------------------------------------------------
# prediction.tcl  ed::predict against the ngspice node voltage
# ----------------------------------------------------------------------------
# Run as the predict bench of signoff/edgestrike_device.toml, or by hand as
# bin/edgestrike flows/prediction.tcl ?-jobs N?

# Hits as {charge t_skew diffusion}. The late 20 fC hits on the n diffusion
# and the 30 fC hit on the p diffusion carry the node past the trip voltage,
# out of the domain.
set points {
    {5f   50p n}  {5f  100p n}  {5f  150p n}
    {10f  50p n}  {10f 100p n}  {10f 150p n}
    {20f  50p n}  {20f 100p n}  {20f 150p n}
    {5f   50p p}  {5f  100p p}  {5f  150p p}
    {10f  50p p}  {10f 100p p}  {10f 150p p}
    {20f  50p p}  {20f 100p p}  {20f 150p p}
    {30f 100p p}
}

set options [ed::util::options $argv [dict create jobs 2] flows/prediction.tcl]
set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
set vdd [dict get $kit vdd]

# Bound of the locked spec row, for the lines that name misses
set limits [ed::util::readfile [file join $::ed::root signoff edgestrike_device.limits.toml]]
if {![regexp {figure\s*=\s*"predict\.worst_mv"\s*\n\s*max\s*=\s*([0-9.]+)} $limits -> bound]} {
    ed::util::fail "signoff/edgestrike_device.limits.toml holds no max for predict.worst_mv"
}
set bound [expr {$bound / 1000.0}]

set netlist [ed::extract::bench dfxtp_1 [file join $::ed::root build bench prediction]]
ed::run::configure -jobs [dict get $options jobs]

set cell [ed::cell dfxtp_1 -node auto -kind extracted -netlist $netlist]
set short [dict get $cell short]

# ============================================================================
# Fits, C_node and trip voltage
# ============================================================================

foreach {role type} {master_pd nfet_01v8 master_pu pfet_01v8_hvt} {
    ed::sweep_device $type -from-cell $short -inst $role
    set fit [ed::fit shichman -vds linear]
    puts [format "fit %-9s k %.4g A/V^2  Vth %.4f V  points %d  residual %.3g A" $role \
        [dict get $fit k] [dict get $fit Vth] [dict get $fit points] [dict get $fit residual]]
}
ed::run::shutdown

set capacitance [ed::node_capacitance::check $short]
puts [format "C_node %s by charge %.4f fF, by ac susceptance %.4f fF, ratio %.4f" [dict get $cell node] \
    [expr {[dict get $capacitance charge] * 1e15}] [expr {[dict get $capacitance ac] * 1e15}] \
    [dict get $capacitance ratio]]
set trip [ed::predict::trip $short]
puts [format "trip voltage %.4f V (%.3f of the supply)" $trip [expr {$trip / $vdd}]]

# ============================================================================
# Points
# ============================================================================

set setup [ed::predict::setup $short]
array unset ed::predict::found
foreach point $points {
    lassign $point charge tskew diff
    set strike [ed::predict::strike [list -tskew $tskew -q $charge -diff $diff] flows/prediction.tcl]
    ed::run::task [list ::ed::predict::gather $point [list ::ed::predict::transient $setup $strike]]
}
ed::predict::finish

# The domain is judged on the model's own excursion, before any comparison
set results {}
foreach point $points {
    lassign $point charge tskew diff
    set predicted [ed::predict $short -tskew $tskew -q $charge -diff $diff]
    set simulated $ed::predict::found($point)
    set error [expr {[dict get $predicted voltage] - [dict get $simulated voltage]}]
    set distance [expr {$diff eq "n" ? $vdd - $trip : $trip}]
    set inside [expr {[dict get $predicted excursion] < $distance}]
    lappend results [dict create diff $diff charge [dict get $predicted charge] \
        tskew [dict get $predicted tskew] predicted [dict get $predicted voltage] \
        simulated [dict get $simulated voltage] error $error \
        excursion [dict get $predicted excursion] reached [dict get $simulated excursion] inside $inside]
}

proc describe {short result} {
    format "%s %s %4.1f fC %5.1f ps" $short [dict get $result diff] \
        [expr {[dict get $result charge] * 1e15}] [expr {[dict get $result tskew] * 1e12}]
}

foreach result $results {
    puts [format "%s  predicted %.4f V  ngspice %.4f V  error %7.1f mV  excursion %.4f V (ngspice %.4f V)  %s" \
        [describe $short $result] [dict get $result predicted] [dict get $result simulated] \
        [expr {[dict get $result error] * 1e3}] [dict get $result excursion] [dict get $result reached] \
        [expr {[dict get $result inside] ? "inside" : "outside"}]]
}

# ============================================================================
# Figure and misses
# ============================================================================

set worst ""
foreach result $results {
    if {[dict get $result inside]} {
        set size [expr {abs([dict get $result error])}]
        if {$worst eq "" || $size > $worst} {
            set worst $size
        }
    }
}
if {$worst eq ""} {
    ed::util::fail "no point of the list lies inside the domain of the one-node model"
}
puts [format "worst_mv = %.1f" [expr {$worst * 1e3}]]

foreach result $results {
    if {![dict get $result inside]} {
        puts [format "miss: %s error %.1f mV, outside the domain (the model carries the node past the trip voltage %.4f V)" \
            [describe $short $result] [expr {[dict get $result error] * 1e3}] $trip]
    } elseif {abs([dict get $result error]) > $bound} {
        puts [format "miss: %s error %.1f mV, over %g mV inside the domain" \
            [describe $short $result] [expr {[dict get $result error] * 1e3}] [expr {$bound * 1e3}]]
    }
}

# Points of each diffusion in order of the ngspice excursion, up to the
# first that misses
foreach diff {n p} {
    set chosen [lmap result $results {
        expr {[dict get $result diff] eq $diff ? $result : [continue]}
    }]
    set ordered [lsort -command {apply {{a b} {
        expr {[dict get $a reached] < [dict get $b reached] ? -1 : [dict get $a reached] > [dict get $b reached]}
    }}} $chosen]
    set held ""
    foreach result $ordered {
        if {abs([dict get $result error]) > $bound} {
            break
        }
        set held [dict get $result reached]
    }
    if {$held eq ""} {
        puts [format "On the %s diffusion the one-node model held within %g mV at no point." $diff [expr {$bound * 1e3}]]
    } else {
        puts [format "On the %s diffusion the one-node model held within %g mV up to a node excursion of %.4f V in ngspice." \
            $diff [expr {$bound * 1e3}] $held]
    }
}
