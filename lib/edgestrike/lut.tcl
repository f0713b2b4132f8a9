# ----------------------------------------------------------------------------
# lut.tcl  SETU lookup table, read back and interpolated
# ----------------------------------------------------------------------------
package require csv

namespace eval ed::lut {
    variable columns {
        cell pin arc data_edge clock_slew data_slew load diffusion
        q t_skew value zone status struck_delay pushout
    }
    variable keys {
        cell pin arc edge clock_slew data_slew load diff
        charge tskew value zone status reference pushout
    }
    variable curve     {cell pin arc edge clock_slew data_slew load diff}
    variable numbers   {clock_slew data_slew load charge tskew}
    variable optional  {value reference pushout}
    variable statuses  {ok upset unbounded unconstrained guard}
    # Rows that mark a table rather than give a point: the onset of a band
    # edge with G as its value, and an unseen point whose grid cell is refused
    variable marks     {onset refused}
    variable words     {arc {setup hold} edge {rise fall} diff {n p}}
    variable bands     {upset unbounded guard}
    variable tolerance 1e-9
    variable labels {
        cell       cell
        pin        pin
        arc        arc
        edge       "data edge"
        clock_slew "clock slew"
        data_slew  "data slew"
        load       load
        diff       diffusion
        charge     charge
        tskew      t_skew
        value      value
        zone       zone
        status     status
        reference  "struck delay"
        pushout    pushout
    }
}

# ============================================================================
# Points
# ============================================================================

proc ed::lut::columns {} {
    variable columns
    return $columns
}

proc ed::lut::label {key} {
    variable labels
    return [dict get $labels $key]
}

# One point checked and brought to its stored form (numbers as doubles, the
# zone as 1, 2 or 3, empty where nothing was found)
proc ed::lut::point {point where} {
    variable keys
    variable numbers
    variable optional
    variable statuses
    variable words
    variable marks

    set result [dict create]
    foreach key $keys {
        if {![dict exists $point $key]} {
            ed::util::fail "$where: no '$key'"
        }
        dict set result $key [string trim [dict get $point $key]]
    }

    # Words
    foreach key {cell pin} {
        if {[dict get $result $key] eq ""} {
            ed::util::fail "$where: [label $key] is empty"
        }
    }
    dict for {key accepted} [dict merge $words [list status [concat $statuses $marks]]] {
        set word [dict get $result $key]
        if {$word ni $accepted} {
            ed::util::fail "$where: [label $key] '$word' is not one of [join $accepted {, }]"
        }
    }

    # Numbers
    foreach key $numbers {
        set text [dict get $result $key]
        if {![ed::interp::isnumber $text]} {
            ed::util::fail "$where: [label $key] '$text' is not a number"
        }
        dict set result $key [expr {double($text)}]
    }
    if {[dict get $result charge] < 0} {
        ed::util::fail "$where: charge [dict get $result charge] is negative"
    }
    foreach key $optional {
        set text [dict get $result $key]
        if {$text eq ""} {
            continue
        }
        if {![ed::interp::isnumber $text]} {
            ed::util::fail "$where: [label $key] '$text' is not a number"
        }
        dict set result $key [expr {double($text)}]
    }
    set zone [dict get $result zone]
    if {$zone ni {1 2 3 ""}} {
        ed::util::fail "$where: zone '$zone' is not 1, 2, 3 or empty"
    }

    # Value against status
    set status [dict get $result status]
    set value [dict get $result value]
    if {$status in {ok onset} && $value eq ""} {
        ed::util::fail "$where: status $status with no value"
    }
    if {$status eq "onset" && $value <= 0} {
        ed::util::fail "$where: the guard width G of an onset row must be positive, got $value"
    }
    if {$status ni {ok onset refused} && $value ne ""} {
        ed::util::fail "$where: value $value given where the status is $status"
    }
    return $result
}

# Identity of a point as written, so that the writer refuses exactly what the
# reader would find duplicated
proc ed::lut::key {point} {
    variable curve
    variable numbers
    variable marks
    set status [dict get $point status]
    set key [list [expr {$status in $marks ? $status : "point"}]]
    foreach name [concat $curve charge tskew] {
        set item [dict get $point $name]
        if {$name in $numbers} {
            set item [format %.6e $item]
        }
        lappend key $item
    }
    return $key
}

proc ed::lut::place {point} {
    format "%s, Q %s fC, t_skew %s ps" [curvename $point] \
        [fc [dict get $point charge]] [ps [dict get $point tskew]]
}

proc ed::lut::ps {seconds} {
    format %.1f [expr {$seconds * 1e12}]
}

proc ed::lut::fc {coulombs} {
    format %g [expr {$coulombs * 1e15}]
}

proc ed::lut::curvename {curve} {
    format "%s %s %s %s, clock slew %g ps, data slew %g ps, load %g fF, %s diffusion" \
        [dict get $curve cell] [dict get $curve pin] [dict get $curve arc] [dict get $curve edge] \
        [expr {[dict get $curve clock_slew] * 1e12}] [expr {[dict get $curve data_slew] * 1e12}] \
        [expr {[dict get $curve load] * 1e15}] [dict get $curve diff]
}

# By curve, then charge, then t_skew. lsort is stable, so the least
# significant key is sorted first.
proc ed::lut::order {points} {
    variable curve
    set rows [lmap point $points {
        list {*}[lmap name [concat $curve charge tskew] {dict get $point $name}] $point
    }]
    foreach {index type} {9 -real 8 -real 7 -ascii 6 -real 5 -real 4 -real 3 -ascii 2 -ascii 1 -ascii 0 -ascii} {
        set rows [lsort $type -index $index $rows]
    }
    return [lmap row $rows {lindex $row end}]
}

