# ----------------------------------------------------------------------------
# hitstudy.tcl  setup of dfxtp_1 under a hit near the onset of upset
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/hitstudy.tcl ?-jobs N? ?-out out?
#
# Plain dfxtp_1 at tt, setup of a falling D (a stored 1 replaced by a 0), with
# a 90 ps Freeman pulse on the n diffusion of the struck node. Two parts:
#  - at 10 fC and three slew pairs, the onset of upset bisected in t_skew
#    between 150 ps and 250 ps, the setup and the struck reference delay at
#    the first t_skew that does not upset, and the setup at t_skew 200 ps;
#  - at two (slew pair, t_skew) points, the setup at 0, 5, 6, 7.5 and 10 fC
#    against its linear interpolation from 5 and 10 fC.
# These are the shortest runs that show cases 1, 2 and 6 of the second review
# of the plan; the report is committed under samples/.

set options [ed::util::options $argv [dict create jobs 0 out out] flows/hitstudy.tcl]
set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
set cell [ed::cell dfxtp_1 -node auto]
set run "make lib (flows/hitstudy.tcl)"
set context [ed::contour::start dfxtp_1 -pushout 0.1 -jobs [dict get $options jobs] -run $run]

set hit {tau 90p diff n}
set onsetSlews {{10p 10p} {500p 500p} {1500p 500p}}
set chargePoints {{10p 10p 200p} {500p 500p 175p}}
set charges {0 5f 6f 7.5f 10f}

proc keep {key script} {
    set ::found($key) [uplevel #0 $script]
}

# The onset, then searches at its clear side and at 200 ps
proc onset_row {context hit slews} {
    lassign $slews clock data
    set edge [ed::contour::onset $context setup 0 $clock $data [dict merge $hit {charge 10f}] 150p 250p]
    set clear [ed::contour::struck_search $context setup 0 $clock $data \
        [dict merge $hit [list charge 10f tskew [dict get $edge clear]]]]
    set fixed [ed::contour::struck_search $context setup 0 $clock $data [dict merge $hit {charge 10f tskew 200p}]]
    list $edge $clear $fixed
}

foreach slews $onsetSlews {
    ed::run::task [list ed::progress::job 2 44 [list keep [list onset $slews] [list onset_row $context $hit $slews]]]
}
foreach point $chargePoints {
    lassign $point clock data tskew
    foreach charge $charges {
        ed::run::task [list ed::progress::job 1 17 [list keep [list charge $point $charge] \
            [list ed::contour::struck_search $context setup 0 $clock $data [dict merge $hit [list charge $charge tskew $tskew]]]]]
    }
}
try {
    ed::run::wait
} finally {
    ed::run::shutdown
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
proc ps {seconds} {
    format %.1f [expr {$seconds * 1e12}]
}

# Setup in ps, or the status of a search that has none
proc setup {result} {
    if {[dict get $result status] ne "ok"} {
        return [dict get $result status]
    }
    ps [dict get $result value]
}

set lines {}
lappend lines "edgestrike hit study: dfxtp_1 setup of a falling D under a hit"
lappend lines ""
lappend lines "Run:        $run"
lappend lines "Kit:        [dict get $kit name] [dict get $kit corner], [dict get $kit temp] C, [dict get $kit vdd] V ([dict get $kit lib] models)"
lappend lines "Netlist:    [dict get $cell kind] ([file tail [dict get $cell netlist]])"
lappend lines "Hit:        Freeman pulse on the n diffusion of [dict get $cell node]; [ed::strike::borrowed 90e-12]"
lappend lines "Criterion:  [ed::search::criterion 0.1]"
lappend lines "A point upsets when the struck reference, with the data settled 2 ns before the edge, does not capture the new value."
lappend lines ""
lappend lines "Onset of upset at 10 fC, t_skew bisected from 150 ps to 250 ps to 0.5 ps (times in ps)"
lappend lines [format "%-12s %-12s %11s %12s %11s %11s %11s %7s %11s" \
    "clock slew" "data slew" "last upset" "first clear" "setup there" "struck ref" "no-hit ref" "ratio" "setup 200"]
foreach slews $onsetSlews {
    lassign $found([list onset $slews]) edge clear fixed
    lassign $slews clock data
    lappend lines [format "%-12s %-12s %11s %12s %11s %11s %11s %7.3f %11s" $clock $data \
        [ps [dict get $edge upset]] [ps [dict get $edge clear]] [setup $clear] \
        [ps [dict get $clear reference]] [ps [dict get $clear nohit_reference]] [dict get $clear pushout] [setup $fixed]]
}
lappend lines ""
lappend lines "Setup against charge at a fixed t_skew, and its linear interpolation from 5 and 10 fC (times in ps)"
lappend lines [format "%-12s %-12s %7s %7s %9s %12s %11s %9s" \
    "clock slew" "data slew" t_skew charge setup interpolated difference "past 5%/2ps"]
foreach point $chargePoints {
    lassign $point clock data tskew
    set ends [list $found([list charge $point 5f]) $found([list charge $point 10f])]
    set known [expr {[dict get [lindex $ends 0] status] eq "ok" && [dict get [lindex $ends 1] status] eq "ok"}]
    foreach charge $charges {
        set result $found([list charge $point $charge])
        set interpolated -
        set difference -
        set past -
        set fC [ed::util::value $charge charge]
        if {$known && $charge ni {0 5f 10f} && [dict get $result status] eq "ok"} {
            set value [ed::interp::linear {5e-15 10e-15} [lmap end $ends {dict get $end value}] $fC]
            set interpolated [ps $value]
            set difference [ps [expr {$value - [dict get $result value]}]]
            set past [expr {[ed::interp::exceeds [dict get $result value] $value 5 2e-12] ? "yes" : "no"}]
        }
        lappend lines [format "%-12s %-12s %7s %7s %9s %12s %11s %9s" $clock $data [ps [ed::util::value $tskew t_skew]] \
            [format %g [expr {$fC * 1e15}]] [setup $result] $interpolated $difference $past]
    }
}
lappend lines ""
lappend lines "Generated by flows/hitstudy.tcl; the copy under samples/ is the committed one."

set report [file join [dict get $options out] reports hitstudy_[dict get $kit stem].txt]
ed::util::writefile $report [join $lines \n]\n
puts [join $lines \n]
puts "wrote $report"
