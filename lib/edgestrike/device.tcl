# ----------------------------------------------------------------------------
# device.tcl  restoring-path sweeps and Shichman-Hodges fit
# ----------------------------------------------------------------------------
namespace eval ed::device {
    variable answer {}
}

namespace eval ed::fit {
    variable settle  1e-4
    variable rounds  10
    variable fewest  5
    variable scan    2000
    variable golden  60
}

# ============================================================================
# Role paths
# ============================================================================

# The devices of a role or alias, rail side first. The rail is the first
# diffusion net of the role's first device in the role table, and the node
# is the far net of its last device.
proc ed::device::path {cell role} {
    set table [dict get $cell table]
    set roles [dict get $cell roles]
    if {![dict exists $roles $role]} {
        ed::util::fail "unknown role '$role' of [dict get $cell short]; accepted: [join [dict keys $roles] {, }]"
    }
    set names [dict get $roles $role]
    if {![llength $names]} {
        ed::util::fail "role $role resolves to no device of [dict get $cell short]; a path needs at least one"
    }
    if {[dict exists $table roles $role]} {
        set specs [dict get $table roles $role]
    } else {
        set specs [list [dict get $table aliases $role]]
    }
    set railkey [ed::util::netkey [lindex [dict get [lindex $specs 0] diff] 0]]
    set nodekey [ed::util::netkey [lindex [dict get [lindex $specs end] diff] 1]]

    # Devices by name
    set devices {}
    foreach name $names {
        set found {}
        foreach device [dict get $cell devices] {
            if {[dict get $device name] eq $name} {
                set found $device
                break
            }
        }
        if {$found eq ""} {
            ed::util::fail "role $role names $name, which is not a device of [dict get $cell short]"
        }
        lappend devices $found
    }

    # Rail-side devices
    set first {}
    set rail ""
    set node ""
    foreach device $devices {
        foreach terminal {drain source} {
            set net [dict get $device $terminal]
            if {[ed::util::netkey $net] eq $railkey} {
                set rail $net
                if {$device ni $first} {
                    lappend first $device
                }
            } elseif {[ed::util::netkey $net] eq $nodekey} {
                set node $net
            }
        }
    }
    if {![llength $first] || $node eq ""} {
        ed::util::fail "role $role of [dict get $cell short] has no device from $railkey to $nodekey"
    }
    set gates [lsort -unique [lmap device $first {dict get $device gate}]]
    set families [lsort -unique [lmap device $first {dict get $device family}]]
    if {[llength $gates] != 1 || [llength $families] != 1} {
        ed::util::fail "role $role of [dict get $cell short] starts with devices of gates {$gates} and families {$families}; one of each is needed"
    }
    set family [lindex $families 0]
    if {[string match *nfet* $family]} {
        set polarity n
    } elseif {[string match *pfet* $family]} {
        set polarity p
    } else {
        ed::util::fail "role $role of [dict get $cell short] starts with a $family, which is neither an nfet nor a pfet"
    }

    dict create \
        role      $role \
        devices   $devices \
        names     $names \
        first     [lmap device $first {dict get $device name}] \
        family    $family \
        polarity  $polarity \
        rail      $rail \
        gate      [lindex $gates 0] \
        node      $node
}

# Levels of the clock-derived nets with the clock at its level before the
# active edge, found through the inverters fed by the clock pin, as 0 or 1
proc ed::device::phase {cell} {
    set table [dict get $cell table]
    set pin [ed::util::netkey [dict get $table clock pin]]
    set levels [dict create $pin [expr {[dict get $table clock edge] eq "rise" ? 0 : 1}]]
    lassign [supplies $cell] power ground

    set queue [list $pin]
    while {[llength $queue]} {
        set queue [lassign $queue net]
        set outputs {n {} p {}}
        foreach device [dict get $cell devices] {
            if {[ed::util::netkey [dict get $device gate]] ne $net} {
                continue
            }
            set type [expr {[string match *nfet* [dict get $device family]] ? "n" : "p"}]
            set rail [expr {$type eq "n" ? $ground : $power}]
            set a [ed::util::netkey [dict get $device drain]]
            set b [ed::util::netkey [dict get $device source]]
            if {$a in $rail} {
                dict lappend outputs $type $b
            } elseif {$b in $rail} {
                dict lappend outputs $type $a
            }
        }
        foreach output [dict get $outputs n] {
            if {$output in [dict get $outputs p] && ![dict exists $levels $output]} {
                dict set levels $output [expr {1 - [dict get $levels $net]}]
                lappend queue $output
            }
        }
    }
    return $levels
}

