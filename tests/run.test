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
