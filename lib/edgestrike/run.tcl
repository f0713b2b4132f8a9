# ----------------------------------------------------------------------------
# run.tcl  ngspice worker pool driven through pipes
# ----------------------------------------------------------------------------
# Each worker is one ngspice process in pipe mode with its own run folder. It
# loads one deck once and then takes points: a point is a list of control
# commands (alter, tran, meas) whose printed measures are returned to the task
# that asked for them. Tasks are coroutines, so a bisection reads like a loop.

namespace eval ed::run {
    variable jobs     0
    variable keep     0
    variable workers  [dict create]
    variable queue    {}
    variable serial   0
    variable running  0
    variable failures {}
    variable done     0
    variable interest [dict create]
    variable stats    {}
}

proc ed::run::configure {args} {
    variable jobs
    variable keep
    set options [ed::util::options $args [dict create jobs $jobs keep $keep] ed::run::configure]
    set count [dict get $options jobs]
    if {![string is integer -strict $count] || $count < 0} {
        ed::util::fail "-jobs must be a whole number of workers, got '$count'"
    }
    set jobs $count
    set keep [dict get $options keep]
}

proc ed::run::size {} {
    variable jobs
    if {$jobs > 0} {
        return $jobs
    }
    if {[catch {exec nproc} count]} {
        return 1
    }
    return $count
}

proc ed::run::program {} {
    set path [ed::util::program ngspice]
    if {$path eq ""} {
        ed::util::fail "ngspice is not on PATH; edgestrike needs ngspice 45"
    }
    return $path
}

# ----------------------------------------------------------------------------
# Tasks
# ----------------------------------------------------------------------------

# Start a task: a script run at global level as a coroutine
proc ed::run::task {script} {
    variable serial
    variable running
    set name ::ed::run::task[incr serial]
    incr running
    coroutine $name ::ed::run::body $script
    return $name
}

