# ----------------------------------------------------------------------------
# bench.test  worst_q variant read and bench helpers on hand-made cases
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set case [file join $::testroot tests cases bench_worst_q.lib]

# A copy of the case library with one edit, in a scratch folder
proc edited {name from to} {
    set text [string map [list $from $to] [ed::util::readfile $::case]]
    if {$text eq [ed::util::readfile $::case]} {
        error "edit of $name changed nothing"
    }
    set path [file join [scratch bench-$name] $name.lib]
    ed::util::writefile $path $text
    return $path
}

# ----------------------------------------------------------------------------
# Ratio
# ----------------------------------------------------------------------------

test bench-1 {the ratio is past 1 just past the limit and under it just inside, on both sides} -body {
    lmap liberty {105.01e-12 104.99e-12 94.99e-12 95.01e-12 12.01e-12 11.99e-12} direct {100e-12 100e-12 100e-12 100e-12 10e-12 10e-12} {
        expr {[ed::sweep::ratio $liberty $direct] > 1.0}
    }
} -result {1 0 1 0 1 0}

# ----------------------------------------------------------------------------
# Variant read
# ----------------------------------------------------------------------------

test bench-13 {the variant reads its tables in seconds, its tau, charge, range, guard width and entries} -body {
    set variant [ed::bench::variant $case dfxtp_1]
    set entry [lindex [dict get $variant entries] 2]
    list [dict get $variant cell] [dict get $variant pin] [dict get $variant tau] [dict get $variant charge] \
        [dict get $variant range] [dict get $variant guard] [llength [dict get $variant entries]] \
        [format %.4e [ed::bench::liberty $variant setup_rising rise_constraint 1e-11 1.5e-9]] \
        [format %.4e [ed::bench::liberty $variant hold_rising fall_constraint 1.5e-9 1.5e-9]] \
        [dict get $variant tables setup_rising rise_constraint index_1] \
        [lmap key {check table diff} {dict get $entry $key}] [lmap key {clock_slew data_slew tskew} {format %.4g [dict get $entry $key]}] \
        [lmap band [dict get $entry bands] {lrange $band 0 1}]
} -result {sky130_fd_sc_hd__dfxtp_1 D 9e-11 1e-14 {-3e-11 4e-11} 5e-12 36 1.2740e-10 -1.7300e-11 {1e-11 5e-10 1.5e-9} {setup_rising rise_constraint n} {1e-11 1.5e-09 1e-11} {{n guard} {n upset}}}

test bench-14 {off the grid in both axes and in the last interval the table is interpolated bilinearly} -body {
    set variant [ed::bench::variant $case dfxtp_1]
    # setup rise rows 0.01, 0.5, 1.5 ns of clock slew, columns of data slew
    set rows {{0.1200 0.1237 0.1274} {0.1310 0.1350 0.1390} {0.1420 0.1463 0.1506}}
    set first [expr {((0.25 - 0.01) / 0.49)}]
    set inner [expr {((0.3 - 0.01) / 0.49)}]
    set expected1 [expr {(1 - $first) * (1 - $inner) * 0.1200 + (1 - $first) * $inner * 0.1237
        + $first * (1 - $inner) * 0.1310 + $first * $inner * 0.1350}]
    set t [expr {(1.2 - 0.5) / 1.0}]
    set u [expr {(1.4 - 0.5) / 1.0}]
    set expected2 [expr {(1 - $t) * (1 - $u) * 0.1350 + (1 - $t) * $u * 0.1390 + $t * (1 - $u) * 0.1463 + $t * $u * 0.1506}]
    list [expr {abs([ed::bench::liberty $variant setup_rising rise_constraint 0.25e-9 0.3e-9] - $expected1 * 1e-9) < 1e-16}] \
        [expr {abs([ed::bench::liberty $variant setup_rising rise_constraint 1.2e-9 1.4e-9] - $expected2 * 1e-9) < 1e-16}] \
        [expr {[ed::bench::liberty $variant setup_rising rise_constraint 1.5e-9 1e-11] == 0.142 * 1e-9}] \
        [expr {$expected1 != 0.1200 && $expected2 != 0.1506}]
} -result {1 1 1 1}

