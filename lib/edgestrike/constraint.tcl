# ----------------------------------------------------------------------------
# constraint.tcl  no-hit constraint tables against direct searches
# ----------------------------------------------------------------------------
namespace eval ed::constraint {
    # Checks of a flip-flop's data pin and of its clock, with the order of
    # the template variables that the reading assumes
    variable checks {setup_rising hold_rising}
    variable tables {rise_constraint fall_constraint}
    variable variables {
        2 {related_pin_transition constrained_pin_transition}
        1 {related_pin_transition}
    }
}

# ----------------------------------------------------------------------------
# Reading a library
# ----------------------------------------------------------------------------

# Constraint tables of one cell, in seconds, as {key {index_1 index_2
# values}} with keys {DATA setup_rising TABLE}, {DATA hold_rising TABLE} and
# {CLOCK min_pulse_width TABLE}. Every check and both tables must be present.
proc ed::constraint::read {library full clock data} {
    variable checks
    variable tables
    if {![file isfile $library]} {
        ed::util::fail "Liberty file $library does not exist"
    }
    set text [ed::util::readfile $library]
    if {![regexp {time_unit\s*:\s*"?1ns"?\s*;} $text]} {
        ed::util::fail "Liberty file $library: time_unit is not 1ns, the only unit read"
    }
    templates $library $text
    set found [ed::liberty::tables $library]
    if {![dict exists $found $full]} {
        ed::util::fail "Liberty file $library holds no cell $full"
    }
    set result [dict create]
    set wanted [concat [lmap check $checks {list $data $check}] [list [list $clock min_pulse_width]]]
    foreach item $wanted {
        lassign $item pin check
        foreach table $tables {
            set key [list $pin $check $table]
            if {![dict exists $found $full $pin $check $table]} {
                ed::util::fail "Liberty file $library: $full has no $table of $pin $check"
            }
            set group [dict get $found $full $pin $check $table]
            set related [expr {[dict exists $group related_pin] ? [dict get $group related_pin] : ""}]
            if {$related ne $clock} {
                ed::util::fail "Liberty file $library: $pin $check $table of $full is related to '$related', not $clock"
            }
            dict set result $key [shape $library $key $group [expr {$check eq "min_pulse_width" ? 1 : 2}]]
        }
    }
    return $result
}

# Every constraint template must list the related pin's transition first,
# since the tables are read with the clock slew as index_1
proc ed::constraint::templates {library text} {
    variable variables
    set names {related_pin_transition constrained_pin_transition}
    foreach {whole name body} [regexp -all -inline {lu_table_template\s*\(\s*"?([^")]*)"?\s*\)\s*\{([^\}]*)\}} $text] {
        set order {}
        foreach number {1 2 3} {
            if {[regexp "variable_$number\\s*:\\s*\"?(\\w+)\"?\\s*;" $body -> variable]} {
                lappend order $variable
            }
        }
        if {![llength [lmap variable $order {expr {$variable in $names ? 1 : [continue]}}]]} {
            continue
        }
        set count [llength $order]
        if {![dict exists $variables $count] || $order ne [dict get $variables $count]} {
            ed::util::fail "Liberty file $library: template $name orders its variables as {$order}; only\
{[dict get $variables 2]} or {[dict get $variables 1]} is read"
        }
    }
}

# One table checked against its axes and turned into seconds
proc ed::constraint::shape {library key group axes} {
    set what "Liberty file $library: [join $key { }]"
    set keys [expr {$axes == 2 ? {index_1 index_2 values} : {index_1 values}}]
    foreach name $keys {
        if {![dict exists $group $name]} {
            ed::util::fail "$what has no $name"
        }
    }
    set index1 [lmap value [ed::interp::axis [dict get $group index_1] "$what index_1"] {expr {$value * 1e-9}}]
    set rows [dict get $group values]
    if {$axes == 1} {
        set values [lindex $rows 0]
        if {[llength $rows] != 1 || [llength $values] != [llength $index1]} {
            ed::util::fail "$what holds [llength [concat {*}$rows]] values for [llength $index1] entries of index_1"
        }
        return [dict create index_1 $index1 values [lmap value $values {expr {$value * 1e-9}}]]
    }
    set index2 [lmap value [ed::interp::axis [dict get $group index_2] "$what index_2"] {expr {$value * 1e-9}}]
    if {[llength $rows] != [llength $index1]} {
        ed::util::fail "$what holds [llength $rows] rows for [llength $index1] entries of index_1"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index2]} {
            ed::util::fail "$what holds a row of [llength $row] values for [llength $index2] entries of index_2"
        }
    }
    return [dict create index_1 $index1 index_2 $index2 \
        values [lmap row $rows {lmap value $row {expr {$value * 1e-9}}}]]
}

# ----------------------------------------------------------------------------
# Unseen points
# ----------------------------------------------------------------------------

# A third into every interval of an axis
proc ed::constraint::thirds {axis} {
    set values [ed::interp::axis $axis]
    return [lmap low [lrange $values 0 end-1] high [lrange $values 1 end] {
        expr {$low + ($high - $low) / 3.0}
    }]
}

