# ----------------------------------------------------------------------------
# classes.test  arc class medians against the kit and left-out cells
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set full    sky130_fd_sc_hd__dfxtp_1
set csvcase [file join $::testroot tests cases classes_reference.csv]
set header  cell,arc,timing_type,table,index,own_ps,kit_ps

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}
}

# A reference table in a scratch folder from header and data lines
proc table {name lines} {
    set path [file join [scratch classes-$name] reference.tt.csv]
    ed::util::writefile $path "[join $lines \n]\n"
    return $path
}

# Rows of one class with the given own values against a kit value of 100 ps
proc rows {table values} {
    set lines [list $::header]
    set index 0
    foreach value $values {
        lappend lines "$::full,CLK-D,setup_rising,$table,0 $index,$value,100"
        incr index
    }
    return $lines
}

proc class {table} {
    ed::classes::key $::full CLK-D setup_rising $table
}

# Rows of one class on a grid, own = kit + difference, kit = 100 ps
proc grid {differences} {
    set lines [list $::header]
    set i 0
    foreach row $differences {
        set j 0
        foreach difference $row {
            lappend lines "$::full,CLK-D,setup_rising,rise_constraint,$i $j,[expr {100 + $difference}],100"
            incr j
        }
        incr i
    }
    return $lines
}

proc rounded {split} {
    list [format %.6f [dict get $split mean]] \
        [lmap {index value} [dict get $split first] {format %.6f $value}] \
        [lmap {index value} [dict get $split second] {format %.6f $value}] \
        [format %.6f [dict get $split residual]]
}

# ----------------------------------------------------------------------------
# Reading signoff's CSV
# ----------------------------------------------------------------------------
test classes-1.1 {every row of the case is read with its line number} -body {
    set rows [ed::classes::read $csvcase]
    list [llength $rows] [dict get [lindex $rows 0] line] [dict get [lindex $rows end] table] \
        [dict get [lindex $rows 2] own_ps]
} -result {6 2 cell_rise 260}

test classes-1.2 {a missing file is refused} -body {
    errorof {ed::classes::read /nonexistent/reference.tt.csv}
} -result {reference table /nonexistent/reference.tt.csv does not exist}

test classes-1.3 {an empty file is refused} -body {
    errorof {ed::classes::read [table 1.3 {}]}
} -match glob -result {reference table *reference.tt.csv is empty}

test classes-1.4 {a header with no rows is refused} -body {
    errorof {ed::classes::read [table 1.4 [list $header]]}
} -match glob -result {reference table * has a header and no rows}

test classes-1.5 {a changed header is refused} -body {
    errorof {ed::classes::read [table 1.5 [list cell,arc,timing_type,table,index,ngspice_ps,kit_ps "$full,CLK-D,setup_rising,rise_constraint,0 0,1,2"]]}
} -match glob -result {reference table *: header 'cell,arc,timing_type,table,index,ngspice_ps,kit_ps' is not 'cell,arc,timing_type,table,index,own_ps,kit_ps'}

test classes-1.6 {a truncated line is refused, never skipped} -body {
    set lines [rows rise_constraint {110 80}]
    lappend lines "$full,CLK-D,setup_rising,rise_constraint,0 2,95"
    errorof {ed::classes::read [table 1.6 $lines]}
} -match glob -result "reference table *, line 4: expected 7 fields, got '$full,CLK-D,setup_rising,rise_constraint,0 2,95'"

test classes-1.7 {a garbled number is refused} -body {
    errorof {ed::classes::read [table 1.7 [rows rise_constraint {110 8o}]]}
} -match glob -result {reference table *, line 3: own_ps '8o' is not a number}

test classes-1.8 {an extra field is refused} -body {
    errorof {ed::classes::read [table 1.8 [list $header "$full,CLK-D,setup_rising,rise_constraint,0 0,110,100,7"]]}
} -match glob -result {reference table *, line 2: expected 7 fields, got *}

test classes-1.9 {an empty field is refused} -body {
    errorof {ed::classes::read [table 1.9 [list $header "$full,CLK-D,,rise_constraint,0 0,110,100"]]}
} -match glob -result {reference table *, line 2: timing_type is empty}

