# ----------------------------------------------------------------------------
# select.test  cells left out of a measurement library by text
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set samples [file join $::testroot samples measure]
set nohit   [file join $samples edgestrike_tt_025C_1v80_nohit_rcx.lib]
set worstq  [file join $samples edgestrike_tt_025C_1v80_worst_q=10f_rcx.lib]

# ----------------------------------------------------------------------------
# Small libraries
# ----------------------------------------------------------------------------

proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc scratchfile {folder name text} {
    set path [file join [scratch $folder] $name]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A cell group laid out as the writer lays it out; EXTRA goes inside pin D
proc group {short {extra {}}} {
    set lines [list "    cell (\"sky130_fd_sc_hd__$short\") \{"]
    lappend lines "        area : 20.019200;"
    lappend lines "        pin (\"D\") \{"
    lappend lines "            direction : \"input\";"
    foreach line $extra {
        lappend lines "            $line"
    }
    lappend lines "        \}"
    lappend lines "    \}"
    return [join $lines \n]
}

# Header comments, library attributes, then each group after a blank line
proc library {groups {comments {}}} {
    set lines {
        "/* Made by edgestrike from its own ngspice runs. */"
        "/* Run: make lib (tests), unfiltered measurement library */"
        "/* Netlist: plain (sky130_fd_sc_hd.spice) */"
    }
    lappend lines {*}$comments
    lappend lines "library (\"edgestrike_test\") \{"
    lappend lines "    technology (\"cmos\");"
    lappend lines "    lu_table_template (\"vio_3_3\") \{"
    lappend lines "        variable_1 : \"related_pin_transition\";"
    lappend lines "    \}"
    foreach group $groups {
        lappend lines "" $group
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc leftout {short reason} {
    return "/* Left out: sky130_fd_sc_hd__$short, $reason */"
}

# Header lines of a worst_q variant for one cell
proc worstlines {short} {
    return [list \
        "/* worst_q range of $short: t_skew -30.000 to 40.000 ps */" \
        "/* worst_q slew grid of $short: clock slews 0.0100 0.5000 ns, data slews 0.0100 0.5000 ns */"]
}

set entries {
    "/* worst_q delay pushout of the hit itself: at most 2.342 times the no-hit clock-to-q delay */"
    "/* worst_q entry D setup_rising rise_constraint, clock slew 0.0100 ns, data slew 0.0100 ns: 72.266 ps */"
    "/* worst_q entry D hold_rising fall_constraint, clock slew 0.0100 ns, data slew 0.0100 ns: -34.668 ps */"
}
set variant "/* worst_q=10f: each setup and hold entry is the greatest value under a 10 fC hit. */"

# ----------------------------------------------------------------------------
# Cell names
# ----------------------------------------------------------------------------

test select-1.1 {cell names come in file order} -body {
    ed::liberty::cells [library [list [group dfxtp_2] [group dfxtp_1] [group dfrtp_1]]]
} -result {sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_1}

test select-1.2 {the committed measurement library holds dfxtp_1} -body {
    ed::liberty::cells [ed::util::readfile $nohit]
} -result {sky130_fd_sc_hd__dfxtp_1}

test select-1.3 {a cell line inside a comment or a string names no cell} -body {
    set inner [list {/*} "cell (\"sky130_fd_sc_hd__dfxtp_4\") \{" {*/} "comment : \"cell (x) \{\";"]
    set text [library [list [group dfxtp_1 $inner]]]
    ed::liberty::cells $text
} -result {sky130_fd_sc_hd__dfxtp_1}

# ----------------------------------------------------------------------------
# Nothing left out
# ----------------------------------------------------------------------------

test select-2.1 {a small library is copied byte for byte} -body {
    set in [scratchfile select-2.1 in.lib [library [list [group dfxtp_1] [group dfxtp_2]]]]
    set out [ed::liberty::select $in [file join [file dirname $in] out.lib] {}]
    expr {[bytes $out] eq [bytes $in]}
} -result 1

test select-2.2 {the committed nohit library is copied byte for byte} -body {
    set out [ed::liberty::select $nohit [file join [scratch select-2.2] out.lib] {}]
    expr {[bytes $out] eq [bytes $nohit]}
} -result 1

test select-2.3 {the committed worst_q library keeps its entry lines} -body {
    set out [ed::liberty::select $worstq [file join [scratch select-2.3] out.lib] {}]
    expr {[bytes $out] eq [bytes $worstq]}
} -result 1

# ----------------------------------------------------------------------------
# Cells left out
# ----------------------------------------------------------------------------

test select-3.1 {leaving out the first of two cells keeps the second intact} -body {
    set in [scratchfile select-3.1 in.lib [library [list [group dfxtp_1] [group dfxtp_2]]]]
    set out [ed::liberty::select $in [file join [file dirname $in] out.lib] {dfxtp_1 {no extracted netlist}}]
    set expected [library [list [group dfxtp_2]] [list [leftout dfxtp_1 {no extracted netlist}]]]
    list [expr {[bytes $out] eq $expected}] [ed::liberty::cells [bytes $out]]
} -result {1 sky130_fd_sc_hd__dfxtp_2}

test select-3.2 {leaving out the second of two cells keeps the first intact} -body {
    set in [scratchfile select-3.2 in.lib [library [list [group dfxtp_1] [group dfxtp_2]]]]
    set out [ed::liberty::select $in [file join [file dirname $in] out.lib] {dfxtp_2 {no extracted netlist}}]
    set expected [library [list [group dfxtp_1]] [list [leftout dfxtp_2 {no extracted netlist}]]]
    list [expr {[bytes $out] eq $expected}] [ed::liberty::cells [bytes $out]]
} -result {1 sky130_fd_sc_hd__dfxtp_1}

test select-3.3 {a full name leaves the cell out, and the Left out lines follow the short names} -body {
    set in [scratchfile select-3.3 in.lib [library [list [group dfxtp_2] [group dfxtp_1] [group dfrtp_1]]]]
    set out [ed::liberty::select $in [file join [file dirname $in] out.lib] \
        {sky130_fd_sc_hd__dfxtp_2 {upsets at 5 fC} dfrtp_1 {reset arcs not measured}}]
    set expected [library [list [group dfxtp_1]] \
        [list [leftout dfrtp_1 {reset arcs not measured}] [leftout dfxtp_2 {upsets at 5 fC}]]]
    expr {[bytes $out] eq $expected}
} -result 1

test select-3.4 {the Left out line is formatted as the writer formats it} -body {
    set in [scratchfile select-3.4 in.lib [library [list [group dfxtp_1] [group dfxtp_2]]]]
    set out [ed::liberty::select $in [file join [file dirname $in] out.lib] {dfxtp_1 {  no extracted netlist  }}]
    set line [lindex [ed::liberty::comment "Left out: sky130_fd_sc_hd__dfxtp_1,   no extracted netlist  " ""] 0]
    expr {[lsearch -exact [split [bytes $out] \n] $line] == 3}
} -result 1

test select-3.5 {the committed nohit library loses exactly its cell group} -body {
    set out [ed::liberty::select $nohit [file join [scratch select-3.5] out.lib] {dfxtp_1 {left out to test}}]
    set lines [split [bytes $nohit] \n]
    set opening [lsearch -regexp $lines {^library \(}]
    set first [lsearch -regexp $lines {^    cell \(}]
    set expected [join [concat [lrange $lines 0 $opening-1] [list [leftout dfxtp_1 {left out to test}]] \
        [lrange $lines $opening $first-2] [lrange $lines end-1 end]] \n]
    set text [bytes $out]
    list [expr {$text eq $expected}] [ed::liberty::cells $text] [expr {[regexp -all {\{} $text] == [regexp -all {\}} $text]}]
} -result {1 {} 1}

test select-3.6 {the worst_q lines of the one cell go with it} -body {
    set out [ed::liberty::select $worstq [file join [scratch select-3.6] out.lib] {dfxtp_1 {left out to test}}]
    set header [lrange [split [bytes $out] \n] 0 [lsearch -regexp [split [bytes $out] \n] {^library \(}]-1]
    list [llength [lsearch -all -regexp $header {worst_q (entry|range|slew grid|delay pushout)}]] \
        [llength [lsearch -all -regexp $header {^/\* worst_q=10f: }]] [lindex $header end] \
        [ed::liberty::cells [bytes $out]]
} -result [list 0 1 [leftout dfxtp_1 {left out to test}] {}]

test select-3.7 {range and slew grid lines follow their cell among two} -body {
    set comments [concat [list $variant] [worstlines dfxtp_1] [worstlines dfxtp_2]]
    set in [scratchfile select-3.7 in.lib [library [list [group dfxtp_1] [group dfxtp_2]] $comments]]
    set out [ed::liberty::select $in [file join [file dirname $in] out.lib] {dfxtp_2 {no extracted netlist}}]
    set kept [concat [list $variant] [worstlines dfxtp_1] [list [leftout dfxtp_2 {no extracted netlist}]]]
    expr {[bytes $out] eq [library [list [group dfxtp_1]] $kept]}
} -result 1

test select-3.8 {a run replaces the Run comment} -body {
    set in [scratchfile select-3.8 in.lib [library [list [group dfxtp_1] [group dfxtp_2]]]]
    set out [ed::liberty::select $in [file join [file dirname $in] out.lib] {dfxtp_2 {no extracted netlist}} \
        {make lib (flows/ci_sample.tcl), written library}]
    lrange [split [bytes $out] \n] 0 3
} -result [list "/* Made by edgestrike from its own ngspice runs. */" \
    "/* Run: make lib (flows/ci_sample.tcl), written library */" \
    "/* Netlist: plain (sky130_fd_sc_hd.spice) */" \
    [leftout dfxtp_2 {no extracted netlist}]]

# ----------------------------------------------------------------------------
# Braces in strings and comments
# ----------------------------------------------------------------------------

test select-4.1 {a brace in a quoted string does not end the group} -body {
    set odd [group dfxtp_1 [list "comment : \"closes \} early\";" "note : \"opens \{ late\";"]]
    set in [scratchfile select-4.1 in.lib [library [list $odd [group dfxtp_2]]]]
    set out [ed::liberty::select $in [file join [file dirname $in] out.lib] {dfxtp_1 {no extracted netlist}}]
    expr {[bytes $out] eq [library [list [group dfxtp_2]] [list [leftout dfxtp_1 {no extracted netlist}]]]}
} -result 1

test select-4.2 {a brace in a comment does not end the group} -body {
    set odd [group dfxtp_2 [list "/* a stray \} here */" "/* and one \{ on" "a second line \} */"]]
    set in [scratchfile select-4.2 in.lib [library [list [group dfxtp_1] $odd]]]
    set out [ed::liberty::select $in [file join [file dirname $in] out.lib] {dfxtp_2 {no extracted netlist}}]
    expr {[bytes $out] eq [library [list [group dfxtp_1]] [list [leftout dfxtp_2 {no extracted netlist}]]]}
} -result 1

test select-4.3 {a quote inside a comment opens no string} -body {
    set odd [group dfxtp_1 [list "/* 6\" spacing \} */"]]
    set in [scratchfile select-4.3 in.lib [library [list $odd [group dfxtp_2]]]]
    set out [ed::liberty::select $in [file join [file dirname $in] out.lib] {dfxtp_1 {no extracted netlist}}]
    expr {[bytes $out] eq [library [list [group dfxtp_2]] [list [leftout dfxtp_1 {no extracted netlist}]]]}
} -result 1

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

test select-5.1 {a missing input is named} -body {
    set folder [scratch select-5.1]
    errorof {ed::liberty::select [file join $folder none.lib] [file join $folder out.lib] {}}
} -match glob -result {ed::liberty::select: Liberty file */none.lib does not exist}

test select-5.2 {a cell not in the input is named with the cells that are} -body {
    set in [scratchfile select-5.2 in.lib [library [list [group dfxtp_1] [group dfxtp_2]]]]
    errorof {ed::liberty::select $in [file join [file dirname $in] out.lib] {dfxtp_4 {too large}}}
} -match glob -result {ed::liberty::select: cell 'dfxtp_4' to leave out is not in */in.lib, which holds sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfxtp_2}

test select-5.3 {an empty reason is refused} -body {
    set in [scratchfile select-5.3 in.lib [library [list [group dfxtp_1] [group dfxtp_2]]]]
    errorof {ed::liberty::select $in [file join [file dirname $in] out.lib] {dfxtp_1 {  }}}
} -result {ed::liberty::select: cell 'dfxtp_1' is left out with no reason}

test select-5.4 {an odd number of words is refused} -body {
    set in [scratchfile select-5.4 in.lib [library [list [group dfxtp_1] [group dfxtp_2]]]]
    errorof {ed::liberty::select $in [file join [file dirname $in] out.lib] {dfxtp_1 {no netlist} dfxtp_2}}
} -result {ed::liberty::select: the cells to leave out must be cell and reason pairs, but 'dfxtp_1 {no netlist} dfxtp_2' is not an even list of words}

test select-5.5 {a group that never closes is refused} -body {
    set text [library [list [group dfxtp_1] [group dfxtp_2]]]
    set in [scratchfile select-5.5 in.lib [string range $text 0 end-2]]
    errorof {ed::liberty::select $in [file join [file dirname $in] out.lib] {}}
} -match glob -result {Liberty file */in.lib has unbalanced braces: the group opened on line 4 is never closed}

test select-5.6 {a closing brace that closes no group is refused} -body {
    set in [scratchfile select-5.6 in.lib "[library [list [group dfxtp_1]]]\}\n"]
    errorof {ed::liberty::select $in [file join [file dirname $in] out.lib] {}}
} -match glob -result {Liberty file */in.lib has unbalanced braces: the '\}' on line 17 closes no group}

test select-5.7 {a string that never closes is refused} -body {
    errorof {ed::liberty::cells [library [list [group dfxtp_1 [list {comment : "open;}]]]]}
} -result {Liberty text: the quoted string opened on line 14 is never closed}

test select-5.8 {entry lines are not given to one of two cells} -body {
    set comments [concat [list $variant] [worstlines dfxtp_1] [worstlines dfxtp_2] $entries]
    set in [scratchfile select-5.8 in.lib [library [list [group dfxtp_1] [group dfxtp_2]] $comments]]
    errorof {ed::liberty::select $in [file join [file dirname $in] out.lib] {dfxtp_2 {no extracted netlist}}}
} -match glob -result {ed::liberty::select: Liberty file */in.lib holds 2 cells and 3 worst_q entry or pushout lines, which name no cell, so the lines of a cell left out cannot be found}

test select-5.9 {two cells with entry lines are copied when nothing is left out} -body {
    set comments [concat [list $variant] [worstlines dfxtp_1] [worstlines dfxtp_2] $entries]
    set in [scratchfile select-5.9 in.lib [library [list [group dfxtp_1] [group dfxtp_2]] $comments]]
    set out [ed::liberty::select $in [file join [file dirname $in] out.lib] {}]
    expr {[bytes $out] eq [bytes $in]}
} -result 1

test select-5.10 {a run is refused when the input has no Run comment} -body {
    set text [string map [list "/* Run: make lib (tests), unfiltered measurement library */\n" ""] \
        [library [list [group dfxtp_1]]]]
    set in [scratchfile select-5.10 in.lib $text]
    errorof {ed::liberty::select $in [file join [file dirname $in] out.lib] {} {make lib}}
} -match glob -result {ed::liberty::select: Liberty file */in.lib has no Run comment to replace}

test select-5.11 {a failure keeps the old output} -body {
    set in [scratchfile select-5.11 in.lib [library [list [group dfxtp_1] [group dfxtp_2]]]]
    set out [file join [file dirname $in] out.lib]
    ed::util::writefile $out "old library\n"
    set message [errorof {ed::liberty::select $in $out {dfxtp_1 {}}}]
    list [expr {$message ne ""}] [bytes $out]
} -result [list 1 "old library\n"]

cleanupTests
