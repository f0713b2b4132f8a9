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

    # Task groups, tags, and the busy workers over time
    variable groups   [dict create]
    variable group    0
    variable tagof    [dict create]
    variable spans    [dict create]
    variable timeline {}
    variable busy     0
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

# Start a task: a script run at global level as a coroutine. A task of a
# GROUP is waited for with ed::run::await. TAG names the part of the work it
# belongs to, and a task started by another takes its tag by default.
proc ed::run::task {script {group ""} {tag ""}} {
    variable serial
    variable running
    variable groups
    variable tagof
    set name ::ed::run::task[incr serial]
    if {$tag eq ""} {
        set parent [info coroutine]
        set tag [expr {[dict exists $tagof $parent] ? [dict get $tagof $parent] : "other"}]
    }
    dict set tagof $name $tag
    if {$group ne ""} {
        if {![dict exists $groups $group]} {
            ed::util::fail "task group '$group' does not exist; make one with ed::run::group"
        }
        dict with groups $group {
            incr outstanding
        }
    }
    incr running
    coroutine $name ::ed::run::body $script $group
    return $name
}

proc ed::run::body {script group} {
    variable running
    variable failures
    variable done
    variable interest
    variable groups
    variable tagof
    if {[catch {uplevel #0 $script} message options]} {
        if {$group eq ""} {
            lappend failures [dict get $options -errorinfo]
        } else {
            dict with groups $group {
                lappend problems [list $message [dict get $options -errorinfo]]
            }
        }
    }
    set task [info coroutine]
    dict unset interest $task
    dict unset tagof $task
    ed::progress::forget $task
    incr running -1
    incr done
    if {$group ne ""} {
        dict with groups $group {
            incr outstanding -1
        }
        set waiter [dict get $groups $group waiter]
        if {[dict get $groups $group outstanding] == 0 && $waiter ne ""} {
            dict set groups $group waiter ""
            after 0 [list $waiter ok]
        }
    }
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

# A group of tasks that one caller waits for, which may itself be a task
proc ed::run::group {} {
    variable groups
    variable group
    set name group[incr group]
    dict set groups $name [dict create outstanding 0 waiter "" problems {}]
    return $name
}

# Wait for every task of a group. Inside a task the caller yields, so that
# the tasks it started can run; its first failure is raised as it was. At
# the top level the count of failures is given as by ed::run::wait.
proc ed::run::await {group} {
    variable groups
    if {![dict exists $groups $group]} {
        ed::util::fail "task group '$group' does not exist; make one with ed::run::group"
    }
    set task [info coroutine]
    if {$task ne ""} {
        aside
        if {[dict get $groups $group outstanding] > 0} {
            dict set groups $group waiter $task
            yield
        }
    } else {
        while {[dict get $groups $group outstanding] > 0} {
            vwait ::ed::run::done
        }
    }
    set problems [dict get $groups $group problems]
    dict unset groups $group
    if {![llength $problems]} {
        return
    }
    lassign [lindex $problems 0] message info
    if {$task ne ""} {
        return -code error -errorcode {EDGESTRIKE EDGESTRIKE} -errorinfo $info $message
    }
    shutdown
    ed::util::fail "[llength $problems] task(s) failed; first: $info"
}

# The calling task waits for something other than a worker, so no worker
# is held for it
proc ed::run::aside {} {
    variable interest
    dict unset interest [info coroutine]
}

# ----------------------------------------------------------------------------
# Busy workers
# ----------------------------------------------------------------------------

# First point sent and last point answered for the tasks of each tag, in
# milliseconds
proc ed::run::span {task end} {
    variable spans
    variable tagof
    set tag [expr {[dict exists $tagof $task] ? [dict get $tagof $task] : "other"}]
    set now [clock milliseconds]
    if {$end eq "first" && [dict exists $spans $tag first]} {
        return
    }
    dict set spans $tag $end $now
}

# Workers loading a deck or running a point, noted at every change
proc ed::run::mark {} {
    variable workers
    variable busy
    variable timeline
    set count 0
    dict for {worker state} $workers {
        if {[dict get $state busy] || ![dict get $state ready]} {
            incr count
        }
    }
    if {$count != $busy} {
        set busy $count
        lappend timeline [list [clock milliseconds] $count]
    }
}

# Mean busy workers between two times in milliseconds
proc ed::run::mean_busy {from to} {
    variable timeline
    if {$to <= $from} {
        return 0.0
    }
    set area 0.0
    set level 0
    set time $from
    foreach entry $timeline {
        lassign $entry at count
        if {$at > $from} {
            set until [expr {min($at, $to)}]
            set area [expr {$area + $level * ($until - $time)}]
            set time $until
        }
        if {$at >= $to} {
            break
        }
        set level $count
    }
    if {$time < $to} {
        set area [expr {$area + $level * ($to - $time)}]
    }
    return [expr {$area / ($to - $from)}]
}

proc ed::run::spans {} {
    variable spans
    return $spans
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
        ed::progress::note hit
        ed::progress::note transient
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
    ed::progress::note transient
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
            if {[dict get $need $deck] <= 0 || ![start $deck]} {
                dict unset need $deck
                continue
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

# Start a worker for the deck when the pool has room. When it is full, a
# deck that more tasks want than workers hold takes the place of an idle
# worker that no task needs. Returns 0 when no worker can be started.
proc ed::run::start {deck} {
    variable workers
    variable stats
    if {[dict size $workers] >= [size]} {
        # A load costs about as much as thirty points, so a deck whose tasks
        # its workers already serve one each gets no more
        if {[wanted $deck] <= [count $deck]} {
            return 0
        }
        set victim [victim $deck]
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
    ed::progress::note load
    mark
    return 1
}

# The idle worker to close for DECK: one of a deck no task wants, else one
# of a deck with more workers than tasks, the greatest surplus first. A deck
# without a worker may also take one from a deck that holds three or more,
# so that its tasks do not wait for every other deck to drain; with two
# workers the extra loads would cost more than the wait. When no worker
# is busy or loading, any idle worker of another deck will do, so that
# requests never wait on workers that nothing will free.
proc ed::run::victim {deck} {
    variable workers
    set best ""
    set surplus 0
    set moving 0
    set fallback ""
    set shared ""
    set most 2
    dict for {worker state} $workers {
        if {[dict get $state busy] || ![dict get $state ready]} {
            set moving 1
            continue
        }
        set held [dict get $state deck]
        if {$held eq $deck} {
            continue
        }
        if {$fallback eq ""} {
            set fallback $worker
        }
        set tasks [wanted $held]
        set holders [count $held]
        set extra [expr {$tasks == 0 ? 1000 : $holders - $tasks}]
        if {$extra > $surplus} {
            set best $worker
            set surplus $extra
        }
        if {$holders > $most} {
            set shared $worker
            set most $holders
        }
    }
    if {$best ne ""} {
        return $best
    }
    if {[count $deck] == 0 && $shared ne ""} {
        return $shared
    }
    if {!$moving} {
        return $fallback
    }
    return ""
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
    mark
    span [lindex $request 0] first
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
            mark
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
        mark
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
    mark
    span $coroutine last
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
    mark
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
    variable spans
    variable timeline
    variable busy
    set stats [dict create loads 0 points 0 hits 0 states 0 tran_seconds 0.0 load_seconds 0.0]
    set spans [dict create]
    set busy 0
    set timeline [list [list [clock milliseconds] 0]]
}

ed::run::reset
