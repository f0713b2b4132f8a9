# ----------------------------------------------------------------------------
# setu_full.tcl  full SETU table of extracted dfxtp_1
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/setu_full.tcl ?-jobs N? ?-out out?
#         ?-slews {{clock data} ...}? ?-tskew {from to step}? ?-q charges?
#         ?-state PATH?
#
# The D pin of extracted dfxtp_1 at every entry of the kit's constraint grid,
# setup and hold of both data edges on both diffusions, at 5, 10 and 20 fC
# over the whole t_skew range, refined to the floors of ed::sweep. Every grid
# cell is judged at its unseen point, read as written and bilinear. The
# sweep and its unseen points are kept in out/setu_full/state.tcl, from which
# -state writes the table and report again without a search.

set options [ed::util::options $argv [dict create jobs 0 out out slews "" tskew {-200p 400p 10p} q {5f 10f 20f} state ""] \
    flows/setu_full.tcl]
ed::util::require {magic gnuplot} flows/setu_full.tcl
set started [clock milliseconds]
set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
set cell [ed::cell dfxtp_1 -node auto -kind extracted -netlist [ed::extract::run dfxtp_1]]
set full [dict get $cell name]
set stem [dict get $kit stem]
set out [dict get $options out]
set jobs [dict get $options jobs]
set run "make setu-full (flows/setu_full.tcl)"

# Sweep
set context [ed::contour::start dfxtp_1 -pushout 0.1 -jobs $jobs -run $run]
set clocks [dict get $context options clock_slew]
set datas [dict get $context options data_slew]
if {[dict get $options slews] ne ""} {
    set clocks [lsort -real -unique [lmap pair [dict get $options slews] {ed::util::value [lindex $pair 0]}]]
    set datas [lsort -real -unique [lmap pair [dict get $options slews] {ed::util::value [lindex $pair 1]}]]
}
set pairs {}
foreach clock $clocks {
    foreach data $datas {
        lappend pairs [list $clock $data]
    }
}
set charges [dict get $options q]
set range [dict get $options tskew]
ed::strike -shape freeman -tau 90p -q $charges -tskew $range -diff {n p} -guard 5p
set statePath [file join $out setu_full state.tcl]
if {[dict get $options state] eq ""} {
    set entry [ed::sweep dfxtp_1 -slews $pairs -jobs $jobs -run $run]
    set sweepSeconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Unseen points
    set context [ed::contour::start dfxtp_1 -pushout 0.1 -jobs $jobs -run $run]
    set compared [ed::sweep::compare $context [concat [dict get $entry points] [dict get $entry marks]] [dict get $entry tau]]
    ed::run::shutdown
    set statistics [ed::run::statistics]
    set cost [dict create searches [llength $::ed::contour::searches] \
        transients [::tcl::mathop::+ 0 {*}$::ed::contour::searches] simulated [dict get $statistics points] \
        cached [dict get $statistics hits] loads [dict get $statistics loads] \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}] jobs [ed::run::size] sweep $sweepSeconds]
    file mkdir [file dirname $statePath]
    ed::util::writefile $statePath [list entry $entry compared $compared cost $cost]
} else {
    set state [ed::util::readfile [dict get $options state]]
    foreach key {entry compared cost} {
        set $key [dict get $state $key]
    }
}
set refused [ed::sweep::refusals $compared]
dict set entry marks [concat [dict get $entry marks] $refused]
set setu [expr {[catch {ed::util::state setu} known] ? {} : $known}]
dict set setu $full $entry
ed::util::setstate setu $setu

# Table and pending rows
set tables [ed::write_lut [file join $out setu_full]]
set pending {}
foreach result $compared {
    if {[ed::sweep::misses $result]} {
        set suffix [format "rcx/%g/%g" [expr {[dict get $result clock_slew] * 1e12}] [expr {[dict get $result data_slew] * 1e12}]]
        lappend pending [ed::sweep::refused_row setu_full $suffix $result $run]
    }
}
set rowsFile [file join $out reports setu_full_dfxtp_1_${stem}_rcx.rows]
file mkdir [file dirname $rowsFile]
ed::util::writefile $rowsFile [expr {[llength $pending] ? "[join $pending \n]\n" : ""}]

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
proc ps {seconds} {
    format %.1f [expr {$seconds * 1e12}]
}

