# ----------------------------------------------------------------------------
# interp.tcl  table lookup and interpolation for every table
# ----------------------------------------------------------------------------
namespace eval ed::interp {}

# Numbers
# Plain decimal numbers only, so that NaN, Inf and status words never pass.
proc ed::interp::isnumber {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

proc ed::interp::number {text what} {
    if {![isnumber $text]} {
        ed::util::fail "$what '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Axes
proc ed::interp::axis {axis {what axis}} {
    if {[catch {llength $axis} count] || $count < 2} {
        ed::util::fail "$what needs at least two values, got '$axis'"
    }
    set values {}
    set position 0
    foreach item $axis {
        set value [number $item "$what value $position"]
        if {$position > 0 && $value <= [lindex $values end]} {
            ed::util::fail "$what is not strictly increasing at value $position ([lindex $values end] then $value)"
        }
        lappend values $value
        incr position
    }
    return $values
}

# Interval holding X; the last interval includes its right end
proc ed::interp::locate {axis x} {
    set values [axis $axis]
    set x [number $x "point"]
    set first [lindex $values 0]
    set last [lindex $values end]
    if {$x < $first || $x > $last} {
        ed::util::fail "point $x lies outside the axis range $first to $last; no extrapolation"
    }

    set count [llength $values]
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$x < [lindex $values $index+1]} {
            return $index
        }
    }
    return [expr {$count - 2}]
}

# Corner values
# A status word or an empty entry stands where no value was found; it is
# refused rather than filled, because interpolating across it would invent one.
proc ed::interp::corner {value where} {
    if {$value eq ""} {
        ed::util::fail "no value at $where: the entry is empty"
    }
    if {![isnumber $value]} {
        ed::util::fail "no value at $where: '$value' stands there"
    }
    return [expr {double($value)}]
}

# One axis
proc ed::interp::linear {axis values x} {
    set points [axis $axis]
    if {[llength $values] != [llength $points]} {
        ed::util::fail "values have [llength $values] entries for an axis of [llength $points]"
    }
    set index [locate $points $x]
    set x [expr {double($x)}]

    set x0 [lindex $points $index]
    set x1 [lindex $points $index+1]
    set y0 [corner [lindex $values $index] "position $index (axis $x0)"]
    set y1 [corner [lindex $values $index+1] "position [expr {$index + 1}] (axis $x1)"]

    set fraction [expr {($x - $x0) / ($x1 - $x0)}]
    return [expr {$y0 + $fraction * ($y1 - $y0)}]
}

# Two axes
# Rows follow INDEX1 and columns follow INDEX2, as in Liberty tables.
proc ed::interp::bilinear {index1 index2 rows x1 x2} {
    set axis1 [axis $index1 index_1]
    set axis2 [axis $index2 index_2]
    if {[llength $rows] != [llength $axis1]} {
        ed::util::fail "table has [llength $rows] rows for [llength $axis1] index_1 values"
    }
    set position 0
    foreach row $rows {
        if {[llength $row] != [llength $axis2]} {
            ed::util::fail "table row $position has [llength $row] entries for [llength $axis2] index_2 values"
        }
        incr position
    }

    set row [locate $axis1 $x1]
    set column [locate $axis2 $x2]
    set x1 [expr {double($x1)}]
    set x2 [expr {double($x2)}]

    # Cell corners
    set values {}
    foreach r [list $row [expr {$row + 1}]] {
        foreach c [list $column [expr {$column + 1}]] {
            set where "corner ($r, $c) (index_1 [lindex $axis1 $r], index_2 [lindex $axis2 $c])"
            lappend values [corner [lindex $rows $r $c] $where]
        }
    }
    lassign $values v00 v01 v10 v11

    set t [expr {($x1 - [lindex $axis1 $row]) / ([lindex $axis1 $row+1] - [lindex $axis1 $row])}]
    set u [expr {($x2 - [lindex $axis2 $column]) / ([lindex $axis2 $column+1] - [lindex $axis2 $column])}]
    return [expr {(1 - $t) * (1 - $u) * $v00 + (1 - $t) * $u * $v01
                  + $t * (1 - $u) * $v10 + $t * $u * $v11}]
}

# Error bound
# Exceeds only when the difference is past both the relative and the absolute limit.
proc ed::interp::exceeds {direct interpolated pct abs} {
    set direct [number $direct "direct value"]
    set interpolated [number $interpolated "interpolated value"]
    set pct [number $pct "percent limit"]
    set abs [number $abs "absolute limit"]
    if {$pct < 0 || $abs < 0} {
        ed::util::fail "limits must not be negative, got $pct percent and $abs"
    }
    set difference [expr {abs($direct - $interpolated)}]
    set limit [expr {max($pct / 100.0 * abs($direct), $abs)}]
    return [expr {$difference > $limit}]
}

# Interval midpoints
proc ed::interp::midpoints {axis} {
    set values [axis $axis]
    set result {}
    foreach left [lrange $values 0 end-1] right [lrange $values 1 end] {
        lappend result [expr {($left + $right) / 2.0}]
    }
    return $result
}

# Onset alignment
# ONSETS holds, for each index_2 value, a list of {onset side} with SIDE +1
# where the side that does not upset lies at greater index_1. The onset of
# each of the two columns around X2 that lies nearest to X1 on the side X1
# stands on is taken; where both lie on the same side of X1, the pair is
# returned as {column onset0 onset1 side}, and an empty list otherwise.
proc ed::interp::alignment {index2 onsets x1 x2} {
    set axis2 [axis $index2 index_2]
    if {[llength $onsets] != [llength $axis2]} {
        ed::util::fail "onsets are given for [llength $onsets] of [llength $axis2] index_2 values"
    }
    set column [locate $axis2 $x2]
    set x1 [number $x1 "point"]
    set pair {}
    foreach c [list $column [expr {$column + 1}]] {
        set best {}
        foreach item [lindex $onsets $c] {
            lassign $item onset side
            set onset [number $onset "onset"]
            if {$side ni {1 -1}} {
                ed::util::fail "onset side '$side' is not 1 or -1"
            }
            set distance [expr {$side * ($x1 - $onset)}]
            if {$distance > 0 && (![llength $best] || $distance < [lindex $best 2])} {
                set best [list $onset $side $distance]
            }
        }
        if {![llength $best]} {
            return {}
        }
        lappend pair $best
    }
    lassign $pair first second
    if {[lindex $first 1] != [lindex $second 1]} {
        return {}
    }
    list $column [lindex $first 0] [lindex $second 0] [lindex $first 1]
}

# Two axes, with index_1 read as the distance from the onset of each column
# where ed::interp::alignment finds a pair, and bilinear elsewhere. The onset
# at X2 is interpolated linearly between the two columns, and each column is
# read along index_1 at the same distance from its own onset.
proc ed::interp::aligned {index1 index2 rows onsets x1 x2} {
    set pair [alignment $index2 $onsets $x1 $x2]
    if {![llength $pair]} {
        return [bilinear $index1 $index2 $rows $x1 $x2]
    }
    lassign $pair column onset0 onset1
    set axis1 [axis $index1 index_1]
    set axis2 [axis $index2 index_2]
    if {[llength $rows] != [llength $axis1]} {
        ed::util::fail "table has [llength $rows] rows for [llength $axis1] index_1 values"
    }
    set x1 [expr {double($x1)}]
    set x2 [expr {double($x2)}]
    set u [expr {($x2 - [lindex $axis2 $column]) / ([lindex $axis2 $column+1] - [lindex $axis2 $column])}]
    set distance [expr {$x1 - ($onset0 + $u * ($onset1 - $onset0))}]
    set values {}
    foreach c [list $column [expr {$column + 1}]] onset [list $onset0 $onset1] {
        set column_values [lmap row $rows {lindex $row $c}]
        set at [expr {$onset + $distance}]
        if {[catch {linear $axis1 $column_values $at} value]} {
            ed::util::fail "index_2 [lindex $axis2 $c] read at [format %.6g $at], [format %.6g $distance] from its onset [format %.6g $onset]: $value"
        }
        lappend values $value
    }
    lassign $values v0 v1
    return [expr {(1 - $u) * $v0 + $u * $v1}]
}
