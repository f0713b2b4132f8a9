# ----------------------------------------------------------------------------
# interp.test  interval lookup, interpolation and the error bound
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Test table
# No two corners are equal and the surface is not a plane, so a swapped
# orientation or a one-axis rule gives a different number.
set index1 {1 2 4}
set index2 {10 20 40 80}
set rows {
    {1  3  8 20}
    {2  7 11 29}
    {5  6 17 41}
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-12 * max(1.0, abs($expected))}
}

proc lookup {x1 x2} {
    ed::interp::bilinear $::index1 $::index2 $::rows $x1 $x2
}

# ----------------------------------------------------------------------------
# locate
# ----------------------------------------------------------------------------
test interp-1.1 {interior point} -body {
    ed::interp::locate {1 2 4 8} 3
} -result 1

test interp-1.2 {grid point starts its interval} -body {
    list [ed::interp::locate {1 2 4 8} 1] [ed::interp::locate {1 2 4 8} 2] [ed::interp::locate {1 2 4 8} 4]
} -result {0 1 2}

test interp-1.3 {right end belongs to the last interval} -body {
    ed::interp::locate {1 2 4 8} 8
} -result 2

test interp-1.4 {just below the axis} -body {
    errorof {ed::interp::locate {1 2 4 8} 0.999}
} -result {point 0.999 lies outside the axis range 1.0 to 8.0; no extrapolation}

test interp-1.5 {just above the axis} -body {
    errorof {ed::interp::locate {1 2 4 8} 8.001}
} -result {point 8.001 lies outside the axis range 1.0 to 8.0; no extrapolation}

test interp-1.6 {unsorted axis} -body {
    errorof {ed::interp::locate {1 4 2 8} 3}
} -result {axis is not strictly increasing at value 2 (4.0 then 2.0)}

test interp-1.7 {repeated axis value} -body {
    errorof {ed::interp::locate {1 2 2 8} 3}
} -result {axis is not strictly increasing at value 2 (2.0 then 2.0)}

test interp-1.8 {one-value axis} -body {
    errorof {ed::interp::locate {1} 1}
} -result {axis needs at least two values, got '1'}

test interp-1.9 {non-numeric axis} -body {
    errorof {ed::interp::locate {1 two 4} 3}
} -result {axis value 1 'two' is not a number}

test interp-1.10 {non-numeric point} -body {
    errorof {ed::interp::locate {1 2 4} NaN}
} -result {point 'NaN' is not a number}

# ----------------------------------------------------------------------------
# linear
# ----------------------------------------------------------------------------
test interp-2.1 {first interval} -body {
    near [ed::interp::linear {1 2 4 8} {3 5 4 10} 1.5] 4.0
} -result 1

test interp-2.2 {falling interval} -body {
    near [ed::interp::linear {1 2 4 8} {3 5 4 10} 3.5] 4.25
} -result 1

test interp-2.3 {last interval} -body {
    near [ed::interp::linear {1 2 4 8} {3 5 4 10} 6] 7.0
} -result 1

test interp-2.4 {grid points and axis ends} -body {
    lmap x {1 2 4 8} {ed::interp::linear {1 2 4 8} {3 5 4 10} $x}
} -result {3.0 5.0 4.0 10.0}

test interp-2.5 {missing value refused} -body {
    errorof {ed::interp::linear {1 2 4 8} {3 5 upset 10} 3}
} -result {no value at position 2 (axis 4.0): 'upset' stands there}

test interp-2.6 {empty value refused} -body {
    errorof {ed::interp::linear {1 2 4 8} {3 {} 4 10} 1.5}
} -result {no value at position 1 (axis 2.0): the entry is empty}

test interp-2.7 {value count differs from the axis} -body {
    errorof {ed::interp::linear {1 2 4 8} {3 5 4} 3}
} -result {values have 3 entries for an axis of 4}

test interp-2.8 {outside the axis} -body {
    errorof {ed::interp::linear {1 2 4 8} {3 5 4 10} 9}
} -result {point 9.0 lies outside the axis range 1.0 to 8.0; no extrapolation}

