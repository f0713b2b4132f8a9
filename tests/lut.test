# ----------------------------------------------------------------------------
# lut.test  SETU table written, read back, interpolated and reported
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set full      sky130_fd_sc_hd__dfxtp_1
set curvekeys [dict create cell $full pin D arc setup edge fall \
    clock_slew 10e-12 data_slew 10e-12 load 1.7e-15 diff n]
set tablecase [file join $::testroot tests cases lut_table.csv]
set kit       [casedict lut_kit]
set entry     [casedict lut_entry]
set header    [dict create kit sky130A corner "tt, 25 C, 1.8 V" netlist plain \
    criterion [dict get $entry criterion] tau [ed::strike::borrowed 90e-12] run tests/lut.test]
set curvename "$full D setup fall, clock slew 10 ps, data slew 10 ps, load 1.7 fF, n diffusion"

# Pictures are kept under out/, which git ignores; making it before the first
# test keeps tcltest from reporting it as left behind
file mkdir [file join $::testroot out]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(1e-12, abs($expected))}
}

# Points of one curve from a table in ps, one row for each t_skew and one
# column for each charge, with a status word where there is no value
proc sweep {tskews charges rows args} {
    set points {}
    foreach tskew $tskews row $rows {
        foreach charge $charges item $row {
            set point [dict merge $::curvekeys $args [dict create charge $charge tskew $tskew]]
            if {[string is double -strict $item]} {
                dict set point status ok
                dict set point value [expr {$item * 1e-12}]
                dict set point zone 2
                dict set point reference 3.412345678e-10
                dict set point pushout 1.0512345678
            } else {
                dict set point status $item
                dict set point value ""
                dict set point zone ""
                dict set point reference ""
                dict set point pushout ""
            }
            lappend points $point
        }
    }
    return $points
}

# An onset row of the curve, G in ps
proc onsetrow {charge tskew guard args} {
    dict merge $::curvekeys $args [dict create charge $charge tskew $tskew status onset \
        value [expr {$guard * 1e-12}] zone "" reference "" pushout ""]
}

# Interpolation table
# No two corners are equal and no cell is a plane (200 + 260 differs from
# 230 + 210), so a swapped axis or a one-axis rule gives another number.
set tskews  {0 100e-12 300e-12}
set charges {0 4e-15 10e-15}
set rows {
    {200 230 290}
    {210 260 350}
    {220 280 410}
}
set table [sweep $tskews $charges $rows]

# The case table with its lines changed by SCRIPT, which sees them as LINES
proc variant {name script} {
    set lines [split [string trimright [ed::util::readfile $::tablecase] \n] \n]
    set lines [apply [list lines "$script\nreturn \$lines"] $lines]
    set path [file join [scratch lut-$name] table.csv]
    ed::util::writefile $path "[join $lines \n]\n"
    return $path
}

# A result of the setu state for the report and the picture
proc result {args} {
    set points [concat \
        [sweep $::tskews $::charges {{200 230 upset} {210 260 350} {220 280 410}}] \
        [sweep $::tskews $::charges {{205 240 300} {215 270 upset} {225 290 430}} diff p] \
        [sweep $::tskews $::charges {{-30 -25 -20} {-28 -10 5} {-29 -27 -24}} arc hold]]
    dict merge $::entry [dict create points $points] $args
}

# ----------------------------------------------------------------------------
# Writing and reading back
# ----------------------------------------------------------------------------
test lut-1.1 {column names in order} -body {
    join [ed::lut::columns] ,
} -result cell,pin,arc,data_edge,clock_slew,data_slew,load,diffusion,q,t_skew,value,zone,status,struck_delay,pushout

test lut-1.2 {the case table is read with its header and every point} -body {
    set back [ed::lut::read $tablecase]
    set points [dict get $back points]
    list [dict keys [dict get $back header]] [dict get $back header netlist] [llength $points] \
        [dict get [lindex $points 4] value] [dict get [lindex $points 4] zone] [dict get [lindex $points 3] status]
} -result {{kit corner netlist criterion tau run} plain 6 4.875e-10 2 upset}

test lut-1.3 {an upset point reads back with its empty entries} -body {
    set point [lindex [dict get [ed::lut::read $tablecase] points] 3]
    list [dict get $point value] [dict get $point zone] [dict get $point reference] [dict get $point pushout]
} -result {{} {} {} {}}