proc ed::lut::curveof {point} {
    variable curve
    dict filter $point script {key -} {expr {$key in $curve}}
}

proc ed::lut::same {a b} {
    variable tolerance
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# True when the point lies on the curve, numbers within the tolerance
proc ed::lut::on {point selector} {
    variable curve
    variable numbers
    foreach key $curve {
        set want [dict get $selector $key]
        set have [dict get $point $key]
        if {$key in $numbers} {
            if {![same $have $want]} {
                return 0
            }
        } elseif {$have ne $want} {
            return 0
        }
    }
    return 1
}

# ============================================================================
# Writing
# ============================================================================

proc ed::lut::text {points header {caller ed::lut::write}} {
    variable keys
    variable numbers
    variable optional
    variable columns

    # Header comments
    set lines {}
    if {[catch {dict size $header}]} {
        ed::util::fail "$caller: header '$header' is not a dict"
    }
    dict for {name text} $header {
        if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
            ed::util::fail "$caller: header key '$name' is not one word"
        }
        if {[regexp {[\r\n]} $text]} {
            ed::util::fail "$caller: header $name holds a line break"
        }
        lappend lines "# $name: [string trim $text]"
    }

    # Points
    set checked {}
    set seen [dict create]
    set index 0
    foreach point $points {
        incr index
        set point [point $point "$caller: point $index"]
        set key [key $point]
        if {[dict exists $seen $key]} {
            ed::util::fail "$caller: points [dict get $seen $key] and $index are both at [place $point]"
        }
        dict set seen $key $index
        lappend checked $point
    }
    if {![llength $checked]} {
        ed::util::fail "$caller: no points to write"
    }

    lappend lines [csv::join $columns]
    foreach point [order $checked] {
        set fields {}
        foreach key $keys {
            set item [dict get $point $key]
            if {$item ne "" && ($key in $numbers || $key in $optional)} {
                set item [format %.6e $item]
            }
            lappend fields $item
        }
        lappend lines [csv::join $fields]
    }
    return [join $lines \n]\n
}

# The whole text is built before the file is touched, so a refused point
# leaves the old file as it was
proc ed::lut::write {path points header} {
    ed::util::writefile $path [text $points $header]
    return $path
}

proc ed::write_lut {dir args} {
    set options [ed::util::options $args {cells {}} ed::write_lut]
    if {[catch {ed::util::state setu} setu]} {
        if {![catch {ed::util::state results}]} {
            ed::util::unbuilt "ed::write_lut: the session holds no SETU table, because the hit part of ed::contour" \
                scope:cmd:contour_hit "run ed::sweep CELL first"
        }
        ed::util::fail "ed::write_lut: no SETU results in the session; run ed::sweep first"
    }
    set kit [ed::util::state kit]

    # Cells to write
    set names [dict get $options cells]
    if {![llength $names]} {
        set names [dict keys $setu]
    }
    if {![llength $names]} {
        ed::util::fail "ed::write_lut: the SETU results hold no cell"
    }
    set present [lsort [lmap name [dict keys $setu] {ed::util::shortname $name}]]

    # Every table is built before the first file is written
    set files {}
    foreach name $names {
        set full [ed::util::fullname $name]
        set short [ed::util::shortname $full]
        if {![dict exists $setu $full]} {
            ed::util::fail "ed::write_lut: cell '$name' has no SETU results; present: [join $present {, }]"
        }
        set entry [dict get $setu $full]
        foreach key {kind run criterion tau points} {
            if {![dict exists $entry $key]} {
                ed::util::fail "ed::write_lut: SETU results of $short have no '$key'"
            }
        }
        set kind [ed::util::oneof [dict get $entry kind] {plain extracted} "netlist kind"]
        foreach point [dict get $entry points] {
            if {[dict exists $point cell] && [dict get $point cell] ne $full} {
                ed::util::fail "ed::write_lut: SETU results of $short hold a point of [dict get $point cell]"
            }
        }

        set header [dict create \
            kit       [dict get $kit name] \
            corner    [format "%s, %g C, %g V" [dict get $kit corner] [dict get $kit temp] [dict get $kit vdd]] \
            netlist   $kind \
            criterion [dict get $entry criterion] \
            tau       [ed::strike::borrowed [dict get $entry tau]] \
            run       [dict get $entry run] \
            reading   "between charge rows that both have an onset on the same side of the point, t_skew is read as the distance from the onset, which is interpolated linearly in Q; bilinear in (t_skew, Q) elsewhere" \
            marks     "a row of status onset gives the onset of upset of its charge row as t_skew and G as value; a row of status refused gives the unseen point of a refused grid cell and its direct value"]
        set rows [dict get $entry points]
        if {[dict exists $entry marks]} {
            lappend rows {*}[dict get $entry marks]
        }
        set suffix [expr {$kind eq "extracted" ? "_rcx" : ""}]
        set path [file join $dir ${short}_[dict get $kit stem]$suffix.csv]
        dict set files $path [ed::lut::text $rows $header "ed::write_lut: $short"]
    }

    dict for {path text} $files {
        ed::util::writefile $path $text
    }
    return [dict keys $files]
}

# ============================================================================
# Reading
# ============================================================================