# Net keys of the power and ground supplies, wells included
proc ed::device::supplies {cell} {
    set power {}
    set ground {}
    dict for {pin attributes} [dict get $cell table supplies] {
        switch -- [dict get $attributes pg_type] {
            primary_power - nwell  { lappend power [ed::util::netkey $pin] }
            primary_ground - pwell { lappend ground [ed::util::netkey $pin] }
        }
    }
    return [list $power $ground]
}

# Level, 0 or 1, of a gate other than the swept one while the path restores.
# The data pins sit at the level that turns the first device on.
proc ed::device::held {cell path phase net} {
    set key [ed::util::netkey $net]
    lassign [supplies $cell] power ground
    set on [expr {[dict get $path polarity] eq "n" ? 1 : 0}]
    if {[dict exists $phase $key]} {
        return [dict get $phase $key]
    }
    if {$key in $power} {
        return 1
    }
    if {$key in $ground} {
        return 0
    }
    foreach pin [dict get $cell table constrained] {
        if {[ed::util::netkey $pin] eq $key} {
            return $on
        }
    }
    dict for {stored level} [dict get $cell levels] {
        if {[ed::util::netkey $stored] eq $key && $level in {D !D}} {
            return [expr {$level eq "D" ? $on : 1 - $on}]
        }
    }
    ed::util::fail "gate $net in role [dict get $path role] has no level while the master restores; accepted: clock nets, supplies, data pins and nets stored as D or !D"
}

# ============================================================================
# Device sweep
# ============================================================================

proc ed::sweep_device {type args} {
    set options [ed::util::options $args {from-cell {} inst {} vgs {} vds {}} ed::sweep_device]
    foreach required {from-cell inst} {
        if {[dict get $options $required] eq ""} {
            ed::util::fail "ed::sweep_device needs -$required"
        }
    }
    set kit [ed::util::state kit]
    set vdd [dict get $kit vdd]
    set cell [ed::device::loaded [dict get $options from-cell]]
    set path [ed::device::path $cell [dict get $options inst]]
    set role [dict get $path role]

    # Device type against the rail-side family
    set family [dict get $path family]
    set accepted [list $family]
    if {$family eq "special_nfet_01v8"} {
        lappend accepted nfet_01v8
    }
    if {[string tolower $type] ni $accepted} {
        ed::util::fail "device type '$type' is not the family of $role, whose first device [join [dict get $path first] {, }] is $family; accepted: [join $accepted {, }]"
    }

    # Grids
    set vgs [ed::device::gatelist [dict get $options vgs] $vdd]
    set vds [ed::device::drainlist [dict get $options vds] $vdd]

    # Deck and one nested dc
    set deck [ed::device::deck $kit $cell $path]
    set count [expr {[llength $vgs] * [llength $vds]}]
    set commands [list [ed::device::dcline $vgs $vds] "let points = length(i(vnode))" "print points"]
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend commands "let c$index = i(vnode)\[$index\]"
        lappend names c$index
        if {[llength $names] == 40 || $index == $count - 1} {
            lappend commands "print [join $names]"
            set names {}
        }
    }
    set measures [ed::device::simulate $deck [join $commands \n]]

    if {[dict get $measures points] eq "failed" || round([dict get $measures points]) != $count} {
        ed::util::fail "dc sweep of $role on [dict get $cell short] gave [dict get $measures points] points; expected $count"
    }
    set current {}
    set index 0
    foreach gate $vgs {
        set row {}
        foreach drain $vds {
            set value [dict get $measures c$index]
            if {$value eq "failed"} {
                ed::util::fail "dc sweep of $role on [dict get $cell short] has no current at Vgs $gate V, Vds $drain V"
            }
            lappend row [expr {abs($value)}]
            incr index
        }
        lappend current $row
    }

    set sweep [dict create \
        cell      [dict get $cell short] \
        kind      [dict get $cell kind] \
        role      $role \
        family    $family \
        polarity  [dict get $path polarity] \
        vdd       $vdd \
        vgs       $vgs \
        vds       $vds \
        current   $current \
        devices   [dict get $path names]]
    ed::util::setstate sweep $sweep
    return $sweep
}

proc ed::device::loaded {name} {
    set short [ed::util::shortname $name]
    if {[catch {ed::util::state cells} cells]} {
        set cells [dict create]
    }
    if {![dict exists $cells $short]} {
        ed::util::fail "cell '$short' is not loaded; run ed::cell $short first (loaded: [join [dict keys $cells] {, }])"
    }
    return [dict get $cells $short]
}