test lut-1.4 {written points read back equal, numbers to 6 significant digits} -body {
    set points [concat [sweep {-12.345678901e-12 123.456789e-12} {0 7.654321e-15} {{123.4567891 upset} {98.76543219 -4.321098765}}] \
        [sweep {-12.345678901e-12 123.456789e-12} {0 7.654321e-15} {{1 2} {3 unbounded}} diff p]]
    set path [ed::lut::write [file join [scratch lut-1.4] table.csv] $points $header]
    set back [ed::lut::read $path]
    set differ {}
    foreach point [ed::lut::order [lmap point $points {ed::lut::point $point test}]] read [dict get $back points] {
        dict for {key item} $point {
            set have [dict get $read $key]
            if {$key in {clock_slew data_slew load charge tskew value reference pushout} && $item ne ""} {
                set item [format %.6e $item]
                set have [format %.6e $have]
            }
            if {$item ne $have} {
                lappend differ "$key $item $have"
            }
        }
    }
    list [expr {[dict get $back header] eq $header}] [llength [dict get $back points]] $differ
} -result {1 8 {}}

test lut-1.5 {points are sorted by curve, then charge, then t_skew} -body {
    set points [concat [sweep {200e-12 -50e-12} {5e-15 0} {{1 2} {3 4}} diff p] [sweep {200e-12 -50e-12} {5e-15 0} {{1 2} {3 4}}]]
    set path [ed::lut::write [file join [scratch lut-1.5] table.csv] $points {}]
    lmap point [dict get [ed::lut::read $path] points] {
        list [dict get $point diff] [format %g [dict get $point charge]] [format %g [dict get $point tskew]]
    }
} -result {{n 0 -5e-11} {n 0 2e-10} {n 5e-15 -5e-11} {n 5e-15 2e-10} {p 0 -5e-11} {p 0 2e-10} {p 5e-15 -5e-11} {p 5e-15 2e-10}}

