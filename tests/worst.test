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

# ----------------------------------------------------------------------------
# Worst tables of a 3x3 grid
# ----------------------------------------------------------------------------
set full    sky130_fd_sc_hd__dfxtp_1
set clocks  {1e-11 5e-10 1.5e-9}
set datas   {1e-11 5e-10 1.5e-9}

# A value that differs at every entry, class, diffusion and t_skew, greatest
# on p at t_skew 0 wherever the clock slew is the smallest, else on n at -10 ps
proc made {clock data arc edge diff tskew} {
    set i [lsearch -real $::clocks $clock]
    set j [lsearch -real $::datas $data]
    set base [expr {1e-10 + 1e-11 * $i + 1e-12 * $j + ($arc eq "hold" ? 4e-13 : 0) + ($edge eq "fall" ? 2e-13 : 0)}]
    set peak [expr {$i == 0 ? ($diff eq "p" && $tskew == 0) : ($diff eq "n" && $tskew == -1e-11)}]
    expr {$base + ($peak ? 5e-12 : 0) - abs($tskew) * 0.01 + ($diff eq "p" ? 1e-14 : 0)}
}

# No-hit values 20 ps under the base of each class, but 10 ps over it for
# setup rise at the slowest slews
proc unstruck {} {
    set nohit [dict create]
    foreach clock $::clocks {
        foreach data $::datas {
            foreach arc {setup hold} {
                foreach edge {rise fall} {
                    set value [expr {[made $clock $data $arc $edge n -1e-9] + 1e-11 - 2e-11}]
                    if {$clock == 1.5e-9 && $data == 1.5e-9 && $arc eq "setup" && $edge eq "rise"} {
                        set value [expr {[made $clock $data $arc $edge n 0] + 1e-11}]
                    }
                    dict set nohit [ed::worst::nokey $arc $edge $clock $data] [dict create status ok value $value]
                }
            }
        }
    }
    return $nohit
}

# Worst state with three t_skews a curve, an upset point at +10 ps on n at
# every entry with a guard band before it and, where asked, an unbounded one
# and an entry {clock data arc edge} that upsets at every point
proc worststate {{unbounded {}} {empty {}}} {
    set points {}
    set curves {}
    foreach clock $::clocks {
        foreach data $::datas {
            foreach arc {setup hold} {
                foreach edge {rise fall} {
                    foreach diff {n p} {
                        set label [dict create cell $::full pin D arc $arc edge $edge clock_slew $clock \
                            data_slew $data load 1.7e-15 diff $diff]
                        set bands {}
                        foreach tskew {-1e-11 0 1e-11} {
                            set status ok
                            set value [made $clock $data $arc $edge $diff $tskew]
                            if {$diff eq "n" && $tskew == 1e-11} {
                                lassign {upset {}} status value
                            }
                            if {[list $clock $data $arc $edge $diff $tskew] eq $unbounded} {
                                lassign {unbounded {}} status value
                            }
                            if {[list $clock $data $arc $edge] eq $empty} {
                                lassign {upset {}} status value
                            }
                            if {$status ne "ok"} {
                                lappend bands [dict merge $label [dict create charge 1e-14 kind $status from $tskew to $tskew]]
                            }
                            lappend points [dict merge $label [dict create charge 1e-14 tskew $tskew status $status \
                                value $value zone "" reference 4e-10 pushout [expr {1.0 + 0.1 * ($tskew + 2e-11) / 1e-11}]]]
                        }
                        if {$diff eq "n"} {
                            set bands [linsert $bands 0 [dict merge $label [dict create charge 1e-14 kind guard \
                                from 4.99e-12 to 9.99e-12]]]
                        }
                        lappend curves [dict merge $label [dict create charges 1e-14 bands $bands onsets {} guarded {}]]
                    }
                }
            }
        }
    }
    dict create $::full [dict create charge 1e-14 range {-3e-11 4e-11} guard 5e-12 step 1e-11 clocks $::clocks \
        datas $::datas kit_clocks $::clocks kit_datas $::datas misses {} points $points curves $curves \
        nohit [unstruck] run tests/worst.test criterion {hand-made} kind extracted tau 9e-11 searches 0 transients 0]
}

proc worstsession {{unbounded {}}} {
    ed::util::setstate cells [dict create dfxtp_1 [casedict liberty_cell]]
    ed::util::setstate worst [worststate $unbounded]
}

test worst-9 {each entry of the 3x3 tables is its own greatest value} -body {
    worstsession
    set found [ed::worst::tables $full 1e-14]
    set arc [dict get $found constraint D setup_rising]
    set hold [dict get $found constraint D hold_rising]
    list [dict get $arc related] [dict get $arc index_1] [dict get $arc index_2] \
        [expr {[lindex [dict get $arc rise_constraint] 0 2] == [made 1e-11 1.5e-9 setup rise p 0]}] \
        [expr {[lindex [dict get $arc fall_constraint] 2 0] == [made 1.5e-9 1e-11 setup fall n -1e-11]}] \
        [expr {[lindex [dict get $hold rise_constraint] 1 1] == [made 5e-10 5e-10 hold rise n -1e-11]}] \
        [format %.4g [lindex [dict get $hold fall_constraint] 1 2]] [dict get $found unbounded]
} -result {CLK {1e-11 5e-10 1.5e-9} {1e-11 5e-10 1.5e-9} 1 1 1 1.175e-10 {}}