# Gate voltages: by default vdd/2 to vdd in 0.1 V steps, counted down from
# vdd so that vdd is always a point. A list must rise in even steps, because
# it becomes the outer source of one dc command.
proc ed::device::gatelist {text vdd} {
    if {$text eq ""} {
        set values {}
        for {set index 0} {$vdd - $index * 0.1 >= $vdd / 2 - 1e-9} {incr index} {
            set values [linsert $values 0 [tidy [expr {$vdd - $index * 0.1}]]]
        }
        return $values
    }
    if {[catch {llength $text}] || ![llength $text]} {
        ed::util::fail "-vgs '$text' is not a list of gate voltages"
    }
    set values [lmap item $text {tidy [ed::util::value $item "gate voltage"]}]
    foreach value $values {
        inside $value $vdd Vgs
    }
    if {[llength $values] > 1} {
        set step [expr {[lindex $values 1] - [lindex $values 0]}]
        foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
            if {$step <= 0 || abs(($high - $low) - $step) > 1e-6} {
                ed::util::fail "-vgs {$text} must rise in equal steps"
            }
        }
    }
    return $values
}

# The default step is 7.5 mV, because on 20, 10, 5 and 4 mV grids the point
# selection of the master_pd fit of dfxtp_1 alternates between two sets and
# the fit never settles
proc ed::device::drainlist {text vdd} {
    if {$text eq ""} {
        set text [list 0 $vdd 0.0075]
    }
    if {[catch {llength $text} length] || $length != 3} {
        ed::util::fail "-vds '$text' needs three values: from to step"
    }
    lassign [lmap item $text {ed::util::value $item "drain voltage"}] from to step
    inside $from $vdd Vds
    inside $to $vdd Vds
    if {$to <= $from} {
        ed::util::fail "-vds end $to V is not above its start $from V"
    }
    if {$step <= 0} {
        ed::util::fail "-vds step $step V is not positive"
    }
    set count [expr {int(floor(($to - $from) / $step + 1e-6)) + 1}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [tidy [expr {$from + $index * $step}]]
    }
    return $values
}

proc ed::device::inside {value vdd what} {
    if {$value < -1e-9 || $value > $vdd + 1e-9} {
        ed::util::fail "$what $value V is outside the supply range 0 to $vdd V"
    }
}

proc ed::device::tidy {value} {
    expr {double([format %.9g $value])}
}

# The dc command: the node source inside, the gate source outside
proc ed::device::dcline {vgs vds} {
    set drainstep [expr {[llength $vds] > 1 ? [lindex $vds 1] - [lindex $vds 0] : 0.1}]
    set gatestep [expr {[llength $vgs] > 1 ? [lindex $vgs 1] - [lindex $vgs 0] : 0.1}]
    format "dc vnode %.9g %.9g %.9g vgate %.9g %.9g %.9g" \
        [lindex $vds 0] [lindex $vds end] $drainstep [lindex $vgs 0] [lindex $vgs end] $gatestep
}

# Deck of the path alone. Every source is written from the rail, so a pfet
# path sees positive gate and node voltages measured down from its supply.
proc ed::device::deck {kit cell path} {
    set vdd [dict get $kit vdd]
    set polarity [dict get $path polarity]
    set phase [phase $cell]
    set rail [dict get $path rail]
    set gate [dict get $path gate]
    set node [dict get $path node]
    set railLevel [expr {$polarity eq "n" ? 0.0 : $vdd}]

    # Swept sources
    if {$polarity eq "n"} {
        set swept [list "Vgate $gate $rail dc 0" "Vnode $node $rail dc 0"]
    } else {
        set swept [list "Vgate $rail $gate dc 0" "Vnode $rail $node dc 0"]
    }
    set driven [dict create [ed::util::netkey $rail] 1 [ed::util::netkey $gate] 1 [ed::util::netkey $node] 1]

    # Rail, wells and gates of the other devices
    lassign [supplies $cell] power ground
    set lines [list "Vrail $rail 0 $railLevel"]
    set index 0
    foreach device [dict get $path devices] {
        foreach terminal {bulk gate} {
            set net [dict get $device $terminal]
            set key [ed::util::netkey $net]
            if {[dict exists $driven $key]} {
                continue
            }
            if {$key in $power} {
                set level $vdd
            } elseif {$key in $ground} {
                set level 0.0
            } elseif {$terminal eq "gate"} {
                set level [expr {[held $cell $path $phase $net] * $vdd}]
            } else {
                ed::util::fail "bulk $net of [dict get $device name] is not a supply of [dict get $cell short]"
            }
            lappend lines "Vheld[incr index] $net 0 $level"
            dict set driven $key 1
        }
    }
    if {[ed::util::netkey $rail] in [expr {$polarity eq "n" ? $power : $ground}]} {
        ed::util::fail "role [dict get $path role] is an $polarity path but starts from the supply $rail"
    }

    set values [ed::deck::common $kit $cell]
    dict set values ROLE    [dict get $path role]
    dict set values DEVICES [join [lmap device [dict get $path devices] {dict get $device line}] \n]
    dict set values HELD    [join $lines \n]
    dict set values SWEPT   [join $swept \n]
    return [ed::deck::fill device_dc $values]
}

