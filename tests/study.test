# ----------------------------------------------------------------------------
# study.test  figures of the sizing study
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
set pair [file join $::testroot tests cases study_area.spice]

# ============================================================================
# Gate area
# ============================================================================

test study-1 {the gate area is the sum of W times L with the kit's scale, as by hand} -body {
    format %.6f [expr {[ed::study::area $pair study_pair] * 1e12}]
} -result 0.313000

test study-1.1 {a device without L, with a garbled W or with a zero W is refused} -body {
    list [errorof {ed::study::area $pair study_nolength}] [errorof {ed::study::area $pair study_garbled}] \
        [errorof {ed::study::area $pair study_zero}]
} -result [list "gate area of study_nolength: device X1 in $pair has no l=" \
    "ed::resize: $pair: w=wide of X1 is not a number (an expression cannot be resized)" \
    "gate area of study_zero: device X1 in $pair has W 0 um and L 0.15 um, not both positive"]

# ============================================================================
# Change in percent
# ============================================================================

test study-2 {the change is taken against the size of the value before, in either order and sign} -body {
    lmap pair {{100 110} {110 100} {-100 -90} {-90 -100} {50 50}} {
        format %.3f [ed::study::change {*}$pair]
    }
} -result {10.000 -9.091 10.000 -11.111 0.000}

test study-2.1 {a zero before has no change, and a value that is no number is refused} -body {
    list [ed::study::change 0 5] [errorof {ed::study::change 1 {}}] [errorof {ed::study::change ten 1}]
} -result {{} {change: '' is not a number} {change: 'ten' is not a number}}

test study-2.2 {a row prints both values and the change, or n/a after a zero} -body {
    list [ed::study::row "gate area" 1.0e-12 1.1e-12 1e12 um2] [ed::study::row "hold" 0 2e-12 1e12 ps]
} -result [list \
    "  gate area                                1.00 um2       1.10 um2 +10.0%" \
    "  hold                                     0.00 ps        2.00 ps  n/a"]

# ============================================================================
# Worst of one curve on one diffusion
# ============================================================================

# Points of a sweep entry on both diffusions at 10 fC
proc point {diff tskew status value} {
    dict create cell sky130_fd_sc_hd__dfxtp_1 pin D arc setup edge rise clock_slew 5e-10 data_slew 5e-10 \
        load 1.7e-15 diff $diff charge 1e-14 tskew $tskew status $status value $value
}
proc onset {diff charge tskew} {
    dict create cell sky130_fd_sc_hd__dfxtp_1 pin D arc setup edge rise clock_slew 5e-10 data_slew 5e-10 \
        load 1.7e-15 diff $diff charge $charge onset $tskew
}

test study-3 {the worst is taken on the named diffusion only, whichever holds the greater value} -body {
    set entry [dict create points [list [point n -1e-11 ok 3e-10] [point n 0.0 ok 2e-10] \
        [point p -1e-11 ok 1e-10] [point p 0.0 ok 4e-10]] onsets {}]
    lmap diff {n p} {
        set worst [ed::study::worst $entry sky130_fd_sc_hd__dfxtp_1 setup rise $diff 1e-14 {5e-10 5e-10} 1.7e-15]
        list [dict get $worst value] [dict get $worst tskew] [dict get $worst diff]
    }
} -result {{3e-10 -1e-11 n} {4e-10 0.0 p}}

test study-3.1 {upset points carry no value, and the onsets of other diffusions and charges are not listed} -body {
    set entry [dict create points [list [point n -1e-11 upset {}] [point n -5e-12 ok 9e-10] [point n 0.0 ok 2e-10]] \
        onsets [list [onset n 1e-14 -6e-12] [onset p 1e-14 3e-12] [onset n 5e-15 -2e-11]]]
    set worst [ed::study::worst $entry sky130_fd_sc_hd__dfxtp_1 setup rise n 1e-14 {5e-10 5e-10} 1.7e-15]
    list [dict get $worst value] [dict get $worst tskew] [dict get $worst onsets] [dict get $worst bands]
} -result {9e-10 -5e-12 -6e-12 {{n -1e-11 upset}}}

