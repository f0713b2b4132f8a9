# ----------------------------------------------------------------------------
# struck.tcl  setup and hold searches under a particle hit
# ----------------------------------------------------------------------------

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

    set full [expr {![llength $bracket]}]
    if {$full} {
        set bracket [dict get $brackets $type]
    }
    lassign $bracket low high
    set found [ed::search::bisect [list ::ed::contour::judge $context $bench] $low $high]
    set spent [expr {[dict get $found transients] + 1}]

    # Setup and hold under a hit can lie past the full bracket, so a search
    # that fails at both of its ends is repeated once with the late end moved
    # out; only a point that still fails there is unbounded
    if {$full && [dict get $found status] eq "unbounded"} {
        variable wide
        set found [ed::search::bisect [list ::ed::contour::judge $context $bench] $low $wide]
        incr spent [dict get $found transients]
    }
    searched $spent
    dict set found transients [expr {$spent - 1}]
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
