# ----------------------------------------------------------------------------
# worst.tcl  worst constraint of an entry under a hit
# ----------------------------------------------------------------------------
namespace eval ed::worst {}

# Greatest of {tskew value} pairs, returned as its pair. Of equal values the
# earlier t_skew is taken, so that the result does not follow the order.
proc ed::worst::greatest {pairs what} {
    if {![llength $pairs]} {
        ed::util::fail "$what: no ok point to take the worst value from"
    }
    set best {}
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is double -strict [lindex $pair 1]]} {
            ed::util::fail "$what: '$pair' is not a t_skew and a value"
        }
        lassign $pair tskew value
        if {![llength $best] || $value > [lindex $best 1]
                || ($value == [lindex $best 1] && $tskew < [lindex $best 0])} {
            set best [list $tskew $value]
        }
    }
    return $best
}

# A point of the entry that SELECTOR names, on any diffusion
proc ed::worst::matches {point selector} {
    foreach key {cell pin arc edge} {
        if {[dict get $point $key] ne [dict get $selector $key]} {
            return 0
        }
    }
    foreach key {clock_slew data_slew load} {
        if {![ed::lut::same [dict get $point $key] [dict get $selector $key]]} {
            return 0
        }
    }
    return 1
}

# Worst value of one entry at CHARGE over the SETU points of every diffusion.
# SELECTOR names the arc, data edge, slews and load. Upset and guard points
# carry no value and end the closed range a guard band before each onset.
# An unbounded point outside a guard band is listed, because the entry has no
# setup there and the cell must leave the written variant.
proc ed::worst::entry {points selector charge} {
    set what [format "%s %s at clock slew %g ps, data slew %g ps, %g fC" [dict get $selector arc] \
        [dict get $selector edge] [expr {[dict get $selector clock_slew] * 1e12}] \
        [expr {[dict get $selector data_slew] * 1e12}] [expr {$charge * 1e15}]]
    set pairs {}
    set origins [dict create]
    set unbounded {}
    set bands {}
    set tskews {}
    foreach point $points {
        if {![matches $point $selector] || ![ed::lut::same [dict get $point charge] $charge]} {
            continue
        }
        set tskew [dict get $point tskew]
        lappend tskews $tskew
        switch -- [dict get $point status] {
            ok {
                lappend pairs [list $tskew [dict get $point value]]
                dict lappend origins [list $tskew [dict get $point value]] [dict get $point diff]
            }
            unbounded {
                lappend unbounded [list [dict get $point diff] $tskew]
            }
            upset - guard {
                lappend bands [list [dict get $point diff] $tskew [dict get $point status]]
            }
        }
    }
    if {![llength $tskews]} {
        ed::util::fail "$what: the sweep holds no point at this charge"
    }
    lassign [greatest $pairs $what] tskew value
    dict create value $value tskew $tskew diff [lindex [dict get $origins [list $tskew $value]] 0] \
        points [llength $pairs] unbounded $unbounded bands $bands \
        from [tcl::mathfunc::min {*}$tskews] to [tcl::mathfunc::max {*}$tskews]
}
