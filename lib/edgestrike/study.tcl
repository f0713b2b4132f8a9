# ----------------------------------------------------------------------------
# study.tcl  figures of the sizing study: area, cycle energy, no-hit timing
# and the worst constraint under a hit on one diffusion
# ----------------------------------------------------------------------------
namespace eval ed::study {
    # Clock period of the cycle energy bench
    variable period 4.0e-9

    # Results of the tasks, by key
    variable found
    array set found {}
}

# ----------------------------------------------------------------------------
# Gate area
# ----------------------------------------------------------------------------

# Sum of W times L over the transistors of subcircuit NAME in PATH, in square
# metres, with the netlist's scale option applied to both
proc ed::study::area {path name} {
    set netlist [ed::netlist::read $path $name]
    set library [ed::resize::library [ed::util::state kit]]
    set scale [ed::resize::scale $library [dict get $netlist text]]
    set sum 0.0
    foreach device [dict get $netlist devices] {
        set params [dict get $device params]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                ed::util::fail "gate area of $name: device [dict get $device name] in $path has no $key="
            }
        }
        set width [ed::resize::number $params w [dict get $device name] $path]
        set length [ed::resize::number $params l [dict get $device name] $path]
        if {$width <= 0 || $length <= 0} {
            ed::util::fail [format "gate area of %s: device %s in %s has W %g um and L %g um, not both positive" \
                $name [dict get $device name] $path [expr {$width * $scale * 1e6}] [expr {$length * $scale * 1e6}]]
        }
        set sum [expr {$sum + $width * $length * $scale * $scale}]
    }
    return $sum
}

# ----------------------------------------------------------------------------
# Supply energy of one clock cycle
# ----------------------------------------------------------------------------

# Supply energy of one clock cycle with the data toggling every cycle, in
# joules: two periods, the first capturing a 1 and the second a 0, from the
# start of the first data edge to the same point two periods later, halved.
# It is what the supply delivers, leakage and the load's charge included.
proc ed::study::cycle_energy {context slew load} {
    variable period
    set vdd [dict get $context vdd]
    set ramp [expr {max([ed::contour::ramp $context $slew rise], [ed::contour::ramp $context $slew fall])}]
    set first [expr {$period / 4.0 + 2.0 * $ramp + $::ed::contour::margin}]
    set dataRise [expr {$first - $period / 4.0}]
    set dataFall [expr {$first + 3.0 * $period / 4.0}]
    set clockWave [ed::contour::wave $context 0 [list \
        [list $first 0 1 $slew] [list [expr {$first + $period / 2.0}] 1 0 $slew] \
        [list [expr {$first + $period}] 0 1 $slew] [list [expr {$first + 1.5 * $period}] 1 0 $slew]]]
    set dataWave [ed::contour::wave $context 0 [list [list $dataRise 0 1 $slew] [list $dataFall 1 0 $slew]]]
    set start [lindex [ed::contour::edge $context $dataRise $slew 0 1] 0]
    set end [expr {$start + 2.0 * $period}]
    set stop [expr {$end + 10e-12}]
    set output [string tolower [dict get $context output]]
    set lines [list \
        "alter @vclk\[pwl\] = [ed::contour::pwl $clockWave]" \
        "alter @vd\[pwl\] = [ed::contour::pwl $dataWave]" \
        "alter cload = [format %.6e $load]" \
        "tran 2p [format %.6e $stop] 0 20p" \
        "meas tran charge integ i(vpwr) from=[format %.6e $start] to=[format %.6e $end]" \
        "meas tran qone find v($output) at=[format %.6e [expr {$first + $period / 2.0}]]" \
        "meas tran qend find v($output) at=[format %.6e $end]"]
    set measures [ed::run::simulate [dict get $context decks 0] [join $lines \n]]
    set what [format "cycle energy at slew %g ps, load %g fF" [expr {$slew * 1e12}] [expr {$load * 1e15}]]
    foreach name {charge qone qend} {
        if {![dict exists $measures $name] || [dict get $measures $name] eq "failed"} {
            ed::util::fail "$what: the $name measure failed"
        }
    }
    foreach {name level} {qone 1 qend 0} {
        if {[ed::search::level [dict get $measures $name] $vdd] ne $level} {
            ed::util::fail [format "%s: the output was %.3f V where it holds %d" $what [dict get $measures $name] $level]
        }
    }
    set energy [expr {-[dict get $measures charge] * $vdd / 2.0}]
    if {$energy <= 0} {
        ed::util::fail [format "%s: the supply delivers no energy (%.3g J)" $what $energy]
    }
    return $energy
}

# ----------------------------------------------------------------------------
# No-hit timing at one entry
# ----------------------------------------------------------------------------

