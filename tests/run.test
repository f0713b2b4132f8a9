# ----------------------------------------------------------------------------
# run.test  worker pool, output parsing and failures
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set folder [scratch run]
set ed::cache::dir [file join $folder cache]

set rc "rc step testbench
Vin in 0 PWL(0 0 1n 0 1.01n 1)
R1 in out 1k
C1 out 0 1p
.save v(in) v(out)
.control
set num_threads=1
.endc
.end
"

proc rc_point {resistance} {
    set commands [join [list \
        "alter r1 = $resistance" \
        "tran 10p 10n" \
        "meas tran tau trig v(in) val=0.5 rise=1 targ v(out) val=0.632 rise=1" \
        "meas tran never trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1"] \n]
    ed::run::simulate $::rc $commands
}

proc collect {key resistance} {
    set ::found($key) [rc_point $resistance]
}

# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

test run-parse-1 {measures after prompts, failed measures marked} -body {
    ed::run::parse [list "ngspice 4 -> meas tran delay trig v(a) val=0.9 rise=1" \
        "delay               =  2.347741e-10 targ=  2.234774e-09 trig=  2.000000e-09" \
        "Error: measure  slew  trig(TRIG) : out of interval"] \
        "meas tran delay trig v(a) val=1 rise=1\nmeas tran slew trig v(a) val=1 rise=1"
} -result {delay 2.347741e-10 slew failed}

test run-parse-2 {a run that did not converge is an error} -body {
    errorof {ed::run::parse [list "doAnalyses: TRAN:  Timestep too small; time = 1e-9" "tran simulation(s) aborted"] "meas tran delay trig v(a) val=1 rise=1"}
} -match glob -result {ngspice did not converge (Timestep too small)*}

test run-parse-3 {names printed by other commands are not taken} -body {
    ed::run::parse [list "other = 3.0" "delay = 1e-10"] "meas tran delay trig v(a) val=1 rise=1"
} -result {delay 1e-10}

test run-parse-4 {a let vector printed after an op is a measure; one never printed fails} -body {
    ed::run::parse [list "ngspice 5 -> print ileak" "ileak = -5.123000e-12"] \
        "op\nlet ileak = i(vpwr)\nprint ileak\nlet qlevel = v(q)"
} -result {ileak -5.123e-12 qlevel failed}

# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

test run-pool-1 {three points on two workers, time constants as R times C} -body {
    ed::run::configure -jobs 2
    array unset ::found
    foreach {key resistance} {a 1k b 2k c 3k} {
        ed::run::task [list collect $key $resistance]
    }
    ed::run::wait
    lmap key {a b c} {
        list [expr {round([dict get $::found($key) tau] * 1e12 / 100) * 100}] [dict get $::found($key) never]
    }
} -result {{1000 failed} {2000 failed} {3000 failed}}

test run-pool-2 {a second run takes every point from the cache} -body {
    set before [dict get [ed::run::statistics] hits]
    foreach {key resistance} {a 1k b 2k c 3k} {
        ed::run::task [list collect $key $resistance]
    }
    ed::run::wait
    expr {[dict get [ed::run::statistics] hits] - $before}
} -result 3

test run-pool-3 {a deck line ngspice ignores fails the points} -body {
    set ::rc "broken deck\nR1 in\n.control\n.endc\n.end\n"
    ed::run::task [list collect broken 1k]
    errorof {ed::run::wait}
} -match glob -result {1 task(s) failed; first: ngspice could not load the deck:*not a valid resistor*}

test run-pool-4 {a deck ngspice stops on fails the points} -body {
    set ::rc "broken deck\nR1 in 0 1k\nXbad a b nosuch\n.end\n"
    ed::run::task [list collect broken 1k]
    errorof {ed::run::wait}
} -match glob -result {1 task(s) failed; first: ngspice could not load the deck:*unknown subckt*}

test run-pool-5 {simulate outside a task is an error} -body {
    errorof {ed::run::simulate "title\n.end\n" "tran 1p 1n"}
} -result {ed::run::simulate runs inside a task (ed::run::task)}

# ----------------------------------------------------------------------------
# Parameter states
# ----------------------------------------------------------------------------

