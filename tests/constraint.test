# ----------------------------------------------------------------------------
# constraint.test  no-hit constraint tables at their unseen points
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set full    sky130_fd_sc_hd__dfxtp_1
set sample  [file join $::testroot tests cases constraint_tables.lib]
set scratch [scratch constraint]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1e-12, abs($expected))}
}

# A copy of the sample with one replacement, which must change the text
proc variant {name from to} {
    set text [ed::util::readfile $::sample]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "variant $name: '$from' is not in the sample"
    }
    set path [file join $::scratch $name.lib]
    ed::util::writefile $path $changed
    return $path
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
test constraint-1.1 {the checks of D and CLK are read in seconds, index_1 the clock slew} -body {
    set tables [ed::constraint::read $sample $full CLK D]
    set setup [dict get $tables {D setup_rising fall_constraint}]
    list [lsort [dict keys $tables]] [near [lindex [dict get $setup index_1] 2] 0.4e-9] \
        [near [lindex [dict get $setup index_2] 1] 0.05e-9] [near [lindex [dict get $setup values] 2 1] 0.05e-9] \
        [near [lindex [dict get $tables {CLK min_pulse_width fall_constraint} values] 1] 0.29e-9]
} -result {{{CLK min_pulse_width fall_constraint} {CLK min_pulse_width rise_constraint} {D hold_rising fall_constraint} {D hold_rising rise_constraint} {D setup_rising fall_constraint} {D setup_rising rise_constraint}} 1 1 1 1}

test constraint-1.2 {a library without hold_rising fails, naming the check} -body {
    ed::constraint::read [variant nohold hold_rising removal_rising] $full CLK D
} -returnCodes error -match glob -result {*has no rise_constraint of D hold_rising}

test constraint-1.3 {a pulse width line without its fall table fails} -body {
    set path [variant nopulsefall {fall_constraint ("width_3")} {rise_transition ("width_3")}]
    ed::constraint::read $path $full CLK D
} -returnCodes error -match glob -result {*has no fall_constraint of CLK min_pulse_width}

test constraint-1.4 {a check related to another pin fails} -body {
    set path [variant related {timing_type : "setup_rising";} "timing_type : \"setup_rising\";\n related_pin : \"D\";"]
    ed::constraint::read $path $full CLK D
} -returnCodes error -match glob -result {*setup_rising rise_constraint of * is related to 'D', not CLK}

test constraint-1.5 {a template with the data slew first fails} -body {
    set path [variant swapped {variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";} {variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";}]
    ed::constraint::read $path $full CLK D
} -returnCodes error -match glob -result {*template vio_3_3 orders its variables as {constrained_pin_transition related_pin_transition}*}

test constraint-1.6 {a time unit other than 1ns fails} -body {
    ed::constraint::read [variant unit {time_unit : "1ns";} {time_unit : "1ps";}] $full CLK D
} -returnCodes error -match glob -result {*time_unit is not 1ns*}

test constraint-1.7 {a garbled value fails} -body {
    ed::constraint::read [variant garbled {0.065000} {0.0650x0}] $full CLK D
} -returnCodes error -match glob -result {*'0.0650x0' in values is not a number}

test constraint-1.8 {a row one value short fails} -body {
    ed::constraint::read [variant short {"0.040000, 0.065000, 0.120000"} {"0.040000, 0.065000"}] $full CLK D
} -returnCodes error -match glob -result {*setup_rising rise_constraint holds a row of 2 values for 3 entries of index_2}

test constraint-1.9 {a pulse width line one value long fails} -body {
    ed::constraint::read [variant long {values("0.160000, 0.200000, 0.680000")} \
        {values("0.160000, 0.200000, 0.680000, 0.900000")}] $full CLK D
} -returnCodes error -match glob -result {*min_pulse_width rise_constraint holds 4 values for 3 entries of index_1}

test constraint-1.10 {a library without the cell fails} -body {
    ed::constraint::read $sample sky130_fd_sc_hd__dfxtp_2 CLK D
} -returnCodes error -match glob -result {*holds no cell sky130_fd_sc_hd__dfxtp_2}

test constraint-1.11 {a missing library fails} -body {
    ed::constraint::read [file join $scratch absent.lib] $full CLK D
} -returnCodes error -match glob -result {*does not exist*}

# ----------------------------------------------------------------------------
# Unseen points
# ----------------------------------------------------------------------------
test constraint-2.1 {a third into every interval of unequal length} -body {
    lmap value [ed::constraint::thirds {0 3 12}] {format %.6g $value}
} -result {1 6}

test constraint-2.2 {one point a grid cell and one an interval, none on a grid line} -body {
    set points [ed::constraint::points [ed::constraint::read $sample $full CLK D]]
    set onGrid 0
    set tables [ed::constraint::read $sample $full CLK D]
    foreach item $points {
        lassign $item key point
        lassign $point x1 x2
        foreach value [dict get $tables $key index_1] {
            if {[near $x1 $value]} {
                incr onGrid
            }
        }
    }
    list [llength $points] $onGrid
} -result {20 0}