test bench-15 {a missing table, tau, charge or range line, a garbled entry line or window, and a missing file are refused} -body {
    set results {}
    lappend results [errorof {ed::bench::variant [edited table {timing_type : "hold_rising";} {timing_type : "hold_falling";}] dfxtp_1}]
    lappend results [errorof {ed::bench::variant [edited tau {/* tau = 90 ps} {/* tau 90 ps}] dfxtp_1}]
    lappend results [errorof {ed::bench::variant [edited charge {/* worst_q=10f:} {/* worst_q:}] dfxtp_1}]
    lappend results [errorof {ed::bench::variant [edited range {worst_q range of} {worst_q span of}] dfxtp_1}]
    lappend results [errorof {ed::bench::variant [edited garbled {clock slew 0.0100 ns, data slew 0.0100 ns: 120.000 ps} {clock slew fast, data slew 0.0100 ns: 120.000 ps}] dfxtp_1}]
    lappend results [errorof {ed::bench::variant $case dfxtp_2}]
    lappend results [errorof {ed::bench::variant [edited window {upset 20.000 to 40.000 ps; p worst 126.400 ps at -10.000 ps */} {upset 20.000 to 40.000 ps */}] dfxtp_1}]
    lappend results [errorof {ed::bench::variant [file join [scratch bench-none] none.lib] dfxtp_1}]
    string map [list [file join $::testroot build tests]/ {} $::testroot/ {}] $results
} -result {{Liberty file bench-table/table.lib has no hold_rising rise_constraint table for sky130_fd_sc_hd__dfxtp_1/D} {Liberty file bench-tau/tau.lib states no tau in its header} {Liberty file bench-charge/charge.lib names no worst_q charge in its header} {Liberty file bench-range/range.lib has no worst_q range line} {Liberty file bench-garbled/garbled.lib: worst_q entry line cannot be read: /* worst_q entry D setup_rising rise_constraint, clock slew fast, data slew 0.0100 ns: 120.000 ps; hit 120.000 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 120.000 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 119.000 ps at -10.000 ps */} {Liberty file tests/cases/bench_worst_q.lib has no setup_rising rise_constraint table for sky130_fd_sc_hd__dfxtp_2/D} {Liberty file bench-window/window.lib: the window of D setup_rising rise_constraint names diffusions 'n', not n and p} {Liberty file bench-none/none.lib does not exist}}

test bench-15.1 {a table whose axis differs from the others is refused} -body {
    set text [ed::util::readfile $case]
    set axis {index_2 ("0.010000, 0.500000, 1.500000");}
    set at [string last $axis $text]
    set text [string replace $text $at [expr {$at + [string length $axis] - 1}] {index_2 ("0.010000, 0.600000, 1.500000");}]
    set path [file join [scratch bench-axis] axis.lib]
    ed::util::writefile $path $text
    string map [list [file join $::testroot build tests]/ {}] [errorof {ed::bench::variant $path dfxtp_1}]
} -result {Liberty file bench-axis/axis.lib: the index_2 of the hold_rising fall_constraint table of sky130_fd_sc_hd__dfxtp_1/D differs from that of setup_rising rise_constraint}

# ----------------------------------------------------------------------------
# Struck delays and derating
# ----------------------------------------------------------------------------

# A point of the centre entry at 10 fC with a struck clock-to-q delay in ps
proc struckpoint {arc edge diff tskew status reference {charge 1e-14}} {
    dict create cell sky130_fd_sc_hd__dfxtp_1 pin D arc $arc edge $edge clock_slew 5e-10 data_slew 5e-10 \
        load 1.7e-15 diff $diff charge $charge tskew $tskew status $status value {} \
        reference [expr {$reference eq "" ? "" : $reference * 1e-12}]
}

test bench-18 {the greatest struck delay of each slew pair and Q edge, upset, guard and no-hit points left out, in either order} -body {
    set points [list [struckpoint setup rise n 0 ok 320] [struckpoint setup rise n 1e-11 upset 900] \
        [struckpoint setup rise p 0 unbounded 340] [struckpoint setup rise p 1e-11 ok 330] \
        [struckpoint hold fall n 0 guard 950] [struckpoint hold fall n 1e-11 ok ""] \
        [struckpoint setup fall p 0 ok 310] [struckpoint setup fall n 0 ok 990 0] [struckpoint hold rise n 0 ok 305]]
    set forward [ed::bench::struck $points]
    set backward [ed::bench::struck [lreverse $points]]
    list [lmap point $forward {list [dict get $point q] [format %.1f [expr {[dict get $point reference] * 1e12}]] [dict get $point diff]}] \
        [lsort [lmap point $backward {list [dict get $point q] [format %.1f [expr {[dict get $point reference] * 1e12}]]}]]
} -result {{{rise 340.0 p} {fall 310.0 p}} {{fall 310.0} {rise 340.0}}}