# The capacitor's initial voltage is a parameter placed by each point's state
set held "rc hold testbench
.param vstart=0
Vin in 0 0
R1 in out 1k
C1 out 0 1p
.ic v(out)={vstart}
.save v(out)
.control
set num_threads=1
.endc
.end
"

proc held_point {key start {time 1n}} {
    set ::found($key) [ed::run::simulate $::held \
        "tran 10p 2n\nmeas tran vend find v(out) at=$time" [expr {$start eq "" ? "" : "alterparam vstart=$start"}]]
}

test run-state-1 {each point starts from its own state, and a worker resets only when the state changes} -body {
    set ed::cache::dir [file join [scratch run-state] cache]
    ed::run::configure -jobs 1
    ed::run::reset
    array unset ::found
    foreach {key start time} {a 1.0 1n b 1.0 0.5n c 0.5 1n d 0.5 0.5n} {
        ed::run::task [list held_point $key $start $time]
        ed::run::wait
    }
    set ends [lmap key {a b c d} {format %.3f [dict get $::found($key) vend]}]
    list $ends [dict get [ed::run::statistics] states]
} -result {{0.368 0.607 0.184 0.303} 2}

test run-state-2 {the state is part of the cache key} -body {
    set ed::cache::dir [file join [scratch run-state-key] cache]
    ed::run::reset
    array unset ::found
    ed::run::task [list held_point a 1.0]
    ed::run::wait
    ed::run::task [list held_point b 0.5]
    ed::run::wait
    ed::run::task [list held_point c 1.0]
    ed::run::wait
    ed::run::shutdown
    list [format %.3f [dict get $::found(b) vend]] [dict get [ed::run::statistics] hits]
} -result {0.184 1}

# ----------------------------------------------------------------------------
# Workers for waiting decks
# ----------------------------------------------------------------------------

# A pool of fake workers {name deck busy} and tasks {task deck}, for the
# choice of the worker to close
proc with_pool {workers tasks script} {
    set saved [list $ed::run::workers $ed::run::interest]
    set ed::run::workers [dict create]
    foreach {name deck busy} $workers {
        dict set ed::run::workers $name [dict create deck $deck busy $busy ready 1]
    }
    set ed::run::interest [dict create]
    foreach {task deck} $tasks {
        dict set ed::run::interest $task $deck
    }
    set status [catch {uplevel 1 $script} result]
    lassign $saved ed::run::workers ed::run::interest
    return -code $status $result
}

test run-victim-1 {a worker of a deck no task wants goes before one with a surplus, in both orders} -body {
    list \
        [with_pool {w0 spare 0 w1 spare 0 w2 dead 0 w3 main 1} {t1 spare t2 main t3 main} {ed::run::victim main}] \
        [with_pool {w2 dead 0 w0 spare 0 w1 spare 0 w3 main 1} {t1 spare t2 main t3 main} {ed::run::victim main}]
} -result {w2 w2}

test run-victim-2 {of two decks with a surplus the greater goes first, in both orders} -body {
    list \
        [with_pool {a0 a 0 a1 a 0 b0 b 0 b1 b 0 b2 b 0 m0 main 1} {t1 a t2 b t3 main t4 main} {ed::run::victim main}] \
        [with_pool {b0 b 0 b1 b 0 b2 b 0 a0 a 0 a1 a 0 m0 main 1} {t1 a t2 b t3 main t4 main} {ed::run::victim main}]
} -result {b0 b0}

test run-victim-3 {a worker whose tasks it serves one each stays while another is busy} -body {
    with_pool {w0 held 0 w1 main 1} {t1 held t2 main t3 main} {ed::run::victim main}
} -result {}

test run-victim-4 {with no worker busy or loading, an idle worker of another deck is closed} -body {
    with_pool {w0 held 0 w1 main 0} {t1 held t2 main t3 main t4 other} {ed::run::victim other}
} -result w0

test run-victim-6 {a deck without a worker takes one from a deck that holds three, in both orders} -body {
    set tasks {t1 a t2 a t3 a t4 a t5 b t6 b t7 b t8 new}
    list \
        [with_pool {a0 a 0 a1 a 1 a2 a 1 b0 b 0 b1 b 1} $tasks {ed::run::victim new}] \
        [with_pool {b0 b 0 b1 b 1 a2 a 1 a1 a 1 a0 a 0} $tasks {ed::run::victim new}] \
        [with_pool {a0 a 0 a1 a 1 a2 a 1 n0 new 1} [concat $tasks t9 new] {ed::run::victim new}] \
        [with_pool {a0 a 0 a1 a 1 b0 b 0 b1 b 1} $tasks {ed::run::victim new}]
} -result {a0 a0 {} {}}