# Last interval of both axes: clock 0.2 ns, data 0.1167 ns. By hand from
# the corners 0.065, 0.120 (clock 0.1 ns) and 0.030, 0.100 (clock 0.4 ns) of
# setup rise, at a third along each axis.
test constraint-2.3 {the value in the last cell of both axes is the bilinear one by hand} -body {
    set points [ed::constraint::points [ed::constraint::read $sample $full CLK D]]
    set item [lsearch -inline -index 0 -all $points {D setup_rising rise_constraint}]
    set last [lindex $item end]
    lassign [lindex $last 1] x1 x2
    set low  [expr {0.065 + (0.120 - 0.065) / 3.0}]
    set high [expr {0.030 + (0.100 - 0.030) / 3.0}]
    set expected [expr {($low + ($high - $low) / 3.0) * 1e-9}]
    list [near $x1 0.2e-9] [near $x2 [expr {(0.05 + 0.2 / 3.0) * 1e-9}]] [near [lindex $last 2] $expected]
} -result {1 1 1}

test constraint-2.4 {the first cell lies off the grid in both axes with its own value} -body {
    set points [ed::constraint::points [ed::constraint::read $sample $full CLK D]]
    set first [lindex [lsearch -inline -index 0 -all $points {D hold_rising fall_constraint}] 0]
    lassign [lindex $first 1] x1 x2
    set low  [expr {-0.040 + (-0.090 + 0.040) / 3.0}]
    set high [expr {-0.015 + (-0.070 + 0.015) / 3.0}]
    set expected [expr {($low + ($high - $low) / 3.0) * 1e-9}]
    list [near $x1 0.04e-9] [near $x2 [expr {(0.01 + 0.04 / 3.0) * 1e-9}]] [near [lindex $first 2] $expected]
} -result {1 1 1}