# ----------------------------------------------------------------------------
# bilinear
# ----------------------------------------------------------------------------
test interp-3.1 {centre of the first cell} -body {
    near [lookup 1.5 15] 3.25
} -result 1

test interp-3.2 {off the grid in both axes, unequal fractions} -body {
    near [lookup 1.25 30] 6.375
} -result 1

test interp-3.3 {last interval of both axes} -body {
    near [lookup 3.5 70] 32.375
} -result 1

test interp-3.4 {last interval, centre} -body {
    near [lookup 3 60] 24.5
} -result 1

test interp-3.5 {on a grid line of index_1 only} -body {
    near [lookup 4 30] 11.5
} -result 1

test interp-3.6 {on a grid line of index_2 only} -body {
    near [lookup 3 20] 6.5
} -result 1

test interp-3.7 {exactly on grid points} -body {
    list [lookup 2 20] [lookup 2 40] [lookup 4 10]
} -result {7.0 11.0 5.0}

test interp-3.8 {axis ends} -body {
    list [lookup 1 10] [lookup 1 80] [lookup 4 80]
} -result {1.0 20.0 41.0}

test interp-3.9 {rows follow index_1} -body {
    near [ed::interp::bilinear {1 2} {10 20 40} {{1 2 3} {4 5 6}} 2 40] 6.0
} -result 1

test interp-3.10 {corner with a status word refused} -body {
    set holed [lreplace $rows 1 1 {2 7 upset 29}]
    errorof {ed::interp::bilinear $index1 $index2 $holed 3 60}
} -result {no value at corner (1, 2) (index_1 2.0, index_2 40.0): 'upset' stands there}

test interp-3.11 {corner marked NA refused} -body {
    set holed [lreplace $rows 2 2 {5 6 17 NA}]
    errorof {ed::interp::bilinear $index1 $index2 $holed 3 60}
} -result {no value at corner (2, 3) (index_1 4.0, index_2 80.0): 'NA' stands there}

test interp-3.12 {empty corner refused} -body {
    set holed [lreplace $rows 0 0 {{} 3 8 20}]
    errorof {ed::interp::bilinear $index1 $index2 $holed 1.5 15}
} -result {no value at corner (0, 0) (index_1 1.0, index_2 10.0): the entry is empty}

test interp-3.13 {unbounded corner refused even on a grid point of the cell} -body {
    set holed [lreplace $rows 1 1 {2 7 11 unbounded}]
    errorof {ed::interp::bilinear $index1 $index2 $holed 2 40}
} -result {no value at corner (1, 3) (index_1 2.0, index_2 80.0): 'unbounded' stands there}

test interp-3.14 {a hole outside the cell does not stop the lookup} -body {
    set holed [lreplace $rows 2 2 {5 6 17 upset}]
    near [ed::interp::bilinear $index1 $index2 $holed 1.25 30] 6.375
} -result 1

test interp-3.15 {ragged row} -body {
    errorof {ed::interp::bilinear $index1 $index2 {{1 3 8 20} {2 7 11} {5 6 17 41}} 1.5 15}
} -result {table row 1 has 3 entries for 4 index_2 values}

test interp-3.16 {row count differs from index_1} -body {
    errorof {ed::interp::bilinear $index1 $index2 [lrange $rows 0 1] 1.5 15}
} -result {table has 2 rows for 3 index_1 values}

test interp-3.17 {unsorted index_1} -body {
    errorof {ed::interp::bilinear {1 4 2} $index2 $rows 1.5 15}
} -result {index_1 is not strictly increasing at value 2 (4.0 then 2.0)}

test interp-3.18 {unsorted index_2} -body {
    errorof {ed::interp::bilinear $index1 {10 40 20 80} $rows 1.5 15}
} -result {index_2 is not strictly increasing at value 2 (40.0 then 20.0)}

test interp-3.19 {non-numeric index_2} -body {
    errorof {ed::interp::bilinear $index1 {10 20 x 80} $rows 1.5 15}
} -result {index_2 value 2 'x' is not a number}

test interp-3.20 {outside index_1} -body {
    errorof {lookup 4.5 20}
} -result {point 4.5 lies outside the axis range 1.0 to 4.0; no extrapolation}