proc ed::lut::read {path} {
    variable columns
    variable keys

    if {![file exists $path]} {
        ed::util::fail "SETU table $path does not exist"
    }
    if {[catch {ed::util::readfile $path} text]} {
        ed::util::fail "SETU table $path cannot be read: $text"
    }
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    set header [dict create]
    set points {}
    set seen [dict create]
    set columnline 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trimright $line \r]
        set where "SETU table $path, line $number"
        if {[string trim $line] eq ""} {
            ed::util::fail "$where: the line is empty"
        }

        # Header comments
        if {[string index $line 0] eq "#"} {
            if {$columnline} {
                ed::util::fail "$where: comment after the column line"
            }
            if {![regexp {^#\s*([A-Za-z0-9_.-]+):\s*(.*?)\s*$} $line -> name value]} {
                ed::util::fail "$where: comment '$line' is not of the form '# key: value'"
            }
            if {[dict exists $header $name]} {
                ed::util::fail "$where: header $name is given twice"
            }
            dict set header $name $value
            continue
        }

        if {!$columnline} {
            if {$line ne [join $columns ,]} {
                ed::util::fail "$where: column line '$line' is not '[join $columns ,]'"
            }
            set columnline $number
            continue
        }

        # Points
        if {[catch {csv::split $line} fields]} {
            ed::util::fail "$where: not a CSV line ($fields)"
        }
        if {[llength $fields] != [llength $columns]} {
            ed::util::fail "$where: expected [llength $columns] fields, got [llength $fields]"
        }
        set point [dict create]
        foreach key $keys field $fields {
            dict set point $key $field
        }
        set point [point $point $where]
        set key [key $point]
        if {[dict exists $seen $key]} {
            ed::util::fail "$where: duplicates the point of line [dict get $seen $key] ([place $point])"
        }
        dict set seen $key $number
        lappend points $point
    }

    if {!$columnline} {
        ed::util::fail "SETU table $path has no column line"
    }
    if {![llength $points]} {
        ed::util::fail "SETU table $path has no points"
    }
    return [dict create header $header points $points]
}

# ============================================================================
# Lookup
# ============================================================================

proc ed::lut::selector {selector caller} {
    variable curve
    variable numbers
    if {[catch {dict size $selector}]} {
        ed::util::fail "$caller: selector '$selector' is not a dict"
    }
    foreach key [dict keys $selector] {
        if {$key ni $curve} {
            ed::util::fail "$caller: unknown selector key '$key'; accepted: [join $curve {, }]"
        }
    }
    set result [dict create]
    foreach key $curve {
        if {![dict exists $selector $key]} {
            ed::util::fail "$caller: selector has no '$key'"
        }
        set item [dict get $selector $key]
        if {$key in $numbers} {
            set item [ed::util::value $item [label $key]]
        }
        dict set result $key $item
    }
    return $result
}

# Axis values within the tolerance of each other are one value
proc ed::lut::axis {values} {
    set axis {}
    foreach value [lsort -real $values] {
        if {![llength $axis] || ![same $value [lindex $axis end]]} {
            lappend axis $value
        }
    }
    return $axis
}

proc ed::lut::slot {axis value} {
    set index 0
    foreach item $axis {
        if {[same $item $value]} {
            return $index
        }
        incr index
    }
    return -1
}

# Rows follow t_skew (index_1) and columns follow charge (index_2), each entry
# the value or the status word where there is none
# Points of one curve as {points marks}, the rows of status onset and
# refused apart
proc ed::lut::pick {points selector caller} {
    variable marks
    set selector [selector $selector $caller]
    set chosen {}
    set marked {}
    set index 0
    foreach point $points {
        incr index
        set point [point $point "$caller: point $index"]
        if {![on $point $selector]} {
            continue
        }
        if {[dict get $point status] in $marks} {
            lappend marked $point
        } else {
            lappend chosen $point
        }
    }
    if {![llength $chosen]} {
        ed::util::fail "$caller: no points on the curve [curvename $selector]"
    }
    list $chosen $marked
}

proc ed::lut::grid {points selector} {
    set selector [selector $selector ed::lut::grid]
    set name [curvename $selector]
    set chosen [lindex [pick $points $selector ed::lut::grid] 0]

    set tskews [axis [lmap point $chosen {dict get $point tskew}]]
    set charges [axis [lmap point $chosen {dict get $point charge}]]
    set entries [dict create]
    foreach point $chosen {
        set row [slot $tskews [dict get $point tskew]]
        set column [slot $charges [dict get $point charge]]
        if {[dict exists $entries $row,$column]} {
            ed::util::fail "ed::lut::grid: the curve $name has two points at Q [fc [dict get $point charge]] fC, t_skew [ps [dict get $point tskew]] ps"
        }
        if {[dict get $point status] eq "ok"} {
            dict set entries $row,$column [dict get $point value]
        } else {
            dict set entries $row,$column [dict get $point status]
        }
    }

    set rows {}
    for {set row 0} {$row < [llength $tskews]} {incr row} {
        set values {}
        for {set column 0} {$column < [llength $charges]} {incr column} {
            if {![dict exists $entries $row,$column]} {
                set where "Q [fc [lindex $charges $column]] fC, t_skew [ps [lindex $tskews $row]] ps"
                ed::util::fail "ed::lut::grid: the curve $name has no point at $where, so its grid is not full"
            }
            lappend values [dict get $entries $row,$column]
        }
        lappend rows $values
    }
    return [list $tskews $charges $rows]
}

