# ----------------------------------------------------------------------------
# aligned.test  SETU lookup read from the onsets, and its marks
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set full      sky130_fd_sc_hd__dfxtp_1
set curvekeys [dict create cell $full pin D arc setup edge fall \
    clock_slew 10e-12 data_slew 10e-12 load 1.7e-15 diff n]
set curvename "$full D setup fall, clock slew 10 ps, data slew 10 ps, load 1.7 fF, n diffusion"
set header    [dict create kit sky130A netlist plain run tests/aligned.test]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(1e-12, abs($expected))}
}

# Points of one curve from a table in ps, one row for each t_skew and one
# column for each charge, with a status word where there is no value
proc sweep {tskews charges rows args} {
    set points {}
    foreach tskew $tskews row $rows {
        foreach charge $charges item $row {
            set point [dict merge $::curvekeys $args [dict create charge $charge tskew $tskew \
                zone "" reference "" pushout ""]]
            if {[string is double -strict $item]} {
                dict set point status ok
                dict set point value [expr {$item * 1e-12}]
                dict set point zone 2
            } else {
                dict set point status $item
                dict set point value ""
            }
            lappend points $point
        }
    }
    return $points
}

# Mark rows: the onset of a charge row with G in ps, and the unseen point of
# a refused grid cell with its direct value in ps or none
proc onsetrow {charge tskew guard args} {
    dict merge $::curvekeys $args [dict create charge $charge tskew $tskew status onset \
        value [expr {$guard * 1e-12}] zone "" reference "" pushout ""]
}

proc refusedrow {charge tskew direct args} {
    set value [expr {$direct eq "" ? "" : $direct * 1e-12}]
    dict merge $::curvekeys $args [dict create charge $charge tskew $tskew status refused \
        value $value zone "" reference "" pushout ""]
}

# Test curve
# Charge 0 never upsets. At 4 fC the point at 0 ps upsets and the onset lies
# at 50 ps, at 10 fC the points to 100 ps upset and the onset lies at 150 ps,
# both clear at greater t_skew. No two values of a cell are a plane.
set tskews  {0 100e-12 200e-12 300e-12}
set charges {0 4e-15 10e-15}
set rows {
    {200 upset upset}
    {210 300   upset}
    {220 250   350}
    {225 240   270}
}
set grid   [sweep $tskews $charges $rows]
set onsets [list [onsetrow 4e-15 50e-12 5] [onsetrow 10e-15 150e-12 5]]
set table  [concat $grid $onsets]

# The same curve as a SETU table written to a scratch folder and read back
proc readback {name points} {
    set path [ed::lut::write [file join [scratch aligned-$name] table.csv] $points $::header]
    dict get [ed::lut::read $path] points
}

# ----------------------------------------------------------------------------
# Onsets
# ----------------------------------------------------------------------------
test aligned-1.1 {onsets by charge row, the side read from the grid} -body {
    ed::lut::onsets $table $curvekeys
} -result {{} {{5e-11 1}} {{1.5e-10 1}}}

test aligned-1.2 {a band at greater t_skew gives the side -1} -body {
    set upper [sweep $tskews $charges {{200 240 270} {210 250 350} {220 300 upset} {225 upset upset}}]
    ed::lut::onsets [concat $upper [list [onsetrow 4e-15 250e-12 5] [onsetrow 10e-15 150e-12 5]]] $curvekeys
} -result {{} {{2.5e-10 -1}} {{1.5e-10 -1}}}

test aligned-1.3 {the grid leaves the mark rows out} -body {
    set marked [concat $table [list [refusedrow 6e-15 233.333e-12 280]]]
    expr {[ed::lut::grid $marked $curvekeys] eq [ed::lut::grid $grid $curvekeys]}
} -result 1

# ----------------------------------------------------------------------------
# Aligned against bilinear
# ----------------------------------------------------------------------------
# At 5.5 fC, a quarter of the way from 4 to 10 fC, the onset lies at 75 ps,
# so 210 ps is 135 ps past it: 4 fC is read at 185 ps (257.5 ps) and 10 fC at
# 285 ps (282 ps), and 0.75 * 257.5 + 0.25 * 282 = 263.625 ps. Bilinear from
# the cell corners 250, 350, 240 and 270 ps gives 272.25 ps.
test aligned-2.1 {aligned by default, bilinear on request} -body {
    list [near [ed::lut::value $table $curvekeys 5.5e-15 210e-12] 263.625e-12] \
        [near [ed::lut::value $table $curvekeys 5.5e-15 210e-12 -mode aligned] 263.625e-12] \
        [near [ed::lut::value $table $curvekeys 5.5e-15 210e-12 -mode bilinear] 272.25e-12]
} -result {1 1 1}