test interp-3.21 {outside index_2} -body {
    errorof {lookup 2 9}
} -result {point 9.0 lies outside the axis range 10.0 to 80.0; no extrapolation}

# ----------------------------------------------------------------------------
# exceeds
# ----------------------------------------------------------------------------
test interp-4.1 {relative limit, positive value, both sides} -body {
    lmap value {104.9e-12 105.1e-12 95.1e-12 94.9e-12} {ed::interp::exceeds 100e-12 $value 5 2e-12}
} -result {0 1 0 1}

test interp-4.2 {relative limit, negative value, both sides} -body {
    lmap value {-104.9e-12 -105.1e-12 -95.1e-12 -94.9e-12} {ed::interp::exceeds -100e-12 $value 5 2e-12}
} -result {0 1 0 1}

test interp-4.3 {absolute limit, positive value, both sides} -body {
    lmap value {11.9e-12 12.1e-12 8.1e-12 7.9e-12} {ed::interp::exceeds 10e-12 $value 5 2e-12}
} -result {0 1 0 1}

test interp-4.4 {absolute limit, negative value, both sides} -body {
    lmap value {-11.9e-12 -12.1e-12 -8.1e-12 -7.9e-12} {ed::interp::exceeds -10e-12 $value 5 2e-12}
} -result {0 1 0 1}

test interp-4.5 {absolute limit across zero} -body {
    lmap value {1.9e-12 2.1e-12 -1.9e-12 -2.1e-12} {ed::interp::exceeds 0 $value 5 2e-12}
} -result {0 1 0 1}

test interp-4.6 {a difference equal to the limit is not past it} -body {
    list [ed::interp::exceeds 100 105 5 2] [ed::interp::exceeds 10 12 5 2]
} -result {0 0}

test interp-4.7 {arguments in either order of size} -body {
    list [ed::interp::exceeds 100e-12 106e-12 5 2e-12] [ed::interp::exceeds 106e-12 100e-12 5 2e-12]
} -result {1 1}

test interp-4.8 {garbled value} -body {
    errorof {ed::interp::exceeds 1e-10 upset 5 2e-12}
} -result {interpolated value 'upset' is not a number}

test interp-4.9 {negative limit} -body {
    errorof {ed::interp::exceeds 1e-10 1e-10 -5 2e-12}
} -result {limits must not be negative, got -5.0 percent and 2e-12}

# ----------------------------------------------------------------------------
# midpoints
# ----------------------------------------------------------------------------
test interp-5.1 {midpoints of unequal intervals} -body {
    ed::interp::midpoints {1 2 4 8}
} -result {1.5 3.0 6.0}

test interp-5.2 {midpoints need a sorted axis} -body {
    errorof {ed::interp::midpoints {1 4 2}}
} -result {axis is not strictly increasing at value 2 (4.0 then 2.0)}

test interp-5.3 {midpoints need two values} -body {
    errorof {ed::interp::midpoints {}}
} -result {axis needs at least two values, got ''}

# ----------------------------------------------------------------------------
# aligned
# ----------------------------------------------------------------------------
# Onsets are given for index_2 10, 20, 40 and 80, each as {onset side}
proc aligned {onsets x1 x2 {rows {}}} {
    if {![llength $rows]} {
        set rows $::rows
    }
    ed::interp::aligned $::index1 $::index2 $rows $onsets $x1 $x2
}