# Onsets of a curve for each charge of its grid, as {onset side}. An onset
# row lies between a point that upsets and one that does not, and SIDE, +1
# where the point that does not upset lies at greater t_skew, is read from
# them. Every such pair of neighbours in a row needs its onset row.
proc ed::lut::onsets {points selector} {
    set name [curvename [selector $selector ed::lut::onsets]]
    lassign [grid $points $selector] tskews charges rows
    onsets_of $name $tskews $charges $rows [lindex [pick $points $selector ed::lut::onsets] 1]
}

# The onsets of a curve already split into its grid and its mark rows
proc ed::lut::onsets_of {name tskews charges rows marked} {
    set result [lrepeat [llength $charges] {}]
    set used {}
    foreach mark $marked {
        if {[dict get $mark status] ne "onset"} {
            continue
        }
        set onset [dict get $mark tskew]
        set column [slot $charges [dict get $mark charge]]
        set where "ed::lut::onsets on $name: the onset row at Q [fc [dict get $mark charge]] fC, t_skew [format %.3f [expr {$onset * 1e12}]] ps"
        if {$column < 0} {
            ed::util::fail "$where lies outside the charge rows [join [lmap charge $charges {fc $charge}] {, }] fC"
        }
        set below [expr {[lsearch -real -bisect $tskews $onset]}]
        set side ""
        if {$below >= 0 && $below < [llength $tskews] - 1 && ![same [lindex $tskews $below] $onset]} {
            set low [expr {[lindex $rows $below $column] eq "upset"}]
            set high [expr {[lindex $rows $below+1 $column] eq "upset"}]
            if {$low != $high} {
                set side [expr {$low ? 1 : -1}]
            }
        }
        if {$side eq ""} {
            ed::util::fail "$where lies outside its band: its neighbours in the row are not an upset point and one that does not upset"
        }
        lappend used $column,$below
        lset result $column [concat [lindex $result $column] [list [list $onset $side]]]
    }

    # Band edges without their onset row
    for {set column 0} {$column < [llength $charges]} {incr column} {
        for {set row 0} {$row < [llength $tskews] - 1} {incr row} {
            set low [expr {[lindex $rows $row $column] eq "upset"}]
            set high [expr {[lindex $rows $row+1 $column] eq "upset"}]
            if {$low != $high && "$column,$row" ni $used} {
                ed::util::fail [format "ed::lut::onsets on %s: the band edge between t_skew %.3f and %.3f ps at Q %s fC has no onset row" \
                    $name [expr {[lindex $tskews $row] * 1e12}] [expr {[lindex $tskews $row+1] * 1e12}] [fc [lindex $charges $column]]]
            }
        }
    }
    return $result
}

# One curve of a table made ready for many readings: its grid, its refused
# rows and, with ALIGNED, its onsets, each read once
proc ed::lut::curve_table {points selector {aligned 1}} {
    set selector [selector $selector ed::lut::value]
    set name [curvename $selector]
    lassign [grid $points $selector] tskews charges rows
    set marked [lindex [pick $points $selector ed::lut::value] 1]
    set refused [lmap mark $marked {expr {[dict get $mark status] eq "refused" ? $mark : [continue]}}]
    set onsets [expr {$aligned ? [onsets_of $name $tskews $charges $rows $marked] : ""}]
    dict create name $name tskews $tskews charges $charges rows $rows onsets $onsets refused $refused
}

# The value of a curve made by ed::lut::curve_table at (charge, tskew), read
# as the distance from the onsets where both charge rows around it have one
# on the same side of the point (aligned) or bilinear in (t_skew, Q)
# (bilinear). A point in a grid cell that a refused row marks is refused with
# that row.
proc ed::lut::reading {table charge tskew mode} {
    dict with table {}
    foreach mark $refused {
        if {[catch {list [ed::interp::locate $tskews $tskew] [ed::interp::locate $charges $charge]} here]} {
            break
        }
        set there [list [ed::interp::locate $tskews [dict get $mark tskew]] [ed::interp::locate $charges [dict get $mark charge]]]
        if {$here eq $there} {
            lassign $here row column
            set direct [expr {[dict get $mark value] eq "" ? "no value" : "[ps [dict get $mark value]] ps"}]
            ed::util::fail [format "ed::lut::value on %s: the grid cell of Q %s to %s fC and t_skew %s to %s ps is refused, because its unseen point at Q %s fC, t_skew %s ps misses its direct search (%s)" \
                $name [fc [lindex $charges $column]] [fc [lindex $charges $column+1]] [ps [lindex $tskews $row]] \
                [ps [lindex $tskews $row+1]] [fc [dict get $mark charge]] [format %.3f [expr {[dict get $mark tskew] * 1e12}]] $direct]
        }
    }
    if {$mode eq "aligned"} {
        set failed [catch {ed::interp::aligned $tskews $charges $rows $onsets $tskew $charge} result]
    } else {
        set failed [catch {ed::interp::bilinear $tskews $charges $rows $tskew $charge} result]
    }
    if {$failed} {
        ed::util::fail "ed::lut::value on $name: $result (index_1 is t_skew, index_2 is charge)"
    }
    return $result
}

# The value of a curve at (charge, tskew) by ed::lut::reading, -mode aligned
# by default
proc ed::lut::value {points selector charge tskew args} {
    set options [ed::util::options $args {mode aligned} ed::lut::value]
    set mode [ed::util::oneof [dict get $options mode] {aligned bilinear} "ed::lut::value -mode"]
    reading [curve_table $points $selector [expr {$mode eq "aligned"}]] $charge $tskew $mode
}

