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
# A mark row of the test curve: an onset with G, or the unseen point of a
# refused cell with its direct value, in ps or empty
proc mark {status charge tskew value {changes {}}} {
    set seconds [expr {$value eq "" ? "" : $value * 1e-12}]
    dict merge $::selector [dict create charge $charge tskew $tskew status $status value $seconds \
        zone "" reference "" pushout ""] $changes
}

# Unseen points as curve, Q, t_skew, the table value and the bilinear one
proc picks {points} {
    lmap item [ed::sweep::unseen $points] {
        set bilinear none
        if {[dict get $item bilinear] ne ""} {
            set bilinear [format %.3f [expr {[dict get $item bilinear] * 1e12}]]
        }
        format "%s %.4f fC %.3f ps %.3f %s" [dict get $item selector diff] [expr {[dict get $item charge] * 1e15}] \
            [expr {[dict get $item tskew] * 1e12}] [expr {[dict get $item table] * 1e12}] $bilinear
    }
}

# Test curve
# Charge 0 never upsets. 4 fC upsets at 0 ps with its onset at 50 ps, and
# 10 fC to 200 ps with its onset at 210 ps, both clear at greater t_skew.
# Up to 200 ps every cell at 4 to 10 fC holds an upset corner and its
# unseen point faces no onset at 10 fC, so bilinear refuses it. From 200 to
# 300 ps the onset at 6 fC lies at 103.333 ps, and 233.333 ps is read 130 ps
# past it, at 180 ps of 4 fC (260) and 340 ps of 10 fC (348): 289.333 ps,
# where bilinear meets the upset corner. From 300 to 400 ps 10 fC would be
# read at 440 ps, past the axis, so the table refuses that cell too.
set grid [concat [table {0 4e-15 1e-14} {0 100e-12 200e-12 300e-12 400e-12} \
    {{200 upset upset} {210 300 upset} {220 250 upset} {225 240 380} {228 235 300}}] \
    [list [mark onset 4e-15 50e-12 5] [mark onset 1e-14 210e-12 5]]]
set other [table {0 5e-15} {0 100e-12} {{100 110} {120 150}} {diff p}]

test sweep-4.1 {one point a third into both axes of every cell that answers, in every curve} -body {
    picks [concat $grid $other]
} -result {{n 1.3333 fC 133.333 ps 236.667 236.667} {n 1.3333 fC 233.333 ps 230.000 230.000} {n 1.3333 fC 333.333 ps 230.111 230.111} {n 6.0000 fC 233.333 ps 289.333 none} {p 1.6667 fC 33.333 ps 112.222 112.222}}

test sweep-4.2 {a refused row takes its cell out} -body {
    picks [concat $grid [list [mark refused 6e-15 233.333e-12 280]]]
} -result {{n 1.3333 fC 133.333 ps 236.667 236.667} {n 1.3333 fC 233.333 ps 230.000 230.000} {n 1.3333 fC 333.333 ps 230.111 230.111}}

test sweep-4.3 {ratio just inside and just past 5%, and the 2 ps floor} -body {
    list [expr {[ed::sweep::ratio 104.99e-12 100e-12] <= 1}] [expr {[ed::sweep::ratio 105.01e-12 100e-12] > 1}] \
        [expr {[ed::sweep::ratio 11.99e-12 10e-12] <= 1}] [expr {[ed::sweep::ratio 12.01e-12 10e-12] > 1}] \
        [expr {[ed::sweep::ratio -105.01e-12 -100e-12] > 1}]
} -result {1 1 1 1 1}

test sweep-4.4 {each point carries its curve and its cell} -body {
    set item [lindex [ed::sweep::unseen $grid] 3]
    list [expr {[dict get $item selector] eq $selector}] [lmap edge [dict get $item box] {format %g $edge}]
} -result {1 {4e-15 1e-14 2e-10 3e-10}}

test sweep-4.5 {a single cell with an upset corner gives no point} -body {
    ed::sweep::unseen [concat [table {5e-15 1e-14} {-30e-12 0} {{100 upset} {120 300}}] \
        [list [mark onset 1e-14 -15e-12 5]]]
} -result {}