# Columns 20 and 40 have their onsets at 1.2 and 1.6, both clear above. At
# index_2 25, a quarter of the way, the onset is 1.3, so index_1 2.5 lies 1.2
# past it: column 20 is read at 2.4 (6.8) and column 40 at 2.8 (13.4), and
# 0.75 * 6.8 + 0.25 * 13.4 = 8.45. Twice the distance reads 3.6 (6.2) and
# 4.0 (17), giving 8.9; each column read from the other's onset reads 2.8
# (6.6) and 2.4 (12.2), giving 8.0. Bilinear gives 8.1875.
test interp-6.1 {off the grid in both axes, onsets on the same side} -body {
    set value [aligned {{} {{1.2 1}} {{1.6 1}} {}} 2.5 25]
    set doubled [expr {0.75 * [ed::interp::linear $index1 {3 7 6} 3.6] + 0.25 * [ed::interp::linear $index1 {8 11 17} 4.0]}]
    set swapped [expr {0.75 * [ed::interp::linear $index1 {3 7 6} 2.8] + 0.25 * [ed::interp::linear $index1 {8 11 17} 2.4]}]
    list [near $value 8.45] [format %.4f $doubled] [format %.4f $swapped] [format %.4f [lookup 2.5 25]]
} -result {1 8.9000 8.0000 8.1875}

# Onsets 3.5 and 3.0, both clear below: the onset at 25 is 3.375, so the
# distance is -0.875; column 20 reads 2.625 (6.6875), column 40 reads 2.125
# (11.375), and 0.75 * 6.6875 + 0.25 * 11.375 = 7.859375
test interp-6.2 {onsets on the same side, clear side below} -body {
    near [aligned {{} {{3.5 -1}} {{3.0 -1}} {}} 2.5 25] 7.859375
} -result 1

# Onsets 1.6 and 2.2 at 40 and 80: at 70 the onset is 2.05 and the distance
# 1.45; column 40 reads 3.05 (14.15), column 80 reads 3.65 (38.9), and
# 0.25 * 14.15 + 0.75 * 38.9 = 32.7125 against 32.375 bilinear
test interp-6.3 {last interval of both axes} -body {
    list [near [aligned {{} {} {{1.6 1}} {{2.2 1}}} 3.5 70] 32.7125] [near [lookup 3.5 70] 32.375]
} -result {1 1}

test interp-6.4 {onsets on opposite sides fall back to bilinear} -body {
    set value [aligned {{} {{1.2 1}} {{3.5 -1}} {}} 2.5 25]
    list [expr {$value == [lookup 2.5 25]}] [near $value 8.1875]
} -result {1 1}

test interp-6.5 {one of the two columns without an onset is bilinear, either column} -body {
    list [expr {[aligned {{{1.1 1}} {{1.2 1}} {} {{1.5 1}}} 2.5 25] == [lookup 2.5 25]}] \
        [expr {[aligned {{{1.1 1}} {} {{1.6 1}} {{1.5 1}}} 2.5 25] == [lookup 2.5 25]}]
} -result {1 1}

test interp-6.6 {an onset whose clear side the point is not on counts as none} -body {
    expr {[aligned {{} {{2.8 1}} {{1.6 1}} {}} 2.5 25] == [lookup 2.5 25]}
} -result 1

# Column 20 upsets from 1.1 to 1.2 and from 2.1 to 2.2; above both bands the
# nearer edge 2.2 is taken. With column 40 at 1.6 the onset at 25 is 2.05,
# so column 20 reads 2.65 (6.675), column 40 reads 2.05 (11.15), and
# 0.75 * 6.675 + 0.25 * 11.15 = 7.79375 (8.45 with the edge at 1.2)
test interp-6.7 {a column with two bands takes the nearest edge facing the point} -body {
    near [aligned {{} {{1.1 -1} {1.2 1} {2.1 -1} {2.2 1}} {{1.6 1}} {}} 2.5 25] 7.79375
} -result 1

# Between bands from 1.1 to 1.2 and from 2.6 to 3.0, 2.5 faces 1.2 (clear
# above) and 2.6 (clear below), and 2.6 is nearer. With column 40 clear below
# 3.2 the onset at 25 is 2.75: column 20 reads 2.35 (6.825), column 40 reads
# 2.95 (13.85), and 0.75 * 6.825 + 0.25 * 13.85 = 8.58125. The edge at 1.2
# would have met opposite sides and given bilinear 8.1875.
test interp-6.8 {between two bands the nearer facing edge decides the side} -body {
    near [aligned {{} {{1.1 -1} {1.2 1} {2.6 -1} {3.0 1}} {{3.2 -1}} {}} 2.5 25] 8.58125
} -result 1

