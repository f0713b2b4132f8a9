# ----------------------------------------------------------------------------
# bench.tcl  direct worst-case searches against the worst_q variant
# ----------------------------------------------------------------------------
namespace eval ed::bench {
    # The CI bench takes the unseen point of the grid cell holding this pair
    variable ci {250p 1n}
}

# ----------------------------------------------------------------------------
# Variant
# ----------------------------------------------------------------------------

# Constraint tables and worst_q header of a variant for one cell, in seconds
proc ed::bench::variant {path cell} {
    set full [ed::util::fullname $cell]
    set header [ed::worst::read $path]
    set text [ed::util::readfile $path]
    if {![regexp -line {^\s*time_unit\s*:\s*"1ns"\s*;} $text]} {
        ed::util::fail "Liberty file $path does not give its time unit as 1ns"
    }
    if {![regexp -line {^/\* tau = ([0-9.]+) ps } $text -> tau]} {
        ed::util::fail "Liberty file $path states no tau in its header"
    }
    if {![regexp -line {^/\* worst_q=([0-9.]+)f: } $text -> charge]} {
        ed::util::fail "Liberty file $path names no worst_q charge in its header"
    }
    set pins [lsort -unique [lmap entry [dict get $header entries] {dict get $entry pin}]]
    if {[llength $pins] != 1} {
        ed::util::fail "Liberty file $path: the worst_q entry lines name pins [join $pins {, }], not one"
    }
    set pin [lindex $pins 0]

    set read [ed::liberty::tables $path]
    set tables [dict create]
    foreach check {setup_rising hold_rising} {
        foreach table {rise_constraint fall_constraint} {
            if {![dict exists $read $full $pin $check $table]} {
                ed::util::fail "Liberty file $path has no $check $table table for $full/$pin"
            }
            set group [dict get $read $full $pin $check $table]
            foreach key {index_1 index_2 values} {
                if {![dict exists $group $key]} {
                    ed::util::fail "Liberty file $path: the $check $table table of $full/$pin has no $key"
                }
            }
            dict set tables $check $table [dict create \
                index_1 [lmap value [dict get $group index_1] {ed::sweep::canonical [expr {$value * 1e-9}]}] \
                index_2 [lmap value [dict get $group index_2] {ed::sweep::canonical [expr {$value * 1e-9}]}] \
                values  [lmap row [dict get $group values] {lmap value $row {expr {$value * 1e-9}}}]]
            foreach key {index_1 index_2} {
                if {[dict get $tables $check $table $key] ne [dict get $tables setup_rising rise_constraint $key]} {
                    ed::util::fail "Liberty file $path: the $key of the $check $table table of $full/$pin differs from that of setup_rising rise_constraint"
                }
            }
        }
    }
    dict create path $path cell $full pin $pin range [dict get $header range] guard [dict get $header guard] \
        entries [dict get $header entries] \
        tau [ed::sweep::canonical [expr {$tau * 1e-12}]] \
        charge [ed::sweep::canonical [expr {$charge * 1e-15}]] tables $tables
}

# Position of a value on an axis, or -1
proc ed::bench::onaxis {axis value} {
    lsearch -exact [lmap item $axis {ed::lut::same $item $value}] 1
}

# Value of a table at a slew pair: the entry on the grid, the bilinear
# interpolation of the table between
proc ed::bench::liberty {variant check table clock data} {
    set group [dict get $variant tables $check $table]
    set clocks [dict get $group index_1]
    set datas [dict get $group index_2]
    set row [onaxis $clocks $clock]
    set column [onaxis $datas $data]
    if {$row >= 0 && $column >= 0} {
        return [lindex [dict get $group values] $row $column]
    }
    ed::interp::bilinear $clocks $datas [dict get $group values] $clock $data
}

# Unseen points of the final grid, one third into both axes of a grid cell:
# ci gives the point of the cell holding the CI pair, all every cell's
proc ed::bench::unseen {variant which} {
    variable ci
    ed::util::oneof $which {ci all} "bench points"
    set group [dict get $variant tables setup_rising rise_constraint]
    set clocks [dict get $group index_1]
    set datas [dict get $group index_2]
    set cells {}
    if {$which eq "ci"} {
        lassign [lmap slew $ci {ed::util::quantity $slew slew "bench pair slew"}] clock data
        lappend cells [list [holding $clocks $clock] [holding $datas $data]]
    } else {
        for {set row 0} {$row < [llength $clocks] - 1} {incr row} {
            for {set column 0} {$column < [llength $datas] - 1} {incr column} {
                lappend cells [list $row $column]
            }
        }
    }
    lmap cell $cells {
        lassign $cell row column
        set c0 [lindex $clocks $row]
        set d0 [lindex $datas $column]
        list [ed::sweep::canonical [expr {$c0 + ([lindex $clocks $row+1] - $c0) / 3.0}]] \
            [ed::sweep::canonical [expr {$d0 + ([lindex $datas $column+1] - $d0) / 3.0}]]
    }
}