test worst-9.1 {an entry never falls below its no-hit value, which the header names, and a missing one is refused} -body {
    worstsession
    set found [ed::worst::tables $full 1e-14]
    set setup [dict get $found constraint D setup_rising rise_constraint]
    set slow [lindex [dict get $found details] 8]
    set fast [lindex [dict get $found details] 0]
    set state [ed::util::state worst]
    dict unset state $full nohit [ed::worst::nokey hold fall 5e-10 1.5e-9]
    ed::util::setstate worst $state
    list [expr {[lindex $setup 2 2] == [made 1.5e-9 1.5e-9 setup rise n 0] + 1e-11}] \
        [expr {[lindex $setup 2 1] == [made 1.5e-9 5e-10 setup rise n -1e-11]}] \
        [expr {[dict get $slow value] == [dict get $slow nohit] && [dict get $slow hit] < [dict get $slow value]}] \
        [expr {[dict get $fast value] == [dict get $fast hit] && [dict get $fast nohit] < [dict get $fast value]}] \
        [string match "*: 132.000 ps; hit 1*.* ps at t_skew * ps on ?; no hit 132.000 ps; window*" [ed::worst::line $slow]] \
        [errorof {ed::worst::tables $full 1e-14}]
} -result {1 1 1 1 1 {the worst_q sweep of dfxtp_1 has no no-hit hold fall at clock slew 500 ps, data slew 1500 ps}}

test worst-10 {an unbounded point is listed with its entry, and the charge must be the sweep's} -body {
    worstsession {1.5e-9 1e-11 hold fall p 1e-11}
    list [dict get [ed::worst::tables $full 1e-14] unbounded] [errorof {ed::worst::tables $full 5e-15}]
} -result {{{D hold fall 1.5e-9 1e-11 p 1e-11}} {the worst_q sweep of dfxtp_1 ran 10 fC, not 5 fC}}

test worst-11 {the header lines read back to every entry's figures} -body {
    worstsession
    set found [ed::worst::tables $full 1e-14]
    set path [file join [scratch worst-11] notes.lib]
    ed::util::writefile $path [join [lmap line [ed::worst::notes $full $found] {string cat "/* " $line " */"}] \n]
    set read [ed::worst::read $path]
    set misses 0
    foreach detail [dict get $found details] entry [dict get $read entries] {
        foreach key {clock_slew data_slew value hit nohit tskew} {
            if {abs([dict get $detail $key] - [dict get $entry $key]) > 1e-15} {
                incr misses
            }
        }
        foreach key {pin check table diff} {
            if {[dict get $detail $key] ne [dict get $entry $key]} {
                incr misses
            }
        }
        foreach diff {n p} {
            foreach written [dict get $detail sides $diff] back [dict get $entry sides $diff] {
                if {abs($written - $back) > 1e-15} {
                    incr misses
                }
            }
        }
        foreach written [dict get $detail bands] back [dict get $entry bands] {
            if {[lrange $written 0 1] ne [lrange $back 0 1] || abs([lindex $written 2] - [lindex $back 2]) > 1e-15
                    || abs([lindex $written 3] - [lindex $back 3]) > 1e-15} {
                incr misses
            }
        }
    }
    set first [lindex [dict get $read entries] 0]
    list [llength [dict get $read entries]] $misses [dict get $read range] [dict get $read guard] \
        [lmap band [dict get $first bands] {
            lassign $band diff kind from to
            list $diff $kind [format %.3f [expr {$from * 1e12}]] [format %.3f [expr {$to * 1e12}]]
        }] [lmap value [dict get $first sides p] {format %.3f [expr {$value * 1e12}]}]
} -result {36 0 {-3e-11 4e-11} 5e-12 {{n guard 4.990 9.990} {n upset 10.000 10.000}} {0.000 105.010}}

test worst-12 {a garbled, missing or empty header is refused} -body {
    set folder [scratch worst-12]
    ed::util::writefile [file join $folder garbled.lib] \
        "/* worst_q range of dfxtp_1: t_skew -30.000 to 40.000 ps; */\n/* worst_q entry D setup_rising rise_constraint, clock slew fast ns */\n"
    ed::util::writefile [file join $folder empty.lib] "library (x) \{\n\}\n"
    ed::util::writefile [file join $folder band.lib] \
        "/* worst_q entry D setup_rising rise_constraint, clock slew 0.5000 ns, data slew 0.5000 ns: 1.000 ps; hit 1.000 ps at t_skew 0.000 ps on n; no hit 0.500 ps; window n worst 1.000 ps at 0.000 ps, late 0.000 to 1.000 ps; p worst none */\n"
    lmap name {garbled empty band missing} {
        string map [list $folder/ {}] [errorof {ed::worst::read [file join $folder $name.lib]}]
    }
} -result {{Liberty file garbled.lib: worst_q entry line cannot be read: /* worst_q entry D setup_rising rise_constraint, clock slew fast ns */} {Liberty file empty.lib holds no worst_q entry line} {Liberty file band.lib: band 'late 0.000 to 1.000 ps' cannot be read} {Liberty file missing.lib does not exist}}

