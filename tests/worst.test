# ----------------------------------------------------------------------------
# worst.test  worst value of an entry over t_skew and diffusion
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set selector [dict create cell sky130_fd_sc_hd__dfxtp_1 pin D arc setup edge fall \
    clock_slew 5e-10 data_slew 5e-10 load 1.7e-15]

# A SETU point of the selected entry
proc point {diff charge tskew status {value {}}} {
    dict merge $::selector [dict create diff $diff charge $charge tskew $tskew status $status \
        value $value zone 3 reference {} pushout {}]
}

test worst-1 {the greatest value is taken, with unequal values in either order} -body {
    list [ed::worst::greatest {{-1e-11 1e-10} {0 1.4e-10} {1e-11 1.2e-10}} entry] \
        [ed::worst::greatest {{1e-11 1.2e-10} {0 1.4e-10} {-1e-11 1e-10}} entry] \
        [ed::worst::greatest {{0 1.4e-10} {1e-11 1.2e-10}} entry] \
        [ed::worst::greatest {{1e-11 1.2e-10} {0 1.4e-10}} entry]
} -result [lrepeat 4 {0 1.4e-10}]

test worst-2 {of two equal values the earlier t_skew is taken, in either order} -body {
    list [ed::worst::greatest {{10e-12 5e-11} {-5e-12 5e-11}} entry] \
        [ed::worst::greatest {{-5e-12 5e-11} {10e-12 5e-11}} entry]
} -result {{-5e-12 5e-11} {-5e-12 5e-11}}

test worst-3 {a negative hold is greater than a more negative one} -body {
    ed::worst::greatest {{0 -2.5e-10} {1e-11 -2.4e-10} {2e-11 -2.6e-10}} entry
} -result {1e-11 -2.4e-10}

test worst-4 {no point, or a garbled one, is refused} -body {
    list [errorof {ed::worst::greatest {} {setup fall}}] \
        [errorof {ed::worst::greatest {{0 1e-10} {1e-11}} {setup fall}}] \
        [errorof {ed::worst::greatest {{0 fast}} {setup fall}}]
} -result {{setup fall: no ok point to take the worst value from} {setup fall: '1e-11' is not a t_skew and a value} {setup fall: '0 fast' is not a t_skew and a value}}

test worst-5 {the worst runs over both diffusions and leaves out upset and guard points} -body {
    set points [list \
        [point n 1e-14 -1e-11 ok 1.2e-10] [point n 1e-14 0 guard] [point n 1e-14 1e-11 upset] \
        [point p 1e-14 -1e-11 ok 1.5e-10] [point p 1e-14 0 ok 1.3e-10] [point p 1e-14 1e-11 ok 1.1e-10] \
        [point p 5e-15 0 ok 9e-10] [dict replace [point n 1e-14 0 ok 9e-10] clock_slew 1e-11]]
    set entry [ed::worst::entry $points $selector 1e-14]
    list [dict get $entry value] [dict get $entry tskew] [dict get $entry diff] [dict get $entry points] \
        [dict get $entry bands] [dict get $entry unbounded] [dict get $entry from] [dict get $entry to]
} -result {1.5e-10 -1e-11 p 4 {{n 0 guard} {n 1e-11 upset}} {} -1e-11 1e-11}

test worst-6 {an unbounded point outside a guard band is listed} -body {
    set points [list [point n 1e-14 -1e-11 ok 1.2e-10] [point p 1e-14 2e-11 unbounded]]
    dict get [ed::worst::entry $points $selector 1e-14] unbounded
} -result {{p 2e-11}}

test worst-7 {a charge the sweep did not run, or one with no ok point, is refused} -body {
    set points [list [point n 1e-14 -1e-11 upset] [point p 1e-14 0 guard]]
    list [errorof {ed::worst::entry $points $selector 2e-14}] [errorof {ed::worst::entry $points $selector 1e-14}]
} -result {{setup fall at clock slew 500 ps, data slew 500 ps, 20 fC: the sweep holds no point at this charge} {setup fall at clock slew 500 ps, data slew 500 ps, 10 fC: no ok point to take the worst value from}}

cleanupTests
