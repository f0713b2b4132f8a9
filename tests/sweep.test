# ----------------------------------------------------------------------------
# sweep.test  hit sweep rules and its figures simulated again
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set full sky130_fd_sc_hd__dfxtp_1
set selector [dict create cell $full pin D arc setup edge fall clock_slew 5e-10 data_slew 5e-10 load 1.7e-15 diff n]

# A point of the test curve; VALUE is in ps or a status word
proc spot {charge tskew value {changes {}}} {
    set status ok
    set seconds ""
    if {[string is double -strict $value]} {
        set seconds [expr {$value * 1e-12}]
    } else {
        set status $value
    }
    dict merge $::selector [dict create charge $charge tskew $tskew status $status value $seconds \
        zone "" reference "" pushout ""] $changes
}

# Points of a grid: ROWS follow t_skew, columns follow CHARGES
proc table {charges tskews rows {changes {}}} {
    set points {}
    foreach tskew $tskews row $rows {
        foreach charge $charges value $row {
            lappend points [spot $charge $tskew $value $changes]
        }
    }
    return $points
}

# A compared point as ed::sweep::compare returns it
proc compared {charge tskew ratio {changes {}}} {
    set direct [spot $charge $tskew [expr {$ratio eq "" ? "unbounded" : 100.0}]]
    dict merge $::selector $changes [dict create charge $charge tskew $tskew table 1e-10 direct $direct ratio $ratio]
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(1e-15, abs($expected))}
}

# ----------------------------------------------------------------------------
# Senses and zones
# ----------------------------------------------------------------------------
test sweep-1.1 {rise_constraint of setup captures 1, of hold keeps 0} -body {
    list [ed::sweep::sense setup rise] [ed::sweep::sense setup fall] [ed::sweep::sense hold rise] [ed::sweep::sense hold fall]
} -result {1 0 0 1}

test sweep-1.2 {unknown arc and edge are refused} -body {
    list [errorof {ed::sweep::sense recovery rise}] [errorof {ed::sweep::sense setup both}]
} -result {{unknown constraint arc 'recovery'; accepted: setup, hold} {unknown data edge 'both'; accepted: rise, fall}}

test sweep-1.3 {zones on each side of t1 and t2} -body {
    set zones {t1 100e-12 t2 3e-12}
    lmap tskew {101e-12 100e-12 4e-12 3e-12 -50e-12} {ed::sweep::zoneof $zones $tskew}
} -result {1 2 2 3 3}

# ----------------------------------------------------------------------------
# Band edges
# ----------------------------------------------------------------------------

# A probe whose points upset at or below EDGE and are ok above it, or the
# other way round with SIDE below, with a value that grows toward the edge;
# it notes each t_skew and the guess it was given
proc edgeprobe {edge side tskew guess} {
    lappend ::probed [list [format %.4f [expr {$tskew * 1e12}]] [expr {$guess eq "" ? "-" : [format %.1f [expr {$guess * 1e12}]]}]]
    if {($side eq "above") == ($tskew <= $edge)} {
        return [dict create tskew $tskew status upset value {} reference {}]
    }
    dict create tskew $tskew status ok value [expr {1e-10 + 1e-24 / abs($tskew - $edge)}] reference 3e-10
}

test sweep-2.4 {a band edge is bisected with the count of its width, each probe given the value of the nearest ok point} -body {
    set ::probed {}
    set searched [ed::sweep::bisect {edgeprobe 13.3e-12 above} 20e-12 1e-10 10e-12 0.5e-12]
    list $::probed [lmap {tskew point} $searched {dict get $point status}]
} -result {{{15.0000 100.0} {12.5000 100.6} {13.7500 100.6} {13.1250 102.2} {13.4375 102.2}} {ok upset ok upset ok}}