test constraint-2.5 {the pulse width line is read along its axis} -body {
    set points [ed::constraint::points [ed::constraint::read $sample $full CLK D]]
    set last [lindex [lsearch -inline -index 0 -all $points {CLK min_pulse_width rise_constraint}] end]
    lassign [lindex $last 1] x1 x2
    list [near $x1 0.2e-9] $x2 [near [lindex $last 2] [expr {(0.2 + 0.48 / 3.0) * 1e-9}]]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------
proc judged {table direct} {
    set key {D setup_rising rise_constraint}
    set point {0.1e-9 0.2e-9}
    lindex [ed::constraint::judge [list [list $key $point $table]] [dict create $key [dict create $point $direct]]] 0
}

test constraint-3.1 {ratio by hand: 5% of 100 ps bounds, 4 ps off is 0.8} -body {
    format %.6f [dict get [judged 104e-12 100e-12] ratio]
} -result 0.800000

test constraint-3.2 {just past 5% of a large value misses, just inside passes} -body {
    list [expr {[dict get [judged 105.01e-12 100e-12] ratio] > 1}] [expr {[dict get [judged 94.99e-12 100e-12] ratio] > 1}] \
        [expr {[dict get [judged 104.99e-12 100e-12] ratio] > 1}]
} -result {1 1 0}

test constraint-3.3 {2 ps bounds a small or negative value} -body {
    list [expr {[dict get [judged 12.01e-12 10e-12] ratio] > 1}] [expr {[dict get [judged -7.99e-12 -10e-12] ratio] > 1}] \
        [expr {[dict get [judged -8.1e-12 -10e-12] ratio] > 1}] [format %.3f [dict get [judged -9e-12 -10e-12] ratio]]
} -result {1 1 0 0.500}

test constraint-3.4 {a point without a direct value fails} -body {
    ed::constraint::judge [list [list {D setup_rising rise_constraint} {0.1e-9 0.2e-9} 1e-12]] {}
} -returnCodes error -match glob -result {no direct value of D setup_rising rise_constraint at clock slew 100.00 ps, data slew 200.00 ps}

test constraint-3.5 {a garbled direct value fails} -body {
    set key {D setup_rising rise_constraint}
    ed::constraint::judge [list [list $key {0.1e-9 0.2e-9} 1e-12]] [dict create $key [dict create {0.1e-9 0.2e-9} failed]]
} -returnCodes error -match glob -result {direct value of D setup_rising rise_constraint 'failed' is not a number}

test constraint-3.6 {the worst is the greatest ratio, in either order} -body {
    set small [dict create key a ratio 0.5]
    set large [dict create key b ratio 1.5]
    list [dict get [ed::constraint::worst [list $small $large]] key] [dict get [ed::constraint::worst [list $large $small]] key]
} -result {b b}

test constraint-3.7 {no judged point fails} -body {
    ed::constraint::worst {}
} -returnCodes error -result {no point was judged}
# ----------------------------------------------------------------------------
# Narrowed searches
# ----------------------------------------------------------------------------
# A fake judge that passes from THRESHOLD on, as a setup or hold search does
proc step {threshold offset} {
    expr {$offset >= $threshold}
}

# 16 ps of bracket take seven halvings to fall below 0.25 ps, and the two ends
test constraint-4.1 {a value near the table is found inside the narrowed bracket} -body {
    lassign [ed::constraint::narrowed {step 52.3e-12} 50e-12 -0.5e-9 1.5e-9 test] value spent
    list [expr {$value >= 52.3e-12 && $value - 52.3e-12 < 0.25e-12}] $spent
} -result {1 9}

test constraint-4.2 {a value past four times the bound is found over the full bracket} -body {
    lassign [ed::constraint::narrowed {step 400e-12} 50e-12 -0.5e-9 1.5e-9 test] value spent
    list [expr {$value >= 400e-12 && $value - 400e-12 < 0.25e-12}] [expr {$spent > 15}]
} -result {1 1}

test constraint-4.3 {a negative value is found around a negative guess} -body {
    lassign [ed::constraint::narrowed {step -101e-12} -100e-12 -1e-9 1e-9 test] value spent
    list [expr {$value >= -101e-12 && $value + 101e-12 < 0.25e-12}] [expr {$spent < 15}]
} -result {1 1}

test constraint-4.4 {a search that fails at both ends of the full bracket fails} -body {
    ed::constraint::narrowed {step 2e-9} 50e-12 -0.5e-9 1.5e-9 {setup rise at the test point}
} -returnCodes error -result {setup rise at the test point: the search gave status unbounded over [-0.5e-9, 1.5e-9] s, so it has no value}

# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------
# At one point off the grid, the bench's searches and the judged midpoints of
# the refinement are held to full-bracket searches of the no-hit flow, on the
# kit's netlist with a cache of their own. A swapped edge or sense moves the
# value by far more than the 0.25 ps allowed.
set ed::cache::dir [file join $scratch cache]
set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
ed::cell dfxtp_1 -node auto
set context [ed::contour::start dfxtp_1 -pushout 0.1 -jobs 2 -run tests/constraint.test]
set clockSlew 91.67e-12
set dataSlew  336.67e-12

proc wholesearch {key context type new} {
    set ::whole($key) [ed::contour::constraint_search $context $type $new $::clockSlew $::dataSlew]
}
foreach {type table new} {setup rise_constraint 1 setup fall_constraint 0 hold rise_constraint 0 hold fall_constraint 1} {
    ed::run::task [list wholesearch [list $type $table] $context $type $new]
}
ed::run::wait

# The bench searches around a guess 10 ps off, so the narrowed bracket holds it
set points {}
foreach key [array names whole] {
    lassign $key type table
    lappend points [list [list D ${type}_rising $table] [list $clockSlew $dataSlew] [expr {$whole($key) + 10e-12}]]
}
set direct [ed::constraint::direct $context $points CLK D]

proc decided {key context type table estimate} {
    set ::decided($key) [ed::contour::within $type $context $table $::clockSlew $::dataSlew $estimate {5 2e-12}]
}
foreach key [array names whole] {
    lassign $key type table
    set value $whole($key)
    lassign [ed::contour::band $value 5 2e-12] low high
    ed::run::task [list decided [list $key inside] $context $type $table $value]
    # An estimate whose band ends 1 ps short of the value, and one whose band starts 1 ps past it
    ed::run::task [list decided [list $key low] $context $type $table [expr {$value - ($high - $value) - 1e-12}]]
    ed::run::task [list decided [list $key high] $context $type $table [expr {$value + ($value - $low) + 1e-12}]]
}
ed::run::wait
ed::run::shutdown

foreach key [lsort [array names whole]] {
    lassign $key type table
    test constraint-5-$type-$table "$type $table: the bench's search equals the full search at an unseen point" -body {
        set found [dict get $direct [list D ${type}_rising $table] [list $clockSlew $dataSlew]]
        expr {abs($found - $whole($key)) <= 0.25e-12}
    } -result 1

    test constraint-6-$type-$table "$type $table: a judged midpoint lies within its band and outside the bands beside it" -body {
        list $decided([list $key inside]) $decided([list $key low]) $decided([list $key high])
    } -result {1 0 0}
}

test constraint-7 {rise and fall differ at the point, so a swapped edge shows} -body {
    lmap type {setup hold} {
        set rise $::whole([list $type rise_constraint])
        set fall $::whole([list $type fall_constraint])
        expr {abs($rise - $fall) > 5e-12}
    }
} -result {1 1}

cleanupTests