test classes-1.10 {a kit value of zero has no relative error} -body {
    errorof {ed::classes::read [table 1.10 [list $header "$full,CLK-D,hold_rising,rise_constraint,0 0,3,0"]]}
} -match glob -result {reference table *, line 2: the kit's value is 0, so no relative error exists}

test classes-1.11 {a blank line inside the table is refused} -body {
    set lines [rows rise_constraint {110}]
    lappend lines "" "$full,CLK-D,setup_rising,rise_constraint,0 2,95,100"
    errorof {ed::classes::read [table 1.11 $lines]}
} -match glob -result {reference table *, line 3: expected 7 fields, got ''}

# ----------------------------------------------------------------------------
# Class medians
# ----------------------------------------------------------------------------
# Hand calculation for setup_rising rise_constraint of the case:
# |110 - 100| / 100 = 10%, |80 - 100| / 100 = 20%, |260 - 200| / 200 = 30%,
# so the median is 20% and the median absolute error 20 ps.
test classes-2.1 {median of three rows against a hand calculation} -body {
    set classes [ed::classes::measure [ed::classes::read $csvcase]]
    set figures [dict get $classes [class rise_constraint]]
    list [dict get $figures count] [near [dict get $figures median] 20.0] [near [dict get $figures median_ps] 20.0]
} -result {3 1 1}

test classes-2.2 {the same rows in reverse order give the same median} -body {
    set lines [split [string trim [ed::util::readfile $csvcase]] \n]
    set reversed [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]]
    set classes [ed::classes::measure [ed::classes::read [table 2.2 $reversed]]]
    near [dict get $classes [class rise_constraint] median] 20.0
} -result 1

test classes-2.3 {negative kit values take their magnitude} -body {
    set classes [ed::classes::measure [ed::classes::read $csvcase]]
    set figures [dict get $classes [ed::classes::key $full CLK-D hold_rising fall_constraint]]
    list [near [dict get $figures median] 17.5] [near [dict get $figures median_ps] 7.0]
} -result {1 1}

test classes-2.4 {each table of a timing group is a class of its own} -body {
    lsort [lmap class [dict keys [ed::classes::measure [ed::classes::read $csvcase]]] {ed::classes::label $class}]
} -result {{D hold_rising fall_constraint} {D setup_rising rise_constraint} {Q rising_edge cell_rise}}

test classes-2.5 {median of an even count} -body {
    ed::classes::median {4 1 3 2}
} -result 2.5

test classes-2.6 {median of nothing is refused} -body {
    errorof {ed::classes::median {}}
} -result {median of no values}

# ----------------------------------------------------------------------------
# Judging cells
# ----------------------------------------------------------------------------
test classes-3.1 {extracted: a worst class at 10.01% leaves the cell out} -body {
    set classes [ed::classes::measure [ed::classes::read [table 3.1 [rows rise_constraint {110.01}]]]]
    set judged [ed::classes::judge $classes [list [class rise_constraint]] 10]
    list [dict get $judged $full written] [dict get $judged $full classes [class rise_constraint] misses]
} -result {0 1}

test classes-3.2 {extracted: a worst class at 9.99% is written} -body {
    set classes [ed::classes::measure [ed::classes::read [table 3.2 [rows rise_constraint {109.99}]]]]
    dict get [ed::classes::judge $classes [list [class rise_constraint]] 10] $full written
} -result 1

test classes-3.3 {plain: the bound is 25%, 25.01% misses and 24.99% passes} -body {
    set lines [rows rise_constraint {125.01}]
    lappend lines "$full,CLK-D,setup_rising,fall_constraint,0 0,75.01,100"
    set classes [ed::classes::measure [ed::classes::read [table 3.3 $lines]]]
    set judged [ed::classes::judge $classes [list [class rise_constraint] [class fall_constraint]] 25]
    list [dict get $judged $full written] [dict get $judged $full classes [class rise_constraint] misses] \
        [dict get $judged $full classes [class fall_constraint] misses]
} -result {0 1 0}

test classes-3.4 {the worst class is found in either order} -body {
    set worst {}
    foreach order {{130 112} {112 130}} {
        lassign $order first second
        set lines [list $header "$full,CLK-D,setup_rising,rise_constraint,0 0,$first,100" \
            "$full,CLK-D,setup_rising,fall_constraint,0 0,$second,100"]
        set classes [ed::classes::measure [ed::classes::read [table 3.4 $lines]]]
        set judged [ed::classes::judge $classes [list [class rise_constraint] [class fall_constraint]] 25]
        lappend worst [ed::classes::label [dict get $judged $full worst]]
    }
    set worst
} -result {{D setup_rising rise_constraint} {D setup_rising fall_constraint}}

test classes-3.5 {one missing class of several leaves the cell out} -body {
    set lines [rows rise_constraint {101 102 103}]
    lappend lines "$full,CLK-D,setup_rising,fall_constraint,0 0,111,100"
    set classes [ed::classes::measure [ed::classes::read [table 3.5 $lines]]]
    dict get [ed::classes::judge $classes [list [class rise_constraint] [class fall_constraint]] 10] $full written
} -result 0

