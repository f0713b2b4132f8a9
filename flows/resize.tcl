# ----------------------------------------------------------------------------
# resize.tcl  sizing study of extracted dfxtp_1 under a hit
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/resize.tcl ?-jobs N? ?-out out?
#
# The study of Analysis and Optimization of Sequential Circuit Elements to
# Combat Single-Event Timing Upsets, section IV.B and Table 2, repeated on
# extracted dfxtp_1 at the centre constraint entry. Each sizing is an
# ed::resize copy; the reference and every copy are swept under the hit at 5
# and 10 fC over the whole t_skew range by the rule of the worst_q variant
# (ed::worst::sweep), and the worst setup and hold on the diffusion the
# sized path restores are taken outside its upset and guard bands. The
# no-hit setup, hold and clock-to-Q delay, the gate area and the supply
# energy of one clock cycle are given before and after.

set options [ed::util::options $argv [dict create jobs 0 out out] flows/resize.tcl]
set out [dict get $options out]
set jobs [dict get $options jobs]
ed::util::require {magic gnuplot} flows/resize.tcl
set started [clock milliseconds]
set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
set stem [dict get $kit stem]
set original [ed::cell dfxtp_1 -node auto -kind extracted -netlist [ed::extract::run dfxtp_1]]
set run "make resize (flows/resize.tcl)"

# Study
set slews [lmap slew {500p 500p} {ed::sweep::canonical [ed::util::value $slew]}]
set range {-200p 400p 10p}
set charges {5f 10f}
set tau 90p
set sizings {
    {none (reference)}  {}                {n p}
    {M1 1.32}           {M1 1.32}         n
    {M1 1.16, M2 1.16}  {M1 1.16 M2 1.16} n
    {M2 1.32}           {M2 1.32}         n
    {M4 1.32}           {M4 1.32}         p
    {M4 1.16, M3 1.16}  {M4 1.16 M3 1.16} p
    {M3 1.32}           {M3 1.32}         p
}
set charged [lmap charge $charges {ed::sweep::canonical [ed::util::value $charge]}]

# Worst setups of both data edges of a result at one charge, by edge
proc setups {result diff charge} {
    dict create rise [dict get $result worst $diff setup rise [ed::sweep::key $charge]] \
        fall [dict get $result worst $diff setup fall [ed::sweep::key $charge]]
}