test lut-1.6 {header lines in the dict's order, then the column line} -body {
    set path [ed::lut::write [file join [scratch lut-1.6] table.csv] $table {run tests/lut.test kit sky130A}]
    lrange [split [ed::util::readfile $path] \n] 0 3
} -result [list {# run: tests/lut.test} {# kit: sky130A} [join [ed::lut::columns] ,] \
    "$full,D,setup,fall,1.000000e-11,1.000000e-11,1.700000e-15,n,0.000000e+00,0.000000e+00,2.000000e-10,2,ok,3.412346e-10,1.051235e+00"]

# ----------------------------------------------------------------------------
# Refused points
# ----------------------------------------------------------------------------
# Each refusal is tried on a file written before, which must stay as it was
proc refused {name points} {
    set path [file join [scratch lut-$name] table.csv]
    ed::lut::write $path $::table $::header
    set before [ed::util::readfile $path]
    set message [errorof {ed::lut::write $path $points $::header}]
    list $message [expr {[ed::util::readfile $path] eq $before}]
}

test lut-2.1 {a point missing a key} -body {
    refused 2.1 [lreplace $table 1 1 [dict remove [lindex $table 1] zone]]
} -result {{ed::lut::write: point 2: no 'zone'} 1}

test lut-2.2 {a status outside the five words} -body {
    refused 2.2 [lreplace $table 0 0 [dict merge [lindex $table 0] {status flipped value {}}]]
} -result {{ed::lut::write: point 1: status 'flipped' is not one of ok, upset, unbounded, unconstrained, guard, onset, refused} 1}

test lut-2.3 {a value where the status is not ok} -body {
    refused 2.3 [lreplace $table 2 2 [dict merge [lindex $table 2] {status upset}]]
} -result {{ed::lut::write: point 3: value 2.9e-10 given where the status is upset} 1}

test lut-2.4 {no value where the status is ok} -body {
    refused 2.4 [lreplace $table 4 4 [dict merge [lindex $table 4] {value {}}]]
} -result {{ed::lut::write: point 5: status ok with no value} 1}

test lut-2.5 {a number with a SPICE suffix} -body {
    refused 2.5 [lreplace $table 0 0 [dict merge [lindex $table 0] {tskew 150p}]]
} -result {{ed::lut::write: point 1: t_skew '150p' is not a number} 1}

test lut-2.6 {NaN in place of a load} -body {
    refused 2.6 [lreplace $table 3 3 [dict merge [lindex $table 3] {load NaN}]]
} -result {{ed::lut::write: point 4: load 'NaN' is not a number} 1}

test lut-2.7 {a word in place of the struck delay} -body {
    refused 2.7 [lreplace $table 3 3 [dict merge [lindex $table 3] {reference upset}]]
} -result {{ed::lut::write: point 4: struck delay 'upset' is not a number} 1}

test lut-2.8 {two points at the same curve, charge and t_skew} -body {
    refused 2.8 [concat $table [list [dict merge [lindex $table 5] {value 1e-10}]]]
} -result [list "ed::lut::write: points 6 and 10 are both at $curvename, Q 10 fC, t_skew 100.0 ps" 1]

test lut-2.9 {points equal once written are the same point} -body {
    refused 2.9 [concat $table [list [dict merge [lindex $table 3] {tskew 1.0000001e-10}]]]
} -result [list "ed::lut::write: points 4 and 10 are both at $curvename, Q 0 fC, t_skew 100.0 ps" 1]

test lut-2.10 {a zone other than 1, 2 or 3} -body {
    refused 2.10 [lreplace $table 0 0 [dict merge [lindex $table 0] {zone 4}]]
} -result {{ed::lut::write: point 1: zone '4' is not 1, 2, 3 or empty} 1}

test lut-2.11 {an unknown diffusion} -body {
    refused 2.11 [lreplace $table 0 0 [dict merge [lindex $table 0] {diff both}]]
} -result {{ed::lut::write: point 1: diffusion 'both' is not one of n, p} 1}

test lut-2.12 {no points at all} -body {
    refused 2.12 {}
} -result {{ed::lut::write: no points to write} 1}

# ----------------------------------------------------------------------------
# Refused files
# ----------------------------------------------------------------------------
# Lines 1 to 6 of the case table are comments, 7 the column line and 8 to 13
# the points.
test lut-3.1 {a truncated line} -body {
    set path [variant 3.1 {lset lines 8 [string range [lindex $lines 8] 0 99]}]
    errorof {ed::lut::read $path}
} -match glob -result {SETU table */lut-3.1/table.csv, line 9: expected 15 fields, got 10}

test lut-3.2 {an extra field} -body {
    set path [variant 3.2 {lset lines 10 "[lindex $lines 10],1"}]
    errorof {ed::lut::read $path}
} -match glob -result {SETU table */lut-3.2/table.csv, line 11: expected 15 fields, got 16}

test lut-3.3 {a garbled number} -body {
    set path [variant 3.3 {lset lines 9 [string map {2.500000e-10 2.5OOOOOe-10} [lindex $lines 9]]}]
    errorof {ed::lut::read $path}
} -match glob -result {SETU table */lut-3.3/table.csv, line 10: t_skew '2.5OOOOOe-10' is not a number}

test lut-3.4 {a duplicated point} -body {
    set path [variant 3.4 {set lines [linsert $lines 12 [lindex $lines 8]]}]
    errorof {ed::lut::read $path}
} -result "SETU table [file join $::testroot build tests lut-3.4 table.csv], line 13: duplicates the point of line 9 ($curvename, Q 0 fC, t_skew 200.0 ps)"

test lut-3.5 {a column line that is not the expected one} -body {
    set path [variant 3.5 {lset lines 6 [string map {struck_delay reference} [lindex $lines 6]]}]
    errorof {ed::lut::read $path}
} -match glob -result {SETU table */lut-3.5/table.csv, line 7: column line '*,status,reference,pushout' is not '*,status,struck_delay,pushout'}

test lut-3.6 {a missing file} -body {
    errorof {ed::lut::read /nonexistent/table.csv}
} -result {SETU table /nonexistent/table.csv does not exist}

test lut-3.7 {an unknown status} -body {
    set path [variant 3.7 {lset lines 10 [string map {,upset, ,flipped,} [lindex $lines 10]]}]
    errorof {ed::lut::read $path}
} -match glob -result {SETU table */lut-3.7/table.csv, line 11: status 'flipped' is not one of ok, upset, unbounded, unconstrained, guard, onset, refused}

test lut-3.8 {a file with no points} -body {
    set path [variant 3.8 {set lines [lrange $lines 0 6]}]
    errorof {ed::lut::read $path}
} -match glob -result {SETU table */lut-3.8/table.csv has no points}

test lut-3.9 {a comment after the column line} -body {
    set path [variant 3.9 {set lines [linsert $lines 9 {# run: again}]}]
    errorof {ed::lut::read $path}
} -match glob -result {SETU table */lut-3.9/table.csv, line 10: comment after the column line}

test lut-3.10 {an empty line between points} -body {
    set path [variant 3.10 {set lines [linsert $lines 9 {}]}]
    errorof {ed::lut::read $path}
} -match glob -result {SETU table */lut-3.10/table.csv, line 10: the line is empty}

test lut-3.11 {a value on an upset point} -body {
    set path [variant 3.11 {lset lines 10 [string map {,,,upset, ,1.0e-10,,upset,} [lindex $lines 10]]}]
    errorof {ed::lut::read $path}
} -match glob -result {SETU table */lut-3.11/table.csv, line 11: value 1e-10 given where the status is upset}

test lut-3.12 {a header comment that is not a key and a value} -body {
    set path [variant 3.12 {lset lines 2 {# plain netlist}}]
    errorof {ed::lut::read $path}
} -match glob -result {SETU table */lut-3.12/table.csv, line 3: comment '# plain netlist' is not of the form '# key: value'}

test lut-3.13 {no column line} -body {
    set path [variant 3.13 {set lines [lrange $lines 0 5]}]
    errorof {ed::lut::read $path}
} -match glob -result {SETU table */lut-3.13/table.csv has no column line}

# ----------------------------------------------------------------------------
# Grid and interpolation
# ----------------------------------------------------------------------------
test lut-4.1 {rows follow t_skew and columns follow charge} -body {
    set points [sweep $tskews $charges {{200 230 290} {210 260 upset} {220 280 410}}]
    lassign [ed::lut::grid $points $curvekeys] index1 index2 values
    list $index1 $index2 [lmap row $values {lmap item $row {expr {[string is double $item] ? round($item * 1e12) : $item}}}]
} -result {{0.0 1e-10 3e-10} {0.0 4e-15 1e-14} {{200 230 290} {210 260 upset} {220 280 410}}}

test lut-4.2 {off the grid in both axes, first cell} -body {
    # t_skew 40 ps is 0.4 of 0..100 ps, Q 1 fC is 0.25 of 0..4 fC:
    # 0.6*0.75*200 + 0.6*0.25*230 + 0.4*0.75*210 + 0.4*0.25*260
    # = 90 + 34.5 + 63 + 26 = 213.5 ps
    near [ed::lut::value $table $curvekeys 1e-15 40e-12] 213.5e-12
} -result 1

test lut-4.3 {last interval of both axes} -body {
    # t_skew 250 ps is 0.75 of 100..300 ps, Q 7 fC is 0.5 of 4..10 fC:
    # 0.25*0.5*260 + 0.25*0.5*350 + 0.75*0.5*280 + 0.75*0.5*410
    # = 32.5 + 43.75 + 105 + 153.75 = 335 ps
    near [ed::lut::value $table $curvekeys 7e-15 250e-12] 335e-12
} -result 1

test lut-4.4 {exactly on a grid point} -body {
    # t_skew 100 ps and Q 4 fC is the entry of row 1, column 1: 260 ps
    list [near [ed::lut::value $table $curvekeys 4e-15 100e-12] 260e-12] \
        [near [ed::lut::value $table $curvekeys 10e-15 300e-12] 410e-12]
} -result {1 1}

test lut-4.5 {the same lookup on a table read back} -body {
    set path [ed::lut::write [file join [scratch lut-4.5] table.csv] $table $header]
    near [ed::lut::value [dict get [ed::lut::read $path] points] $curvekeys 7e-15 250e-12] 335e-12
} -result 1

test lut-4.6 {a grid cell with an upset corner is refused} -body {
    set holed [sweep $tskews $charges {{200 230 290} {210 260 350} {220 280 upset}}]
    lappend holed [onsetrow 10e-15 290e-12 5]
    errorof {ed::lut::value $holed $curvekeys 7e-15 250e-12}
} -result "ed::lut::value on $curvename: no value at corner (2, 2) (index_1 3e-10, index_2 1e-14): 'upset' stands there (index_1 is t_skew, index_2 is charge)"

test lut-4.7 {an upset point outside the cell does not stop the lookup} -body {
    set holed [sweep $tskews $charges {{200 230 290} {210 260 350} {220 280 upset}}]
    lappend holed [onsetrow 10e-15 290e-12 5]
    near [ed::lut::value $holed $curvekeys 1e-15 40e-12] 213.5e-12
} -result 1

test lut-4.8 {outside the table in t_skew} -body {
    errorof {ed::lut::value $table $curvekeys 1e-15 301e-12}
} -result "ed::lut::value on $curvename: point 3.01e-10 lies outside the axis range 0.0 to 3e-10; no extrapolation (index_1 is t_skew, index_2 is charge)"

test lut-4.9 {outside the table in charge} -body {
    errorof {ed::lut::value $table $curvekeys 11e-15 100e-12}
} -result "ed::lut::value on $curvename: point 1.1e-14 lies outside the axis range 0.0 to 1e-14; no extrapolation (index_1 is t_skew, index_2 is charge)"

test lut-4.10 {a grid with a hole is refused} -body {
    errorof {ed::lut::grid [lreplace $table 4 4] $curvekeys}
} -result "ed::lut::grid: the curve $curvename has no point at Q 4 fC, t_skew 100.0 ps, so its grid is not full"

test lut-4.11 {an empty selection names the curve} -body {
    errorof {ed::lut::grid $table [dict merge $curvekeys {pin DE}]}
} -result "ed::lut::grid: no points on the curve $full DE setup fall, clock slew 10 ps, data slew 10 ps, load 1.7 fF, n diffusion"

test lut-4.12 {selector numbers within the relative tolerance} -body {
    set selector [dict merge $curvekeys {clock_slew 10.000000001p load 1.7f}]
    near [ed::lut::value $table $selector 4e-15 100e-12] 260e-12
} -result 1

test lut-4.13 {selector numbers past the relative tolerance} -body {
    errorof {ed::lut::grid $table [dict merge $curvekeys {clock_slew 10.0001p}]}
} -match glob -result {ed::lut::grid: no points on the curve * clock slew 10.0001 ps,*}

test lut-4.14 {only the selected curve is taken} -body {
    set points [concat $table [sweep $tskews $charges {{1 2 3} {4 5 6} {7 8 9}} diff p]]
    list [near [ed::lut::value $points $curvekeys 7e-15 250e-12] 335e-12] \
        [near [ed::lut::value $points [dict merge $curvekeys {diff p}] 4e-15 100e-12] 5e-12]
} -result {1 1}

test lut-4.15 {a selector missing a curve key} -body {
    errorof {ed::lut::grid $table [dict remove $curvekeys load]}
} -result {ed::lut::grid: selector has no 'load'}

test lut-4.16 {t_skew values within the relative tolerance are one grid line} -body {
    set noisy [lmap point $table {
        expr {[dict get $point charge] == 4e-15 ? [dict merge $point [list tskew [expr {[dict get $point tskew] * (1 + 1e-12)}]]] : $point}
    }]
    list [llength [lindex [ed::lut::grid $noisy $curvekeys] 0]] [near [ed::lut::value $noisy $curvekeys 7e-15 250e-12] 335e-12]
} -result {3 1}

# ----------------------------------------------------------------------------
# ed::write_lut
# ----------------------------------------------------------------------------
proc session {} {
    set extracted [dict merge $::entry [dict create kind extracted points $::table]]
    set plain [dict merge $::entry [dict create tau 50e-12 run "tests/lut.test plain" \
        points [sweep $::tskews $::charges $::rows cell sky130_fd_sc_hd__dfrtp_1]]]
    ed::util::setstate kit $::kit
    ed::util::setstate setu [dict create $::full $extracted sky130_fd_sc_hd__dfrtp_1 $plain]
}

proc headlines {path} {
    lsearch -all -inline [split [ed::util::readfile $path] \n] {#*}
}

test lut-5.1 {one table for each cell, named from the kit and the netlist} -setup session -body {
    set folder [scratch lut-5.1]
    lmap path [ed::write_lut $folder] {file tail $path}
} -result {dfxtp_1_tt_025C_1v80_rcx.csv dfrtp_1_tt_025C_1v80.csv}

test lut-5.2 {header lines of an extracted table} -setup session -body {
    headlines [lindex [ed::write_lut [scratch lut-5.2] -cells dfxtp_1] 0]
} -result [list {# kit: sky130A} {# corner: tt, 25 C, 1.8 V} {# netlist: extracted} \
    "# criterion: [dict get $entry criterion]" "# tau: [ed::strike::borrowed 90e-12]" {# run: tests/lut.test} \
    {# reading: between charge rows that both have an onset on the same side of the point, t_skew is read as the distance from the onset, which is interpolated linearly in Q; bilinear in (t_skew, Q) elsewhere} \
    {# marks: a row of status onset gives the onset of upset of its charge row as t_skew and G as value; a row of status refused gives the unseen point of a refused grid cell and its direct value}]

test lut-5.3 {a tau other than 90 ps is stated as not calibrated} -setup session -body {
    set path [lindex [ed::write_lut [scratch lut-5.3] -cells sky130_fd_sc_hd__dfrtp_1] 0]
    list [file tail $path] [lsearch -inline [headlines $path] {# tau:*}] [lsearch -inline [headlines $path] {# netlist:*}]
} -result [list dfrtp_1_tt_025C_1v80.csv "# tau: [ed::strike::borrowed 50e-12]" {# netlist: plain}]

test lut-5.4 {a table written by ed::write_lut reads back} -setup session -body {
    set path [lindex [ed::write_lut [scratch lut-5.4] -cells dfxtp_1] 0]
    set back [ed::lut::read $path]
    list [dict get $back header netlist] [llength [dict get $back points]]
} -result {extracted 9}

test lut-5.5 {a cell without results} -setup session -body {
    errorof {ed::write_lut [scratch lut-5.5] -cells dfxbp_1}
} -result {ed::write_lut: cell 'dfxbp_1' has no SETU results; present: dfrtp_1, dfxtp_1}

test lut-5.6 {no results in the session} -setup {
    session
    dict unset ::ed::session setu
} -body {
    errorof {ed::write_lut [scratch lut-5.6]}
} -result {ed::write_lut: no SETU results in the session; run ed::sweep first}

test lut-5.7 {a refused point writes no table} -setup session -body {
    set setu [ed::util::state setu]
    dict set setu $full points [lreplace $table 0 0 [dict merge [lindex $table 0] {status flipped}]]
    ed::util::setstate setu $setu
    set folder [scratch lut-5.7]
    list [errorof {ed::write_lut $folder}] [glob -nocomplain -directory $folder *]
} -result {{ed::write_lut: dfxtp_1: point 1: status 'flipped' is not one of ok, upset, unbounded, unconstrained, guard, onset, refused} {}}

test lut-5.8 {an unknown netlist kind} -setup session -body {
    set setu [ed::util::state setu]
    dict set setu $full kind layout
    ed::util::setstate setu $setu
    errorof {ed::write_lut [scratch lut-5.8]}
} -result {unknown netlist kind 'layout'; accepted: plain, extracted}

dict unset ::ed::session setu

# ----------------------------------------------------------------------------
# Hit report
# ----------------------------------------------------------------------------
proc report {name result} {
    ed::util::readfile [ed::report::hit [file join [scratch lut-$name] hit.txt] $::kit $result]
}

test lut-6.1 {run, kit, netlist, criterion, borrowed tau and refined count} -body {
    lrange [split [report 6.1 [result]] \n] 0 8
} -result [list "edgestrike SETU report: $full" "" \
    {Run:        tests/lut.test} \
    {Kit:        sky130A tt, 25 C, 1.8 V (tt_025C_1v80)} \
    {Netlist:    plain} \
    "Criterion:  [dict get $entry criterion]" \
    "Hit:        [ed::strike::borrowed 90e-12]" \
    {Points:     27 on 3 curves} \
    {Refined:    12 in t_skew, 3 in charge}]

test lut-6.2 {zone boundaries per curve, aligned} -body {
    set text [report 6.2 [result]]
    lrange [split $text \n] 10 14
} -result {{Curves and zone boundaries (slews, t1 and t2 in ps, load in fF)} {  curve  pin  arc    edge  clock slew  data slew  load  diffusion         t1         t2} {      1  D    hold   fall        10.0       10.0   1.7  n          not found  not found} {      2  D    setup  fall        10.0       10.0   1.7  n              250.0       50.0} {      3  D    setup  fall        10.0       10.0   1.7  p          not found  not found}}

test lut-6.3 {the dip and the onset where found} -body {
    set text [report 6.3 [result]]
    list [regexp -line {^ +2 +4 +260\.0 at t_skew 100\.0 +no onset found in the sweep$} $text] \
        [regexp -line {^ +2 +10 +no dip found +t_skew 42\.5$} $text]
} -result {1 1}

test lut-6.4 {no dip and no onset said plainly} -body {
    set text [report 6.4 [dict remove [result] dips onsets]]
    list [regexp -all -line {no dip found +no onset found in the sweep$} $text] [string match "*t_skew 42.5*" $text]
} -result {6 0}

test lut-6.5 {a band is named with its charge and edges} -body {
    set text [report 6.5 [result]]
    list [regexp -line {^Upset, unbounded and guard bands \(t_skew in ps\)$} $text] \
        [regexp -line {^ +2 +10 +upset +0\.0 +42\.5$} $text]
} -result {1 1}

test lut-6.6 {no band said plainly} -body {
    string match "*Upset, unbounded and guard bands: none found*" [report 6.6 [dict remove [result] bands]]
} -result 1

test lut-6.7 {every point without a value is listed} -body {
    set text [report 6.7 [result]]
    set start [lsearch [split $text \n] {Points with a status other than ok}]
    lrange [split $text \n] $start end-1
} -result {{Points with a status other than ok} {  curve  Q fC  t_skew ps  status} {      2    10        0.0  upset} {      3    10      100.0  upset}}

test lut-6.8 {an entry that names no curve of the points} -body {
    set band [dict merge [lindex [dict get $entry bands] 0] {load 5e-15}]
    errorof {report 6.8 [result bands [list $band]]}
} -result "ed::report::hit: band entry 1 names no curve of the points ($full D setup fall, clock slew 10 ps, data slew 10 ps, load 5 fF, n diffusion)"

test lut-6.9 {an unknown band kind} -body {
    set band [dict merge [lindex [dict get $entry bands] 0] {kind glitch}]
    errorof {report 6.9 [result bands [list $band]]}
} -result {unknown band kind 'glitch'; accepted: upset, unbounded, guard}

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------
proc picturefolder {name} {
    set path [file join $::testroot out tests $name]
    file delete -force $path
    file mkdir $path
    return $path
}

test lut-7.1 {gnuplot draws a PNG with its script and data next to it} -body {
    set folder [picturefolder lut-7.1]
    set path [ed::report::picture [file join $folder setu.png] [result]]
    set channel [open $path rb]
    set signature [read $channel 8]
    close $channel
    list [expr {$signature eq "\x89PNG\r\n\x1a\n"}] [lsort [lmap file [glob -directory $folder *] {file tail $file}]]
} -result {1 {setu.gp setu.png setu_hold_n.dat setu_setup_n.dat setu_setup_p.dat}}

test lut-7.2 {the zones of a curve are shaded in its panel only} -body {
    set folder [picturefolder lut-7.2]
    ed::report::picture [file join $folder setu.png] [result]
    set script [ed::util::readfile [file join $folder setu.gp]]
    regexp -all {set object \d rect from first} $script
} -result 3

test lut-7.3 {a missing gnuplot is an error naming it} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [scratch lut-7.3]
} -body {
    errorof {ed::report::picture [file join [picturefolder lut-7.3] setu.png] [result]}
} -cleanup {
    set ::env(PATH) $saved
} -match glob -result {ed::report::picture: gnuplot is not installed (not found on PATH), so */setu.png cannot be drawn}

test lut-7.4 {an edge that the points lack} -body {
    errorof {ed::report::picture [file join [picturefolder lut-7.4] setu.png] [result] -edge rise}
} -result {ed::report::picture: no points at data edge rise; present: fall}

# A band of the curve in curvekeys, changed by ARGS, t_skew in ps
proc band {kind charge from to args} {
    dict merge $::curvekeys [dict create charge $charge kind $kind \
        from [expr {$from * 1e-12}] to [expr {$to * 1e-12}]] $args
}

# The script of a picture drawn into a fresh folder NAME
proc picturescript {name result args} {
    set folder [picturefolder $name]
    ed::report::picture [file join $folder setu.png] $result {*}$args
    ed::util::readfile [file join $folder setu.gp]
}

# The shading lines of a script under each panel's title, the key entries
# of the bands without the spaces and the continuation around them
proc shades {script} {
    lmap line [regexp -all -inline -line {^(?:# .*|set object .*|.* title "\w+ band".*)$} $script] {
        string trim $line " ,\\"
    }
}

test lut-7.5 {-arc and -diff keep one curve in one panel} -body {
    set script [picturescript lut-7.5 [result] -arc setup -diff p]
    list [regexp -inline -line {^set multiplot layout \S+} $script] [regexp -all -inline -line {^# .*$} $script] \
        [lsort [lmap file [glob -directory [file join $::testroot out tests lut-7.5] *] {file tail $file}]]
} -result {{{set multiplot layout 1,1}} {{# setup, p diffusion}} {setu.gp setu.png setu_setup_p.dat}}

test lut-7.6 {-diff alone keeps every arc of that diffusion} -body {
    set script [picturescript lut-7.6 [result] -diff n]
    list [regexp -inline -line {^set multiplot layout \S+} $script] [regexp -all -inline -line {^# .*$} $script]
} -result {{{set multiplot layout 2,1}} {{# setup, n diffusion} {# hold, n diffusion}}}

test lut-7.7 {a diffusion that the narrowed points lack} -body {
    errorof {picturescript lut-7.7 [result] -arc hold -diff p}
} -result {ed::report::picture: no points at diffusion p; present: n}

test lut-7.8 {-shade bands shades every band of a panel's curve and no other} -body {
    set bands [list [band upset 10e-15 0 42.5] [band guard 4e-15 30 120] \
        [band unbounded 4e-15 100 200 load 5e-15] [band upset 10e-15 100 200 clock_slew 20e-12 diff p]]
    shades [picturescript lut-7.8 [result bands $bands] -shade bands]
} -result {{# setup, n diffusion} {set object 1 rect from first 0.0000, graph 0 to first 42.5000, graph 1 behind fc rgb "#ee6677" fs transparent solid 0.2 noborder} {set object 2 rect from first 30.0000, graph 0 to first 120.0000, graph 1 behind fc rgb "#ccbb44" fs transparent solid 0.2 noborder} {NaN with boxes fs transparent solid 0.2 noborder fc rgb "#ee6677" title "upset band"} {NaN with boxes fs transparent solid 0.2 noborder fc rgb "#ccbb44" title "guard band"} {# setup, p diffusion} {# hold, n diffusion} {# hold, p diffusion: no points}}

test lut-7.9 {a band outside the x range is not drawn and one across its edge is cut} -body {
    set bands [list [band upset 10e-15 400 500] [band guard 4e-15 -50 -10] \
        [band unbounded 4e-15 250 400] [band upset 0 300 300]]
    shades [picturescript lut-7.9 [result bands $bands] -shade bands -arc setup -diff n]
} -result {{# setup, n diffusion} {set object 1 rect from first 250.0000, graph 0 to first 300.0000, graph 1 behind fc rgb "#4477aa" fs transparent solid 0.2 noborder} {set object 2 rect from first 298.5000, graph 0 to first 300.0000, graph 1 behind fc rgb "#ee6677" fs transparent solid 0.2 noborder} {NaN with boxes fs transparent solid 0.2 noborder fc rgb "#ee6677" title "upset band"} {NaN with boxes fs transparent solid 0.2 noborder fc rgb "#4477aa" title "unbounded band"}}

test lut-7.10 {a band entry missing a key} -body {
    errorof {picturescript lut-7.10 [result bands [list [band upset 0 0 10] [dict remove [band guard 0 0 10] to]]] -shade bands}
} -result {ed::report::picture: band entry 2 has no 'to'}

test lut-7.11 {an unknown band kind} -body {
    errorof {picturescript lut-7.11 [result bands [list [band glitch 0 0 10]]] -shade bands}
} -result {unknown kind of band entry 1 'glitch'; accepted: upset, unbounded, guard}

test lut-7.12 {-shade bands on a result without bands} -body {
    errorof {picturescript lut-7.12 [dict remove [result] bands] -shade bands}
} -result {ed::report::picture: the result has no 'bands', which -shade bands draws}

test lut-7.13 {an unknown -shade value} -body {
    errorof {picturescript lut-7.13 [result] -shade colours}
} -result {unknown ed::report::picture -shade 'colours'; accepted: zones, bands}

test lut-7.14 {zones are shaded by default and the bands are not} -body {
    set default [picturescript lut-7.14 [result]]
    set zones [picturescript lut-7.14 [result] -shade zones]
    list [expr {$default eq $zones}] [regexp -all {set object \d rect from first [^\n]* fs solid 0\.15 noborder} $default] \
        [regexp -all {transparent|band} $default]
} -result {1 3 0}

cleanupTests