test classes-3.6 {a class the library holds and the CSV lacks is refused} -body {
    set classes [ed::classes::measure [ed::classes::read [table 3.6 [rows rise_constraint {101}]]]]
    errorof {ed::classes::judge $classes [list [class rise_constraint] [class fall_constraint]] 10}
} -result "the reference table lacks 1 class(es) the library holds: $full CLK-D setup_rising fall_constraint"

test classes-3.7 {a class of the CSV that the library does not hold is refused} -body {
    set classes [ed::classes::measure [ed::classes::read $csvcase]]
    errorof {ed::classes::judge $classes [list [class rise_constraint]] 10}
} -match glob -result {the reference table holds 2 class(es) the library does not: *}

test classes-3.8 {a bound that is not a positive number is refused} -body {
    set classes [ed::classes::measure [ed::classes::read $csvcase]]
    list [errorof {ed::classes::judge $classes {} 0}] [errorof {ed::classes::judge $classes {} ten}]
} -result {{class bound '0' is not a positive number} {class bound 'ten' is not a positive number}}

test classes-3.9 {bounds come from the locked limits of each configuration} -body {
    list [ed::classes::bound [file join $::testroot signoff edgestrike.toml] plain] \
        [ed::classes::bound [file join $::testroot signoff edgestrike_rcx.toml] extracted]
} -result {25 10}

# A configuration in a scratch folder that includes a limits file written there
proc limits {name text} {
    set dir [scratch classes-$name]
    ed::util::writefile [file join $dir limits.toml] $text
    ed::util::writefile [file join $dir config.toml] "include = \"[file join $dir limits.toml]\"\n"
    return [file join $dir config.toml]
}

test classes-3.10 {a limits file without the bound of the kind is refused} -body {
    errorof {ed::classes::bound [limits 3.10 "\[limits\]\nreference_plain_pct = 25\n"] extracted}
} -match glob -result {limits file */limits.toml has no reference_extracted_pct}

test classes-3.11 {a garbled bound is refused} -body {
    errorof {ed::classes::bound [limits 3.11 "\[limits\]\nreference_plain_pct = 2x5\n"] plain}
} -match glob -result {limits file */limits.toml: reference_plain_pct '2x5' is not a positive number}

test classes-3.12 {a configuration without an include is refused} -body {
    set path [file join [scratch classes-3.12] config.toml]
    ed::util::writefile $path "name = \"x\"\n"
    errorof {ed::classes::bound $path plain}
} -match glob -result {signoff configuration */config.toml includes no limits file}

test classes-3.13 {an unknown netlist kind is refused} -body {
    errorof {ed::classes::bound [file join $::testroot signoff edgestrike.toml] rcx}
} -result {unknown netlist kind 'rcx'; accepted: plain, extracted}