# Interval of an axis that holds VALUE, the lower one where it lies on a
# line; a value outside the axis is refused
proc ed::bench::holding {axis value} {
    for {set index 0} {$index < [llength $axis] - 1} {incr index} {
        if {$value >= [lindex $axis $index] - 1e-18 && $value <= [lindex $axis $index+1] + 1e-18} {
            return $index
        }
    }
    ed::util::fail [format "bench pair slew %g ps lies outside the grid axis %s ps" [expr {$value * 1e12}] \
        [join [lmap item $axis {format %g [expr {$item * 1e12}]}] {, }]]
}

# Key of a class at a point, as its row in the pending list names it
proc ed::bench::key {cell pin arc edge clock data} {
    format "worst_q:%s/%s/%s/%s/rcx@%.2f/%.2f" [ed::util::shortname $cell] $pin $arc $edge \
        [expr {$clock * 1e12}] [expr {$data * 1e12}]
}

# Classes of the bench points against the direct worst of a worst_q sweep
# STATE by the variant's rule, one dict a point, check and data edge, with
# the Liberty value, the direct worst, its t_skew and diffusion, and the ratio
proc ed::bench::compare {variant state pairs} {
    set full [dict get $variant cell]
    set pin [dict get $variant pin]
    set load [dict get [lindex [dict get $state points] 0] load]
    set classes {}
    foreach selector [ed::worst::selectors $full $pin $load $pairs] {
        dict with selector {}
        set found [ed::worst::valued [dict get $state points] [dict get $state nohit] $selector [dict get $state charge]]
        set liberty [liberty $variant ${arc}_rising ${edge}_constraint $clock_slew $data_slew]
        lappend classes [dict create key [key $full $pin $arc $edge $clock_slew $data_slew] clock_slew $clock_slew \
            data_slew $data_slew arc $arc edge $edge liberty $liberty direct [dict get $found direct] \
            hit [dict get $found value] nohit [dict get $found nohit] tskew [dict get $found tskew] \
            diff [dict get $found diff] unbounded [dict get $found unbounded] \
            ratio [ed::sweep::ratio $liberty [dict get $found direct]]]
    }
    return $classes
}

# One line a class
proc ed::bench::line {class} {
    format "clock %7.2f ps  data %7.2f ps  %-5s %-4s  liberty %8.2f ps  direct %8.2f ps  hit %8.2f ps at %8.3f ps on %s  no hit %8.2f ps  ratio %.3f" \
        [expr {[dict get $class clock_slew] * 1e12}] [expr {[dict get $class data_slew] * 1e12}] \
        [dict get $class arc] [dict get $class edge] \
        [expr {[dict get $class liberty] * 1e12}] [expr {[dict get $class direct] * 1e12}] \
        [expr {[dict get $class hit] * 1e12}] [expr {[dict get $class tskew] * 1e12}] [dict get $class diff] \
        [expr {[dict get $class nohit] * 1e12}] [dict get $class ratio]
}

# Rows of the pending list that the bench judges: worst_q rows of the cell at
# its own points, as {key text}
proc ed::bench::rows {pending classes} {
    set keys [lmap class $classes {dict get $class key}]
    set rows [dict create]
    foreach line [split [ed::util::readfile $pending] \n] {
        if {[regexp {^(worst_q:\S+)\s+(.*)$} $line -> key text] && $key in $keys} {
            dict set rows $key $text
        }
    }
    return $rows
}

# Misses of the classes against the pending rows of their points. Returns
# {figure lines}: the greatest ratio over the classes with no row, and a
# line for every miss without a row and every row without a miss.
proc ed::bench::judge {classes rows} {
    set figure 0.0
    set lines {}
    foreach class $classes {
        set key [dict get $class key]
        if {[dict exists $class missed]} {
            set missed [dict get $class missed]
        } else {
            set missed [expr {[dict get $class ratio] > 1.0 || [llength [dict get $class unbounded]]}]
        }
        if {$missed && ![dict exists $rows $key]} {
            lappend lines [format "%s misses with ratio %.3f and stands on no row of signoff/pending" $key [dict get $class ratio]]
        } elseif {!$missed && [dict exists $rows $key]} {
            lappend lines [format "%s stands on signoff/pending but meets the bound (ratio %.3f)" $key [dict get $class ratio]]
        }
        if {![dict exists $rows $key]} {
            set figure [expr {max($figure, [dict get $class ratio])}]
        }
    }
    list $figure $lines
}