# A point simulated in the calling task, or in a task of its own when the
# caller is not one
proc ed::device::simulate {deck commands} {
    variable answer
    if {[info coroutine] ne ""} {
        return [ed::run::simulate $deck $commands]
    }
    set answer {}
    ed::run::task [list ::ed::device::collect $deck $commands]
    ed::run::wait
    return $answer
}

proc ed::device::collect {deck commands} {
    variable answer
    set answer [ed::run::simulate $deck $commands]
}

# ============================================================================
# Shichman-Hodges fit
# ============================================================================

proc ed::fit {model args} {
    set options [ed::util::options $args {vds linear} ed::fit]
    ed::util::oneof $model {shichman} "fit model"
    ed::util::oneof [dict get $options vds] {linear} "-vds region"
    set fit [ed::fit::shichman [ed::util::state sweep]]
    if {[catch {ed::util::state fits} fits]} {
        set fits [dict create]
    }
    dict set fits [dict get $fit role] $fit
    ed::util::setstate fits $fits
    return $fit
}

# Least squares of I = k ((Vgs - Vth) Vds - Vds^2 / 2) over the points with
# 0 < Vds <= (Vgs - Vth) / 2. For a fixed Vth the best k is closed form, so
# Vth is found by a scan and a golden-section refinement of the residual.
# The selection is made again from each new Vth until Vth settles.
proc ed::fit::shichman {sweep} {
    variable settle
    variable rounds
    variable fewest
    set role [dict get $sweep role]

    # Points in one order whatever the order of the sweep
    set points {}
    foreach gate [dict get $sweep vgs] row [dict get $sweep current] {
        foreach drain [dict get $sweep vds] value $row {
            if {$drain > 0} {
                lappend points [list $gate $drain $value]
            }
        }
    }
    set points [lsort -real -index 0 [lsort -real -index 1 $points]]
    if {[llength $points] < $fewest} {
        ed::util::fail "fit of $role has [llength $points] points with Vds above 0; at least $fewest are needed"
    }

    # Rounds of selection and minimisation
    set threshold [guess $points $role]
    set settled 0
    for {set round 1} {$round <= $rounds} {incr round} {
        set selected [select $points $threshold]
        if {[llength $selected] < $fewest} {
            ed::util::fail "fit of $role has [llength $selected] points with 0 < Vds <= (Vgs - Vth) / 2 at Vth [format %.4f $threshold] V; at least $fewest are needed"
        }
        set next [minimise $selected $role]
        set moved [expr {abs($next - $threshold)}]
        set threshold $next
        if {$moved <= $settle} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        ed::util::fail "fit of $role did not settle in $rounds rounds: Vth moved [format %.2g $moved] V in the last, more than $settle V"
    }

    set sums [sums $selected]
    set k [slope $sums $threshold]
    if {$k <= 0} {
        ed::util::fail "fit of $role gives k = [format %.3g $k] A/V^2 at Vth [format %.4f $threshold] V, not a positive gain"
    }
    set squares 0.0
    foreach point $selected {
        lassign $point gate drain value
        set error [expr {$value - $k * (($gate - $threshold) * $drain - $drain * $drain / 2.0)}]
        set squares [expr {$squares + $error * $error}]
    }

    dict create \
        model     shichman \
        role      $role \
        family    [dict get $sweep family] \
        polarity  [dict get $sweep polarity] \
        k         $k \
        Vth       $threshold \
        points    [llength $selected] \
        residual  [expr {sqrt($squares / [llength $selected])}] \
        rounds    $round \
        cell      [dict get $sweep cell] \
        kind      [dict get $sweep kind]
}

