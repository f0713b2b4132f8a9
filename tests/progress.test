# ----------------------------------------------------------------------------
# progress.test  progress lines by count
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require tcl::chan::variable

# Lines a script prints through the progress channel
proc captured {script} {
    set ::text ""
    set saved $ed::progress::channel
    set ed::progress::channel [tcl::chan::variable ::text]
    set status [catch {uplevel 1 $script} result]
    close $ed::progress::channel
    set ed::progress::channel $saved
    if {$status} {
        return -code error $result
    }
    return [split [string trimright $::text \n] \n]
}

# Transients done as each line reads them
proc done {lines} {
    lmap line $lines {
        regexp {transients (\d+) of} $line -> count
        set count
    }
}

# ============================================================================
# Lines
# ============================================================================

test progress-1 {100 planned transients print a line every 5 and one at the end} -body {
    set lines [captured {
        ed::progress::around sample {
            ed::progress::plan 2 100
            for {set index 0} {$index < 100} {incr index} {
                ed::progress::note transient
            }
        }
    }]
    list [llength $lines] [done $lines] [string match "sample done: searches 0 of 2, transients 100 of 100, model loads 0, cache answers 0, * s" [lindex $lines end]]
} -result {20 {5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100} 1}

test progress-2 {19 transients of 400 print no line before the end} -body {
    set lines [captured {
        ed::progress::around sample {
            ed::progress::plan 0 400
            for {set index 0} {$index < 19} {incr index} {
                ed::progress::note transient
            }
        }
    }]
    done $lines
} -result 19

test progress-3 {20 transients of 400 print one line, which gives the share} -body {
    set lines [captured {
        ed::progress::around sample {
            ed::progress::plan 0 400
            for {set index 0} {$index < 20} {incr index} {
                ed::progress::note transient
            }
        }
    }]
    list [llength $lines] [string match "sample 5%: *" [lindex $lines 0]]
} -result {2 1}

test progress-4 {a run begun inside another prints only through the outer one} -body {
    set lines [captured {
        ed::progress::around outer {
            ed::progress::around inner {
                ed::progress::plan 0 10
                for {set index 0} {$index < 10} {incr index} {
                    ed::progress::note transient
                }
            }
        }
    }]
    lmap line $lines {lindex $line 0}
} -result {outer outer outer outer outer outer outer outer outer outer}

test progress-5 {loads and cache answers are counted, and a run with no work prints nothing} -body {
    set quiet [captured {ed::progress::around empty {}}]
    set lines [captured {
        ed::progress::around sample {
            ed::progress::note load
            ed::progress::note hit
            ed::progress::note transient
        }
    }]
    list $quiet [regexp {model loads 1, cache answers 1} [lindex $lines end]]
} -result {{} 1}

test progress-6 {outside a run nothing is counted or printed} -body {
    set lines [captured {
        ed::progress::note transient
        ed::progress::plan 1 1
    }]
    list $lines [ed::progress::active]
} -result {{} 0}

test progress-7 {an unknown count is refused} -body {
    errorof {captured {ed::progress::around sample {ed::progress::note halving}}}
} -result {unknown progress count 'halving'; accepted: transient, search, load, hit}

test progress-8 {the run ends when its body fails} -body {
    catch {captured {ed::progress::around sample {error broken}}}
    ed::progress::active
} -result 0

# ============================================================================
# Plans of jobs
# ============================================================================

# A task that plans one search of 16 transients and spends SPENT of them
proc spend {spent} {
    ed::progress::job 1 16 [list apply {{spent} {
        for {set index 0} {$index < $spent} {incr index} {
            ed::progress::note transient
        }
        ed::progress::note search
    }} $spent]
}

test progress-9 {a job's plan is replaced by what it spent, below and above its estimate} -body {
    set lines [captured {
        ed::progress::around sample {
            ed::run::task [list spend 3]
            ed::run::task [list spend 20]
            ed::run::wait
        }
    }]
    regexp {searches (\d+) of (\d+), transients (\d+) of (\d+)} [lindex $lines end] -> searches planned transients plannedTransients
    list $searches $planned $transients $plannedTransients
} -result {2 2 23 23}

test progress-10 {a job that fails still gives back its estimate} -body {
    captured {
        ed::progress::around sample {
            ed::run::task {ed::progress::job 1 16 {ed::progress::note transient; error broken}}
            catch {ed::run::wait}
            set ::counts [ed::progress::counts]
        }
    }
    list [dict get $::counts planned_transients] [dict get $::counts planned_searches]
} -result {1 0}

cleanupTests