# A curve without the onset row of a band edge is a bad table, not one whose
# cells all refuse, so the choice must stop rather than find no point
test sweep-4.6 {a missing onset row stops the choice with its cause} -body {
    errorof {ed::sweep::unseen [lrange $grid 0 end-1]}
} -result "ed::lut::onsets on $full D setup fall, clock slew 500 ps, data slew 500 ps, load 1.7 fF, n diffusion: the band edge between t_skew 200.000 and 300.000 ps at Q 10 fC has no onset row"

# ----------------------------------------------------------------------------
# Refused grid cells
# ----------------------------------------------------------------------------
# A compared point as ed::sweep::compare returns it, the direct value in ps
# or a status word; by default the unseen point of 4 to 10 fC, 200 to 300 ps
proc compared {charge tskew ratio direct {box {4e-15 1e-14 2e-10 3e-10}}} {
    dict merge $::selector [dict create charge $charge tskew $tskew table 289.333e-12 bilinear "" box $box \
        direct [spot $charge $tskew $direct] ratio $ratio bilinear_ratio ""]
}

# Refused rows as status, Q, t_skew and the direct value
proc refusedrows {compared} {
    lmap row [ed::sweep::refusals $compared] {
        set value empty
        if {[dict get $row value] ne ""} {
            set value [format %.3f [expr {[dict get $row value] * 1e12}]]
        }
        format "%s %.3f fC %.3f ps %s" [dict get $row status] [expr {[dict get $row charge] * 1e15}] \
            [expr {[dict get $row tskew] * 1e12}] $value
    }
}

test sweep-5.1 {a miss is a ratio past 1 or no direct value} -body {
    lmap ratio {1.0001 1.0 0.4 ""} {ed::sweep::misses [compared 6e-15 233.333e-12 $ratio 330]}
} -result {1 0 0 1}

test sweep-5.2 {refused rows keep the direct value or leave it empty, in either order} -body {
    set a [compared 6e-15 233.333e-12 1.7 330]
    set b [compared 1.333e-15 133.333e-12 0.4 231 {0 4e-15 1e-10 2e-10}]
    set c [compared 1.333e-15 333.333e-12 "" unbounded {0 4e-15 3e-10 4e-10}]
    list [refusedrows [list $a $b $c]] [refusedrows [list $c $b $a]]
} -result {{{refused 6.000 fC 233.333 ps 330.000} {refused 1.333 fC 333.333 ps empty}} {{refused 1.333 fC 333.333 ps empty} {refused 6.000 fC 233.333 ps 330.000}}}

test sweep-5.3 {a refused row is a table row that refuses its cell} -body {
    set rows [ed::sweep::refusals [list [compared 6e-15 233.333e-12 "" unbounded]]]
    list [lsort [dict keys [lindex $rows 0]]] [errorof {ed::lut::value [concat $grid $rows] $selector 5e-15 250e-12}]
} -result [list [lsort {cell pin arc edge clock_slew data_slew load diff charge tskew value zone status reference pushout}] \
    "ed::lut::value on $full D setup fall, clock slew 500 ps, data slew 500 ps, load 1.7 fF, n diffusion: the grid cell of Q 4 to 10 fC and t_skew 200.0 to 300.0 ps is refused, because its unseen point at Q 6 fC, t_skew 233.333 ps misses its direct search (no value)"]

test sweep-5.4 {the pending row of a refused cell, its key and reason} -body {
    ed::sweep::refused_row setu_full rcx/500/500 [compared 6e-15 233.333e-12 2.5 330] tests/sweep.test
} -result {setu_full:dfxtp_1/D/setup/fall/n/rcx/500/500@6.000/233.333  grid cell Q 4 to 10 fC, t_skew 200.000 to 300.000 ps at clock and data slew 500/500 ps refused in the extracted SETU table of tests/sweep.test, because its unseen point misses: dfxtp_1 D setup fall n 6.000 fC 233.333 ps table 289.33 ps direct 330.00 ps ratio 2.500}

test sweep-5.5 {the pending row of a cell whose search found no value} -body {
    ed::sweep::refused_row setu_full rcx/500/500 [compared 6e-15 233.333e-12 "" unbounded] tests/sweep.test
} -match glob -result {setu_full:dfxtp_1/D/setup/fall/n/rcx/500/500@6.000/233.333  grid cell Q 4 to 10 fC, t_skew 200.000 to 300.000 ps * because its unseen point misses: dfxtp_1 D setup fall n 6.000 fC 233.333 ps table 289.33 ps direct unbounded * ratio none}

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