# The unseen point of every grid cell of every table, with the value that
# the table gives there, as {key point table}; a point is {x1 x2}, or {x1 {}}
# on a table of one axis
proc ed::constraint::points {tables} {
    set points {}
    dict for {key table} $tables {
        set across1 [thirds [dict get $table index_1]]
        if {![dict exists $table index_2]} {
            foreach x1 $across1 {
                lappend points [list $key [list $x1 {}] \
                    [ed::interp::linear [dict get $table index_1] [dict get $table values] $x1]]
            }
            continue
        }
        foreach x1 $across1 {
            foreach x2 [thirds [dict get $table index_2]] {
                lappend points [list $key [list $x1 $x2] [ed::interp::bilinear [dict get $table index_1] \
                    [dict get $table index_2] [dict get $table values] $x1 $x2]]
            }
        }
    }
    return $points
}

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

# Each point with its direct value from DIRECT {key {point value}} and its
# ratio |table - direct| / max(5% of |direct|, 2 ps). A point without a
# direct value fails.
proc ed::constraint::judge {points direct} {
    set judged {}
    foreach item $points {
        lassign $item key point table
        if {![dict exists $direct $key $point]} {
            ed::util::fail "no direct value of [join $key { }] at [format_point $point]"
        }
        set value [ed::interp::number [dict get $direct $key $point] "direct value of [join $key { }]"]
        lappend judged [dict create key $key point $point table $table direct $value \
            ratio [ed::sweep::ratio $table $value]]
    }
    return $judged
}

# The judged point of greatest ratio, the first of equal ones
proc ed::constraint::worst {judged} {
    if {![llength $judged]} {
        ed::util::fail "no point was judged"
    }
    set worst [lindex $judged 0]
    foreach item [lrange $judged 1 end] {
        if {[dict get $item ratio] > [dict get $worst ratio]} {
            set worst $item
        }
    }
    return $worst
}

proc ed::constraint::format_point {point} {
    lassign $point x1 x2
    if {$x2 eq ""} {
        return [format "clock slew %.2f ps" [expr {$x1 * 1e12}]]
    }
    return [format "clock slew %.2f ps, data slew %.2f ps" [expr {$x1 * 1e12}] [expr {$x2 * 1e12}]]
}

proc ed::constraint::line {item} {
    return [format "%-36s %-38s table %9.3f ps  direct %9.3f ps  ratio %.3f" \
        [join [dict get $item key] { }] [format_point [dict get $item point]] \
        [expr {[dict get $item table] * 1e12}] [expr {[dict get $item direct] * 1e12}] [dict get $item ratio]]
}

# ----------------------------------------------------------------------------
# Direct searches
# ----------------------------------------------------------------------------

# Least passing value of one search, first over a bracket of four times the
# bound (5% or 2 ps) either side of GUESS, and over the full bracket {FIRST
# LAST} where that does not bracket. Returns {value transients}; a full
# bracket that does not bracket fails, naming WHAT.
proc ed::constraint::narrowed {judge guess first last what} {
    set half [expr {4.0 * max(0.05 * abs($guess), 2e-12)}]
    set low [expr {max($first, $guess - $half)}]
    set high [expr {min($last, $guess + $half)}]
    set spent 0
    if {$high > $low} {
        set found [ed::search::bisect $judge $low $high]
        set spent [dict get $found transients]
        if {[dict get $found status] eq "ok"} {
            return [list [dict get $found value] $spent]
        }
    }
    set found [ed::search::bisect $judge $first $last]
    incr spent [dict get $found transients]
    if {[dict get $found status] ne "ok"} {
        ed::util::fail "$what: the search gave status [dict get $found status] over \[$first, $last\] s, so it has no value"
    }
    return [list [dict get $found value] $spent]
}

# One setup or hold search at an unseen point, around the table's value
proc ed::constraint::search {context type table clockSlew dataSlew guess} {
    set new [ed::contour::captured $type $table]
    set bench [ed::contour::prepare $context $type $new $clockSlew $dataSlew]
    lassign [dict get $::ed::contour::brackets $type] first last
    lassign [narrowed [list ::ed::contour::judge $context $bench] $guess $first $last [dict get $bench what]] value spent
    ed::contour::searched [expr {$spent + 1}]
    return $value
}

# Fresh searches at every point, one task a search and every check issued
# at once, as {key {point value}}. Setup and hold start around the table's
# value, and each pulse width entry is the wider of its two full searches.
proc ed::constraint::direct {context points clock data} {
    set jobs {}
    set pulses [dict create]
    foreach item $points {
        lassign $item key point table
        lassign $key pin check name
        lassign $point x1 x2
        switch -- $check {
            setup_rising - hold_rising {
                set type [string map {_rising {}} $check]
                lappend jobs [list $key $point] \
                    [list ::ed::constraint::search $context $type $name $x1 $x2 $table] {1 12} {}
            }
            min_pulse_width {
                dict set pulses [list $pin $point] 1
            }
            default {
                ed::util::fail "no direct search for check $check"
            }
        }
    }
    set wanted [lmap pair [dict keys $pulses] {lindex $pair 1}]
    if {[llength $wanted]} {
        lappend jobs pulse [list ::ed::contour::evaluate $context ::ed::contour::pulse_values $wanted {}] {0 0} {}
    }
    set direct [dict create]
    dict for {key value} [ed::contour::gather $jobs] {
        if {$key ne "pulse"} {
            dict set direct [lindex $key 0] [lindex $key 1] $value
            continue
        }
        dict for {point values} $value {
            dict for {name width} $values {
                dict set direct [list $clock min_pulse_width $name] $point $width
            }
        }
    }
    return $direct
}
