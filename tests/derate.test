# ----------------------------------------------------------------------------
# derate.test  late clock-to-q derate factors, files and OpenSTA runs
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cell    sky130_fd_sc_hd__dfxtp_1
set caselib [file join $::testroot tests cases derate_cells.lib]
set casename derate_case_worst_q=10f
set kitlib  [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

# Table delays of derate_cells.lib at 1.7 fF, as its tables hold them
set tables [dict create $cell [dict create load 1.7e-15 delays {
    1e-11 {rise 3.0e-10 fall 3.25e-10}
    1e-10 {rise 3.2e-10 fall 3.45e-10}
}]]

# A SETU point at 10 fC with its struck delay
proc point {arc edge clock status reference {diff n} {tskew 5e-11}} {
    dict create cell $::cell pin D arc $arc edge $edge clock_slew $clock data_slew 1e-11 \
        load 1.7e-15 diff $diff charge 1e-14 tskew $tskew status $status value 1e-10 reference $reference
}

# Setup of a rising D and hold of a falling D give Q rise, the others Q fall
set pointA [point setup rise 1e-11 ok 6.0e-10]
set pointB [point setup rise 1e-10 ok 6.72e-10]
set pointC [point hold fall 1e-11 upset 9.0e-10]
set pointD [point setup fall 1e-11 guard 1.0e-9]
set pointE [point setup fall 1e-11 unbounded 7.8e-10 p]
set pointF [point hold rise 1e-10 ok 6.9e-10]
set pointG [point hold rise 1e-11 ok ""]
set hand [list $pointA $pointB $pointC $pointD $pointE $pointF $pointG]

proc picked {factors edge} {
    set held [dict get $factors $::cell $edge]
    list [format %.6f [dict get $held factor]] [dict get $held entry] [dict get $held tskew] [dict get $held diff] \
        [dict get $held status]
}

# Exit status and the script's own lines of one OpenSTA run
proc starun {script settings} {
    set saved [array get ::env EDGESTRIKE_*]
    array unset ::env EDGESTRIKE_*
    dict for {name value} $settings {
        set ::env(EDGESTRIKE_$name) $value
    }
    set status [catch {exec [auto_execok sta] -no_init -no_splash -exit [file join $::testroot sta $script] 2>@1} output]
    array unset ::env EDGESTRIKE_*
    array set ::env $saved
    list $status [join [lsearch -all -inline -regexp [split $output \n] {^(sta: |Warning|Error)}] \n]
}

# A stand-in for sta that prints TEXT, or kills itself with SIGNAL
proc fakesta {folder text {signal ""}} {
    set path [file join $folder sta]
    ed::util::writefile [file join $folder answer] $text\n

    # PATH holds this folder alone, so the script keeps to shell builtins
    set body "#!/bin/sh\n"
    if {$signal ne ""} {
        append body "kill -$signal \$\$\n"
    }
    append body "while IFS= read -r line; do printf '%s\\n' \"\$line\"; done < [file join $folder answer]\n"
    ed::util::writefile $path $body
    file attributes $path -permissions 0755
    return $folder
}

proc withpath {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) $folder
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

# ----------------------------------------------------------------------------
# Factors
# ----------------------------------------------------------------------------
# Q rise: A gives 600/300 = 2.0 and B 672/320 = 2.1, while upset C (900/300)
# is left out. Q fall: unbounded E gives 780/325 = 2.4, guard D (1000/325)
# is left out, F gives 690/345 = 2.0 and G has no reference.
test derate-1.1 {hand factors: greatest ratio, upset and guard out, unbounded kept} -body {
    set factors [ed::derate::factors $hand $tables]
    list [picked $factors rise] [picked $factors fall]
} -result {{2.100000 {arc setup edge rise clock_slew 1e-10 data_slew 1e-11} 5e-11 n ok} {2.400000 {arc setup edge fall clock_slew 1e-11 data_slew 1e-11} 5e-11 p unbounded}}

test derate-1.2 {unequal ratios give the same factor in either order} -body {
    set fall [point setup fall 1e-11 ok 6.5e-10]
    list [picked [ed::derate::factors [list $pointA $pointB $fall] $tables] rise] \
        [picked [ed::derate::factors [list $fall $pointB $pointA] $tables] rise]
} -result [lrepeat 2 {2.100000 {arc setup edge rise clock_slew 1e-10 data_slew 1e-11} 5e-11 n ok}]

test derate-1.3 {equal ratios take the lesser t_skew, then n diffusion, in either order} -body {
    set fall [point setup fall 1e-11 ok 6.5e-10]
    set early [point setup rise 1e-11 ok 6.0e-10 p 4e-11]
    set late  [point setup rise 1e-11 ok 6.0e-10 n 5e-11]
    set other [point setup rise 1e-11 ok 6.0e-10 p 5e-11]
    list [picked [ed::derate::factors [list $late $early $fall] $tables] rise] \
        [picked [ed::derate::factors [list $early $late $fall] $tables] rise] \
        [picked [ed::derate::factors [list $other $late $fall] $tables] rise] \
        [picked [ed::derate::factors [list $late $other $fall] $tables] rise]
} -result [list {*}[lrepeat 2 {2.000000 {arc setup edge rise clock_slew 1e-11 data_slew 1e-11} 4e-11 p ok}] \
    {*}[lrepeat 2 {2.000000 {arc setup edge rise clock_slew 1e-11 data_slew 1e-11} 5e-11 n ok}]]

test derate-1.9 {an unconstrained point keeps its struck delay} -body {
    picked [ed::derate::factors [list $pointA $pointF [point setup rise 1e-11 unconstrained 6.6e-10]] $tables] rise
} -result {2.200000 {arc setup edge rise clock_slew 1e-11 data_slew 1e-11} 5e-11 n unconstrained}

test derate-1.4 {an upset or guard point is left out however large} -body {
    set factors [ed::derate::factors [list $pointA $pointF [point hold fall 1e-11 upset 3e-9] \
        [point setup fall 1e-11 guard 3e-9]] $tables]
    list [format %.6f [dict get $factors $cell rise factor]] [format %.6f [dict get $factors $cell fall factor]]
} -result {2.000000 2.000000}

test derate-1.5 {an edge or a cell whose points are upset, guard or unmeasured fails, naming it} -body {
    list [errorof {ed::derate::factors [list $pointA $pointD $pointG [point hold rise 1e-11 upset 7e-10]] $tables}] \
        [errorof {ed::derate::factors [list $pointA $pointF [dict replace $pointC cell sky130_fd_sc_hd__dfxtp_2]] $tables}]
} -result [list "derate factors of $cell: no usable point for Q fall" \
    "derate factors of sky130_fd_sc_hd__dfxtp_2: no usable point for Q rise"]

test derate-1.6 {a load just past the tolerance fails, one inside it does not} -body {
    set near [dict replace $pointA load [expr {1.7e-15 * (1 + 5e-10)}]]
    set off  [dict replace $pointA load [expr {1.7e-15 * (1 + 3e-9)}]]
    list [format %.6f [dict get [ed::derate::factors [list $near $pointF] $tables] $cell rise factor]] \
        [errorof {ed::derate::factors [list $pointF $off] $tables}] \
        [errorof {ed::derate::factors [list [dict replace $pointA load 1.8e-15] $pointF] $tables}]
} -result [list 2.000000 \
    "derate factors of $cell: a point has the load 1.700000005 fF but the table delays are at 1.7 fF" \
    "derate factors of $cell: a point has the load 1.8 fF but the table delays are at 1.7 fF"]

test derate-1.7 {garbled points and a slew without a table delay fail} -body {
    list [errorof {ed::derate::factors [list $pointA "not a dict at all"] $tables}] \
        [errorof {ed::derate::factors [list [dict remove $pointA reference]] $tables}] \
        [errorof {ed::derate::factors [list [dict replace $pointA reference 0.6n]] $tables}] \
        [errorof {ed::derate::factors [list [dict replace $pointA status clean]] $tables}] \
        [errorof {ed::derate::factors [list [dict replace $pointA clock_slew 5e-11] $pointF] $tables}] \
        [errorof {ed::derate::factors [list [dict replace $pointA cell sky130_fd_sc_hd__dfxtp_2]] $tables}] \
        [errorof {ed::derate::factors [list $pointG] $tables}] [errorof {ed::derate::factors {} $tables}]
} -result [list {derate factors: point 2 is not a dict} {derate factors: point 1 has no reference} \
    {derate factors: point 1 has the reference '0.6n', not a delay} \
    {derate factors: point 1 has the unknown status 'clean'} \
    "derate factors of $cell: no table delay at clock slew 50 ps" \
    {derate factors of sky130_fd_sc_hd__dfxtp_2: no table delays of the cell} \
    "derate factors of $cell: no usable point for Q rise" {derate factors: no usable point}]

test derate-1.8 {factors round up to four places past a guard of 1e-5} -body {
    lmap ratio {2.1 2.09997 2.099985 1.0} {ed::derate::rounded $ratio}
} -result {2.1001 2.1000 2.1001 1.0001}

# ----------------------------------------------------------------------------
# Table delays through OpenSTA
# ----------------------------------------------------------------------------
# At 55 ps the clock slew lies halfway between the two rows: rise
# (300 + 320) / 2 = 310 ps and fall (325 + 345) / 2 = 335 ps.
test derate-2.1 {delays of the case library on and between its rows} -body {
    dict map {slew delays} [ed::derate::delays $caselib $cell {1e-11 5.5e-11 1e-10} 1.7e-15] {
        dict map {edge delay} $delays {format %.1f [expr {$delay * 1e12}]}
    }
} -result {1e-11 {rise 300.0 fall 325.0} 5.5e-11 {rise 310.0 fall 335.0} 1e-10 {rise 320.0 fall 345.0}}

test derate-2.2 {missing sta, library or cell fails} -body {
    set empty [scratch derate-nosta]
    list [withpath $empty {errorof {ed::derate::delays $caselib $cell 1e-11 1.7e-15}}] \
        [errorof {ed::derate::delays [file join $empty absent.lib] $cell 1e-11 1.7e-15}] \
        [errorof {ed::derate::delays $caselib sky130_fd_sc_hd__dfrtp_1 1e-11 1.7e-15}]
} -result [list "delays of $cell in $caselib: sta (OpenSTA) is not on PATH" \
    "delays of $cell in [file join $::testroot build tests derate-nosta absent.lib]: library [file join $::testroot build tests derate-nosta absent.lib] does not exist" \
    "delays of sky130_fd_sc_hd__dfrtp_1 in $caselib: OpenSTA stopped with status 1: sta: cell sky130_fd_sc_hd__dfrtp_1 is defined by no library read (instances: u1)"]

test derate-2.3 {an unparsed line, a warning, a short or wrong answer and a crash fail} -body {
    set folder [scratch derate-fake]
    join [list \
        [withpath [fakesta $folder "sta: delay $cell 0.01 0.0017 rise 0.3 fall"] {errorof {ed::derate::delays $caselib $cell 1e-11 1.7e-15}}] \
        [withpath [fakesta $folder "Warning 354: x.tcl line 1, cell 'u' not found.\nsta: delay $cell 0.01 0.0017 rise 0.3 fall 0.3"] {errorof {ed::derate::delays $caselib $cell 1e-11 1.7e-15}}] \
        [withpath [fakesta $folder "sta: delay $cell 0.01 0.0017 rise 0.3 fall 0.3"] {errorof {ed::derate::delays $caselib $cell {1e-11 1e-10} 1.7e-15}}] \
        [withpath [fakesta $folder "sta: delay $cell 0.02 0.0017 rise 0.3 fall 0.3"] {errorof {ed::derate::delays $caselib $cell 1e-11 1.7e-15}}] \
        [withpath [fakesta $folder "sta: delay $cell 0.01 0.0018 rise 0.3 fall 0.3"] {errorof {ed::derate::delays $caselib $cell 1e-11 1.7e-15}}] \
        [withpath [fakesta $folder "sta: delay $cell 0.01 0.0017 rise 0.3.3 fall 0.3"] {errorof {ed::derate::delays $caselib $cell 1e-11 1.7e-15}}] \
        [withpath [fakesta $folder "" SEGV] {errorof {ed::derate::delays $caselib $cell 1e-11 1.7e-15}}]] \n
} -match regexp -result [join [list \
    "^delays of $cell in \\S+: OpenSTA line not understood: 'sta: delay $cell 0.01 0.0017 rise 0.3 fall'" \
    "delays of $cell in \\S+: OpenSTA warned: Warning 354: x.tcl line 1, cell 'u' not found." \
    "delays of $cell in \\S+: OpenSTA gave 1 delay lines for 2 slews" \
    "delays of $cell in \\S+: OpenSTA answered for 0.02 ns and 0.0017 pF in place of 0.01 ns and 0.0017 pF" \
    "delays of $cell in \\S+: OpenSTA answered for 0.01 ns and 0.0018 pF in place of 0.01 ns and 0.0017 pF" \
    "delays of $cell in \\S+: OpenSTA line not understood: 'sta: delay $cell 0.01 0.0017 rise 0.3.3 fall 0.3'" \
    "delays of $cell in \\S+: OpenSTA stopped \\(CHILDKILLED \\d+ SIGSEGV\\): child killed: segmentation violation$"] \n]

# ----------------------------------------------------------------------------
# Derate file
# ----------------------------------------------------------------------------
set folder [scratch derate]
set written [file join $folder derate_case_worst_q=10f_late.tcl]
ed::derate::write $written $caselib $casename [ed::derate::factors $hand $tables] "tests/derate.test" 1e-14

test derate-3.1 {the file names its run, charge and library, and each point} -body {
    lsearch -all -inline -regexp [split [ed::util::readfile $written] \n] {^(# (Made|Charge|sky130)|set_timing|suppress|unsuppress)}
} -result [list \
    "# Made by edgestrike from its own ngspice runs. Run: tests/derate.test" \
    "# Charge 10 fC. Declared for derate_cells.lib (library derate_case_worst_q=10f)." \
    "suppress_msg 469" \
    "# $cell Q rise: setup rise at clock slew 100 ps, data slew 10 ps, t_skew 50.00 ps, n diffusion, ok, struck 672.00 ps over table 320.00 ps (2.100000)" \
    "# $cell Q fall: setup fall at clock slew 10 ps, data slew 10 ps, t_skew 50.00 ps, p diffusion, unbounded, struck 780.00 ps over table 325.00 ps (2.400000)" \
    "set_timing_derate -late -cell_delay 2.4001 \[get_lib_cells {derate_case_worst_q=10f/$cell}\]" \
    "unsuppress_msg 469"]

# Hand calculation at 10 ps: 300 ps x 2.4001 = 720.03 ps and
# 325 ps x 2.4001 = 780.0325 ps
test derate-3.2 {OpenSTA sources the file with no warning and multiplies the table delay} -body {
    set derated [ed::derate::delays $caselib $cell {1e-11 1e-10} 1.7e-15 $written]
    list [expr {abs([dict get $derated 1e-11 rise] - 720.03e-12) < 0.1e-12}] \
        [expr {abs([dict get $derated 1e-11 fall] - 780.0325e-12) < 0.1e-12}] \
        [expr {abs([dict get $derated 1e-10 rise] - 320e-12 * 2.4001) < 0.1e-12}]
} -result {1 1 1}

test derate-3.3 {factors up to 2.0 need no suppressed warning} -body {
    set low [dict create $cell [dict create \
        rise [dict replace [dict get [ed::derate::factors $hand $tables] $cell rise] factor 1.5] \
        fall [dict replace [dict get [ed::derate::factors $hand $tables] $cell fall] factor 1.25]]]
    set path [file join $folder low_late.tcl]
    ed::derate::write $path $caselib $casename $low run 1e-14
    list [regexp {suppress_msg} [ed::util::readfile $path]] \
        [dict map {edge delay} [dict get [ed::derate::delays $caselib $cell 1e-11 1.7e-15 $path] 1e-11] {
            format %.2f [expr {$delay * 1e12}]
        }]
} -result {0 {rise 450.03 fall 487.53}}

# 1.99998 is written as 2.0000, which OpenSTA takes without a warning, and
# 1.99999 as 2.0001, which needs warning 469 held off
test derate-3.4 {a factor just past 2.0 holds off OpenSTA's warning, one at 2.0 does not} -body {
    set result {}
    foreach ratio {1.99998 1.99999} {
        set edges [dict create $cell [dict create \
            rise [dict replace [dict get [ed::derate::factors $hand $tables] $cell rise] factor $ratio] \
            fall [dict replace [dict get [ed::derate::factors $hand $tables] $cell fall] factor 1.0]]]
        set path [file join $folder edge_late.tcl]
        ed::derate::write $path $caselib $casename $edges run 1e-14
        set text [ed::util::readfile $path]
        regexp -line {^set_timing_derate -late -cell_delay (\S+) } $text -> shown
        lappend result $shown [regexp -line {^suppress_msg 469$} $text] \
            [format %.3f [expr {[dict get [ed::derate::delays $caselib $cell 1e-11 1.7e-15 $path] 1e-11 rise] * 1e12}]]
    }
    lappend result [errorof {ed::derate::delays $caselib $cell 1e-11 1.7e-15 [file join $::testroot tests cases derate_warns.tcl]}]
} -match glob -result {2.0000 0 600.000 2.0001 1 600.030 {delays of * OpenSTA warned: Warning 469: *derate_warns.tcl line 4, derating factor greater than 2.0.}}

test derate-3.5 {a garbled, missing or wrong-library derate file fails} -body {
    set text [ed::util::readfile $written]
    set cut [file join $folder cut_late.tcl]
    ed::util::writefile $cut [string range $text 0 [string first "get_lib_cells -quiet" $text]]
    set foreign [file join $folder nokit_late.tcl]
    ed::derate::write $foreign $caselib nokit_library [ed::derate::factors $hand $tables] run 1e-14
    join [list [errorof {ed::derate::delays $caselib $cell 1e-11 1.7e-15 $cut}] \
        [errorof {ed::derate::delays $caselib $cell 1e-11 1.7e-15 [file join $folder absent_late.tcl]}] \
        [errorof {ed::derate::delays $caselib $cell 1e-11 1.7e-15 $foreign}]] \n
} -match regexp -result [join [list \
    "^delays of $cell in \\S+: OpenSTA stopped with status 1: sta: derate file \\S+cut_late.tcl cannot be sourced: missing close-brace" \
    "delays of $cell in \\S+: derate file \\S+absent_late.tcl does not exist" \
    "delays of $cell in \\S+: OpenSTA stopped with status 1: sta: derate file \\S+nokit_late.tcl cannot be sourced: lib cell nokit_library/$cell not found; read derate_cells.lib first$"] \n]

test derate-3.6 {a refused write leaves the old file as it was} -body {
    set path [file join $folder kept_late.tcl]
    ed::util::writefile $path "old\n"
    set bad [dict create $cell [dict create rise [dict get [ed::derate::factors $hand $tables] $cell rise]]]
    list [errorof {ed::derate::write $path $caselib $casename $bad run 1e-14}] \
        [errorof {ed::derate::write $path $caselib {lib[0]} [ed::derate::factors $hand $tables] run 1e-14}] \
        [ed::util::readfile $path]
} -result [list "derate file kept_late.tcl: no factor of $cell for Q fall" \
    "derate file kept_late.tcl: library name 'lib\[0\]' has characters OpenSTA would read as a pattern" "old\n"]

test derate-3.7 {library names with '=' and of the kit, and a file with none} -body {
    set none [file join $folder none.lib]
    ed::util::writefile $none "/* no library line */\ncell (x) {\n}\n"
    list [ed::derate::libname $caselib] [ed::derate::libname $kitlib] \
        [string equal [errorof {ed::derate::libname $none}] "library $none has no library (...) line before its first group"]
} -result [list $casename sky130_fd_sc_hd__tt_025C_1v80 1]

# ----------------------------------------------------------------------------
# Both files of a charge
# ----------------------------------------------------------------------------
# The kit's factor is checked against its own OpenSTA delays, because a
# factor holds only for the library whose table it divides
test derate-4.1 {files writes the project and kit derates from the points at one charge} -body {
    set other [dict replace $pointB charge 5e-15 reference 2e-9]
    set paths [ed::derate::files [scratch derate-files] derate_case_worst_q=10f 1e-14 [list {*}$hand $other]  $caselib $kitlib "tests/derate.test"]
    set kit [ed::derate::delays $kitlib $cell {1e-11 1e-10} 1.7e-15]
    set expected [ed::derate::rounded [tcl::mathfunc::max  [expr {6.0e-10 / [dict get $kit 1e-11 rise]}] [expr {6.72e-10 / [dict get $kit 1e-10 rise]}]  [expr {7.8e-10 / [dict get $kit 1e-11 fall]}] [expr {6.9e-10 / [dict get $kit 1e-10 fall]}]]]
    set kitLine [lsearch -inline -regexp [split [ed::util::readfile [lindex $paths 1]] \n] {^set_timing_derate}]
    list [lmap path $paths {file tail $path}]  [string equal [ed::util::readfile [lindex $paths 0]] [ed::util::readfile $written]]  [string equal $kitLine "set_timing_derate -late -cell_delay $expected \[get_lib_cells {sky130_fd_sc_hd__tt_025C_1v80/$cell}\]"]  [regexp -line {^# Charge 10 fC. Declared for sky130_fd_sc_hd__tt_025C_1v80.lib \(library sky130_fd_sc_hd__tt_025C_1v80\).$}  [ed::util::readfile [lindex $paths 1]]]
} -result {{derate_case_worst_q=10f_late.tcl derate_case_worst_q=10f_late_kit.tcl} 1 1 1}

test derate-4.2 {no point at the charge, two loads, or a cell with no usable point fails} -body {
    list [errorof {ed::derate::files $folder x 2e-14 $hand $caselib $kitlib run}] \
        [errorof {ed::derate::files $folder x 1e-14 [list $pointA [dict replace $pointF load 2e-15]] $caselib $kitlib run}] \
        [errorof {ed::derate::files $folder x 1e-14 [list {*}$hand [dict replace $pointC cell sky130_fd_sc_hd__dfxtp_2]] $caselib $kitlib run}] \
        [errorof {ed::derate::files $folder x 1e-14 [list {*}$hand [dict replace $pointC charge 10f]] $caselib $kitlib run}] \
        [llength [glob -nocomplain -directory $folder x_*]]
} -result {{derate files x: no usable point at 20 fC} {derate files x: the points have 2 loads (1.7e-15, 2e-15), and one file takes one} {derate factors of sky130_fd_sc_hd__dfxtp_2: no usable point for Q rise} {derate files x: point 8 has the charge '10f', not a number} 0}

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
proc summary {results} {
    lmap result $results {
        list [dict get $result q] [format %.1f [expr {[dict get $result struck] * 1e12}]] \
            [format %.1f [expr {[dict get $result derated] * 1e12}]] [dict get $result covered]
    }
}

test derate-5.1 {the written derate covers every usable point} -body {
    summary [ed::derate::check $caselib $written $cell $hand]
} -result {{rise 600.0 720.0 1} {rise 672.0 768.0 1} {fall 780.0 780.0 1} {fall 690.0 828.0 1}}

test derate-5.2 {a factor too small is reported per point, and a missing file fails} -body {
    list [summary [ed::derate::check $caselib [file join $folder low_late.tcl] $cell $hand]] \
        [errorof {ed::derate::check $caselib [file join $folder absent_late.tcl] $cell $hand}] \
        [errorof {ed::derate::check $caselib $written sky130_fd_sc_hd__dfrtp_1 $hand}]
} -result [list {{rise 600.0 450.0 0} {rise 672.0 480.0 0} {fall 780.0 487.5 0} {fall 690.0 517.5 0}} \
    "derate check of $cell: derate file [file join $folder absent_late.tcl] does not exist" \
    "derate check of sky130_fd_sc_hd__dfrtp_1: no usable point of the cell"]

# ----------------------------------------------------------------------------
# Path timing
# ----------------------------------------------------------------------------
# The worst late path is Q fall, 325 ps. Derated it is 325 x 2.4001 =
# 780.03 ps (printed to 0.1 ps), greater by (2.4001 - 1) x 325 = 455.03 ps,
# and the slack at a 10 ns period less a 1 ns output delay falls from
# 8675.0 to 8219.97 ps.
test derate-6.1 {path arrival through the case library, plain and derated} -body {
    set timing [ed::derate::path $caselib $written $cell 1e-11 1.7e-15 10e-9 1e-9]
    set arrival [dict get $timing arrival]
    list [format %.2f [expr {[dict get $arrival plain] * 1e12}]] [format %.2f [expr {[dict get $arrival derated] * 1e12}]] \
        [expr {abs([dict get $arrival derated] - [dict get $arrival plain] - 1.4001 * 325e-12) < 0.1e-12}] \
        [format %.1f [expr {[dict get $timing slack plain] * 1e12}]] [format %.1f [expr {[dict get $timing slack derated] * 1e12}]]
} -result {325.00 780.00 1 8675.0 8220.0}

test derate-6.2 {the script stops on a missing derate file or an unlinked cell} -body {
    set verilog [ed::derate::netlist [file join $folder rtp.v] sky130_fd_sc_hd__dfrtp_1]
    set settings [dict create LIBS $caselib VERILOG $verilog TOP flop SLEW 0.01 LOAD 0.0017 PERIOD 10 OUTPUT_DELAY 1]
    list [starun hit_timing.tcl [dict merge $settings [list DERATE $written]]] \
        [starun hit_timing.tcl [dict merge $settings [list DERATE $written VERILOG [ed::derate::netlist [file join $folder txp.v] $cell]]]] \
        [starun hit_timing.tcl [dict merge $settings [list DERATE [file join $folder absent_late.tcl] VERILOG [file join $folder txp.v]]]]
} -match glob -result [list \
    {1 {sta: cell sky130_fd_sc_hd__dfrtp_1 is defined by no library read (instances: u1)}} \
    {0 {sta: linked flop with 1 instances*sta: path q arrival 0.3250 ns plain, 0.7800 ns derated*}} \
    "1 {sta: linked flop with 1 instances\nsta: derate file [file join $folder absent_late.tcl] does not exist}"]

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
proc flow {arguments} {
    set status [catch {exec [info nameofexecutable] [file join $::testroot bin edgestrike] \
        [file join $::testroot flows hit_timing.tcl] {*}$arguments 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

# Arrivals of one row of the report, in ns
proc row {report label} {
    set line [lsearch -inline -regexp [split $report \n] "^$label "]
    lrange $line end-3 end-2
}

# On the kit the derated arrival is checked against the plain one times the
# factor of its own file, to 0.2 ps because both are printed to 0.1 ps
test derate-7.1 {the flow times the written variant and the kit, and names both in its report} -body {
    set pair [scratch derate-pair]
    set paths [ed::derate::files $pair derate_case_worst_q=10f 1e-14 $hand $caselib $kitlib "tests/derate.test"]
    set out [scratch derate-flow]
    lassign [flow [list -library $caselib -variant written -derate [lindex $paths 0] -out $out]] status output
    set report [ed::util::readfile [file join $out reports hit_timing_derate_case_worst_q=10f.txt]]
    regexp -line {^set_timing_derate -late -cell_delay (\S+) } [ed::util::readfile [lindex $paths 1]] -> factor
    lassign [row $report "kit library"] plain derated
    list $status [lsearch -all -inline -regexp [split $output \n] {^hit_timing: }] [row $report "written variant"] \
        [expr {abs($derated - $plain * $factor) <= 0.0002}] [expr {$factor > 1}] \
        [llength [lsearch -all [split $report \n] *derate_case_worst_q=10f_late_kit.tcl*]]
} -result [list 0 [list \
    "hit_timing: written variant derate_cells.lib (library derate_case_worst_q=10f) with derate_case_worst_q=10f_late.tcl" \
    "hit_timing: kit library sky130_fd_sc_hd__tt_025C_1v80.lib (library sky130_fd_sc_hd__tt_025C_1v80) with derate_case_worst_q=10f_late_kit.tcl"] \
    {0.3250 0.7800} 1 1 2]

test derate-7.2 {the flow stops on a missing library or derate file, an unlinked cell or a missing or unknown variant} -body {
    set out [scratch derate-flow]
    set absent [file join $folder absent_late.tcl]
    set missing [flow [list -library $caselib -variant written -derate $absent -out $out]]
    set nolib [flow [list -library [file join $folder absent.lib] -variant written -derate $written -out $out]]
    set unlinked [flow [list -library $caselib -variant measurement -derate $written -kit_derate $written \
        -kit $caselib -cell dfrtp_1 -out $out]]
    list [string equal $missing [list 1 "edgestrike: flows/hit_timing.tcl: derate file $absent does not exist"]] \
        [string equal $nolib [list 1 "edgestrike: flows/hit_timing.tcl: written variant [file join $folder absent.lib] does not exist"]] \
        [lindex $unlinked 0] [lindex [split [lindex $unlinked 1] \n] end] \
        [flow [list -library $caselib -variant nohit -derate $written -out $out]] \
        [flow [list -library $caselib -derate $written -out $out]]
} -result [list 1 1 1 \
    "edgestrike: path timing of sky130_fd_sc_hd__dfrtp_1 in derate_cells.lib: OpenSTA stopped with status 1: sta: cell sky130_fd_sc_hd__dfrtp_1 is defined by no library read (instances: u1)" \
    {1 {edgestrike: unknown library variant (-variant) 'nohit'; accepted: written, measurement}} \
    {1 {edgestrike: flows/hit_timing.tcl: -variant is required}}]

cleanupTests