proc ed::run::body {script} {
    variable running
    variable failures
    variable done
    variable interest
    if {[catch {uplevel #0 $script} message options]} {
        lappend failures [dict get $options -errorinfo]
    }
    dict unset interest [info coroutine]
    incr running -1
    incr done
}

# Wait until every task has finished; the first failure is raised. Workers
# stay loaded for the next batch until ed::run::shutdown.
proc ed::run::wait {} {
    variable running
    variable failures
    while {$running > 0} {
        vwait ::ed::run::done
    }
    if {[llength $failures]} {
        shutdown
        set first [lindex $failures 0]
        set count [llength $failures]
        set failures {}
        ed::util::fail "$count task(s) failed; first: $first"
    }
}

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

# Simulate one point; inside a task this yields until the worker answers.
# Returns a dict of measures, each a number or the word failed. STATE holds
# the alterparam lines that place the deck's parameters before the point; a
# worker applies them, with a reset, only when they differ from its own.
proc ed::run::simulate {deck commands {state ""}} {
    variable queue
    variable stats
    set key [ed::cache::key $deck [expr {$state eq "" ? $commands : "$state\n$commands"}]]
    set cached [ed::cache::get $key]
    if {$cached ne ""} {
        dict incr stats hits
        return $cached
    }
    if {[info coroutine] eq ""} {
        ed::util::fail "ed::run::simulate runs inside a task (ed::run::task)"
    }
    variable interest
    dict set interest [info coroutine] $deck
    lappend queue [list [info coroutine] $deck $commands $key $state]
    after 0 ::ed::run::dispatch
    set answer [yield]
    lassign $answer status result
    if {$status ne "ok"} {
        ed::util::fail $result
    }
    return $result
}

proc ed::run::dispatch {} {
    variable queue
    variable workers

    # A worker whose parameters already hold a request's state takes it
    # first, since a reset costs about three points
    set waiting {}
    foreach request $queue {
        set worker [idle [lindex $request 1] [lindex $request 4]]
        if {$worker eq ""} {
            lappend waiting $request
            continue
        }
        send $worker $request
    }
    set queue {}
    foreach request $waiting {
        set worker [idle [lindex $request 1]]
        if {$worker eq ""} {
            lappend queue $request
            continue
        }
        send $worker $request
    }
    set waiting $queue

    # Start as many workers per deck as there are requests waiting for it
    set need [dict create]
    foreach request $waiting {
        dict incr need [lindex $request 1]
    }
    dict for {worker state} $workers {
        set deck [dict get $state deck]
        if {![dict get $state ready] && [dict exists $need $deck]} {
            dict incr need $deck -1
        }
    }
    # Workers are shared out in turn, so no deck waits for another to drain
    while {[dict size $need]} {
        foreach deck [dict keys $need] {
            if {[dict get $need $deck] <= 0} {
                dict unset need $deck
                continue
            }
            if {![start $deck]} {
                return
            }
            dict incr need $deck -1
        }
    }
}

# An idle worker that has this deck loaded, and with STATE given, whose
# parameters hold it
proc ed::run::idle {deck args} {
    variable workers
    dict for {worker state} $workers {
        if {[dict get $state busy] == 0 && [dict get $state deck] eq $deck && [dict get $state ready]
                && (![llength $args] || [dict get $state state] eq [lindex $args 0])} {
            return $worker
        }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------------

# Start a worker for the deck when the pool has room. When it is full, an
# idle worker of a deck its tasks no longer use is closed for a deck that has
# no worker at all. Returns 0 when no worker can be started.
proc ed::run::start {deck} {
    variable workers
    variable stats
    if {[dict size $workers] >= [size]} {
        # A load costs about as much as thirty points, so another deck's
        # worker is closed only for a deck that has none
        if {[count $deck] > 0} {
            return 0
        }
        set victim ""
        dict for {worker state} $workers {
            if {[dict get $state busy] == 0 && [dict get $state ready] && [spare [dict get $state deck]]} {
                set victim $worker
                break
            }
        }
        if {$victim eq ""} {
            return 0
        }
        close_worker $victim
    }
    set index 0
    while {[dict exists $workers w$index]} {
        incr index
    }
    set worker w$index
    set folder [file join $::ed::root build run $worker]
    file delete -force $folder
    file mkdir $folder
    ed::util::writefile [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    set channel [open [list | [program] -p deck.sp 2>@1] r+]
    cd $here
    fconfigure $channel -blocking 0 -buffering line
    dict set workers $worker [dict create channel $channel deck $deck folder $folder \
        busy 0 ready 0 request {} output {} state {} started [clock milliseconds]]
    fileevent $channel readable [list ::ed::run::readable $worker]
    puts $channel "set num_threads=1"
    puts $channel "echo @@ready"
    dict incr stats loads
    return 1
}

# A deck has a spare worker when fewer tasks are still working on it than
# workers hold it; closing a worker its tasks will want again costs a load.
proc ed::run::spare {deck} {
    return [expr {[wanted $deck] < [count $deck]}]
}

# Workers holding a deck, loaded or loading
proc ed::run::count {deck} {
    variable workers
    set held 0
    dict for {worker state} $workers {
        if {[dict get $state deck] eq $deck} {
            incr held
        }
    }
    return $held
}

# Tasks whose last point was for a deck
proc ed::run::wanted {deck} {
    variable interest
    set tasks 0
    dict for {task last} $interest {
        if {$last eq $deck} {
            incr tasks
        }
    }
    return $tasks
}

proc ed::run::send {worker request} {
    variable workers
    set channel [dict get $workers $worker channel]
    dict set workers $worker busy 1
    dict set workers $worker request $request
    dict set workers $worker output {}
    dict set workers $worker started [clock milliseconds]
    set state [lindex $request 4]
    if {$state ne "" && $state ne [dict get $workers $worker state]} {
        variable stats
        puts $channel $state
        puts $channel reset
        dict set workers $worker state $state
        dict incr stats states
    }
    puts $channel [lindex $request 2]
    puts $channel "echo @@done"
    puts $channel "destroy all"
}

proc ed::run::readable {worker} {
    variable workers
    variable stats
    set channel [dict get $workers $worker channel]
    while {[gets $channel line] >= 0} {
        regsub {^(ngspice \d+ -> )+} $line {} line
        if {$line eq "@@ready"} {
            # ngspice goes on after a line it could not read, so the load
            # output is searched for its complaints
            set complaints [lsearch -all -inline -regexp [dict get $workers $worker output] \
                {^\s*[Ee]rror|^Warning: .*(ignored|not a valid)}]
            if {[llength $complaints]} {
                set deck [dict get $workers $worker deck]
                close_worker $worker
                fail_waiting $deck "ngspice could not load the deck:\n[join $complaints \n]"
                after 0 ::ed::run::dispatch
                return
            }
            dict set workers $worker output {}
            dict set workers $worker ready 1
            dict set stats load_seconds [expr {[dict get $stats load_seconds] + ([clock milliseconds] - [dict get $workers $worker started]) / 1000.0}]
            after 0 ::ed::run::dispatch
            continue
        }
        # The worker may be closed while its task is resumed, so the
        # handler ends here and reads on at the next event
        if {$line eq "@@done"} {
            finish $worker
            return
        }
        dict with workers $worker {
            lappend output $line
        }
    }
    if {[eof $channel]} {
        set state [dict get $workers $worker]
        catch {close $channel}
        dict unset workers $worker
        set tail [join [lrange [dict get $state output] end-12 end] \n]
        set request [dict get $state request]
        if {$request ne ""} {
            set coroutine [lindex $request 0]
            after 0 [list $coroutine [list error "ngspice stopped while running a point:\n$tail"]]
        } elseif {![dict get $state ready]} {
            # A deck that does not load fails every request that waits for it
            fail_waiting [dict get $state deck] "ngspice could not load the deck:\n$tail"
        }
        after 0 ::ed::run::dispatch
    }
}

proc ed::run::fail_waiting {deck message} {
    variable queue
    set waiting {}
    foreach request $queue {
        if {[lindex $request 1] eq $deck} {
            after 0 [list [lindex $request 0] [list error $message]]
        } else {
            lappend waiting $request
        }
    }
    set queue $waiting
}

proc ed::run::finish {worker} {
    variable workers
    variable stats
    set state [dict get $workers $worker]
    lassign [dict get $state request] coroutine deck commands key
    dict set workers $worker busy 0
    dict set workers $worker request {}
    dict incr stats points
    dict set stats tran_seconds [expr {[dict get $stats tran_seconds] + ([clock milliseconds] - [dict get $state started]) / 1000.0}]
    # The task is resumed at once, so its next point is queued before the
    # pool looks for an idle worker to close
    if {[catch {parse [dict get $state output] $commands} measures]} {
        $coroutine [list error $measures]
    } else {
        ed::cache::put $key $measures
        $coroutine [list ok $measures]
    }
    dispatch
}

proc ed::run::close_worker {worker} {
    variable workers
    variable keep
    set state [dict get $workers $worker]
    set channel [dict get $state channel]
    fileevent $channel readable {}
    catch {puts $channel quit}
    catch {fconfigure $channel -blocking 1}
    catch {close $channel}
    dict unset workers $worker
    if {!$keep} {
        file delete -force [dict get $state folder]
    }
}

proc ed::run::shutdown {} {
    variable workers
    foreach worker [dict keys $workers] {
        close_worker $worker
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Measures named in the meas and let commands of a point, read from what ngspice printed.
# A run that did not converge is an error; a measure that failed is "failed".
proc ed::run::parse {lines commands} {
    set names {}
    foreach command [split $commands \n] {
        if {[regexp -nocase {^\s*meas\s+\w+\s+(\w+)} $command -> name]
                || [regexp -nocase {^\s*let\s+(\w+)\s*=} $command -> name]} {
            lappend names [string tolower $name]
        }
    }
    set text [join $lines \n]
    if {[regexp -nocase {timestep too small|simulation\(s\) aborted|singular matrix} $text problem]} {
        ed::util::fail "ngspice did not converge ($problem):\n[join [lrange $lines end-8 end] \n]"
    }
    set measures [dict create]
    foreach line $lines {
        if {[regexp {^\s*(\w+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $line -> name value]} {
            set name [string tolower $name]
            if {$name in $names} {
                dict set measures $name [expr {double($value)}]
            }
        }
    }
    foreach name $names {
        if {![dict exists $measures $name]} {
            dict set measures $name failed
        }
    }
    return $measures
}

proc ed::run::statistics {} {
    variable stats
    return $stats
}

proc ed::run::reset {} {
    variable stats
    set stats [dict create loads 0 points 0 hits 0 states 0 tran_seconds 0.0 load_seconds 0.0]
}

ed::run::reset
