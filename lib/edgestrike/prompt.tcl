# ----------------------------------------------------------------------------
# prompt.tcl  one-line summaries of session commands at the prompt
# ----------------------------------------------------------------------------
namespace eval ed::prompt {
    # Commands whose whole state the prompt shows as one line; the state
    # stays readable with ed::util::state
    variable summarised {ed::kit kit ed::cell cell ed::strike strike ed::resize resize}
}

# The summary of RESULT when COMMAND is one of the summarised commands typed
# as the whole line, else RESULT itself
proc ed::prompt::shown {command result} {
    variable summarised
    if {[catch {lindex [string trim $command] 0} word] || [catch {dict size $result}]} {
        return $result
    }
    set word [string trimleft $word :]
    if {![dict exists $summarised $word]} {
        return $result
    }
    if {[catch {[dict get $summarised $word] $result} line]} {
        return $result
    }
    return $line
}

proc ed::prompt::kit {state} {
    format "%s %s models, corner %s at %g C and %.2f V (%s), header %s" [dict get $state name] \
        [dict get $state lib] [dict get $state corner] [dict get $state temp] [dict get $state vdd] \
        [dict get $state stem] [file tail [dict get $state liberty]]
}

proc ed::prompt::cell {state} {
    set node [dict get $state node]
    set role ""
    dict for {key net} [dict get $state storage] {
        if {[ed::util::netkey $net] eq [ed::util::netkey $node]} {
            set role " (${key}_storage)"
        }
    }
    format "%s %s, %d devices, struck node %s%s" [dict get $state name] [dict get $state kind] \
        [llength [dict get $state devices]] $node $role
}

proc ed::prompt::strike {state} {
    lassign [dict get $state tskew] start stop step
    format "%s pulse, tau %g ps, Q %s fC, t_skew %g to %g ps at %g ps (%d points), %s diffusion, guard %g ps" \
        [dict get $state shape] [expr {[dict get $state tau] * 1e12}] \
        [join [lmap charge [dict get $state q] {format %g [expr {$charge * 1e15}]}] {, }] \
        [expr {$start * 1e12}] [expr {$stop * 1e12}] [expr {$step * 1e12}] [llength [dict get $state points]] \
        [join [dict get $state diff] { and }] [expr {[ed::sweep::strike_guard $state] * 1e12}]
}

proc ed::prompt::resize {state} {
    format "%s from %s, %s, netlist %s" [dict get $state name] [dict get $state original] \
        [join [lmap {device factor} [dict get $state devices] {string cat $device " x" $factor}] {, }] \
        [dict get $state netlist]
}