# ============================================================================
# Hit report
# ============================================================================

namespace eval ed::report {}

# Columns padded to their widest entry, to the left or right as ALIGN gives
# (l or r) for each
proc ed::lut::table {rows align} {
    set widths {}
    foreach row $rows {
        set column 0
        foreach item $row {
            set width [string length $item]
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
            incr column
        }
    }
    set lines {}
    foreach row $rows {
        set cells {}
        foreach item $row width $widths side $align {
            lappend cells [format [expr {$side eq "r" ? "%*s" : "%-*s"}] $width $item]
        }
        lappend lines [string trimright "  [join $cells {  }]"]
    }
    return $lines
}

# Entries of bands, onsets, zones and dips, each given the number of its curve
proc ed::lut::attach {entries curves needs what} {
    variable curve
    set result {}
    set index 0
    foreach entry $entries {
        incr index
        foreach key [concat $curve $needs] {
            if {![dict exists $entry $key]} {
                ed::util::fail "ed::report::hit: $what entry $index has no '$key'"
            }
        }
        set number 0
        set found 0
        foreach selector $curves {
            incr number
            if {[on $entry $selector]} {
                set found $number
                break
            }
        }
        if {!$found} {
            ed::util::fail "ed::report::hit: $what entry $index names no curve of the points ([curvename $entry])"
        }
        lappend result [dict merge $entry [list curve $found]]
    }
    return $result
}

# Points of a result, each checked, in table order
proc ed::lut::checked {result caller} {
    set points {}
    set index 0
    foreach point [dict get $result points] {
        incr index
        lappend points [ed::lut::point $point "$caller: point $index"]
    }
    if {![llength $points]} {
        ed::util::fail "$caller: the result holds no points"
    }
    return [ed::lut::order $points]
}

# Heading lines of a SETU report, with the lines of EXTRA after the run
proc ed::report::heading {kit run kind criterion tau {extra {}}} {
    set lines [list "Run:        $run" {*}$extra]
    lappend lines [format "Kit:        %s %s, %g C, %g V (%s)" [dict get $kit name] [dict get $kit corner] \
        [dict get $kit temp] [dict get $kit vdd] [dict get $kit stem]]
    lappend lines "Netlist:    $kind"
    lappend lines "Criterion:  $criterion"
    lappend lines "Hit:        [ed::strike::borrowed $tau]"
    return $lines
}

proc ed::report::hit {path kit result} {
    foreach key {kind run criterion tau points} {
        if {![dict exists $result $key]} {
            ed::util::fail "ed::report::hit: the result has no '$key'"
        }
    }
    set kind [ed::util::oneof [dict get $result kind] {plain extracted} "netlist kind"]

    # Points and curves
    set points [ed::lut::checked $result ed::report::hit]
    set cells [lsort -unique [lmap point $points {dict get $point cell}]]
    if {[llength $cells] > 1} {
        ed::util::fail "ed::report::hit: the points belong to more than one cell ([join $cells {, }])"
    }
    set curves {}
    foreach point $points {
        set selector [ed::lut::curveof $point]
        if {$selector ni $curves} {
            lappend curves $selector
        }
    }

    set optional {}
    foreach key {bands onsets zones dips} {
        dict set optional $key [expr {[dict exists $result $key] ? [dict get $result $key] : {}}]
    }
    set bands  [ed::lut::attach [dict get $optional bands] $curves {charge kind from to} band]
    set onsets [ed::lut::attach [dict get $optional onsets] $curves {charge onset} onset]
    set zones  [ed::lut::attach [dict get $optional zones] $curves {t1 t2} zone]
    set dips   [ed::lut::attach [dict get $optional dips] $curves {charge tskew value} dip]

    # Heading
    set refined none
    if {[dict exists $result refined] && [dict size [dict get $result refined]]} {
        set refined [join [lmap {key count} [dict get $result refined] {
            string cat "$count in " [expr {$key eq "tskew" ? "t_skew" : $key}]
        }] {, }]
    }
    set lines {}
    lappend lines "edgestrike SETU report: [lindex $cells 0]"
    lappend lines ""
    lappend lines {*}[heading $kit [dict get $result run] $kind [dict get $result criterion] [dict get $result tau]]
    lappend lines "Points:     [llength $points] on [llength $curves] curves"
    lappend lines "Refined:    $refined"
    lappend lines ""

    # Curves and zone boundaries
    lappend lines "Curves and zone boundaries (slews, t1 and t2 in ps, load in fF)"
    set rows [list {curve pin arc edge "clock slew" "data slew" load diffusion t1 t2}]
    set number 0
    foreach selector $curves {
        incr number
        set bounds {"not found" "not found"}
        foreach zone $zones {
            if {[dict get $zone curve] == $number} {
                set bounds [list [ed::lut::ps [dict get $zone t1]] [ed::lut::ps [dict get $zone t2]]]
            }
        }
        lappend rows [list $number [dict get $selector pin] [dict get $selector arc] [dict get $selector edge] \
            [ed::lut::ps [dict get $selector clock_slew]] [ed::lut::ps [dict get $selector data_slew]] \
            [format %g [expr {[dict get $selector load] * 1e15}]] [dict get $selector diff] {*}$bounds]
    }
    lappend lines {*}[ed::lut::table $rows {r l l l r r r l r r}]
    lappend lines ""

    # Dip and onset for every charge that is a hit
    lappend lines "Dip and onset by charge (t_skew, setup and hold in ps)"
    set rows [list {curve "Q fC" dip onset}]
    set number 0
    foreach selector $curves {
        incr number
        set charges {}
        foreach point $points {
            if {[ed::lut::on $point $selector] && [dict get $point charge] > 0} {
                lappend charges [dict get $point charge]
            }
        }
        foreach entry [concat $dips $onsets] {
            if {[dict get $entry curve] == $number} {
                lappend charges [dict get $entry charge]
            }
        }
        foreach charge [lsort -real -unique $charges] {
            set dip "no dip found"
            set onset "no onset found in the sweep"
            foreach entry $dips {
                if {[dict get $entry curve] == $number && [ed::lut::same [dict get $entry charge] $charge]} {
                    set dip "[ed::lut::ps [dict get $entry value]] at t_skew [ed::lut::ps [dict get $entry tskew]]"
                }
            }
            foreach entry $onsets {
                if {[dict get $entry curve] == $number && [ed::lut::same [dict get $entry charge] $charge]} {
                    set onset "t_skew [ed::lut::ps [dict get $entry onset]]"
                }
            }
            lappend rows [list $number [ed::lut::fc $charge] $dip $onset]
        }
    }
    if {[llength $rows] > 1} {
        lappend lines {*}[ed::lut::table $rows {r r l l}]
    } else {
        lappend lines "  no charge above 0 in the sweep"
    }
    lappend lines ""

    # Bands
    if {[llength $bands]} {
        lappend lines "Upset, unbounded and guard bands (t_skew in ps)"
        set rows [list {curve "Q fC" band from to}]
        foreach band $bands {
            ed::util::oneof [dict get $band kind] $::ed::lut::bands "band kind"
            lappend rows [list [dict get $band curve] [ed::lut::fc [dict get $band charge]] [dict get $band kind] \
                [ed::lut::ps [dict get $band from]] [ed::lut::ps [dict get $band to]]]
        }
        lappend lines {*}[ed::lut::table $rows {r r l r r}]
    } else {
        lappend lines "Upset, unbounded and guard bands: none found"
    }
    lappend lines ""

    # Points without a value
    set rows [list {curve "Q fC" "t_skew ps" status}]
    foreach point $points {
        if {[dict get $point status] ne "ok"} {
            set number [expr {[lsearch -exact $curves [ed::lut::curveof $point]] + 1}]
            lappend rows [list $number [ed::lut::fc [dict get $point charge]] [ed::lut::ps [dict get $point tskew]] \
                [dict get $point status]]
        }
    }
    if {[llength $rows] > 1} {
        lappend lines "Points with a status other than ok"
        lappend lines {*}[ed::lut::table $rows {r r r l}]
    } else {
        lappend lines "Points with a status other than ok: none"
    }

    ed::util::writefile $path [join $lines \n]\n
    return $path
}