test sweep-2.5 {a band edge is bisected from the other side, and the points come back as t_skew and point} -body {
    set ::probed {}
    set searched [ed::sweep::bisect {edgeprobe 13.3e-12 below} 10e-12 1e-10 20e-12 0.5e-12]
    list [lmap {tskew point} $searched {format %.4f [expr {$tskew * 1e12}]}] \
        [lmap {tskew point} $searched {dict get $point status}] [lindex $::probed end 1]
} -result {{15.0000 12.5000 13.7500 13.1250 13.4375} {upset ok upset ok upset} 105.7}

# ----------------------------------------------------------------------------
# Dips
# ----------------------------------------------------------------------------
set tskews {-30e-12 -20e-12 -10e-12 0 10e-12}

proc dipcurve {values zones} {
    set curve [dict merge $::selector [dict create charges 1e-14 tskews $::tskews points [dict create]]]
    foreach tskew $::tskews value $values zone $zones {
        dict set curve points [ed::sweep::key 1e-14] [ed::sweep::key $tskew] [spot 1e-14 $tskew $value [list zone $zone]]
    }
    return $curve
}

test sweep-3.1 {the least local minimum in zone 2, the two minima in either order} -body {
    set first [ed::sweep::dips [dipcurve {50 40 45 30 35} {3 2 2 2 1}]]
    set second [ed::sweep::dips [dipcurve {50 30 45 40 45} {3 2 2 2 1}]]
    list [lmap dip [concat $first $second] {format %.1f [expr {[dict get $dip value] * 1e12}]}] \
        [lmap dip [concat $first $second] {format %.0f [expr {[dict get $dip tskew] * 1e12}]}]
} -result {{30.0 30.0} {0 -20}}

test sweep-3.2 {a minimum outside zone 2 is no dip} -body {
    ed::sweep::dips [dipcurve {50 40 45 30 35} {3 3 1 1 1}]
} -result {}

test sweep-3.3 {hold curves have no dip} -body {
    ed::sweep::dips [dict replace [dipcurve {50 40 45 30 35} {3 2 2 2 1}] arc hold]
} -result {}

# ----------------------------------------------------------------------------
# Unseen points and their ratio
# ----------------------------------------------------------------------------
# Corners all differ; the point at (0 ps, 10 fC) upsets, so the two cells
# beside it give no unseen point
set grid [table {5e-15 1e-14} {-30e-12 -15e-12 0 30e-12 60e-12} \
    {{100 200} {110 230} {120 upset} {150 300} {160 320}}]

test sweep-4.1 {a third into the first and the middle intervals with values} -body {
    lmap item [ed::sweep::unseen $grid] {
        lassign $item chosen charge tskew
        format "%.4f fC %.3f ps" [expr {$charge * 1e15}] [expr {$tskew * 1e12}]
    }
} -result {{6.6667 fC -25.000 ps} {6.6667 fC 40.000 ps}}

test sweep-4.2 {no interval with four values gives no point} -body {
    ed::sweep::unseen [table {5e-15 1e-14} {-30e-12 0} {{100 upset} {120 300}}]
} -result {}

test sweep-4.3 {ratio just inside and just past 5%, and the 2 ps floor} -body {
    list [expr {[ed::sweep::ratio 104.99e-12 100e-12] <= 1}] [expr {[ed::sweep::ratio 105.01e-12 100e-12] > 1}] \
        [expr {[ed::sweep::ratio 11.99e-12 10e-12] <= 1}] [expr {[ed::sweep::ratio 12.01e-12 10e-12] > 1}] \
        [expr {[ed::sweep::ratio -105.01e-12 -100e-12] > 1}]
} -result {1 1 1 1 1}

# ----------------------------------------------------------------------------
# Rows left out
# ----------------------------------------------------------------------------
set rows4 [table {5e-15 7.5e-15 1e-14 2e-14} {-30e-12 0} {{100 150 300 900} {110 170 320 950}}]