# At 35 the onset lies at 1.725, so 2.25 is read in column 20 at 1.725,
# inside the interval whose lower end upsets, while the bilinear cell from 2
# to 4 holds only values
test interp-6.9 {a read that lands on a status word is refused} -body {
    set holed [lreplace $rows 0 0 {1 upset upset 20}]
    list [errorof {aligned {{} {{1.2 1}} {{1.9 1}} {}} 2.25 35 $holed}] \
        [near [ed::interp::bilinear $index1 $index2 $holed 2.25 35] 10.53125]
} -result {{index_2 20.0 read at 1.725, 0.525 from its onset 1.2: no value at position 0 (axis 1.0): 'upset' stands there} 1}

# Onsets 1 and 2 at 40 and 80: at 70 the onset is 1.75, and 3.875 lies 2.125
# past it, so column 80 is read at 4.125
test interp-6.10 {a read past the end of index_1 is refused} -body {
    errorof {aligned {{} {} {{1.0 1}} {{2.0 1}}} 3.875 70}
} -result {index_2 80.0 read at 4.125, 2.125 from its onset 2: point 4.125 lies outside the axis range 1.0 to 4.0; no extrapolation}

# Above index_1 both onsets face the point and a column read falls outside;
# below it neither faces it and bilinear refuses the point itself
test interp-6.11 {points outside either axis are refused} -body {
    list [errorof {aligned {{} {{1.25 1}} {{1.75 1}} {}} 4.5 25}] \
        [errorof {aligned {{} {{1.25 1}} {{1.75 1}} {}} 0.5 25}] \
        [errorof {aligned {{} {} {{1.6 1}} {{2.2 1}}} 2.5 90}]
} -result {{index_2 20.0 read at 4.375, 3.125 from its onset 1.25: point 4.375 lies outside the axis range 1.0 to 4.0; no extrapolation} {point 0.5 lies outside the axis range 1.0 to 4.0; no extrapolation} {point 90.0 lies outside the axis range 10.0 to 80.0; no extrapolation}}

# On a column the reading is that column's own, linear along index_1
test interp-6.12 {index_2 exactly on a column} -body {
    list [aligned {{} {{1.2 1}} {{1.6 1}} {{2.2 1}}} 2.5 20] \
        [aligned {{} {{1.2 1}} {{1.6 1}} {{2.2 1}}} 2.5 40] \
        [aligned {{} {{1.2 1}} {{1.6 1}} {{2.2 1}}} 2.5 80]
} -result {6.75 12.5 32.0}

# ----------------------------------------------------------------------------
# alignment
# ----------------------------------------------------------------------------
test interp-7.1 {the pair of onsets and their side} -body {
    list [ed::interp::alignment $index2 {{} {{1.2 1}} {{1.6 1}} {}} 2.5 25] \
        [ed::interp::alignment $index2 {{} {{3.5 -1}} {{3 -1}} {}} 2.5 25]
} -result {{1 1.2 1.6 1} {1 3.5 3.0 -1}}

test interp-7.2 {no pair on opposite sides, or where a column has no facing onset} -body {
    list [ed::interp::alignment $index2 {{} {{1.2 1}} {{3.5 -1}} {}} 2.5 25] \
        [ed::interp::alignment $index2 {{} {{2.8 1}} {{1.6 1}} {}} 2.5 25] \
        [ed::interp::alignment $index2 {{} {} {{1.6 1}} {}} 2.5 25]
} -result {{} {} {}}

test interp-7.3 {an onset exactly at the point faces neither way} -body {
    ed::interp::alignment $index2 {{} {{2.5 1}} {{1.6 1}} {}} 2.5 25
} -result {}

test interp-7.4 {onsets for too few columns} -body {
    errorof {ed::interp::alignment $index2 {{} {{1.2 1}} {{1.6 1}}} 2.5 25}
} -result {onsets are given for 3 of 4 index_2 values}

test interp-7.5 {a side other than 1 or -1} -body {
    errorof {ed::interp::alignment $index2 {{} {{1.2 up}} {{1.6 1}} {}} 2.5 25}
} -result {onset side 'up' is not 1 or -1}

cleanupTests