test run-victim-5 {a worker of the deck asked for is never closed for it} -body {
    with_pool {w0 main 0} {t1 main t2 main} {ed::run::victim main}
} -result {}

# Six decks of one point each fill a pool of three, and then six tasks of
# eight points wait on one deck. Every worker of a finished deck is closed
# for it, so it is loaded three times.
proc single_deck {index} {
    ed::run::simulate "single $index\nV1 a 0 1\nR1 a 0 1k\n.end\n" "op\nlet current = i(v1)\nprint current"
}

proc rc_points {key} {
    foreach resistance {1k 2k 3k 4k 5k 6k 7k 8k} {
        rc_point "$key$resistance"
    }
}

test run-pool-6 {a deck that tasks wait for takes the places of finished decks} -body {
    set ed::cache::dir [file join [scratch run-pool-6] cache]
    set ::rc "rc step testbench
Vin in 0 PWL(0 0 1n 0 1.01n 1)
R1 in out 1k
C1 out 0 1p
.save v(in) v(out)
.end
"
    ed::run::configure -jobs 3
    ed::run::reset
    for {set index 0} {$index < 6} {incr index} {
        ed::run::task [list single_deck $index]
    }
    foreach key {a b c d e f} {
        ed::run::task [list rc_points $key]
    }
    ed::run::wait
    ed::run::shutdown
    set stats [ed::run::statistics]
    list [dict get $stats loads] [dict get $stats points]
} -cleanup {
    ed::run::configure -jobs 2
} -result {9 54}

test run-pool-7 {mean busy workers over a timeline} -body {
    set saved $ed::run::timeline
    set ed::run::timeline {{0 0} {1000 2} {3000 1} {4000 0}}
    set means [list [ed::run::mean_busy 0 4000] [ed::run::mean_busy 1000 3000] [ed::run::mean_busy 2000 5000] \
        [ed::run::mean_busy 5000 5000]]
    set ed::run::timeline $saved
    set means
} -result {1.25 2.0 1.0 0.0}

# ----------------------------------------------------------------------------
# Task groups
# ----------------------------------------------------------------------------

proc child {key value} {
    set ::found($key) [expr {[dict get [rc_point 1k] tau] > 0 ? $value : "none"}]
}

# A task that starts children and waits for them while the pool runs
proc parent {key} {
    set group [ed::run::group]
    foreach index {1 2 3} {
        ed::run::task [list child $key$index $index] $group
    }
    ed::run::await $group
    set ::found($key) [lmap index {1 2 3} {set ::found($key$index)}]
}

test run-group-1 {tasks inside tasks: each parent waits for its own children} -body {
    set ed::cache::dir [file join [scratch run-group] cache]
    array unset ::found
    ed::run::task [list parent x]
    ed::run::task [list parent y]
    ed::run::wait
    list $::found(x) $::found(y)
} -result {{1 2 3} {1 2 3}}

test run-group-2 {a child's failure reaches its parent as it was, and the top level counts it} -body {
    set group [ed::run::group]
    ed::run::task {
        set inner [ed::run::group]
        ed::run::task {error "broken child"} $inner
        ed::run::await $inner
    } $group
    errorof {ed::run::await $group}
} -match glob -result {1 task(s) failed; first: broken child*}

test run-group-3 {an unknown group is refused} -body {
    list [errorof {ed::run::await group0}] [errorof {ed::run::task {} group0}]
} -result {{task group 'group0' does not exist; make one with ed::run::group} {task group 'group0' does not exist; make one with ed::run::group}}

test run-program-1 {ngspice missing from PATH is an error} -body {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set message [errorof {ed::run::program}]
    set ::env(PATH) $saved
    set message
} -result {ngspice is not on PATH; edgestrike needs ngspice 45}

test run-configure-1 {a bad job count is refused} -body {
    errorof {ed::run::configure -jobs two}
} -result {-jobs must be a whole number of workers, got 'two'}

cleanupTests