# Pending row of a miss, as the bench finds it, naming the RUN that judges it
proc ed::bench::row {class run} {
    format "%s  misses the worst_q bench: liberty %.2f ps, direct worst %.2f ps at t_skew %.3f ps on %s, ratio %.3f, which leaves the cell out of the written variant (judged by %s)" \
        [dict get $class key] [expr {[dict get $class liberty] * 1e12}] [expr {[dict get $class direct] * 1e12}] \
        [expr {[dict get $class tskew] * 1e12}] [dict get $class diff] [dict get $class ratio] $run
}

# ----------------------------------------------------------------------------
# Struck delays and derating
# ----------------------------------------------------------------------------

# Greatest struck clock-to-q delay of each slew pair and Q edge over the
# points outside every upset and guard band, as the point that carries it
# with its Q edge (q)
proc ed::bench::struck {points} {
    set greatest [dict create]
    foreach point $points {
        if {[dict get $point status] in {upset guard} || ![string is double -strict [dict get $point reference]]
                || [dict get $point charge] == 0} {
            continue
        }
        set q [expr {[ed::sweep::sense [dict get $point arc] [dict get $point edge]] ? "rise" : "fall"}]
        set key [list [dict get $point clock_slew] [dict get $point data_slew] $q]
        if {![dict exists $greatest $key] || [dict get $point reference] > [dict get $greatest $key reference]} {
            dict set greatest $key [dict merge $point [dict create q $q]]
        }
    }
    dict values $greatest
}

# Derate checks of a file at the struck points as classes that the pending
# list can key: one a point and Q edge, missed where the derated delay lies
# below the struck one. WHICH names the file (late or late_kit).
proc ed::bench::derated {cell which checked} {
    lmap result $checked {
        set clock [dict get $result entry clock_slew]
        set data [dict get $result entry data_slew]
        dict create key [format "worst_q:%s/Q/%s/%s/rcx@%.2f/%.2f" [ed::util::shortname $cell] $which \
            [dict get $result q] [expr {$clock * 1e12}] [expr {$data * 1e12}]] \
            struck [dict get $result struck] derated [dict get $result derated] \
            ratio [expr {[dict get $result covered] ? 0.0 : 1.0 + ([dict get $result struck] - [dict get $result derated]) / [dict get $result struck]}] \
            missed [expr {![dict get $result covered]}]
    }
}

# Pending row of a derate miss, naming the RUN that judges it
proc ed::bench::derate_row {class run} {
    format "%s  the derated late delay %.2f ps lies below the direct struck delay %.2f ps (%.1f%% short), which leaves the cell out of the written variant (judged by %s)" \
        [dict get $class key] [expr {[dict get $class derated] * 1e12}] [expr {[dict get $class struck] * 1e12}] \
        [expr {100.0 * ([dict get $class struck] - [dict get $class derated]) / [dict get $class struck]}] $run
}

# Derated delays of one library and derate file against the struck points,
# as ed::derate::check gives them: a line a point and the count below the
# struck delay
proc ed::bench::derate {library file cell points} {
    verdicts $file [ed::derate::check $library $file $cell $points] [llength $points]
}

# Lines and count below of the results of ed::derate::check on COUNT points.
# A result without a struck and derated delay, an edge or a verdict, or a
# count that differs, is refused.
proc ed::bench::verdicts {file checked count} {
    if {[llength $checked] != $count} {
        ed::util::fail "the derate check gave [llength $checked] results for $count points of $file"
    }
    set lines {}
    set below 0
    foreach result $checked {
        if {[catch {dict get $result entry clock_slew} clock] || [catch {dict get $result entry data_slew} data]
                || [catch {dict get $result q} q] || $q ni {rise fall}
                || [catch {dict get $result struck} struck] || ![string is double -strict $struck]
                || [catch {dict get $result derated} derated] || ![string is double -strict $derated]
                || [catch {dict get $result covered} covered] || $covered ni {0 1}} {
            ed::util::fail "the derate check gave '$result' for a point of $file, not a struck and derated delay with a verdict"
        }
        if {!$covered} {
            incr below
        }
        lappend lines [format "%s  clock %7.2f ps  data %7.2f ps  Q %-4s  struck %8.2f ps  derated %8.2f ps  %s" \
            [file tail $file] [expr {$clock * 1e12}] [expr {$data * 1e12}] $q \
            [expr {$struck * 1e12}] [expr {$derated * 1e12}] [expr {$covered ? "covered" : "below the struck delay"}]]
    }
    list $lines $below
}
