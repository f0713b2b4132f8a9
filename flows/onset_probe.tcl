# ----------------------------------------------------------------------------
# onset_probe.tcl  setup and hold under a hit at set distances from an onset
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/onset_probe.tcl ?-lib PATH? ?-cases LIST?
#         ?-distances LIST? ?-resolution R? ?-jobs N?
#
# A case is {arc edge clock_slew data_slew diffusion upset clear}, where the
# two t_skews lie on either side of an onset. The onset is bisected with
# settled transients and the class searched with the full bracket at each
# distance from its clear end.

set options [ed::util::options $argv [dict create lib "" \
    cases {{setup fall 500p 500p n -10p -9.688p} {setup rise 500p 500p p 7.813p 8.125p}} \
    distances {0 0.02p 0.05p 0.1p 0.3p 1p 2p 5p} resolution 0.01p jobs 2] flows/onset_probe.tcl]
set started [clock milliseconds]

# Cases and distances
set cases {}
foreach case [dict get $options cases] {
    if {[llength $case] != 7} {
        ed::util::fail "flows/onset_probe.tcl: a case takes an arc, a data edge, a clock and a data slew, a diffusion and an upset and a clear t_skew, got '$case'"
    }
    lassign $case arc edge clock data diff upset clear
    set new [ed::sweep::sense $arc $edge]
    ed::util::oneof $diff {n p} diffusion
    set upset [ed::sweep::canonical [ed::util::quantity $upset tskew "upset t_skew"]]
    set clear [ed::sweep::canonical [ed::util::quantity $clear tskew "clear t_skew"]]
    if {$upset == $clear} {
        ed::util::fail "flows/onset_probe.tcl: the upset and the clear t_skew of '$case' are the same"
    }
    lappend cases [dict create arc $arc edge $edge new $new diff $diff upset $upset clear $clear \
        clock_slew [ed::sweep::canonical [ed::util::quantity $clock slew "clock slew"]] \
        data_slew [ed::sweep::canonical [ed::util::quantity $data slew "data slew"]]]
}
if {![llength $cases]} {
    ed::util::fail "flows/onset_probe.tcl: -cases names no case"
}
set distances [lmap distance [dict get $options distances] {ed::util::quantity $distance margin distance}]
if {![llength $distances]} {
    ed::util::fail "flows/onset_probe.tcl: -distances names no distance"
}
set resolution [ed::util::quantity [dict get $options resolution] resolution "onset resolution"]

set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
set lib [dict get $options lib]
if {$lib eq ""} {
    set lib [file join $::ed::root build measure lib edgestrike_[dict get $kit stem]_worst_q=10f_rcx.lib]
}
set variant [ed::bench::variant $lib dfxtp_1]
set charge [dict get $variant charge]
set tau [dict get $variant tau]

set cell [ed::cell dfxtp_1 -node auto -kind extracted -netlist [ed::extract::run dfxtp_1]]
set context [ed::contour::start dfxtp_1 -pushout 0.1 -jobs [dict get $options jobs] -run flows/onset_probe.tcl]

# Task bodies
proc onset {index context case charge tau resolution} {
    set edge [ed::contour::onset $context [dict get $case arc] [dict get $case new] \
        [dict get $case clock_slew] [dict get $case data_slew] \
        [dict create charge $charge tau $tau diff [dict get $case diff]] \
        [dict get $case clear] [dict get $case upset] $resolution]
    set ::onsets($index) [list [dict get $edge upset] [dict get $edge clear]]
}
proc near {index distance context curve charge tskew} {
    set ::points($index,$distance) [ed::sweep::search $context $curve $charge $tskew]
}

try {
    array set onsets {}
    set index 0
    foreach case $cases {
        ed::sweep::planned 0 [list onset $index $context $case $charge $tau $resolution] \
            [expr {[ed::search::halvings [expr {min([dict get $case upset], [dict get $case clear])}] \
                [expr {max([dict get $case upset], [dict get $case clear])}] $resolution] + 2}]
        incr index
    }
    ed::run::wait

    array set points {}
    set index 0
    foreach case $cases {
        lassign $onsets($index) upset clear
        set away [expr {$clear > $upset ? 1 : -1}]
        set curve [ed::sweep::curve $context [dict get $case arc] [dict get $case edge] \
            [dict get $case clock_slew] [dict get $case data_slew] \
            [dict create tau $tau diff [dict get $case diff]] [list $charge] [list $clear]]
        foreach distance $distances {
            ed::sweep::planned 1 [list near $index $distance $context $curve $charge \
                [ed::sweep::canonical [expr {$clear + $away * $distance}]]]
        }
        incr index
    }
    ed::run::wait
} finally {
    ed::run::shutdown
}

# A time in ps with two decimals, or a dash for a point without one
proc picoseconds {value} {
    if {$value eq ""} {
        return -
    }
    ed::report::ps $value
}

# One block a case
puts [format "tau %.0f ps, %.1f fC, onsets bisected to %.3f ps" [expr {$tau * 1e12}] [expr {$charge * 1e15}] \
    [expr {$resolution * 1e12}]]
set index 0
foreach case $cases {
    lassign $onsets($index) upset clear
    puts [format "%s %s at clock %.2f ps, data %.2f ps on %s: upsets at t_skew %.4f ps, clear at %.4f ps" \
        [dict get $case arc] [dict get $case edge] [expr {[dict get $case clock_slew] * 1e12}] \
        [expr {[dict get $case data_slew] * 1e12}] [dict get $case diff] [expr {$upset * 1e12}] [expr {$clear * 1e12}]]
    foreach distance $distances {
        set point $points($index,$distance)
        set value [picoseconds [dict get $point value]]
        set reference [picoseconds [dict get $point reference]]
        puts [format "  %6.3f ps from the onset, t_skew %8.4f ps: %-11s %s %8s ps, struck reference %8s ps" \
            [expr {$distance * 1e12}] [expr {[dict get $point tskew] * 1e12}] [dict get $point status] \
            [dict get $case arc] $value $reference]
    }
    incr index
}
puts "searches = [llength $::ed::contour::searches]"
puts "transients = [::tcl::mathop::+ 0 {*}$::ed::contour::searches]"
puts [format "wall_seconds = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