proc ed::study::keep {key script} {
    variable found
    set found($key) [uplevel #0 $script]
}

# Setup and hold of both data edges, the clock-to-output delay of both output
# edges and the cycle energy at SLEWS {clock data} and the constraint load
proc ed::study::nohit {context slews} {
    variable found
    array unset found
    lassign $slews clock data
    foreach arc {setup hold} {
        foreach edge {rise fall} {
            set new [ed::sweep::sense $arc $edge]
            ed::run::task [list ed::progress::job 1 17 [list ::ed::study::keep "$arc $edge" \
                [list ed::contour::constraint_search $context $arc $new $clock $data]]]
        }
    }
    foreach {edge new} {rise 1 fall 0} {
        ed::run::task [list ed::progress::job 0 1 [list ::ed::study::keep "clkq $edge" \
            [list ed::study::reference $context $new $clock $data]]]
    }
    ed::run::task [list ed::progress::job 0 1 [list ::ed::study::keep energy \
        [list ed::study::cycle_energy $context $clock [dict get $context options constraint_load]]]]
    ed::run::wait
    set result [array get found]
    array unset found
    return $result
}

# Clock-to-output delay with the data settled, as the searches' reference
proc ed::study::reference {context new clock data} {
    dict get [ed::contour::prepare $context setup $new $clock $data] reference
}

# ----------------------------------------------------------------------------
# Worst under the hit
# ----------------------------------------------------------------------------

# Worst value, its t_skew, onsets and bands of one curve of a sweep ENTRY at
# CHARGE on DIFF, taken with the worst_q reduction: the greatest ok value of a
# closed t_skew range that ends a guard band before each onset
proc ed::study::worst {entry cell arc edge diff charge slews load} {
    lassign $slews clock data
    set selector [dict create cell $cell pin D arc $arc edge $edge clock_slew $clock data_slew $data load $load]
    set points [lmap point [dict get $entry points] {
        expr {[dict get $point diff] eq $diff ? $point : [continue]}
    }]
    set worst [ed::worst::entry $points $selector $charge]
    set onsets {}
    foreach onset [dict get $entry onsets] {
        if {[dict get $onset arc] eq $arc && [dict get $onset edge] eq $edge && [dict get $onset diff] eq $diff
                && [ed::lut::same [dict get $onset charge] $charge]} {
            lappend onsets [dict get $onset onset]
        }
    }
    dict set worst onsets [lsort -real $onsets]
    return $worst
}

# The greater of the worst values of a dict of data edges, each a worst as
# ed::study::worst returns it or {error MESSAGE}, with its edge added, or an
# empty string when no edge has a value. Of equal values the first edge in
# the dict is kept.
proc ed::study::greater {worsts} {
    set best ""
    dict for {edge worst} $worsts {
        if {[dict exists $worst error]} {
            continue
        }
        if {$best eq "" || [dict get $worst value] > [dict get $best value]} {
            set best [dict merge $worst [dict create edge $edge]]
        }
    }
    return $best
}

# Change from BEFORE to AFTER in percent of |BEFORE|, or an empty string
# where BEFORE is zero
proc ed::study::change {before after} {
    foreach value [list $before $after] {
        if {![string is double -strict $value]} {
            ed::util::fail "change: '$value' is not a number"
        }
    }
    if {$before == 0} {
        return ""
    }
    expr {100.0 * ($after - $before) / abs($before)}
}

# A figure before and after in UNIT with its SCALE, and the change
proc ed::study::row {label before after scale unit} {
    set change [change $before $after]
    format "  %-34s %10.2f %-3s %10.2f %-3s %s" $label [expr {$before * $scale}] $unit [expr {$after * $scale}] $unit \
        [expr {$change eq "" ? "n/a" : [format "%+.1f%%" $change]}]
}

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

# Worst setup against charge, one line a series of {label {charge value ...}}
# in seconds and coulombs; a missing value is written as NaN and breaks the
# line
proc ed::study::picture {path title series} {
    set gnuplot [ed::util::program gnuplot]
    if {$gnuplot eq ""} {
        ed::util::fail "ed::study::picture: gnuplot is not installed (not found on PATH), so $path cannot be drawn"
    }
    if {![llength $series]} {
        ed::util::fail "ed::study::picture: no series to draw in $path"
    }
    set root [file rootname $path]
    set blocks {}
    set plots {}
    set index 0
    foreach item $series {
        if {[llength $item] != 2 || [llength [lindex $item 1]] % 2} {
            ed::util::fail "ed::study::picture: series '$item' is not a label and charge-value pairs"
        }
        lassign $item label pairs
        set block {}
        foreach {charge value} $pairs {
            if {![string is double -strict $charge]} {
                ed::util::fail "ed::study::picture: charge '$charge' of $label is not a number"
            }
            if {$value ne "NaN" && ![string is double -strict $value]} {
                ed::util::fail "ed::study::picture: value '$value' of $label is neither a number nor NaN"
            }
            if {$value ne "NaN"} {
                set value [format %.4f [expr {$value * 1e12}]]
            }
            lappend block [format "%.4f %s" [expr {$charge * 1e15}] $value]
        }
        lappend blocks [join $block \n]
        set source [expr {$index ? "''" : [ed::lut::quoted [file normalize $root.dat]]}]
        lappend plots [format "%s index %d using 1:2 with linespoints pt 7 ps 0.6 title %s" $source $index \
            [ed::lut::quoted $label]]
        incr index
    }
    ed::util::writefile $root.dat "[join $blocks \n\n\n]\n"
    set lines [list \
        "if (!exists(\"output\")) output = [ed::lut::quoted [file normalize $path]]" \
        "set terminal pngcairo noenhanced size 800,500 font \",9\"" \
        "set output output" \
        "set title [ed::lut::quoted $title]" \
        "set grid" \
        "set key outside right top spacing 0.9" \
        "set xlabel \"Q (fC)\"" \
        "set ylabel \"worst setup over t_skew (ps)\"" \
        "plot [join $plots ", \\\n     "]"]
    ed::util::writefile $root.gp "[join $lines \n]\n"
    ed::lut::draw $gnuplot $root.gp $path ed::study::picture
}