# First Vth from the conductance at the least Vds. I / Vds is then
# k (Vgs - Vth - Vds / 2), a straight line in Vgs.
proc ed::fit::guess {points role} {
    set least [tcl::mathfunc::min {*}[lmap point $points {lindex $point 1}]]
    set xs {}
    set ys {}
    foreach point $points {
        lassign $point gate drain value
        if {$drain == $least} {
            lappend xs $gate
            lappend ys [expr {$value / $drain}]
        }
    }
    set count [llength $xs]
    if {$count < 2} {
        ed::util::fail "fit of $role needs at least two gate voltages to find a first Vth"
    }
    set meanX [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set meanY [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx <= 0 || $sxy <= 0} {
        ed::util::fail "fit of $role: the conductance at Vds $least V does not rise with Vgs, so no first Vth can be found"
    }
    set gain [expr {$sxy / $sxx}]
    return [expr {$meanX - $meanY / $gain - $least / 2.0}]
}

proc ed::fit::select {points threshold} {
    set selected {}
    foreach point $points {
        lassign $point gate drain
        if {$drain <= ($gate - $threshold) / 2.0 + 1e-12} {
            lappend selected $point
        }
    }
    return $selected
}

# With f = a - Vth b, a = Vgs Vds - Vds^2 / 2 and b = Vds, the residual at
# the best k is Sii - (Sia - Vth Sib)^2 / (Saa - 2 Vth Sab + Vth^2 Sbb)
proc ed::fit::sums {points} {
    set sums [dict create ii 0.0 ia 0.0 ib 0.0 aa 0.0 ab 0.0 bb 0.0 top 0.0]
    dict with sums {
        foreach point $points {
            lassign $point gate drain value
            set a [expr {$gate * $drain - $drain * $drain / 2.0}]
            set b $drain
            set ii [expr {$ii + $value * $value}]
            set ia [expr {$ia + $value * $a}]
            set ib [expr {$ib + $value * $b}]
            set aa [expr {$aa + $a * $a}]
            set ab [expr {$ab + $a * $b}]
            set bb [expr {$bb + $b * $b}]
            set top [expr {max($top, $gate)}]
        }
    }
    return $sums
}

proc ed::fit::slope {sums threshold} {
    dict with sums {
        set norm [expr {$aa - 2.0 * $threshold * $ab + $threshold * $threshold * $bb}]
        if {$norm <= 0} {
            return 0.0
        }
        return [expr {($ia - $threshold * $ib) / $norm}]
    }
}

proc ed::fit::residual {sums threshold} {
    dict with sums {
        set norm [expr {$aa - 2.0 * $threshold * $ab + $threshold * $threshold * $bb}]
        if {$norm <= 0} {
            return $ii
        }
        return [expr {$ii - ($ia - $threshold * $ib) ** 2 / $norm}]
    }
}

# Scan of Vth from 0 to the highest gate voltage, then golden section in the
# two scan steps around the best, both with a fixed count
proc ed::fit::minimise {points role} {
    variable scan
    variable golden
    set sums [sums $points]
    set top [dict get $sums top]
    set step [expr {$top / $scan}]
    set best 0.0
    set lowest Inf
    for {set index 0} {$index <= $scan} {incr index} {
        set threshold [expr {$index * $step}]
        set value [residual $sums $threshold]
        if {$value < $lowest} {
            set lowest $value
            set best $threshold
        }
    }

    if {$best <= 0 || $best >= $top} {
        ed::util::fail "fit of $role finds its least residual at Vth [format %.4f $best] V, the end of the search from 0 to $top V"
    }

    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low [expr {$best - $step}]
    set high [expr {$best + $step}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set leftValue [residual $sums $left]
    set rightValue [residual $sums $right]
    for {set index 0} {$index < $golden} {incr index} {
        if {$leftValue <= $rightValue} {
            set high $right
            set right $left
            set rightValue $leftValue
            set left [expr {$high - $ratio * ($high - $low)}]
            set leftValue [residual $sums $left]
        } else {
            set low $left
            set left $right
            set leftValue $rightValue
            set right [expr {$low + $ratio * ($high - $low)}]
            set rightValue [residual $sums $right]
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Current of a fit: the linear form below Vds = Vgs - Vth, the saturated
# form above it, none below threshold
proc ed::fit::current {fit vgs vds} {
    set overdrive [expr {$vgs - [dict get $fit Vth]}]
    if {$overdrive <= 0 || $vds <= 0} {
        return 0.0
    }
    set k [dict get $fit k]
    if {$vds >= $overdrive} {
        return [expr {$k * $overdrive * $overdrive / 2.0}]
    }
    return [expr {$k * ($overdrive * $vds - $vds * $vds / 2.0)}]
}

# ============================================================================
# Fit against the whole cell
# ============================================================================

# The fitted current at one bias against the current of the same path in
# the whole cell, with the clock before its active edge, the data pin at the
# gate voltage and the struck node forced by a source
proc ed::fit::check {fit vds {vgs {}}} {
    set kit [ed::util::state kit]
    set vdd [dict get $kit vdd]
    set vds [ed::util::value $vds "drain voltage"]
    set vgs [expr {$vgs eq "" ? $vdd : [ed::util::value $vgs "gate voltage"]}]
    ed::device::inside $vds $vdd Vds
    ed::device::inside $vgs $vdd Vgs

    set cell [ed::device::loaded [dict get $fit cell]]
    if {[dict get $cell kind] ne [dict get $fit kind]} {
        ed::util::fail "fit of [dict get $fit role] is for the [dict get $fit kind] netlist of [dict get $fit cell], but the [dict get $cell kind] one is loaded"
    }
    set path [ed::device::path $cell [dict get $fit role]]
    set pin ""
    foreach candidate [dict keys [dict get $cell table pins]] {
        if {[ed::util::netkey $candidate] eq [ed::util::netkey [dict get $path gate]]} {
            set pin [string tolower $candidate]
        }
    }
    if {$pin eq "" || [ed::util::netkey $pin] eq [ed::util::netkey [dict get $cell table clock pin]]} {
        ed::util::fail "role [dict get $path role] starts at gate [dict get $path gate], which is not a data pin of [dict get $cell short], so the cell cannot hold it at Vgs"
    }

    # Levels measured from the rail
    if {[dict get $path polarity] eq "n"} {
        set gateLevel $vgs
        set nodeLevel $vds
    } else {
        set gateLevel [expr {$vdd - $vgs}]
        set nodeLevel [expr {$vdd - $vds}]
    }

    # The kit wraps each model in a subcircuit with one M element named after
    # the model, so the rail-side device's own current is read from it. The
    # node source also carries the leakage of the off keeper.
    set terms [lmap device [dict get $path devices] {
        if {[dict get $device name] ni [dict get $path first]} {
            continue
        }
        string tolower "@m.x1.[dict get $device name].m[dict get $device model]\[id\]"
    }]
    set commands [list \
        [format "alter v%s dc = %.9g" $pin $gateLevel] \
        [format "alter vnode dc = %.9g" $nodeLevel] \
        op \
        "let isource = i(vnode)" \
        "let ipath = [join $terms { + }]" \
        "print isource ipath"]
    set measures [ed::device::simulate [celldeck $kit $cell] [join $commands \n]]

    set source [dict get $measures isource]
    if {$source eq "failed"} {
        ed::util::fail "check of [dict get $fit role] at Vds $vds V: ngspice gave no node source current"
    }
    set source [expr {abs($source)}]
    set through [dict get $measures ipath]
    set measured [expr {$through eq "failed" ? $source : abs($through)}]
    if {$measured <= 0} {
        ed::util::fail "check of [dict get $fit role] at Vds $vds V: no current flows in the cell"
    }
    set fitted [current $fit $vgs $vds]
    dict create fitted $fitted cell $measured ratio [expr {$fitted / $measured}] source $source
}

# One deck a cell and netlist kind serves every check point of it
proc ed::fit::celldeck {kit cell} {
    set table [dict get $cell table]
    set clock [dict get $table clock pin]
    set inputs {}
    dict for {pin attributes} [dict get $table pins] {
        if {[dict get $attributes direction] eq "input" && $pin ne $clock} {
            set net [string tolower $pin]
            lappend inputs "V$net  $net  0  dc 0"
        }
    }
    set before [expr {[dict get $table clock edge] eq "rise" ? 0.0 : [dict get $kit vdd]}]

    set values [ed::deck::common $kit $cell]
    dict set values CLOCK_NET [string tolower $clock]
    dict set values CLOCK     $before
    dict set values INPUTS    [join $inputs \n]
    dict set values NODE      [dict get $cell node]
    dict set values PORTS     [ed::contour::ports $cell]
    return [ed::deck::fill device_cell $values]
}