test aligned-2.2 {next to the charge row without an onset both modes are bilinear} -body {
    list [near [ed::lut::value $table $curvekeys 1e-15 150e-12] 230e-12] \
        [near [ed::lut::value $table $curvekeys 1e-15 150e-12 -mode bilinear] 230e-12]
} -result {1 1}

# At 199 ps the distance is 124 ps: 4 fC is read at 174 ps (263 ps), 10 fC at
# 274 ps (290.8 ps), giving 269.95 ps, where bilinear meets the upset corner
test aligned-2.3 {a cell with an upset corner answers aligned and is refused bilinear} -body {
    list [near [ed::lut::value $table $curvekeys 5.5e-15 199e-12] 269.95e-12] \
        [errorof {ed::lut::value $table $curvekeys 5.5e-15 199e-12 -mode bilinear}]
} -result [list 1 "ed::lut::value on $curvename: no value at corner (1, 2) (index_1 1e-10, index_2 1e-14): 'upset' stands there (index_1 is t_skew, index_2 is charge)"]

test aligned-2.4 {the same lookups on the table read back} -body {
    set back [readback 2.4 $table]
    list [near [ed::lut::value $back $curvekeys 5.5e-15 210e-12] 263.625e-12] \
        [near [ed::lut::value $back $curvekeys 5.5e-15 210e-12 -mode bilinear] 272.25e-12] \
        [near [ed::lut::value $back $curvekeys 5.5e-15 199e-12] 269.95e-12] \
        [expr {[ed::lut::onsets $back $curvekeys] eq [ed::lut::onsets $table $curvekeys]}]
} -result {1 1 1 1}

test aligned-2.5 {an unknown mode} -body {
    errorof {ed::lut::value $table $curvekeys 5.5e-15 210e-12 -mode nearest}
} -result {unknown ed::lut::value -mode 'nearest'; accepted: aligned, bilinear}

# ----------------------------------------------------------------------------
# Bad onset rows
# ----------------------------------------------------------------------------
test aligned-3.1 {a table read back without the onset row of a band edge} -body {
    set back [readback 3.1 [concat $grid [lrange $onsets 0 0]]]
    errorof {ed::lut::value $back $curvekeys 5.5e-15 210e-12}
} -result "ed::lut::onsets on $curvename: the band edge between t_skew 100.000 and 200.000 ps at Q 10 fC has no onset row"

test aligned-3.2 {a table read back with an onset inside the upset points} -body {
    set back [readback 3.2 [concat $grid [list [lindex $onsets 0] [onsetrow 10e-15 50e-12 5]]]]
    errorof {ed::lut::value $back $curvekeys 5.5e-15 210e-12}
} -result "ed::lut::onsets on $curvename: the onset row at Q 10 fC, t_skew 50.000 ps lies outside its band: its neighbours in the row are not an upset point and one that does not upset"

test aligned-3.3 {onsets among values, on a grid point and past the last t_skew} -body {
    lmap tskew {250e-12 200e-12 350e-12} {
        errorof {ed::lut::onsets [concat $grid $onsets [list [onsetrow 4e-15 $tskew 5]]] $curvekeys}
    }
} -result [list \
    "ed::lut::onsets on $curvename: the onset row at Q 4 fC, t_skew 250.000 ps lies outside its band: its neighbours in the row are not an upset point and one that does not upset" \
    "ed::lut::onsets on $curvename: the onset row at Q 4 fC, t_skew 200.000 ps lies outside its band: its neighbours in the row are not an upset point and one that does not upset" \
    "ed::lut::onsets on $curvename: the onset row at Q 4 fC, t_skew 350.000 ps lies outside its band: its neighbours in the row are not an upset point and one that does not upset"]

test aligned-3.4 {a table read back with an onset row at a charge between the rows} -body {
    set back [readback 3.4 [concat $table [list [onsetrow 7e-15 150e-12 5]]]]
    errorof {ed::lut::value $back $curvekeys 5.5e-15 210e-12}
} -result "ed::lut::onsets on $curvename: the onset row at Q 7 fC, t_skew 150.000 ps lies outside the charge rows 0, 4, 10 fC"