test bench-19 {a derated delay just below the struck one is counted, one equal to it is not, in either order} -body {
    proc result {q struck derated} {
        dict create entry [dict create arc setup edge rise clock_slew 5e-10 data_slew 5e-10 load 1.7e-15] \
            q $q struck $struck derated $derated covered [expr {$derated >= $struck}]
    }
    set low [result rise 4e-10 3.996e-10]
    set even [result fall 4e-10 4e-10]
    set forward [ed::bench::verdicts late.tcl [list $low $even] 2]
    set backward [ed::bench::verdicts late.tcl [list $even $low] 2]
    list [lindex $forward 1] [lindex $backward 1] \
        [lmap line [lindex $forward 0] {string match "*below the struck delay" $line}] \
        [lmap line [lindex $backward 0] {string match "*  covered" $line}] \
        [string match "late.tcl  clock  500.00 ps  data  500.00 ps  Q rise  struck   400.00 ps  derated   399.60 ps  *" [lindex $forward 0 0]]
} -result {1 1 {1 0} {1 0} 1}

test bench-20 {a garbled, short or missing answer of the derate check is refused} -body {
    set good [dict create entry [dict create clock_slew 5e-10 data_slew 5e-10] q rise struck 4e-10 derated 5e-10 covered 1]
    list [errorof {ed::bench::verdicts late.tcl [list [dict replace $good derated slow]] 1}] \
        [errorof {ed::bench::verdicts late.tcl [list [dict remove $good covered]] 1}] \
        [errorof {ed::bench::verdicts late.tcl [list [dict replace $good q up]] 1}] \
        [errorof {ed::bench::verdicts late.tcl {} 1}] \
        [errorof {ed::bench::derate /nonexistent/kit.lib /nonexistent/late.tcl sky130_fd_sc_hd__dfxtp_1 {}}]
} -match glob -result {{the derate check gave '* derated slow covered 1' for a point of late.tcl, not a struck and derated delay with a verdict} {the derate check gave '*' for a point of late.tcl, not a struck and derated delay with a verdict} {the derate check gave '*q up*' for a point of late.tcl, not a struck and derated delay with a verdict} {the derate check gave 0 results for 1 points of late.tcl} {derate check of sky130_fd_sc_hd__dfxtp_1: derate file /nonexistent/late.tcl does not exist}}

# ----------------------------------------------------------------------------
# Probe of finding W5
# ----------------------------------------------------------------------------
proc probe {arguments {script onset_probe.tcl}} {
    set status [catch {exec [info nameofexecutable] [file join $::testroot bin edgestrike] \
        [file join $::testroot flows $script] {*}$arguments 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

test bench-22 {the onset probe refuses a short case, a case whose ends are one t_skew, an unknown diffusion or arc and a garbled distance, before it simulates} -body {
    list [probe [list -cases {{setup fall 500p 500p n -10p}}] onset_probe.tcl] \
        [probe [list -cases {{setup fall 500p 500p n -10p -10p}}] onset_probe.tcl] \
        [probe [list -cases {{setup fall 500p 500p q -10p -9p}}] onset_probe.tcl] \
        [probe [list -cases {{recovery fall 500p 500p n -10p -9p}}] onset_probe.tcl] \
        [probe [list -distances {0 near}] onset_probe.tcl] [probe [list -cases {}] onset_probe.tcl]
} -result [list \
    {1 {edgestrike: flows/onset_probe.tcl: a case takes an arc, a data edge, a clock and a data slew, a diffusion and an upset and a clear t_skew, got 'setup fall 500p 500p n -10p'}} \
    {1 {edgestrike: flows/onset_probe.tcl: the upset and the clear t_skew of 'setup fall 500p 500p n -10p -10p' are the same}} \
    {1 {edgestrike: unknown diffusion 'q'; accepted: n, p}} \
    {1 {edgestrike: unknown constraint arc 'recovery'; accepted: setup, hold}} \
    {1 {edgestrike: bad distance 'near': expected a number with an optional SPICE suffix (f p n u m k meg)}} \
    {1 {edgestrike: flows/onset_probe.tcl: -cases names no case}}]

cleanupTests