# One sizing: its copy, the no-hit figures and the sweep under the hit
set results [dict create]
foreach {label scale diffs} $sizings {
    if {![llength $scale]} {
        set cell $original
        set devices {}
    } elseif {[catch {ed::resize dfxtp_1 -scale $scale} copy]} {
        dict set results $label [dict create refused $copy diffs $diffs]
        continue
    } else {
        set cell [ed::cell [dict get $copy name] -node auto -kind extracted -netlist [dict get $copy netlist]]
        set devices [dict get $copy devices]
    }
    set short [dict get $cell short]
    set result [dict create name [dict get $cell name] devices $devices diffs $diffs \
        area [ed::study::area [dict get $cell netlist] [dict get $cell name]]]

    set context [ed::contour::start $short -pushout 0.1 -jobs $jobs -run $run]
    set load [dict get $context options constraint_load]
    try {
        dict set result nohit [ed::study::nohit $context $slews]
    } finally {
        ed::run::shutdown
    }

    # Whole range at each charge, both diffusions, as the variant's centre
    ed::strike -shape freeman -tau $tau -q $charges -tskew $range -diff {n p} -guard 5p
    set points {}
    set onsets {}
    set bands {}
    foreach charge $charged {
        set state [ed::worst::sweep $short -charge $charge -slews [list $slews] -refine 0 -jobs $jobs -run $run]
        ed::run::shutdown
        lappend points {*}[dict get $state points]
        foreach curve [dict get $state curves] {
            lappend onsets {*}[dict get $curve onsets]
            lappend bands {*}[dict get $curve bands]
        }
    }
    set entry [dict create points $points onsets $onsets criterion [dict get $state criterion] tau [dict get $state tau]]
    dict set result criterion [dict get $entry criterion]
    dict set result tau [dict get $entry tau]
    dict set result bands $bands

    # Worst of each curve at the study's charges and at every charge the
    # sweep holds on the diffusion, and the worst setup over both data edges
    # at each of the latter, for the picture
    foreach diff $diffs {
        set present [lsort -real -unique [lmap point [dict get $entry points] {
            expr {[dict get $point diff] eq $diff && [dict get $point arc] eq "setup" ? [dict get $point charge] : [continue]}
        }]]
        foreach arc {setup hold} {
            foreach edge {rise fall} {
                foreach charge [lsort -real -unique [concat $charged $present]] {
                    if {[catch {ed::study::worst $entry [dict get $cell name] $arc $edge $diff $charge $slews $load} worst]} {
                        set worst [dict create error $worst]
                    }
                    dict set result worst $diff $arc $edge [ed::sweep::key $charge] $worst
                }
            }
        }
        set setup [expr {max([dict get $result nohit "setup rise"], [dict get $result nohit "setup fall"])}]
        set curve [list 0.0 $setup]
        foreach charge $present {
            set greater [ed::study::greater [setups $result $diff $charge]]
            lappend curve $charge [expr {$greater eq "" ? "NaN" : [dict get $greater value]}]
        }
        dict set result curve $diff $curve
    }
    dict set results $label $result
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
set reference [dict get $results {none (reference)}]
set lines [list "edgestrike resize study: [dict get $reference name], extracted netlist" ""]
lappend lines "Run:        $run"
lappend lines [format "Kit:        %s %s, %g C, %g V (%s), models libs.tech/combined" [dict get $kit name] \
    [dict get $kit corner] [dict get $kit temp] [dict get $kit vdd] $stem]
lappend lines [format "Entry:      clock slew %g ps, data slew %g ps, %g fF on Q (the centre constraint entry)" \
    [expr {[lindex $slews 0] * 1e12}] [expr {[lindex $slews 1] * 1e12}] [expr {$load * 1e15}]]
lappend lines "Criterion:  [dict get $reference criterion]"
lappend lines "Hit:        [ed::strike::borrowed [dict get $reference tau]] Charges of 5 and 10 fC on both diffusions over t_skew -200 to 400 ps at 10 ps, onsets bisected to 0.01 ps, guard width G 5 ps, as the worst_q variant's entries (ed::worst::sweep)"
lappend lines "Worst:      the greatest setup or hold over t_skew at one charge on the diffusion the sized path restores, outside every upset and guard band, its guard edges included, as in the worst_q variant (ed::worst::entry)"
lappend lines "Netlists:   each sizing is an ed::resize copy of the extracted netlist under out/netlists/. The parasitic capacitances of the extraction are kept as extracted; only the W, the junction areas and the perimeters of the sized devices change."
lappend lines "Area:       gate area, the sum of W times L over the cell's transistors"
lappend lines [format "Energy:     supply energy of one clock cycle with D toggling every cycle, the mean of a cycle capturing 1 and one capturing 0 at a clock period of %g ns, leakage and the load's charge included" \
    [expr {$::ed::study::period * 1e9}]]
lappend lines ""
lappend lines "Sizings"
lappend lines [format "  %-20s %-9s %s" sizing restores copy]
foreach {label scale diffs} $sizings {
    set result [dict get $results $label]
    set restores [expr {[llength $diffs] == 2 ? "both" : "$diffs"}]
    if {[dict exists $result refused]} {
        lappend lines [format "  %-20s %-9s refused: %s" $label $restores [dict get $result refused]]
        continue
    }
    set sized [expr {[dict size [dict get $result devices]] ? " ([join [lmap {device factor} [dict get $result devices] {string cat $device " x" $factor}] {, }])" : ""}]
    lappend lines [format "  %-20s %-9s %s%s" $label $restores [dict get $result name] $sized]
}

# A worst value as text: value and t_skew, or why there is none
proc worsttext {worst} {
    if {[dict exists $worst error]} {
        return "no value ([dict get $worst error])"
    }
    set text [format "%.2f ps at t_skew %.4f ps" [expr {[dict get $worst value] * 1e12}] [expr {[dict get $worst tskew] * 1e12}]]
    if {[llength [dict get $worst unbounded]]} {
        append text ", unbounded at t_skew " [join [lmap item [dict get $worst unbounded] {format %.2f [expr {[lindex $item 1] * 1e12}]}] {, }] " ps"
    }
    return $text
}
proc onsettext {worst} {
    if {[dict exists $worst error] || ![llength [dict get $worst onsets]]} {
        return "none in the range"
    }
    join [lmap onset [dict get $worst onsets] {format "%.2f ps" [expr {$onset * 1e12}]}] {, }
}

# Vulnerability window of one curve: its upset and guard bands at a charge
proc windowtext {result diff arc edge charge} {
    set parts {}
    foreach band [dict get $result bands] {
        if {[dict get $band diff] eq $diff && [dict get $band arc] eq $arc && [dict get $band edge] eq $edge
                && [ed::lut::same [dict get $band charge] $charge]} {
            lappend parts [format "%s %.2f to %.2f ps" [dict get $band kind] [expr {[dict get $band from] * 1e12}] \
                [expr {[dict get $band to] * 1e12}]]
        }
    }
    expr {[llength $parts] ? [join $parts {, }] : "none"}
}

foreach {label scale diffs} $sizings {
    set result [dict get $results $label]
    if {[dict exists $result refused] || ![llength $scale]} {
        continue
    }
    set diff [lindex $diffs 0]
    lappend lines "" "Sizing $label, restoring a hit on the $diff diffusion: before (reference), after, change"
    lappend lines [ed::study::row "gate area" [dict get $reference area] [dict get $result area] 1e12 um2]
    lappend lines [ed::study::row "supply energy of one cycle" [dict get $reference nohit energy] [dict get $result nohit energy] 1e15 fJ]
    foreach {key text} {{clkq rise} {clock-to-Q rise, no hit} {clkq fall} {clock-to-Q fall, no hit}
            {setup rise} {setup rise, no hit} {setup fall} {setup fall, no hit}
            {hold rise} {hold rise, no hit} {hold fall} {hold fall, no hit}} {
        lappend lines [ed::study::row $text [dict get $reference nohit $key] [dict get $result nohit $key] 1e12 ps]
    }
    foreach arc {setup hold} {
        foreach edge {rise fall} {
            foreach charge $charged {
                set before [dict get $reference worst $diff $arc $edge [ed::sweep::key $charge]]
                set after [dict get $result worst $diff $arc $edge [ed::sweep::key $charge]]
                set what [format "worst %s %s, %g fC" $arc $edge [expr {$charge * 1e15}]]
                if {[dict exists $before error] || [dict exists $after error]} {
                    lappend lines [format "  %-34s before %s; after %s" $what [worsttext $before] [worsttext $after]]
                } else {
                    lappend lines [ed::study::row $what [dict get $before value] [dict get $after value] 1e12 ps]
                }
                lappend lines [format "  %-34s before %s; after %s" "  t_skew and onset" \
                    "[worsttext $before], onset [onsettext $before]" "[worsttext $after], onset [onsettext $after]"]
                lappend lines [format "  %-34s before %s; after %s" "  vulnerability window" \
                    [windowtext $reference $diff $arc $edge $charge] [windowtext $result $diff $arc $edge $charge]]
            }
        }
    }
}

# Summary in the form of the source study's Table 2
lappend lines "" "Summary: change against the reference of the worst setup over both data edges and t_skew, area and energy"
lappend lines [format "  %-20s %-4s %12s %12s %10s %10s" sizing diff "setup 5 fC" "setup 10 fC" area energy]
foreach {label scale diffs} $sizings {
    set result [dict get $results $label]
    if {[dict exists $result refused] || ![llength $scale]} {
        continue
    }
    set diff [lindex $diffs 0]
    set cells {}
    foreach charge $charged {
        set before [ed::study::greater [setups $reference $diff $charge]]
        set after [ed::study::greater [setups $result $diff $charge]]
        if {$before eq "" || $after eq ""} {
            lappend cells "no value"
        } else {
            set change [ed::study::change [dict get $before value] [dict get $after value]]
            lappend cells [expr {$change eq "" ? "n/a" : [format "%+.1f%%" $change]}]
        }
    }
    lappend lines [format "  %-20s %-4s %12s %12s %10s %10s" $label $diff {*}$cells \
        [format "%+.1f%%" [ed::study::change [dict get $reference area] [dict get $result area]]] \
        [format "%+.1f%%" [ed::study::change [dict get $reference nohit energy] [dict get $result nohit energy]]]]
}

set searches [llength $::ed::contour::searches]
set transients [::tcl::mathop::+ 0 {*}$::ed::contour::searches]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set statistics [ed::run::statistics]
lappend lines "" [format "Speed: %d searches, %d transients in them, %.1f transients a search; %d transients simulated and %d answered by the cache, %.0f s on %s jobs" \
    $searches $transients [expr {$searches ? double($transients) / $searches : 0}] \
    [dict get $statistics points] [dict get $statistics hits] $seconds [expr {$jobs ? $jobs : "the default number of"}]]

set report [file join $out reports resize_dfxtp_1_${stem}_rcx.txt]
ed::util::writefile $report "[join $lines \n]\n"

# Picture
set series {}
foreach {label scale diffs} $sizings {
    set result [dict get $results $label]
    if {[dict exists $result refused]} {
        continue
    }
    foreach diff $diffs {
        lappend series [list "$label, $diff" [dict get $result curve $diff]]
    }
}
set picture [ed::study::picture [file join $out pictures resize_dfxtp_1_${stem}_rcx.png] \
    "dfxtp_1 (extracted), clock and data slew 500 ps, 1.7 fF: worst setup over t_skew -200 to 400 ps" $series]
puts "resize study: $report, $picture"
puts [lindex $lines end]
