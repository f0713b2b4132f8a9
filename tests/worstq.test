# ----------------------------------------------------------------------------
# worstq.test  onset, guard edge and worst t_skew against second simulations
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set ed::cache::dir [file join [scratch worstq] cache]
set kit [ed::kit sky130A]
set netlist [ed::extract::run dfxtp_1 [file join $::testroot build tests worstq extract]]
set cell [ed::cell dfxtp_1 -node auto -kind extracted -netlist $netlist]
set context [ed::contour::context $kit $cell {pushout 0.1 constraint_load 1.7e-15 settled 2e-9}]
ed::run::configure -jobs 2

# Header of the committed measurement variant
set sample [file join $::testroot samples measure edgestrike_tt_025C_1v80_worst_q=10f_rcx.lib]
set header [ed::worst::read $sample]

proc written {clock data check table} {
    foreach entry [dict get $::header entries] {
        if {[ed::lut::same [dict get $entry clock_slew] $clock] && [ed::lut::same [dict get $entry data_slew] $data]
                && [dict get $entry check] eq $check && [dict get $entry table] eq $table} {
            return $entry
        }
    }
    error "no $check $table entry at $clock/$data s in $sample"
}

# The guard band of one diffusion of an entry, as {onset edge}
proc guarded {entry diff} {
    foreach band [dict get $entry bands] {
        lassign $band side kind from to
        if {$side eq $diff && $kind eq "guard"} {
            return [list $from $to]
        }
    }
    error "no guard band on $diff"
}

# Fresh searches of one entry and diffusion at 10 fC, one task each
proc searched {entry diff tskews} {
    set arc [string map {_rising {}} [dict get $entry check]]
    set edge [string map {_constraint {}} [dict get $entry table]]
    set curve [ed::sweep::curve $::context $arc $edge [dict get $entry clock_slew] [dict get $entry data_slew] \
        [dict create tau 90p diff $diff] {1e-14} $tskews]
    array unset ::searched
    foreach tskew $tskews {
        ed::run::task [list apply {{curve tskew} {
            set ::searched($tskew) [ed::sweep::search $::context $curve 1e-14 $tskew]
        }} $curve $tskew]
    }
    ed::run::wait
    lmap tskew $tskews {set ::searched($tskew)}
}

# Whether the settled reference upsets at each t_skew
proc upsets {entry diff tskews} {
    set arc [string map {_rising {}} [dict get $entry check]]
    set edge [string map {_constraint {}} [dict get $entry table]]
    set new [ed::sweep::sense $arc $edge]
    array unset ::upsets
    foreach tskew $tskews {
        ed::run::task [list apply {{arc new clock data diff tskew} {
            set bench [ed::contour::prepare $::context $arc $new $clock $data \
                [dict create charge 1e-14 tau 9e-11 tskew $tskew diff $diff]]
            set ::upsets($tskew) [dict exists $bench upset]
        }} $arc $new [dict get $entry clock_slew] [dict get $entry data_slew] $diff $tskew]
    }
    ed::run::wait
    lmap tskew $tskews {set ::upsets($tskew)}
}

proc described {point} {
    if {[dict get $point status] ne "ok"} {
        return [dict get $point status]
    }
    format %.2f [expr {[dict get $point value] * 1e12}]
}

# ----------------------------------------------------------------------------
# Onset and guard edge
# ----------------------------------------------------------------------------
# The centre setup of a falling D takes its worst on the n diffusion at the
# edge of its guard band. A settled transient 0.02 ps on the clear side of
# the onset does not upset and one 0.02 ps on the other side does, and the
# edge lies G from the onset on the clear side. A guard on the wrong side
# would put the edge inside the upset band, and a guard of 2G would put it
# 10 ps away.
test worstq-1 {the onset of the centre setup fall is simulated again on both sides, and the guard edge lies 5 ps from it on its clear side} -body {
    set entry [written 5e-10 5e-10 setup_rising fall_constraint]
    lassign [guarded $entry n] onset edge
    set side [expr {$edge > $onset ? 1 : -1}]
    lassign [upsets $entry n [list [expr {$onset + $side * 0.02e-12}] [expr {$onset - $side * 0.02e-12}]]] clear upset
    list $clear $upset [format %.2f [expr {abs($edge - $onset) * 1e12}]] \
        [expr {abs([dict get $header guard] - 5e-12) < 1e-18}]
} -result {0 1 5.00 1}

# A search at the guard edge gives the written value. Half-way into the
# guard band the setup is greater, so the band is what keeps it out, and
# 1.25 ps outward it is smaller, so the worst lies at the edge.
test worstq-2 {at the worst t_skew the written value is reproduced, inside the guard band the setup is greater and outward it is smaller} -body {
    set entry [written 5e-10 5e-10 setup_rising fall_constraint]
    lassign [guarded $entry n] onset edge
    set side [expr {$edge > $onset ? 1 : -1}]
    set tskew [dict get $entry tskew]
    lassign [searched $entry n [list $tskew [expr {$onset + $side * 2.5e-12}] [expr {$tskew + $side * 1.25e-12}]]] \
        at inside outward
    list [expr {abs($tskew - $edge) < 1e-18}] [dict get $entry diff] \
        [expr {[dict get $at status] eq "ok" && abs([dict get $at value] - [dict get $entry hit]) <= 0.5e-12}] \
        [expr {[dict get $inside status] ne "ok" || [dict get $inside value] > [dict get $entry hit]}] \
        [expr {[dict get $outward status] eq "ok" && [dict get $outward value] < [dict get $entry hit]}] \
        [described $at] [described $inside] [described $outward]
} -match glob -result {1 n 1 1 1 *}

# ----------------------------------------------------------------------------
# Searches past the bracket
# ----------------------------------------------------------------------------
# The hold of a rising D at 10/1500 ps lies past the 1.0 ns end of its full
# bracket at t_skew 110 ps on the n diffusion. The search is repeated with
# its late end at 1.95 ns and must give what a search over that wide bracket
# gives directly.
test worstq-3 {the hold of a rising D at 10/1500 ps and t_skew 110 ps lies past 1.0 ns and equals a direct search over the wide bracket} -body {
    set strike [dict create charge 10f tau 90p tskew 110p diff n]
    array unset ::held
    foreach {name bracket} {default {} wide {-1e-9 1.95e-9}} {
        ed::run::task [list apply {{name strike bracket} {
            set ::held($name) [ed::contour::struck_search $::context hold 0 10p 1.5n $strike $bracket]
        }} $name $strike $bracket]
    }
    ed::run::wait
    set default $::held(default)
    set wide $::held(wide)
    list [dict get $default status] [dict get $wide status] \
        [expr {[dict get $default value] > 1e-9}] \
        [expr {abs([dict get $default value] - [dict get $wide value]) < 1e-15}] \
        [format %.1f [expr {[dict get $default value] * 1e12}]]
} -match glob -result {ok ok 1 1 *}

ed::run::shutdown
cleanupTests
