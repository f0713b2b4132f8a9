# ----------------------------------------------------------------------------
# classes.tcl  arc class medians against the kit
# ----------------------------------------------------------------------------
package require csv

namespace eval ed::classes {
    variable columns {cell arc timing_type table index own_ps kit_ps}
    variable bins    {2 5 10 25 50 100}
}

# ----------------------------------------------------------------------------
# signoff's reference CSV
# ----------------------------------------------------------------------------

# Rows of models/reference.CORNER.csv as dicts; every line must parse
proc ed::classes::read {path} {
    variable columns
    if {![file exists $path]} {
        ed::util::fail "reference table $path does not exist"
    }
    set text [ed::util::readfile $path]
    if {[string trim $text] eq ""} {
        ed::util::fail "reference table $path is empty"
    }
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set header [csv::split [lindex $lines 0]]
    if {$header ne $columns} {
        ed::util::fail "reference table $path: header '[lindex $lines 0]' is not '[join $columns ,]'"
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "reference table $path, line $number"
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $columns]} {
            ed::util::fail "$where: expected [llength $columns] fields, got '$line'"
        }
        set row [dict create line $number]
        foreach name $columns field $fields {
            if {[string trim $field] eq ""} {
                ed::util::fail "$where: $name is empty"
            }
            dict set row $name $field
        }
        foreach name {own_ps kit_ps} {
            if {![string is double -strict [dict get $row $name]]} {
                ed::util::fail "$where: $name '[dict get $row $name]' is not a number"
            }
        }
        if {[dict get $row kit_ps] == 0} {
            ed::util::fail "$where: the kit's value is 0, so no relative error exists"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        ed::util::fail "reference table $path has a header and no rows"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Classes
# ----------------------------------------------------------------------------

# A class is one table of one timing group: cell, related and constrained or
# output pin, timing_type and table (rise_constraint, cell_fall, ...)
proc ed::classes::key {cell arc type table} {
    return [list $cell $arc $type $table]
}

proc ed::classes::median {values} {
    if {![llength $values]} {
        ed::util::fail "median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Median relative and absolute error of every class in the rows
proc ed::classes::measure {rows} {
    set errors {}
    foreach row $rows {
        set class [key [dict get $row cell] [dict get $row arc] [dict get $row timing_type] [dict get $row table]]
        set own [dict get $row own_ps]
        set kit [dict get $row kit_ps]
        dict lappend errors $class [list [expr {100.0 * abs($own - $kit) / abs($kit)}] [expr {abs($own - $kit)}]]
    }
    set classes [dict create]
    dict for {class pairs} $errors {
        dict set classes $class [dict create \
            count     [llength $pairs] \
            median    [median [lmap pair $pairs {lindex $pair 0}]] \
            median_ps [median [lmap pair $pairs {lindex $pair 1}]] \
            errors    [lmap pair $pairs {lindex $pair 0}]]
    }
    return $classes
}

proc ed::classes::select {rows class} {
    set selected {}
    foreach row $rows {
        if {[key [dict get $row cell] [dict get $row arc] [dict get $row timing_type] [dict get $row table]] eq $class} {
            lappend selected $row
        }
    }
    return $selected
}

# Difference from the kit of a two-index class split into a mean, a part
# that follows index_1 (the clock slew of a constraint), a part that follows
# index_2 (the data slew) and what remains, all in ps
proc ed::classes::parts {rows class} {
    set cells [dict create]
    foreach row [select $rows $class] {
        set index [dict get $row index]
        if {[llength $index] != 2 || ![string is integer -strict [lindex $index 0]] || ![string is integer -strict [lindex $index 1]]} {
            ed::util::fail "line [dict get $row line]: index '$index' of [join $class { }] is not two grid numbers"
        }
        if {[dict exists $cells $index]} {
            ed::util::fail "line [dict get $row line]: index '$index' of [join $class { }] is given twice"
        }
        dict set cells $index [expr {double([dict get $row own_ps]) - [dict get $row kit_ps]}]
    }
    set firsts [lsort -integer -unique [lmap index [dict keys $cells] {lindex $index 0}]]
    set seconds [lsort -integer -unique [lmap index [dict keys $cells] {lindex $index 1}]]
    if {[dict size $cells] < 4 || [dict size $cells] != [llength $firsts] * [llength $seconds]} {
        ed::util::fail "[dict size $cells] entries do not fill a grid of at least 2 by 2 ([join $class { }])"
    }

    # Row and column means, less the grand mean
    set mean 0.0
    set first [dict create {*}[join [lmap i $firsts {list $i 0.0}]]]
    set second [dict create {*}[join [lmap j $seconds {list $j 0.0}]]]
    dict for {index value} $cells {
        lassign $index i j
        set mean [expr {$mean + $value / [dict size $cells]}]
        dict set first $i [expr {[dict get $first $i] + $value / [llength $seconds]}]
        dict set second $j [expr {[dict get $second $j] + $value / [llength $firsts]}]
    }
    set first [dict map {i value} $first {expr {$value - $mean}}]
    set second [dict map {j value} $second {expr {$value - $mean}}]
    set squares 0.0
    dict for {index value} $cells {
        lassign $index i j
        set rest [expr {$value - $mean - [dict get $first $i] - [dict get $second $j]}]
        set squares [expr {$squares + $rest * $rest}]
    }
    return [dict create mean $mean first $first second $second \
        residual [expr {sqrt($squares / [dict size $cells])}]]
}

# Classes a written library holds, from its own tables
proc ed::classes::held {library} {
    set held {}
    dict for {cell pins} [ed::liberty::tables $library] {
        dict for {pin types} $pins {
            dict for {type tables} $types {
                dict for {table group} $tables {
                    if {![dict exists $group related_pin]} {
                        ed::util::fail "Liberty file $library: $type $table of $cell/$pin has no related_pin"
                    }
                    lappend held [key $cell "[dict get $group related_pin]-$pin" $type $table]
                }
            }
        }
    }
    return $held
}

# The locked bound of a netlist kind, reference_KIND_pct of the limits file
# that a signoff configuration includes
proc ed::classes::bound {config kind} {
    ed::util::oneof $kind {plain extracted} "netlist kind"
    if {![file exists $config]} {
        ed::util::fail "signoff configuration $config does not exist"
    }
    if {![regexp -line {^\s*include\s*=\s*"([^"]+)"} [ed::util::readfile $config] -> limits]} {
        ed::util::fail "signoff configuration $config includes no limits file"
    }
    set path [file join $::ed::root $limits]
    if {![file exists $path]} {
        ed::util::fail "limits file $limits of $config does not exist"
    }
    set name reference_${kind}_pct
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*(#.*)?\$" [ed::util::readfile $path] -> value]} {
        ed::util::fail "limits file $limits has no $name"
    }
    if {![string is double -strict $value] || $value <= 0} {
        ed::util::fail "limits file $limits: $name '$value' is not a positive number"
    }
    return $value
}

# Every class of the library judged against the bound in percent.
# Returns {cell {written 0|1 worst CLASS classes {CLASS figures ...}}}.
proc ed::classes::judge {classes held bound} {
    if {![string is double -strict $bound] || $bound <= 0} {
        ed::util::fail "class bound '$bound' is not a positive number"
    }
    set missing {}
    foreach class $held {
        if {![dict exists $classes $class]} {
            lappend missing [join $class { }]
        }
    }
    if {[llength $missing]} {
        ed::util::fail "the reference table lacks [llength $missing] class(es) the library holds: [join $missing {; }]"
    }
    set foreign {}
    foreach class [dict keys $classes] {
        if {$class ni $held} {
            lappend foreign [join $class { }]
        }
    }
    if {[llength $foreign]} {
        ed::util::fail "the reference table holds [llength $foreign] class(es) the library does not: [join $foreign {; }]"
    }

    set cells [dict create]
    foreach class [lsort -unique $held] {
        set cell [lindex $class 0]
        set figures [dict get $classes $class]
        dict set figures bound $bound
        dict set figures misses [expr {[dict get $figures median] > $bound}]
        dict set cells $cell classes $class $figures
    }
    dict for {cell entry} $cells {
        set worst ""
        set misses 0
        dict for {class figures} [dict get $entry classes] {
            if {$worst eq "" || [dict get $figures median] > [dict get $entry classes $worst median]} {
                set worst $class
            }
            incr misses [dict get $figures misses]
        }
        dict set cells $cell worst $worst
        dict set cells $cell written [expr {$misses == 0}]
    }
    return $cells
}

# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

proc ed::classes::label {class} {
    lassign $class cell arc type table
    return "[lindex [split $arc -] end] $type $table"
}

# Counts of entries below each bin edge, and above the last
proc ed::classes::histogram {errors} {
    variable bins
    set counts [lrepeat [expr {[llength $bins] + 1}] 0]
    foreach error $errors {
        set slot [llength $bins]
        foreach edge $bins index [lsearch -all $bins *] {
            if {$error < $edge} {
                set slot $index
                break
            }
        }
        lset counts $slot [expr {[lindex $counts $slot] + 1}]
    }
    set words {}
    set low 0
    foreach edge $bins count [lrange $counts 0 end-1] {
        lappend words [format "%s-%s%%:%d" $low $edge $count]
        set low $edge
    }
    lappend words [format ">%s%%:%d" $low [lindex $counts end]]
    return [join $words " "]
}

# One pending row for a left-out cell, with every class median
proc ed::classes::row {name corner cell entry run} {
    set figures {}
    set misses {}
    set bound ""
    dict for {class values} [dict get $entry classes] {
        lappend figures [format "%s %.1f%%" [label $class] [dict get $values median]]
        if {[dict get $values misses]} {
            lappend misses [label $class]
        }
        set bound [dict get $values bound]
    }
    return [format "%s:liberty:%s/%s/present  left out, because %s miss the %s%% class bound; class medians against the kit from %s: %s" \
        $name $cell $corner [join $misses {, }] $bound $run [join $figures {, }]]
}

proc ed::classes::report {judged kind corner bound run source rows} {
    set lines {}
    lappend lines "edgestrike arc classes against the kit: $kind netlist, corner $corner"
    lappend lines ""
    lappend lines "Run:       $run"
    lappend lines "Read:      $source"
    lappend lines "Bound:     class median of |own - kit| / |kit| at most $bound%"
    lappend lines "Histogram: count of entries by relative error"
    dict for {cell entry} $judged {
        lappend lines ""
        lappend lines "$cell: [expr {[dict get $entry written] ? {written} : {left out}}]"
        lappend lines [format "  %-40s %7s %9s %10s  %s" class entries "median %" "median ps" histogram]
        dict for {class figures} [dict get $entry classes] {
            set mark [expr {[dict get $figures misses] ? "  misses" : ""}]
            lappend lines [format "  %-40s %7d %9.1f %10.2f  %s%s" [label $class] [dict get $figures count] \
                [dict get $figures median] [dict get $figures median_ps] [histogram [dict get $figures errors]] $mark]
        }

        # Own minus kit as a mean, a part by each index and the rest
        lappend lines ""
        lappend lines "  Own minus kit in ps, split into a mean, a part that follows the first index"
        lappend lines "  (clock slew), one that follows the second (data slew or load) and the RMS of"
        lappend lines "  what remains; the parts are given as their least and greatest values:"
        lappend lines [format "  %-40s %8s %19s %19s %9s" class mean "first index" "second index" residual]
        dict for {class figures} [dict get $entry classes] {
            set selected [select $rows $class]
            if {[llength [dict get [lindex $selected 0] index]] != 2} {
                continue
            }
            set split [parts $selected $class]
            set spans {}
            foreach side {first second} {
                set values [lsort -real [dict values [dict get $split $side]]]
                lappend spans [format "%8.2f to %7.2f" [lindex $values 0] [lindex $values end]]
            }
            lappend lines [format "  %-40s %8.2f %19s %19s %9.2f" [label $class] [dict get $split mean] \
                {*}$spans [dict get $split residual]]
        }
    }
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Measurement run
# ----------------------------------------------------------------------------

# signoff's reference check on an unfiltered library under build/, through
# the netlist's own configuration; returns the path of its CSV
proc ed::classes::reference {config libdir corner jobs} {
    package require json
    set signoff [ed::util::program signoff]
    if {$signoff eq ""} {
        ed::util::fail "signoff is not on PATH, so the arc classes cannot be measured"
    }
    set command [list $signoff run $config -D libset=measure -D libdir=$libdir --only reference]
    if {$jobs > 0} {
        lappend command -j $jobs
    }

    # signoff reads its paths from the project root and empties its folder first
    set here [pwd]
    cd $::ed::root
    try {
        catch {exec {*}$command 2>@1} output
    } finally {
        cd $here
    }
    set folder [file join $::ed::root build signoff [file rootname [file tail $config]]-measure]
    set report [file join $folder report.json]
    set tail [join [lrange [split [string trim $output] \n] end-5 end] "\n"]
    if {![file exists $report]} {
        ed::util::fail "[join $command { }] wrote no $report:\n$tail"
    }
    set status ""
    catch {dict get [json::json2dict [ed::util::readfile $report]] checks reference status} status
    if {$status ni {pass fail}} {
        ed::util::fail "[join $command { }]: the reference check did not run (status '$status'):\n$tail"
    }
    return [file join $folder models reference.$corner.csv]
}

# ----------------------------------------------------------------------------
# Committed rows
# ----------------------------------------------------------------------------

# Rows of the pending list whose key starts with PREFIX, as committed
proc ed::classes::committed {path prefix} {
    if {![file exists $path]} {
        ed::util::fail "pending list $path does not exist"
    }
    set rows {}
    foreach line [split [ed::util::readfile $path] \n] {
        if {[string first $prefix $line] == 0} {
            lappend rows [string trim $line]
        }
    }
    return $rows
}

# Rows a measurement run produced, from its rows file
proc ed::classes::produced {path} {
    if {![file exists $path]} {
        ed::util::fail "rows file $path does not exist; run make lib first"
    }
    set rows {}
    foreach line [split [ed::util::readfile $path] \n] {
        if {[string trim $line] ne ""} {
            lappend rows [string trim $line]
        }
    }
    return $rows
}

# Differences between the rows produced and those committed, one line each
proc ed::classes::compare {produced committed} {
    set differences {}
    foreach row $produced {
        if {$row ni $committed} {
            lappend differences "not in signoff/pending: $row"
        }
    }
    foreach row $committed {
        if {$row ni $produced} {
            lappend differences "in signoff/pending but not produced: $row"
        }
    }
    return $differences
}