test study-3.2 {a curve with no ok point at the charge is refused} -body {
    set entry [dict create points [list [point n -1e-11 upset {}] [point n 0.0 upset {}]] onsets {}]
    errorof {ed::study::worst $entry sky130_fd_sc_hd__dfxtp_1 setup rise n 1e-14 {5e-10 5e-10} 1.7e-15}
} -result {setup rise at clock slew 500 ps, data slew 500 ps, 10 fC: no ok point to take the worst value from}

test study-3.3 {the greater of two data edges is kept with its edge, in either order} -body {
    set low [dict create value 1e-10 tskew 0.0]
    set high [dict create value 2e-10 tskew 1e-11]
    lmap worsts [list [dict create rise $low fall $high] [dict create rise $high fall $low]] {
        set best [ed::study::greater $worsts]
        list [dict get $best edge] [dict get $best value]
    }
} -result {{fall 2e-10} {rise 2e-10}}

test study-3.4 {an edge without a value is passed over, equal values keep the first edge, and none gives nothing} -body {
    set value [dict create value 1e-10 tskew 0.0]
    set none [dict create error "no ok point"]
    list [dict get [ed::study::greater [dict create rise $none fall $value]] edge] \
        [dict get [ed::study::greater [dict create rise $value fall $value]] edge] \
        [ed::study::greater [dict create rise $none fall $none]]
} -result {fall rise {}}

# ============================================================================
# Supply energy of one cycle
# ============================================================================

# Each cycle charges the load once, so that the energy per cycle grows by
# C Vdd^2 / 2 for each farad added: 81.0 fJ for 50 fF at 1.8 V. A missing
# halving would double it, and integrating the ground current would turn
# its sign.
test study-4 {the cycle energy grows with the load by C Vdd^2 / 2, as by hand} -body {
    ed::cell dfxtp_1
    set context [ed::contour::start dfxtp_1 -jobs 1 -run study.test]
    proc keep {key script} {
        set ::energies($key) [uplevel #0 $script]
    }
    foreach load {1.7e-15 51.7e-15} {
        ed::run::task [list keep $load [list ed::study::cycle_energy $context 500e-12 $load]]
    }
    ed::run::wait
    ed::run::shutdown
    set slope [expr {($::energies(51.7e-15) - $::energies(1.7e-15)) / 50e-15}]
    set hand [expr {[dict get $kit vdd] ** 2 / 2.0}]
    list [expr {abs($slope / $hand - 1.0) < 0.05}] [expr {$::energies(1.7e-15) > 1.7e-15 * [dict get $kit vdd] ** 2 / 2.0}]
} -result {1 1}

# ============================================================================
# Picture
# ============================================================================

test study-5 {the picture refuses no series, a garbled series, and a charge or value that is no number} -body {
    set path [file join [scratch study] worst.png]
    list [errorof {ed::study::picture $path title {}}] [errorof {ed::study::picture $path title {{label {1e-15}}}}] \
        [errorof {ed::study::picture $path title {{label {five 1e-10}}}}] \
        [errorof {ed::study::picture $path title {{label {5e-15 tall}}}}]
} -result [list "ed::study::picture: no series to draw in [file join [scratch study] worst.png]" \
    "ed::study::picture: series 'label {1e-15}' is not a label and charge-value pairs" \
    "ed::study::picture: charge 'five' of label is not a number" \
    "ed::study::picture: value 'tall' of label is neither a number nor NaN"]

test study-5.1 {the picture is drawn, with a missing value as a break} -body {
    set path [file join [scratch study] drawn.png]
    ed::study::picture $path title {{"none, n" {0.0 1e-10 5e-15 2e-10 1e-14 NaN}} {"M1 1.32, n" {0.0 1e-10 5e-15 1.5e-10}}}
    list [expr {[file size $path] > 0}] [ed::util::readfile [file rootname $path].dat]
} -result {1 {0.0000 100.0000
5.0000 200.0000
10.0000 NaN


0.0000 100.0000
5.0000 150.0000
}}

cleanupTests