test sweep-5.1 {a miss leaves out the upper row of its interval and the rows above} -body {
    set cuts [ed::sweep::cuts $rows4 [list [compared 8.3e-15 -20e-12 1.7] [compared 6e-15 -20e-12 0.4]]]
    set kept [ed::sweep::without $rows4 $cuts]
    list [format %g [lindex [dict get $cuts $selector] 0]] [lsort -real -unique [lmap point $kept {dict get $point charge}]]
} -result {1e-14 {5e-15 7.5e-15}}

test sweep-5.2 {of two misses the lower interval sets the cut, in either order} -body {
    set a [compared 1.5e-14 -20e-12 3.0]
    set b [compared 6e-15 -20e-12 1.2]
    list [format %g [lindex [dict get [ed::sweep::cuts $rows4 [list $a $b]] $selector] 0]] \
         [format %g [lindex [dict get [ed::sweep::cuts $rows4 [list $b $a]] $selector] 0]]
} -result {7.5e-15 7.5e-15}

test sweep-5.3 {at one cut the greater ratio is named, in either order} -body {
    set a [compared 6e-15 -20e-12 1.2]
    set b [compared 6.5e-15 -10e-12 2.5]
    list [dict get [lindex [dict get [ed::sweep::cuts $rows4 [list $a $b]] $selector] 1] ratio] \
         [dict get [lindex [dict get [ed::sweep::cuts $rows4 [list $b $a]] $selector] 1] ratio]
} -result {2.5 2.5}

test sweep-5.4 {a direct search without a value is a miss and the worst one} -body {
    set a [compared 6e-15 -20e-12 ""]
    set b [compared 6.5e-15 -10e-12 2.5]
    set cuts [ed::sweep::cuts $rows4 [list $b $a]]
    list [format %g [lindex [dict get $cuts $selector] 0]] [dict get [lindex [dict get $cuts $selector] 1] ratio]
} -result {7.5e-15 {}}

test sweep-5.5 {a ratio of exactly 1 passes, just past it misses} -body {
    list [dict size [ed::sweep::cuts $rows4 [list [compared 6e-15 -20e-12 1.0]]]] \
         [dict size [ed::sweep::cuts $rows4 [list [compared 6e-15 -20e-12 1.0001]]]]
} -result {0 1}

test sweep-5.6 {other curves keep their rows} -body {
    set other [table {5e-15 1e-14} {-30e-12 0} {{1 2} {3 4}} {diff p}]
    set cuts [ed::sweep::cuts $rows4 [list [compared 6e-15 -20e-12 2.0]]]
    llength [ed::sweep::without [concat $rows4 $other] $cuts]
} -result 6

test sweep-5.7 {a point outside every charge interval is refused} -body {
    errorof {ed::sweep::cuts $rows4 [list [compared 2.5e-14 -20e-12 2.0]]}
} -result {unseen point at 25 fC lies in no charge interval of its curve}