# ============================================================================
# Picture
# ============================================================================

# One cell, pin, edge, slew pair and load for every panel, the first of
# each by default, and the arcs and diffusions asked for, all present by
# default; the points kept and the values chosen come back
proc ed::report::narrow {points options} {
    foreach key {cell pin arc edge clock_slew data_slew load diff} {
        set number [expr {$key in $::ed::lut::numbers}]
        set present [lsort -unique [lmap point $points {dict get $point $key}]]
        if {$number} {
            set present [lsort -real -unique $present]
        }
        set want [dict get $options $key]
        if {$want eq "" && $key in {arc diff}} {
            continue
        } elseif {$want eq ""} {
            set want [lindex $present 0]
        } elseif {$number} {
            set want [ed::util::value $want [ed::lut::label $key]]
        } elseif {$key eq "cell"} {
            set want [ed::util::fullname $want]
        }
        set kept {}
        foreach point $points {
            set have [dict get $point $key]
            if {$number ? [ed::lut::same $have $want] : $have eq $want} {
                lappend kept $point
            }
        }
        if {![llength $kept]} {
            ed::util::fail "ed::report::picture: no points at [ed::lut::label $key] $want; present: [join $present {, }]"
        }
        set points $kept
        dict set chosen $key $want
    }
    dict create points $points chosen $chosen
}

# Zone entries of the result, each checked for its curve and bounds
proc ed::report::zones {result} {
    set zones [expr {[dict exists $result zones] ? [dict get $result zones] : {}}]
    set index 0
    foreach zone $zones {
        incr index
        foreach key [concat $::ed::lut::curve t1 t2] {
            if {![dict exists $zone $key]} {
                ed::util::fail "ed::report::picture: zone entry $index has no '$key'"
            }
        }
    }
    return $zones
}

# Band entries of the result, each checked for its curve, charge, kind and
# bounds; a result without them has nothing for -shade bands to draw
proc ed::report::bands {result} {
    if {![dict exists $result bands]} {
        ed::util::fail "ed::report::picture: the result has no 'bands', which -shade bands draws"
    }
    set bands [dict get $result bands]
    set index 0
    foreach band $bands {
        incr index
        foreach key [concat $::ed::lut::curve charge kind from to] {
            if {![dict exists $band $key]} {
                ed::util::fail "ed::report::picture: band entry $index has no '$key'"
            }
        }
        ed::util::oneof [dict get $band kind] $::ed::lut::bands "kind of band entry $index"
        foreach key {from to} {
            if {![string is double -strict [dict get $band $key]]} {
                ed::util::fail "ed::report::picture: band entry $index has '$key' [dict get $band $key], not a number"
            }
        }
    }
    return $bands
}