# ----------------------------------------------------------------------------
# Classes of a written library
# ----------------------------------------------------------------------------
test classes-4.1 {classes held by a written library carry the related pin} -body {
    ed::util::setstate kit [casedict liberty_kit]
    ed::util::setstate cells [dict create dfxtp_1 [casedict liberty_cell]]
    ed::util::setstate results [dict create $full [casedict liberty_result]]
    set held [ed::classes::held [ed::write_liberty [scratch classes-4.1]]]
    list [expr {[ed::classes::key $full CLK-D setup_rising rise_constraint] in $held}] \
        [expr {[ed::classes::key $full CLK-Q rising_edge fall_transition] in $held}] \
        [expr {[ed::classes::key $full CLK-D hold_rising fall_constraint] in $held}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Histogram, report and pending rows
# ----------------------------------------------------------------------------
test classes-5.1 {histogram bins, an edge counting in the bin above} -body {
    ed::classes::histogram {0.5 2 4.9 10 60 150}
} -result {0-2%:1 2-5%:2 5-10%:0 10-25%:1 25-50%:0 50-100%:1 >100%:1}

test classes-5.2 {a left-out cell's row names its misses and every median} -body {
    set lines [rows rise_constraint {112}]
    lappend lines "$full,CLK-D,setup_rising,fall_constraint,0 0,105,100"
    set classes [ed::classes::measure [ed::classes::read [table 5.2 $lines]]]
    set judged [ed::classes::judge $classes [list [class rise_constraint] [class fall_constraint]] 10]
    ed::classes::row edgestrike_rcx-written tt $full [dict get $judged $full] {make lib}
} -result "edgestrike_rcx-written:liberty:$full/tt/present  left out, because D setup_rising rise_constraint miss the 10% class bound; class medians against the kit from make lib: D setup_rising fall_constraint 5.0%, D setup_rising rise_constraint 12.0%"

test classes-5.3 {the report marks the class that misses and splits its difference} -body {
    set rows [ed::classes::read [table 5.3 [grid {{12 -10} {12 -10}}]]]
    set judged [ed::classes::judge [ed::classes::measure $rows] [list [class rise_constraint]] 10]
    set text [ed::classes::report $judged extracted tt 10 {make lib} reference.tt.csv $rows]
    list [regexp -line "^$full: left out\$" $text] \
        [regexp -line {^  D setup_rising rise_constraint\s+4\s+11\.0\s+11\.00  .*  misses$} $text] \
        [regexp -line {^  D setup_rising rise_constraint\s+1\.00\s+0\.00 to\s+0\.00\s+-11\.00 to\s+11\.00\s+0\.00$} $text]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Parts of the difference by clock slew and data slew
# ----------------------------------------------------------------------------
test classes-7.1 {an additive grid splits exactly and leaves nothing} -body {
    # 10 ps mean, -5 and 5 ps by the clock slew, -3, 0 and 3 ps by the data slew
    set rows [ed::classes::read [table 7.1 [grid {{2 5 8} {12 15 18}}]]]
    rounded [ed::classes::parts $rows [class rise_constraint]]
} -result {10.000000 {-5.000000 5.000000} {-3.000000 0.000000 3.000000} 0.000000}

test classes-7.2 {a grid with interaction leaves its RMS} -body {
    set rows [ed::classes::read [table 7.2 [grid {{1 0} {0 1}}]]]
    rounded [ed::classes::parts $rows [class rise_constraint]]
} -result {0.500000 {0.000000 0.000000} {0.000000 0.000000} 0.500000}

test classes-7.3 {the clock slew is the first index, not the second} -body {
    set rows [ed::classes::read [table 7.3 [grid {{0 0 0} {30 30 30}}]]]
    lrange [rounded [ed::classes::parts $rows [class rise_constraint]]] 1 2
} -result {{-15.000000 15.000000} {0.000000 0.000000 0.000000}}

test classes-7.4 {a grid with a hole is refused} -body {
    set lines [grid {{1 2} {3 4}}]
    set rows [ed::classes::read [table 7.4 [lrange $lines 0 end-1]]]
    errorof {ed::classes::parts $rows [class rise_constraint]}
} -result "3 entries do not fill a grid of at least 2 by 2 ($full CLK-D setup_rising rise_constraint)"

test classes-7.5 {a one-index class is refused} -body {
    set rows [ed::classes::read [table 7.5 [list $header "$full,CLK-CLK,min_pulse_width,rise_constraint,0,110,100"]]]
    errorof {ed::classes::parts $rows [ed::classes::key $full CLK-CLK min_pulse_width rise_constraint]}
} -match glob -result {line 2: index '0' of * is not two grid numbers}

test classes-7.6 {an index given twice is refused} -body {
    set lines [grid {{1 2} {3 4}}]
    lappend lines [lindex $lines end]
    set rows [ed::classes::read [table 7.6 $lines]]
    errorof {ed::classes::parts $rows [class rise_constraint]}
} -match glob -result {line 6: index '1 1' of * is given twice}

# ----------------------------------------------------------------------------
# Committed rows against produced rows
# ----------------------------------------------------------------------------
test classes-6.1 {equal rows give no difference} -body {
    ed::classes::compare {{a:liberty:x  r}} {{a:liberty:x  r}}
} -result {}

test classes-6.2 {a changed figure shows on both sides} -body {
    ed::classes::compare {{a:liberty:x  D 12.0%}} {{a:liberty:x  D 11.9%}}
} -result {{not in signoff/pending: a:liberty:x  D 12.0%} {in signoff/pending but not produced: a:liberty:x  D 11.9%}}

test classes-6.3 {a cell written again leaves a stale committed row} -body {
    ed::classes::compare {} {{a:liberty:x  D 12.0%}}
} -result {{in signoff/pending but not produced: a:liberty:x  D 12.0%}}

test classes-6.4 {committed rows are those of the named configuration} -body {
    set path [file join [scratch classes-6.4] pending]
    ed::util::writefile $path [join {
        {# comment}
        {edgestrike-written:liberty:c/tt/present  plain reason}
        {edgestrike_rcx-written:liberty:c/tt/present  extracted reason}
        {scope:cell:dfstp_4  not built}
    } \n]
    list [ed::classes::committed $path edgestrike-written:liberty:] [ed::classes::committed $path edgestrike_rcx-written:liberty:]
} -result {{{edgestrike-written:liberty:c/tt/present  plain reason}} {{edgestrike_rcx-written:liberty:c/tt/present  extracted reason}}}

test classes-6.5 {a missing rows file is refused} -body {
    errorof {ed::classes::produced /nonexistent/edgestrike.rows}
} -result {rows file /nonexistent/edgestrike.rows does not exist; run make lib first}

cleanupTests