test aligned-3.5 {an onset row with G 0 is refused when written} -body {
    set points [concat $grid [list [lindex $onsets 0] [onsetrow 10e-15 150e-12 0]]]
    errorof {ed::lut::write [file join [scratch aligned-3.5] table.csv] $points $header}
} -result {ed::lut::write: point 14: the guard width G of an onset row must be positive, got 0.0}

test aligned-3.6 {an onset row with G 0 is refused when read} -body {
    set path [ed::lut::write [file join [scratch aligned-3.6] table.csv] $table $header]
    set lines [split [string trimright [ed::util::readfile $path] \n] \n]
    set line [lsearch -glob $lines {*,onset,*}]
    lset lines $line [regsub {,5\.000000e-12,,onset,} [lindex $lines $line] {,0.000000e+00,,onset,}]
    ed::util::writefile $path "[join $lines \n]\n"
    errorof {ed::lut::read $path}
} -match glob -result {SETU table */aligned-3.6/table.csv, line 10: the guard width G of an onset row must be positive, got 0.0}

test aligned-3.7 {a lookup at a charge outside the rows} -body {
    set marked [concat $table [list [refusedrow 6e-15 233.333e-12 280]]]
    list [errorof {ed::lut::value $marked $curvekeys 12e-15 210e-12}] \
        [errorof {ed::lut::value $marked $curvekeys 12e-15 210e-12 -mode bilinear}]
} -result [lrepeat 2 "ed::lut::value on $curvename: point 1.2e-14 lies outside the axis range 0.0 to 1e-14; no extrapolation (index_1 is t_skew, index_2 is charge)"]

# ----------------------------------------------------------------------------
# Refused grid cells
# ----------------------------------------------------------------------------
set refused [concat $table [list [refusedrow 6e-15 233.333e-12 280]]]

test aligned-4.1 {a lookup inside a refused cell names its unseen point, in both modes} -body {
    list [errorof {ed::lut::value $refused $curvekeys 5.5e-15 210e-12}] \
        [errorof {ed::lut::value $refused $curvekeys 9e-15 290e-12 -mode bilinear}]
} -result [lrepeat 2 "ed::lut::value on $curvename: the grid cell of Q 4 to 10 fC and t_skew 200.0 to 300.0 ps is refused, because its unseen point at Q 6 fC, t_skew 233.333 ps misses its direct search (280.0 ps)"]

test aligned-4.2 {a refused row without a direct value} -body {
    errorof {ed::lut::value [concat $table [list [refusedrow 6e-15 233.333e-12 ""]]] $curvekeys 5.5e-15 210e-12}
} -result "ed::lut::value on $curvename: the grid cell of Q 4 to 10 fC and t_skew 200.0 to 300.0 ps is refused, because its unseen point at Q 6 fC, t_skew 233.333 ps misses its direct search (no value)"

# The cell below in t_skew reads 269.95 ps as in aligned-2.3, and the cell
# beside it in charge is bilinear from 220, 250, 225 and 240 ps
test aligned-4.3 {lookups just outside the refused cell still answer} -body {
    list [near [ed::lut::value $refused $curvekeys 5.5e-15 199e-12] 269.95e-12] \
        [near [ed::lut::value $refused $curvekeys 3.9e-15 250e-12] 244.4375e-12]
} -result {1 1}

test aligned-4.4 {the same cell of another curve is not refused} -body {
    set other [concat [sweep $tskews $charges $rows diff p] \
        [list [onsetrow 4e-15 50e-12 5 diff p] [onsetrow 10e-15 150e-12 5 diff p]]]
    near [ed::lut::value [concat $refused $other] [dict replace $curvekeys diff p] 5.5e-15 210e-12] 263.625e-12
} -result 1

test aligned-4.5 {the refused row is written and read back, and still refuses} -body {
    set back [readback 4.5 $refused]
    list [llength [lsearch -all -exact [lmap point $back {dict get $point status}] refused]] \
        [errorof {ed::lut::value $back $curvekeys 5.5e-15 210e-12}] \
        [near [ed::lut::value $back $curvekeys 5.5e-15 199e-12] 269.95e-12]
} -result [list 1 "ed::lut::value on $curvename: the grid cell of Q 4 to 10 fC and t_skew 200.0 to 300.0 ps is refused, because its unseen point at Q 6 fC, t_skew 233.333 ps misses its direct search (280.0 ps)" 1]

cleanupTests
