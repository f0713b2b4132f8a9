# ----------------------------------------------------------------------------
# progress.tcl  progress lines of flows and long commands
# ----------------------------------------------------------------------------
namespace eval ed::progress {
    variable channel stderr
    variable step    0.05
    variable depth   0
    variable label   ""
    variable counts  [dict create]
    variable spent   [dict create]
    variable printed 0
    variable started 0
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# A run counts the work of a flow or command. A run begun inside another
# adds its work to the outer one and prints nothing of its own.
proc ed::progress::begin {what} {
    variable depth
    variable label
    variable counts
    variable printed
    variable started
    if {[incr depth] > 1} {
        return
    }
    set label $what
    set counts [dict create searches 0 planned_searches 0 transients 0 planned_transients 0 loads 0 hits 0]
    set printed 0
    set started [clock milliseconds]
}

proc ed::progress::end {} {
    variable depth
    if {$depth == 0} {
        return
    }
    variable counts
    if {[incr depth -1] == 0 && [dict get $counts transients] + [dict get $counts loads] > 0} {
        line done
    }
}

proc ed::progress::active {} {
    variable depth
    return [expr {$depth > 0}]
}

# Runs BODY as a run of its own, which ends however BODY ends
proc ed::progress::around {what body} {
    begin $what
    try {
        uplevel 1 $body
    } finally {
        end
    }
}

# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

proc ed::progress::plan {searches transients} {
    variable counts
    if {![active]} {
        return
    }
    dict incr counts planned_searches $searches
    dict incr counts planned_transients $transients
}

# One transient, search, model load or cache answer. Transients and searches
# are also kept by task, so that a job can replace its estimate by its count.
proc ed::progress::note {what} {
    variable counts
    variable spent
    if {![active]} {
        return
    }
    switch -- $what {
        transient - search {
            dict incr counts [dict get {transient transients search searches} $what]
            set task [info coroutine]
            if {$task ne ""} {
                dict incr spent $task,$what
            }
        }
        load {dict incr counts loads}
        hit  {dict incr counts hits}
        default {ed::util::fail "unknown progress count '$what'; accepted: transient, search, load, hit"}
    }
    if {$what eq "transient"} {
        tick
    }
}

proc ed::progress::forget {task} {
    variable spent
    dict unset spent $task,transient
    dict unset spent $task,search
}

proc ed::progress::spent {task what} {
    variable spent
    if {[dict exists $spent $task,$what]} {
        return [dict get $spent $task,$what]
    }
    return 0
}

# Runs SCRIPT in the current task with its planned searches and transients.
# When it ends, the plan takes what it actually spent instead, so that the
# last line shows every count equal to its plan.
proc ed::progress::job {searches transients script} {
    variable counts
    if {![active]} {
        return [uplevel 1 $script]
    }
    plan $searches $transients
    set task [info coroutine]
    set before [list [spent $task search] [spent $task transient]]
    try {
        uplevel 1 $script
    } finally {
        if {[active]} {
            dict incr counts planned_searches [expr {[spent $task search] - [lindex $before 0] - $searches}]
            dict incr counts planned_transients [expr {[spent $task transient] - [lindex $before 1] - $transients}]
        }
    }
}

# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------

# A line each time the transients done pass another 5% of those planned
proc ed::progress::tick {} {
    variable counts
    variable printed
    variable step
    set planned [dict get $counts planned_transients]
    set done [dict get $counts transients]
    if {$planned <= 0 || $done >= $planned} {
        return
    }
    if {$done - $printed >= $step * $planned} {
        set printed $done
        line [format %d%% [expr {int(100.0 * $done / $planned)}]]
    }
}

proc ed::progress::text {state} {
    variable counts
    variable label
    variable started
    dict with counts {}
    format "%s %s: searches %d of %d, transients %d of %d, model loads %d, cache answers %d, %.0f s" \
        $label $state $searches [expr {max($searches, $planned_searches)}] \
        $transients [expr {max($transients, $planned_transients)}] $loads $hits \
        [expr {([clock milliseconds] - $started) / 1000.0}]
}

proc ed::progress::line {state} {
    variable channel
    puts $channel [text $state]
    flush $channel
}

proc ed::progress::counts {} {
    variable counts
    return $counts
}