# ----------------------------------------------------------------------------
# Figures simulated again
# ----------------------------------------------------------------------------
# Plain dfxtp_1 at tt, setup of a falling D at 10 ps slews under 10 fC on the
# n diffusion, over three t_skew values around the onset. The onset, the
# push-out of the hit and the zone boundaries are each checked once more
# with a simulation of their own.
set ed::cache::dir [file join [scratch sweep] cache]
set kit [ed::kit sky130A]
set cell [ed::cell dfxtp_1 -node a_466_413#]
set context [ed::contour::start dfxtp_1 -pushout 0.1 -jobs 2 -run tests/sweep.test]
set problem [errorof {
    set curves [ed::sweep::run $context {{setup fall 10p 10p n}} {10f} {150p 200p 250p} {tau 90p}]
}]
set curve [lindex $curves 0]

proc keep {key script} {
    set ::found($key) [uplevel #0 $script]
}

# Settled reference under the strike at one t_skew: 1 where it upsets
proc settled {tskew} {
    set bench [ed::contour::prepare $::context setup 0 10e-12 10e-12 \
        [dict create charge 10e-15 tau 90e-12 tskew $tskew diff n]]
    dict exists $bench upset
}

# The clocked gate and data node levels at a time, from a transient of their
# own with the data at the no-hit setup
proc levels {times} {
    set stage [ed::sweep::stage $::cell]
    set nets [concat [dict get $stage data] [dict get $stage clock]]
    set probed $::context
    dict set probed clocked 1 [ed::contour::deck $::kit $::cell $::context 1 "" "" $nets 1]
    set bench [ed::contour::prepare $::context setup 0 10e-12 10e-12]
    set clock [dict get $bench clock_time]
    set value [dict get $::curve zones nohit]
    set extra {}
    set index 0
    foreach time $times {
        foreach net $nets {
            lappend extra "meas tran level[incr index] find v(x1.[string tolower $net]) at=[format %.6e [expr {$clock + $time}]]"
        }
    }
    set start {q0 1 d0 1 clock_slew 10e-12 data_slew 10e-12}
    set measures [ed::contour::launch $probed decks $start [ed::contour::clock_edge $::context $clock 10e-12] \
        [ed::contour::wave $::context 1 [list [list [expr {$clock - $value}] 1 0 10e-12]]] \
        [dict get $bench load] 0 [dict get $bench stop] 1 {} $extra]
    lmap name [lsort -dictionary [lsearch -all -inline [dict keys $measures] level*]] {dict get $measures $name}
}

test sweep-6.1 {the sweep of the onset case runs} -body {
    list $problem [llength [dict get $curve onsets]]
} -result {{} 1}

test sweep-6.2 {simulated again, the onset does not upset and 1 ps past it does} -body {
    set onset [dict get [lindex [dict get $curve onsets] 0] onset]
    ed::run::task [list keep at [list settled $onset]]
    ed::run::task [list keep past [list settled [expr {$onset - 1e-12}]]]
    ed::run::wait
    list $found(at) $found(past)
} -result {0 1}

test sweep-6.3 {the push-out of the hit at 250 ps against its two delays simulated again} -body {
    set point [ed::sweep::point $curve 10e-15 250e-12]
    set ed::cache::dir [file join [scratch sweep-second] cache]
    ed::run::task [list keep plain [list ed::contour::prepare $context setup 0 10e-12 10e-12]]
    ed::run::task [list keep struck [list ed::contour::prepare $context setup 0 10e-12 10e-12 \
        [dict create charge 10e-15 tau 90e-12 tskew 250e-12 diff n]]]
    ed::run::wait
    set ratio [expr {[dict get $found(struck) reference] / [dict get $found(plain) reference]}]
    list [expr {abs($ratio - [dict get $point pushout]) < 1e-6}] [expr {[dict get $point pushout] > 1.0}]
} -result {1 1}

test sweep-6.4 {at t2 - tau/2 the clocked gates have moved 10% and 1 ps before they have not} -body {
    set zones [dict get $curve zones]
    set gate [expr {45e-12 - [dict get $zones t2]}]
    set data [expr {45e-12 - [dict get $zones t1]}]
    ed::run::task [list keep levels [list levels [list [expr {$gate - 1e-12}] $gate $data [expr {$data - 1e-12}]]]]
    ed::run::wait
    ed::run::shutdown
    lassign $found(levels) dataEarly gateAEarly gateBEarly dataAt gateAAt gateBAt dataNode gateA gateB dataEarlier
    set vdd 1.8
    set moved [lmap level [list $gateAAt $gateBAt] {expr {$level > 0.1 * $vdd - 0.01 && $level < 0.9 * $vdd + 0.01}}]
    set early [lmap level [list $gateAEarly $gateBEarly] {expr {$level < 0.1 * $vdd || $level > 0.9 * $vdd}}]
    list [expr {"1" in $moved}] [expr {[lsearch $early 0] < 0}] \
        [expr {($dataNode > 0.1 * $vdd - 0.01 && $dataNode < 0.9 * $vdd + 0.01)}] \
        [expr {$dataEarlier < 0.1 * $vdd || $dataEarlier > 0.9 * $vdd}]
} -result {1 1 1 1}

cleanupTests