proc pair {item} {
    format "%g/%g" [expr {[dict get $item clock_slew] * 1e12}] [expr {[dict get $item data_slew] * 1e12}]
}

proc worst {values} {
    expr {[llength $values] ? [format %.3f [tcl::mathfunc::max {*}$values]] : "none"}
}

set base [lmap charge $charges {ed::util::value $charge}]
set plane [expr {([ed::util::value [lindex $range 1]] - [ed::util::value [lindex $range 0]]) * ([lindex $base end] - [lindex $base 0])}]
set lines {}
lappend lines "edgestrike full SETU report: $full"
lappend lines ""
lappend lines {*}[ed::report::heading $kit $run extracted [dict get $entry criterion] [dict get $entry tau] \
    [list "Method:     [ed::method::line]"]]
lappend lines [format "Sweep:      Q %s fC, t_skew %s to %s ps at %s ps, guard width G %s ps, both diffusions" \
    [join [lmap charge $base {ed::lut::fc $charge}] {, }] [ps [ed::util::value [lindex $range 0]]] \
    [ps [ed::util::value [lindex $range 1]]] [ps [ed::util::value [lindex $range 2]]] [ps [ed::sweep::strike_guard [ed::util::state strike]]]]
lappend lines [format "Floors:     t_skew %s ps (five halvings of the step), charge %s fC; each curve may add %d searches by t_skew and %d by charge" \
    [format %.4f [expr {$ed::sweep::finest * 1e12}]] [format %.2f [expr {$ed::sweep::finestCharge * 1e15}]] \
    [dict get $ed::sweep::allowance tskew] [dict get $ed::sweep::allowance charge]]
lappend lines [format "Cost:       %d searches and %d transients, %d simulated and %d from the cache, %d model loads, %.0f s on %d jobs (sweep %.0f s)" \
    [dict get $cost searches] [dict get $cost transients] [dict get $cost simulated] [dict get $cost cached] \
    [dict get $cost loads] [dict get $cost seconds] [dict get $cost jobs] [dict get $cost sweep]]
lappend lines ""

# Entries
set curves [dict get $entry curves]
lappend lines "Each entry is judged at the unseen point of every grid cell where the table answers. The share is the"
lappend lines "area of the (t_skew, Q) plane over [ps [ed::util::value [lindex $range 0]]] to [ps [ed::util::value [lindex $range 1]]] ps and [ed::lut::fc [lindex $base 0]] to [ed::lut::fc [lindex $base end]] fC in the grid cells kept, averaged over the"
lappend lines "curves of the entry, and the bilinear columns read the same table by plain bilinear interpolation at the"
lappend lines "same points."
set rows [list {"clock/data ps" cells refused share "worst kept" "bilinear cells" "bilinear misses" "bilinear worst"}]
set totals [dict create cells 0 refused 0 plain 0 plainMisses 0]
foreach clock $clocks {
    foreach data $datas {
        set here [lmap result $compared {
            expr {[ed::lut::same [dict get $result clock_slew] $clock] && [ed::lut::same [dict get $result data_slew] $data] ? $result : [continue]}
        }]
        set kept {}
        set area 0.0
        set plain {}
        set plainMisses 0
        set count 0
        foreach result $here {
            incr count
            if {![ed::sweep::misses $result]} {
                lappend kept [dict get $result ratio]
                lassign [dict get $result box] low high left right
                set area [expr {$area + ($high - $low) * ($right - $left)}]
            }
            if {[dict get $result bilinear_ratio] ne ""} {
                lappend plain [dict get $result bilinear_ratio]
                if {[dict get $result bilinear_ratio] > 1.0} {
                    incr plainMisses
                }
            }
        }
        set misses [expr {$count - [llength $kept]}]
        set share [expr {100.0 * $area / ($plane * [llength [ed::sweep::selectors $here]])}]
        dict incr totals cells $count
        dict incr totals refused $misses
        dict incr totals plain [llength $plain]
        dict incr totals plainMisses $plainMisses
        lappend rows [list [format "%g/%g" [expr {$clock * 1e12}] [expr {$data * 1e12}]] $count $misses \
            [format "%.1f%%" $share] [worst $kept] [llength $plain] $plainMisses [worst $plain]]
    }
}
lappend lines {*}[ed::lut::table $rows {l r r r r r r r}]
lappend lines [format "  all entries: %d cells, %d refused; bilinear answers %d of the same points and misses at %d" \
    [dict get $totals cells] [dict get $totals refused] [dict get $totals plain] [dict get $totals plainMisses]]
