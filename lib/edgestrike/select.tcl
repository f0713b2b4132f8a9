# ----------------------------------------------------------------------------
# select.tcl  written library filtered from a measurement library
# ----------------------------------------------------------------------------
namespace eval ed::liberty {}

# ----------------------------------------------------------------------------
# Cell groups
# ----------------------------------------------------------------------------

proc ed::liberty::cells {text} {
    return [lmap group [cellgroups $text "Liberty text"] {lindex $group 0}]
}

# Cell groups of TEXT as {name start close}, where start is the first
# character of the cell line and close the group's closing brace. Braces inside
# quoted strings and comments are skipped.
proc ed::liberty::cellgroups {text where} {
    set pattern {"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|"|/\*|[{}]}
    set groups {}
    set stack {}
    foreach token [regexp -all -indices -inline $pattern $text] {
        lassign $token first last
        switch -- [string range $text $first $last] {
            "\{" {
                set start [expr {[string last \n $text $first] + 1}]
                set opening [string range $text $start [expr {$first - 1}]]
                set name ""
                if {[regexp {^[ \t]*cell[ \t]*\([ \t]*"?([^"() \t\n]+)"?[ \t]*\)[ \t]*$} $opening -> found]
                        && ![incell $stack]} {
                    set name $found
                }
                lappend stack [list $name $start $first]
            }
            "\}" {
                if {![llength $stack]} {
                    ed::util::fail "$where has unbalanced braces: the '\}' on line [lineof $text $first] closes no group"
                }
                lassign [lindex $stack end] name start
                set stack [lrange $stack 0 end-1]
                if {$name ne ""} {
                    lappend groups [list $name $start $last]
                }
            }
            "\"" {
                ed::util::fail "$where: the quoted string opened on line [lineof $text $first] is never closed"
            }
            "/*" {
                ed::util::fail "$where: the comment opened on line [lineof $text $first] is never closed"
            }
        }
    }
    if {[llength $stack]} {
        set first [lindex $stack end 2]
        ed::util::fail "$where has unbalanced braces: the group opened on line [lineof $text $first] is never closed"
    }
    return $groups
}

proc ed::liberty::incell {stack} {
    foreach entry $stack {
        if {[lindex $entry 0] ne ""} {
            return 1
        }
    }
    return 0
}

proc ed::liberty::lineof {text index} {
    return [llength [split [string range $text 0 $index] \n]]
}

# ----------------------------------------------------------------------------
# Selection
# ----------------------------------------------------------------------------

proc ed::liberty::select {in out leave {run ""}} {
    set where "ed::liberty::select"
    if {![file exists $in]} {
        ed::util::fail "$where: Liberty file $in does not exist"
    }
    if {[catch {llength $leave} count] || $count % 2} {
        ed::util::fail "$where: the cells to leave out must be cell and reason pairs, but '$leave' is not an even list of words"
    }
    set text [ed::util::readfile $in]
    set groups [cellgroups $text "Liberty file $in"]
    set fullnames {}
    foreach group $groups {
        dict set fullnames [ed::util::shortname [lindex $group 0]] [lindex $group 0]
    }

    # Cells left out, by short name
    set left {}
    dict for {name reason} $leave {
        set short [ed::util::shortname $name]
        if {![dict exists $fullnames $short]} {
            set held [expr {[dict size $fullnames] ? [join [dict values $fullnames] {, }] : "no cell"}]
            ed::util::fail "$where: cell '$name' to leave out is not in $in, which holds $held"
        }
        if {[string trim $reason] eq ""} {
            ed::util::fail "$where: cell '$name' is left out with no reason"
        }
        dict set left $short $reason
    }

    # Header comments and the library group
    if {![regexp -indices -line {^library[ \t]*\(} $text position]} {
        ed::util::fail "$where: Liberty file $in has no library group"
    }
    set opening [lindex $position 0]
    set header [expr {$opening ? [split [string range $text 0 [expr {$opening - 2}]] \n] : {}}]
    set lines [header_lines $header $left [dict size $fullnames] $run "Liberty file $in"]
    foreach short [lsort [dict keys $left]] {
        lappend lines {*}[comment "Left out: [dict get $fullnames $short], [dict get $left $short]" ""]
    }

    # Body without the groups left out
    set body ""
    set from $opening
    foreach group $groups {
        lassign $group name start close
        if {![dict exists $left [ed::util::shortname $name]]} {
            continue
        }
        lassign [span $text $start $close] start close
        append body [string range $text $from [expr {$start - 1}]]
        set from [expr {$close + 1}]
    }
    append body [string range $text $from end]

    # The whole text is built before the file is touched, so a failure keeps the old file
    set selected $body
    if {[llength $lines]} {
        set selected "[join $lines \n]\n$body"
    }
    ed::util::writefile $out $selected
    return $out
}

# Header lines with those of the cells left out taken away, and the run
# replaced when one is given
proc ed::liberty::header_lines {header left count run where} {
    set lines {}
    set orphans 0
    set replaced 0
    foreach line $header {
        if {[regexp {^/\* worst_q (?:range|slew grid) of (\S+):} $line -> short]} {
            if {[dict exists $left [ed::util::shortname $short]]} {
                continue
            }
        } elseif {[regexp {^/\* worst_q (?:entry|delay pushout) } $line]} {
            if {[dict size $left]} {
                incr orphans
                continue
            }
        } elseif {$run ne "" && [regexp {^/\* Run: } $line]} {
            lappend lines {*}[comment "Run: $run" ""]
            set replaced 1
            continue
        }
        lappend lines $line
    }

    # Entry and pushout lines do not name their cell. With one cell they are
    # its own, with more they cannot be told apart.
    if {$orphans && $count > 1} {
        ed::util::fail "ed::liberty::select: $where holds $count cells and $orphans worst_q entry or pushout lines, which name no cell, so the lines of a cell left out cannot be found"
    }
    if {$run ne "" && !$replaced} {
        ed::util::fail "ed::liberty::select: $where has no Run comment to replace"
    }
    return $lines
}

# Characters to cut for one cell group: its lines, and the blank line that the
# writer puts ahead of every cell
proc ed::liberty::span {text start close} {
    if {$start >= 2 && [string range $text [expr {$start - 2}] [expr {$start - 1}]] eq "\n\n"} {
        incr start -1
    }
    set end [string first \n $text $close]
    if {$end < 0} {
        set end [expr {[string length $text] - 1}]
    }
    if {[string trim [string range $text [expr {$close + 1}] $end]] eq ""} {
        set close $end
    }
    return [list $start $close]
}
