# ----------------------------------------------------------------------------
# power.tcl  leakage power and internal energy of input edges
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

# Held states as clock, data and output levels with their Liberty when string
proc ed::contour::leakage_states {context} {
    set pins [list [dict get $context clock] [dict get $context data] [dict get $context output]]
    set states {}
    foreach clock {0 1} {
        foreach data {0 1} {
            foreach output {0 1} {
                set terms [lmap pin $pins level [list $clock $data $output] {
                    expr {$level ? $pin : "!$pin"}
                }]
                lappend states [list $clock $data $output [join $terms &]]
            }
        }
    }
    return $states
}

# Deck of one held state. The master follows the data while the clock is
# low and holds the captured output while it is high.
proc ed::contour::leakage_deck {context clock data output} {
    set vdd [dict get $context vdd]
    set master [expr {$clock ? $output : $data}]
    set values [deck_values [dict get $context kit] [dict get $context cell] $context $output $master]
    dict set values CLOCK      [expr {$clock * $vdd}]
    dict set values DATA       [expr {$data * $vdd}]
    dict set values POINT      ""
    return [ed::deck::fill ff_leakage $values]
}

# Power drawn from the supply in one held state, in watts
proc ed::contour::leakage_point {context deck output what} {
    set outputNet [string tolower [dict get $context output]]
    set vdd [dict get $context vdd]
    set measures [ed::run::simulate $deck [join [list op "let ileak = i(vpwr)" "print ileak" \
        "let qlevel = v($outputNet)" "print qlevel"] \n]]
    foreach name {ileak qlevel} {
        if {![dict exists $measures $name] || [dict get $measures $name] eq "failed"} {
            ed::util::fail "$what: the $name measure failed"
        }
    }
    if {[ed::search::level [dict get $measures qlevel] $vdd] ne $output} {
        ed::util::fail "$what: the output did not hold level $output ([format %.3f [dict get $measures qlevel]] V)"
    }
    set power [expr {-[dict get $measures ileak] * $vdd}]
    if {$power <= 0} {
        ed::util::fail "$what: the supply delivers no power ([format %.3g $power] W)"
    }
    return $power
}

# Leakage power of every held state, keyed by its when string
proc ed::contour::leakage {context} {
    set states [leakage_states $context]
    set jobs {}
    foreach state $states {
        lassign $state clock data output when
        set deck [leakage_deck $context $clock $data $output]
        lappend jobs $when [list ::ed::contour::leakage_point $context $deck $output "leakage at $when"] {0 1} leakage
    }
    set powers [gather $jobs]
    set result [dict create]
    foreach state $states {
        set when [lindex $state 3]
        dict set result $when [dict get $powers $when]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Input pin energy
# ----------------------------------------------------------------------------

# Held states {clock data output} in which an edge on PIN leaves the output
# alone: the clock toggles with the data equal to the output, and the data
# toggles with the clock low, when the master follows it
proc ed::contour::input_states {context pin} {
    if {$pin eq [dict get $context clock]} {
        return {{0 0 0} {0 1 1}}
    }
    return {{0 0 0} {0 0 1}}
}

# Internal energy of one rising and one falling edge of PIN at SLEW, with the
# other input at its level in {clock data output}: supply energy over each
# edge's window less the leakage over it
proc ed::contour::input_point {context pin slew state} {
    variable margin
    lassign $state clock data output
    set vdd [dict get $context vdd]
    set window 2.0e-9
    set ramp [ramp $context $slew rise]
    set rise [expr {$ramp + $margin}]
    set fall [expr {$rise + $ramp + $window}]
    set stop [expr {$fall + $ramp + $window}]
    set edges [list [list $rise 0 1 $slew] [list $fall 1 0 $slew]]
    set spans [dict create]
    if {$pin eq [dict get $context clock]} {
        set clockWave [wave $context 0 $edges]
        set dataWave [wave $context $data {}]
    } else {
        set clockWave [wave $context $clock {}]
        set dataWave [wave $context 0 $edges]
    }
    set lines [list \
        "alter @vclk\[pwl\] = [pwl $clockWave]" \
        "alter @vd\[pwl\] = [pwl $dataWave]" \
        "alter cload = [format %.6e [dict get $context options constraint_load]]" \
        "tran 2p [format %.6e $stop] 0 20p"]
    foreach {name time from to} [list rise $rise 0 1 fall $fall 1 0] {
        lassign [edge $context $time $slew $from $to] start
        dict set spans $name [expr {[ramp $context $slew $name] + $window}]
        lappend lines "meas tran $name integ i(vpwr) from=[format %.6e $start] to=[format %.6e [expr {$start + [dict get $spans $name]}]]"
    }
    set outputNet [string tolower [dict get $context output]]
    lappend lines "meas tran qend find v($outputNet) at=[format %.6e [expr {$stop - 5e-12}]]"
    set measures [ed::run::simulate [dict get $context decks $output] [join $lines \n]]
    set what "energy of $pin at slew [format %.4g $slew] s with CLK, D and the output at $clock $data $output"
    foreach name {rise fall qend} {
        if {![dict exists $measures $name] || [dict get $measures $name] eq "failed"} {
            ed::util::fail "$what: the $name measure failed"
        }
    }
    if {[ed::search::level [dict get $measures qend] $vdd] ne $output} {
        ed::util::fail "$what: the output did not hold level $output"
    }
    if {![dict exists $context leakage_mean]} {
        ed::util::fail "$what: the internal energy needs the cell's leakage first"
    }
    set leakage [dict get $context leakage_mean]
    return [lmap name {rise fall} {expr {-[dict get $measures $name] * $vdd - $leakage * [dict get $spans $name]}}]
}

# Jobs for one slew: the energy of each input pin in each held state, whose
# mean is the table entry
proc ed::contour::input_values {context x1 x2} {
    set jobs {}
    foreach pin [list [dict get $context clock] [dict get $context data]] {
        foreach state [input_states $context $pin] {
            lappend jobs [list [list [list mean ${pin}_rise] [list mean ${pin}_fall]] \
                [list ::ed::contour::input_point $context $pin $x1 $state] {0 1}]
        }
    }
    return $jobs
}