test worst-15 {a sweep without the charge, or a cell with no worst_q sweep, is refused} -body {
    ed::util::setstate worst [dict create]
    list [errorof {ed::worst::tables $full 1e-14}]
} -result {{sky130_fd_sc_hd__dfxtp_1 has no worst_q sweep; run ed::worst::sweep dfxtp_1 first}}

# ----------------------------------------------------------------------------
# Variant written
# ----------------------------------------------------------------------------

# Text of the cell group of a written library
proc cellgroup {path} {
    set text [ed::util::readfile $path]
    set start [string first "    cell (" $text]
    if {$start < 0} {
        return ""
    }
    string range $text $start [string first "\n    \}\n" $text $start]
}

proc variantsession {{empty {}}} {
    set result [casedict liberty_result]
    dict set result kind extracted
    set cell [dict replace [casedict liberty_cell] kind extracted]
    ed::util::setstate kit [casedict liberty_kit]
    ed::util::setstate cells [dict create dfxtp_1 $cell]
    ed::util::setstate results [dict create $::full $result]
    ed::util::setstate setu {}
    ed::util::setstate worst [worststate {} $empty]
}

test worst-16 {the written variant's cell group equals the measurement variant's, and a left-out cell has none} -body {
    variantsession
    set measure [ed::write_liberty [scratch worst-16a] -variant worst_q=10f -run tests/worst.test]
    set written [ed::write_liberty [scratch worst-16b] -variant worst_q=10f -run tests/worst.test]
    set empty [ed::write_liberty [scratch worst-16c] -variant worst_q=10f -run tests/worst.test \
        -leave {dfxtp_1 {its delay classes miss}}]
    list [file tail $measure] [expr {[cellgroup $measure] eq [cellgroup $written]}] [string length [cellgroup $measure]] \
        [cellgroup $empty] [regexp -all {worst_q entry} [ed::util::readfile $empty]]
} -match regexp -result {edgestrike_tt_025C_1v80_worst_q=10f_rcx.lib 1 [1-9][0-9]+ {} 0}

test worst-17 {the written constraint tables read back as the worst values, in ns} -body {
    variantsession
    set path [ed::write_liberty [scratch worst-17] -variant worst_q=10f -run tests/worst.test]
    set tables [dict get [ed::liberty::tables $path] $full D]
    set setup [dict get $tables setup_rising]
    set hold [dict get $tables hold_rising]
    list [dict get $setup rise_constraint index_1] \
        [expr {abs([lindex [dict get $setup rise_constraint values] 0 2] - [made 1e-11 1.5e-9 setup rise p 0] * 1e9) < 1e-6}] \
        [expr {abs([lindex [dict get $hold fall_constraint values] 2 1] - [made 1.5e-9 5e-10 hold fall n -1e-11] * 1e9) < 1e-6}] \
        [llength [dict get [ed::worst::read $path] entries]] \
        [regexp {delay pushout of the hit itself: at most 1.300 times} [ed::util::readfile $path]]
} -result {{0.010000 0.500000 1.500000} 1 1 36 1}

# An entry with no ok point has no worst value, so its cell cannot be written
# in either variant and must be left out by name with the entry
test worst-18 {an entry with no ok point leaves its cell out, named with the entry, and is refused unless left out} -body {
    variantsession {5e-10 1.5e-9 hold rise}
    set found [ed::worst::tables $full 1e-14]
    set refused [errorof {ed::write_liberty [scratch worst-18a] -variant worst_q=10f -run tests/worst.test}]
    set left [ed::write_liberty [scratch worst-18b] -variant worst_q=10f -run tests/worst.test \
        -leave [list dfxtp_1 "it has no worst value at [join [ed::worst::leaves $found] {; }]"]]
    list [llength [dict get $found empty]] [ed::worst::leaves $found] [string match "*has no worst value at D hold rise at 0.5/1.5 ns*must be left out with -leave" $refused] \
        [cellgroup $left] [regexp {Left out: sky130_fd_sc_hd__dfxtp_1, it has no worst value at D hold rise} [ed::util::readfile $left]]
} -result {1 {{D hold rise at 0.5/1.5 ns has no ok point (bands n upset -10.000 to -10.000 ps, p upset -10.000 to -10.000 ps, n upset 0.000 to 0.000 ps, p upset 0.000 to 0.000 ps, n guard 4.990 to 9.990 ps, n upset 10.000 to 10.000 ps, p upset 10.000 to 10.000 ps)}} 1 {} 1}

cleanupTests