# One block for each charge, with NaN to break the line where there is no
# value; found tells whether the panel holds any value
proc ed::report::blocks {panel charges} {
    set blocks {}
    set found 0
    foreach charge $charges {
        set block {}
        foreach point $panel {
            if {[dict get $point charge] != $charge} {
                continue
            }
            set value NaN
            if {[dict get $point status] eq "ok"} {
                set value [format %.4f [expr {[dict get $point value] * 1e12}]]
                set found 1
            }
            lappend block [format "%.4f %s" [expr {[dict get $point tskew] * 1e12}] $value]
        }
        lappend blocks [join $block \n]
    }
    dict create blocks $blocks found $found
}

# Zones 1 to 3 from the zone entry of the panel's curve, as shaded spans
# with their numbers
proc ed::report::shading {panel zones left right} {
    set shades {1 "#4477aa" 2 "#ee6677" 3 "#228833"}
    set lines {}
    set bounds {}
    set selector [ed::lut::curveof [lindex $panel 0]]
    foreach zone $zones {
        if {[ed::lut::on $zone $selector]} {
            set bounds [list [expr {[dict get $zone t1] * 1e12}] [expr {[dict get $zone t2] * 1e12}]]
            break
        }
    }

    # Zone 3 lies at and below t2, zone 2 up to t1 and zone 1 above,
    # as ed::sweep::zoneof places points. Shades and labels are cut to
    # the panel, because a label outside the x range is still drawn
    # and would land in the next panel.
    if {[llength $bounds]} {
        lassign $bounds t1 t2
        set spans [list 3 $left $t2 2 $t2 $t1 1 [expr {max($t1, $t2)}] $right]
        foreach {zone from to} $spans {
            set from [expr {max($from, $left)}]
            set to [expr {min($to, $right)}]
            if {$to <= $from} {
                continue
            }
            lappend lines [format "set object %d rect from first %.4f, graph 0 to first %.4f, graph 1 behind fc rgb \"%s\" fs solid 0.15 noborder" \
                $zone $from $to [dict get $shades $zone]]
            lappend lines [format "set label %d \"%d\" at first %.4f, graph 0.06 center" \
                $zone $zone [expr {($from + $to) / 2}]]
        }
    }
    return $lines
}

namespace eval ed::report {
    # Colour of each band kind under -shade bands
    variable bandshades {upset "#ee6677" unbounded "#4477aa" guard "#ccbb44"}
}

# The bands of the panel's curve, of every charge, as shaded spans, one
# for each band; the kinds drawn come back for the key. A band that lies
# wholly outside the x range is left out and the rest are cut to it.
proc ed::report::banding {panel bands left right} {
    variable bandshades
    set lines {}
    set kinds {}
    set object 0
    set selector [ed::lut::curveof [lindex $panel 0]]

    # A band of one point has from equal to to, so every band is drawn at
    # least a hundredth of the panel wide about its middle, to be seen
    set least [expr {($right - $left) / 100.0}]
    foreach band $bands {
        if {![ed::lut::on $band $selector]} {
            continue
        }
        set from [expr {min([dict get $band from], [dict get $band to]) * 1e12}]
        set to [expr {max([dict get $band from], [dict get $band to]) * 1e12}]
        if {$to < $left || $from > $right} {
            continue
        }
        if {$to - $from < $least} {
            set middle [expr {($from + $to) / 2}]
            set from [expr {$middle - $least / 2}]
            set to [expr {$middle + $least / 2}]
        }
        set from [expr {max($from, $left)}]
        set to [expr {min($to, $right)}]
        set kind [dict get $band kind]
        incr object
        lappend lines [format "set object %d rect from first %.4f, graph 0 to first %.4f, graph 1 behind fc rgb \"%s\" fs transparent solid 0.2 noborder" \
            $object $from $to [dict get $bandshades $kind]]
        lappend kinds $kind
    }
    set kinds [lmap kind $::ed::lut::bands {expr {$kind in $kinds ? $kind : [continue]}}]
    dict create lines $lines kinds $kinds
}

# Script lines of one panel with the name and text of its data file, shaded
# with the zones or the bands of its curve as SHADE says, from ENTRIES
proc ed::report::panel {panel arc diff root shade entries} {
    variable bandshades
    set tskews [lsort -real -unique [lmap point $panel {dict get $point tskew}]]
    set charges [lsort -real -unique [lmap point $panel {dict get $point charge}]]

    # Data
    set drawn [blocks $panel $charges]
    set found [dict get $drawn found]
    set file ${root}_${arc}_$diff.dat
    set text "[join [dict get $drawn blocks] \n\n\n]\n"

    # Frame and shading
    set lines {}
    lappend lines ""
    lappend lines "# $arc, $diff diffusion"
    lappend lines "unset object"
    lappend lines "unset label"
    lappend lines "set title \"$arc, $diff diffusion\""
    lappend lines "set ylabel \"$arc (ps)\""
    set left [expr {[lindex $tskews 0] * 1e12}]
    set right [expr {[lindex $tskews end] * 1e12}]
    if {$right <= $left} {
        set left [expr {$left - 1.0}]
        set right [expr {$right + 1.0}]
    }
    lappend lines [format "set xrange \[%.4f:%.4f\]" $left $right]
    set keys {}
    if {$shade eq "zones"} {
        lappend lines {*}[shading $panel $entries $left $right]
    } else {
        set banded [banding $panel $entries $left $right]
        lappend lines {*}[dict get $banded lines]
        foreach kind [dict get $banded kinds] {
            lappend keys [format "NaN with boxes fs transparent solid 0.2 noborder fc rgb \"%s\" title \"%s band\"" \
                [dict get $bandshades $kind] $kind]
        }
    }

    # A panel with no value at all still draws, with a note
    if {!$found} {
        lappend lines "set yrange \[0:1\]"
        lappend lines "set label 4 \"no value found\" at graph 0.5, graph 0.5 center"
        lappend lines "plot [join [concat {{NaN notitle}} $keys] ", \\\n     "]"
        lappend lines "set autoscale y"
        return [dict create lines $lines file $file text $text]
    }
    set plots {}
    set block 0
    foreach charge $charges {
        set source [expr {$block ? "''" : [ed::lut::quoted [file normalize $file]]}]
        lappend plots [format "%s index %d using 1:2 with linespoints pt 7 ps 0.4 title \"%s fC\"" \
            $source $block [ed::lut::fc $charge]]
        incr block
    }
    lappend lines "plot [join [concat $plots $keys] ", \\\n     "]"
    dict create lines $lines file $file text $text
}

