# ----------------------------------------------------------------------------
# unseen.tcl  SETU tables against direct searches at unseen points
# ----------------------------------------------------------------------------

# The curves of a table's points, as selectors
proc ed::sweep::selectors {points} {
    set selectors {}
    foreach point $points {
        set selector [dict filter $point key cell pin arc edge clock_slew data_slew load diff]
        if {$selector ni $selectors} {
            lappend selectors $selector
        }
    }
    return $selectors
}

# The point a third of the way into every grid cell of a table, in t_skew
# and in charge, where no search of the sweep has run, and where the table
# answers. Each comes with the value the table gives there, read as written
# and bilinear, the second empty where bilinear refuses. The choice reads
# only the grid, its onsets and its refused rows.
proc ed::sweep::unseen {points} {
    set byCurve [dict create]
    foreach point $points {
        dict lappend byCurve [dict filter $point key cell pin arc edge clock_slew data_slew load diff] $point
    }
    set chosen {}
    dict for {selector own} $byCurve {
        # A table whose onset rows do not read stops here, rather than
        # leaving every cell of its curve unanswered
        set table [ed::lut::curve_table $own $selector]
        set tskews [dict get $table tskews]
        set charges [dict get $table charges]
        foreach low [lrange $charges 0 end-1] high [lrange $charges 1 end] {
            set charge [expr {$low + ($high - $low) / 3.0}]
            foreach left [lrange $tskews 0 end-1] right [lrange $tskews 1 end] {
                set tskew [expr {$left + ($right - $left) / 3.0}]
                if {[catch {ed::lut::reading $table $charge $tskew aligned} value]} {
                    continue
                }
                if {[catch {ed::lut::reading $table $charge $tskew bilinear} bilinear]} {
                    set bilinear ""
                }
                lappend chosen [dict create selector $selector charge $charge tskew $tskew table $value \
                    bilinear $bilinear box [list $low $high $left $right]]
            }
        }
    }
    return $chosen
}

# Error of the table at a point against a direct search, over the larger of
# 5% of the direct value and 2 ps
proc ed::sweep::ratio {table direct} {
    set limit [expr {max(0.05 * abs($direct), 2e-12)}]
    return [expr {abs($table - $direct) / $limit}]
}

# Task body: the direct searches at the unseen points of one curve, as
# {index item}, each bracket narrowed around the table's value and widened to
# the full one where that does not bracket
proc ed::sweep::direct {context tau items} {
    variable found
    foreach {index item} $items {
        set selector [dict get $item selector]
        if {abs([dict get $selector load] - [dict get $context options constraint_load]) > 1e-21} {
            ed::util::fail "the table's load [dict get $selector load] F is not the load of the searches"
        }
        set found($index) [search $context [dict merge $selector [dict create tau $tau]] \
            [dict get $item charge] [dict get $item tskew] [dict get $item table]]
    }
}

# The table against direct searches at its unseen points, one task a curve
# so that the pool's queue stays short. Returns one dict a point with the
# table value, the bilinear value, the direct point and both ratios; a
# direct search without a value has no ratio.
proc ed::sweep::compare {context points tau} {
    variable found
    array unset found
    set chosen [unseen $points]
    set byCurve [dict create]
    set index 0
    foreach item $chosen {
        dict lappend byCurve [dict get $item selector] $index $item
        incr index
    }
    dict for {selector items} $byCurve {
        planned [expr {[llength $items] / 2}] [list ::ed::sweep::direct $context $tau $items]
    }
    ed::run::wait
    set results {}
    set index 0
    foreach item $chosen {
        set direct $found($index)
        set ratio ""
        set plain ""
        if {[ok $direct]} {
            set ratio [ratio [dict get $item table] [dict get $direct value]]
            if {[dict get $item bilinear] ne ""} {
                set plain [ratio [dict get $item bilinear] [dict get $direct value]]
            }
        }
        lappend results [dict merge [dict get $item selector] [dict remove $item selector] \
            [dict create direct $direct ratio $ratio bilinear_ratio $plain]]
        incr index
    }
    array unset found
    return $results
}

# One line a compared point
proc ed::sweep::line {result} {
    set direct [dict get $result direct]
    if {[ok $direct]} {
        set value [format %9.2f [expr {[dict get $direct value] * 1e12}]]
    } else {
        set value [format %9s [dict get $direct status]]
    }
    set ratio none
    if {[dict get $result ratio] ne ""} {
        set ratio [format %.3f [dict get $result ratio]]
    }
    format "%s %s %-5s %-4s %s %6.3f fC %8.3f ps  table %9.2f ps  direct %s ps  ratio %s" \
        [ed::util::shortname [dict get $result cell]] [dict get $result pin] [dict get $result arc] \
        [dict get $result edge] [dict get $result diff] [expr {[dict get $result charge] * 1e15}] \
        [expr {[dict get $result tskew] * 1e12}] [expr {[dict get $result table] * 1e12}] $value $ratio
}

# ----------------------------------------------------------------------------
# Refused grid cells
# ----------------------------------------------------------------------------

# A compared point that misses, or whose direct search has no value
proc ed::sweep::misses {result} {
    set ratio [dict get $result ratio]
    expr {$ratio eq "" || $ratio > 1.0}
}

# Refused rows of the grid cells whose unseen point misses, each at that
# point with the direct value where the search found one
proc ed::sweep::refusals {compared} {
    set rows {}
    foreach result $compared {
        if {![misses $result]} {
            continue
        }
        set direct [dict get $result direct]
        lappend rows [dict merge [dict filter $result key cell pin arc edge clock_slew data_slew load diff] \
            [dict create charge [dict get $result charge] tskew [dict get $result tskew] \
                value [expr {[ok $direct] ? [dict get $direct value] : ""}] zone "" status refused reference "" pushout ""]]
    }
    return $rows
}

# One pending row a refused grid cell, keyed by curve and unseen point
proc ed::sweep::refused_row {prefix suffix result run} {
    lassign [dict get $result box] low high left right
    format "%s:%s/%s/%s/%s/%s/%s@%.3f/%.3f  grid cell Q %g to %g fC, t_skew %.3f to %.3f ps at clock and data slew %g/%g ps refused in the extracted SETU table of %s, because its unseen point misses: %s" \
        $prefix [ed::util::shortname [dict get $result cell]] [dict get $result pin] [dict get $result arc] \
        [dict get $result edge] [dict get $result diff] $suffix [expr {[dict get $result charge] * 1e15}] \
        [expr {[dict get $result tskew] * 1e12}] [expr {$low * 1e15}] [expr {$high * 1e15}] \
        [expr {$left * 1e12}] [expr {$right * 1e12}] [expr {[dict get $result clock_slew] * 1e12}] \
        [expr {[dict get $result data_slew] * 1e12}] $run \
        [regsub -all {\s+} [string trim [line $result]] { }]
}