lappend lines ""

# Curves
lappend lines "Curves by entry: onsets and vulnerability windows (upset and guard bands) at each swept charge,"
lappend lines "zone boundaries t1 and t2, the dip where found, charge rows added, and the grid cells judged (t_skew in ps)."
foreach curve $curves {
    set name [format "%s %s %s %s" [pair $curve] [dict get $curve arc] [dict get $curve edge] [dict get $curve diff]]
    set zones [dict get $curve zones]
    set dips [dict get $curve dips]
    set judged [lmap result $compared {expr {[ed::lut::on $result $curve] ? $result : [continue]}}]
    set kept [lmap result $judged {expr {[ed::sweep::misses $result] ? [continue] : [dict get $result ratio]}}]
    set added [lmap charge [dict get $curve charges] {
        expr {[llength [lmap known $base {expr {[ed::lut::same $known $charge] ? 1 : [continue]}}]] ? [continue] : [ed::lut::fc $charge]}
    }]
    lappend lines [format "  %s: t1 %s, t2 %s; %d cells, %d refused, worst kept %s; rows added %s%s" $name \
        [ps [dict get $zones t1]] [ps [dict get $zones t2]] [llength $judged] [expr {[llength $judged] - [llength $kept]}] \
        [worst $kept] [expr {[llength $added] ? [join $added {, }] : "none"}] \
        [expr {[llength [dict get $curve stopped]] ? "; refinement stopped by the allowance in [join [dict get $curve stopped] { and }]" : ""}]]
    foreach charge $base {
        set onsets [lmap onset [dict get $curve onsets] {
            expr {[ed::lut::same [dict get $onset charge] $charge] ? [ps [dict get $onset onset]] : [continue]}
        }]
        set windows [lmap band [dict get $curve bands] {
            expr {[ed::lut::same [dict get $band charge] $charge]
                ? "[dict get $band kind] [ps [dict get $band from]] to [ps [dict get $band to]]" : [continue]}
        }]
        set dip [lmap item $dips {
            expr {[ed::lut::same [dict get $item charge] $charge]
                ? "[ps [dict get $item value]] at [ps [dict get $item tskew]]" : [continue]}
        }]
        lappend lines [format "    %2s fC  onsets %s; windows %s%s" [ed::lut::fc $charge] \
            [expr {[llength $onsets] ? [join $onsets {, }] : "none"}] \
            [expr {[llength $windows] ? [join $windows {, }] : "none"}] \
            [expr {[llength $dip] ? "; dip [join $dip]" : ""}]]
    }
}
lappend lines ""
lappend lines [format "Grid cells refused: %d, each a row setu_full: of signoff/pending with its unseen point and ratio" \
    [llength $pending]]
lappend lines ""
lappend lines "Generated by flows/setu_full.tcl; make setu-full copies it to samples/, where it is committed."
set report [file join $out reports setu_full_dfxtp_1_${stem}_rcx.txt]
ed::util::writefile $report [join $lines \n]\n

# Pictures of the centre entry, one a curve
set centre [list [lindex $clocks 1] [lindex $datas 1]]
set pictures {}
foreach arc {setup hold} {
    foreach edge {rise fall} {
        foreach diff {n p} {
            set picture [file join $out pictures setu_full_${arc}_${edge}_${diff}_${stem}_rcx.png]
            file mkdir [file dirname $picture]
            ed::report::picture $picture $entry -clock_slew [lindex $centre 0] -data_slew [lindex $centre 1] \
                -edge $edge -arc $arc -diff $diff -shade bands
            lappend pictures $picture
        }
    }
}

puts [lindex $lines 10]
puts "wrote [join $tables {, }]"
puts "wrote $rowsFile"
puts "wrote $report"
puts "wrote [llength $pictures] pictures under [file join $out pictures]"