# Setup and hold against t_skew, one line for each charge, in one panel for
# each arc and diffusion, after the study's figure of setup against hit time;
# -arc and -diff keep one of each, and -shade shades the zones 1 to 3 of
# each curve (zones) or its upset, unbounded and guard bands (bands)
proc ed::report::picture {path result args} {
    set options [ed::util::options $args \
        {cell {} pin {} arc {} edge {} clock_slew {} data_slew {} load {} diff {} shade zones} ed::report::picture]
    set shade [ed::util::oneof [dict get $options shade] {zones bands} "ed::report::picture -shade"]
    set gnuplot [ed::util::program gnuplot]
    if {$gnuplot eq ""} {
        ed::util::fail "ed::report::picture: gnuplot is not installed (not found on PATH), so $path cannot be drawn"
    }
    if {![dict exists $result points]} {
        ed::util::fail "ed::report::picture: the result has no 'points'"
    }
    set points [ed::lut::checked $result ed::report::picture]

    # Curves and zones drawn
    set narrowed [narrow $points $options]
    set points [dict get $narrowed points]
    set chosen [dict get $narrowed chosen]
    set arcs [lmap arc {setup hold} {expr {$arc in [lmap point $points {dict get $point arc}] ? $arc : [continue]}}]
    set diffs [lmap diff {n p} {expr {$diff in [lmap point $points {dict get $point diff}] ? $diff : [continue]}}]
    set entries [expr {$shade eq "zones" ? [zones $result] : [bands $result]}]
    set kind [expr {[dict exists $result kind] ? ", [dict get $result kind] netlist" : ""}]

    # Script head
    set root [file rootname $path]
    set script $root.gp
    set title [format "%s %s %s, clock slew %g ps, data slew %g ps, load %g fF%s" \
        [ed::util::shortname [dict get $chosen cell]] [dict get $chosen pin] [dict get $chosen edge] \
        [expr {[dict get $chosen clock_slew] * 1e12}] [expr {[dict get $chosen data_slew] * 1e12}] \
        [expr {[dict get $chosen load] * 1e15}] $kind]
    set lines {}
    lappend lines "if (!exists(\"output\")) output = [ed::lut::quoted [file normalize $path]]"
    lappend lines "set terminal pngcairo noenhanced size 800,500 font \",9\""
    lappend lines "set output output"
    lappend lines "set multiplot layout [llength $arcs],[llength $diffs] title [ed::lut::quoted $title]"
    lappend lines "set grid"
    lappend lines "set key outside right top spacing 0.9"
    lappend lines "set xlabel \"t_skew (ps)\""

    # Panels
    set data {}
    foreach arc $arcs {
        foreach diff $diffs {
            set panel [lmap point $points {
                expr {[dict get $point arc] eq $arc && [dict get $point diff] eq $diff ? $point : [continue]}
            }]
            if {![llength $panel]} {
                lappend lines "" "# $arc, $diff diffusion: no points" "set multiplot next"
                continue
            }
            set drawn [panel $panel $arc $diff $root $shade $entries]
            dict set data [dict get $drawn file] [dict get $drawn text]
            lappend lines {*}[dict get $drawn lines]
        }
    }
    lappend lines ""
    lappend lines "unset multiplot"

    # Data and script first, then the picture by rename
    dict for {file text} $data {
        ed::util::writefile $file $text
    }
    ed::util::writefile $script "[join $lines \n]\n"
    ed::lut::draw $gnuplot $script $path ed::report::picture
}

# Runs gnuplot on SCRIPT into a temporary file and renames it to PATH, so
# that a failed run leaves no picture behind; WHO names the caller in errors
proc ed::lut::draw {gnuplot script path who} {
    set temporary $path.[pid].tmp
    file delete $temporary
    set command [list $gnuplot -e "output = [ed::lut::quoted [file normalize $temporary]]" $script]
    if {[catch {exec {*}$command 2>@1} output]} {
        file delete $temporary
        ed::util::fail "$who: gnuplot failed on $script: $output"
    }
    if {![file exists $temporary] || [file size $temporary] == 0} {
        file delete $temporary
        ed::util::fail "$who: gnuplot wrote no picture from $script"
    }
    file rename -force $temporary $path
    return $path
}

# A gnuplot string in single quotes, where a quote is written twice
proc ed::lut::quoted {text} {
    return '[string map {' ''} $text]'
}
