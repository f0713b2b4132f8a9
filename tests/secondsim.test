# ----------------------------------------------------------------------------
# secondsim.test  committed sample figures against second simulations
# ----------------------------------------------------------------------------
# Setup, hold and clock pulse width of the committed measurement samples are
# read back from the Liberty file and simulated again at the written value and
# 1 ps short of it: the cell must pass there and fail here. A unit slip, a factor
# of two or a swapped edge in the search or the writer fails this test.
# Leakage at two held states is compared with the operating point of a deck
# written here, within 1%, which also catches two states swapped, and the
# internal energy of Q at its largest load against the load's CV^2. The clock
# edge energies are compared with a deck written here within 2%.
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set ed::cache::dir [file join [scratch secondsim] cache]
set kit [ed::kit sky130A]
# The measurement samples hold every cell, while a written library may hold
# none; the writer gives a cell the same tables in both
set samples [lsort [glob -nocomplain -directory [file join $::testroot samples measure] edgestrike_*_nohit*.lib]]

# Entry at a 0.5 ns clock slew and a 10 ps data slew
proc entry {table} {
    set row [lsearch -exact -real [dict get $table index_1] 0.5]
    set column [lsearch -exact -real [dict get $table index_2] 0.01]
    if {$row < 0 || $column < 0} {
        error "the table has no entry at clock slew 0.5 ns and data slew 0.01 ns"
    }
    return [lindex [dict get $table values] $row $column]
}

# Pass at the written value, fail 1 ps short, for one search
proc verdicts {context type new value} {
    set bench [ed::contour::prepare $context $type $new 0.5e-9 10e-12]
    list [ed::contour::judge $context $bench $value] [ed::contour::judge $context $bench [expr {$value - 1e-12}]]
}

proc collect {key context type new value} {
    set ::verdict($key) [verdicts $context $type $new $value]
}

proc pulse_collect {key context level new width} {
    set reference [ed::search::reference [ed::contour::pulse_point $context $level $new 10e-12 [expr {$width + 2e-9}]] $key]
    set ::verdict($key) [list [ed::contour::pulse_judge $context $level $new 10e-12 $reference $width] \
        [ed::contour::pulse_judge $context $level $new 10e-12 $reference [expr {$width - 1e-12}]]]
}

# Leakage of one held state of dfxtp_1 from a deck written here, apart from
# the product's state table: CLK high, so the master holds the output level
proc held_leakage {key kit cell output} {
    lassign [dict get $kit models] models section
    set high [expr {$output ? 1.8 : 0.0}]
    set low [expr {$output ? 0.0 : 1.8}]
    set deck [join [list "held state leakage" ".option scale=1e-6" ".lib $models $section" \
        ".include [dict get $cell subckt]" ".temp 25" ".option gmin=1e-15 reltol=1e-6" \
        ".nodeset v(x1.a_634_159#)=$high v(x1.a_466_413#)=$low v(x1.a_891_413#)=$high v(x1.a_1059_315#)=$low v(q)=$high" \
        "Vpwr vpwr 0 1.8" "Vgnd vgnd 0 0" "Vclk clk 0 1.8" "Vd d 0 $low" \
        "X1 clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1" ".end"] \n]
    set measures [ed::run::simulate $deck "op\nlet ileak = i(vpwr)\nprint ileak"]
    set ::verdict($key) [expr {-[dict get $measures ileak] * 1.8}]
}

# Supply energy of a 10 ps clock pulse of dfxtp_1 with D equal to the stored
# output, from a deck written here. Each edge is integrated from half its
# ramp before its threshold crossing over its ramp and 2 ns, the window of the
# library's definition.
# The timestep control is that of the library's decks: ngspice's default
# trtol gives 6% less for the rising edge on the plain netlist.
proc clock_energy {key kit cell output} {
    lassign [dict get $kit models] models section
    set high [expr {$output ? 1.8 : 0.0}]
    set low [expr {$output ? 0.0 : 1.8}]
    set deck [join [list "clock pulse energy" ".option scale=1e-6" ".lib $models $section" \
        ".include [dict get $cell subckt]" ".temp 25" ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15" \
        ".nodeset v(x1.a_891_413#)=$high v(x1.a_1059_315#)=$low v(q)=$high" \
        "Vpwr vpwr 0 1.8" "Vgnd vgnd 0 0" "Vclk clk 0 PWL(0 0 1n 0 1.016667n 1.8 3.5n 1.8 3.516667n 0)" "Vd d 0 $high" \
        "X1 clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1" "Cload q 0 1.7f" ".end"] \n]
    set measures [ed::run::simulate $deck \
        "tran 2p 6n 0 20p\nmeas tran rise integ i(vpwr) from=1.0n to=3.016667n\nmeas tran fall integ i(vpwr) from=3.5n to=5.516667n"]
    set ::verdict($key) [lmap name {rise fall} {expr {-[dict get $measures $name] * 1.8}}]
}

test secondsim-1 {a committed no-hit measurement sample exists} -body {
    expr {[llength $samples] > 0}
} -result 1

foreach sample $samples {
    set name [file tail $sample]
    if {[string match *_rcx.lib $name]} {
        set netlist [ed::extract::run dfxtp_1 [file join $::testroot build tests secondsim extract]]
        set cell [ed::cell dfxtp_1 -node auto -kind extracted -netlist $netlist]
    } else {
        set cell [ed::cell dfxtp_1 -node auto]
    }
    set context [ed::contour::context $kit $cell [dict create pushout 0.1 constraint_load 1.7e-15 settled 2e-9]]
    set tables [dict get [ed::liberty::tables $sample] sky130_fd_sc_hd__dfxtp_1 D]
    if {![regexp {time_unit\s*:\s*"1(ns|ps)"} [ed::util::readfile $sample] -> unit]} {
        error "$name has no time_unit of 1ns or 1ps"
    }
    set time [expr {$unit eq "ns" ? 1e-9 : 1e-12}]

    # rise_constraint: setup captures a 1, hold keeps a 0
    array unset ::verdict
    foreach {type table new} {setup rise_constraint 1 setup fall_constraint 0 hold rise_constraint 0 hold fall_constraint 1} {
        set value [expr {[entry [dict get $tables ${type}_rising $table]] * $time}]
        ed::run::task [list collect "$type $table" $context $type $new $value]
    }
    ed::run::wait
    ed::run::shutdown

    foreach key {{setup rise_constraint} {setup fall_constraint} {hold rise_constraint} {hold fall_constraint}} {
        test secondsim-$name-[join $key -] "$name: $key passes at its value and fails 1 ps short" -body {
            set ::verdict($key)
        } -result {1 0}
    }

    # Minimum pulse width at a 10 ps clock slew: both captured values pass at
    # the written width, and one of them fails 1 ps short
    set pulses [dict get [ed::liberty::tables $sample] sky130_fd_sc_hd__dfxtp_1 CLK min_pulse_width]
    array unset ::verdict
    foreach {level table} {high rise_constraint low fall_constraint} {
        set values [dict get $pulses $table]
        set column [lsearch -exact -real [dict get $values index_1] 0.01]
        set width [expr {[lindex [dict get $values values] 0 $column] * $time}]
        foreach new {1 0} {
            ed::run::task [list pulse_collect "$level $new" $context $level $new $width]
        }
    }
    ed::run::wait
    ed::run::shutdown
    foreach level {high low} {
        test secondsim-$name-pulse-$level "$name: the $level pulse width passes at its value and fails 1 ps short" -body {
            lassign $::verdict([list $level 1]) passOne shortOne
            lassign $::verdict([list $level 0]) passZero shortZero
            list [expr {$passOne && $passZero}] [expr {$shortOne && $shortZero}]
        } -result {1 0}
    }

    # Internal energy at a 10 ps clock slew and the largest load: the rising
    # output draws the load's CV^2 from the supply and the falling one none,
    # so rise_power less fall_power is CV^2 and the internal parts nearly cancel
    set text [regsub -all {\\\n\s*} [ed::util::readfile $sample] { }]
    set found [regexp {internal_power \(\) \{\s*related_pin : "CLK";\s*rise_power \("[^"]+"\) \{\s*index_1\("[^"]+"\);\s*index_2\("([^"]+)"\);\s*values\("([^"]+)"[^\}]*\}\s*fall_power \("[^"]+"\) \{\s*index_1\("[^"]+"\);\s*index_2\("[^"]+"\);\s*values\("([^"]+)"} \
        $text -> loads risen fallen]
    test secondsim-$name-energy "$name: rise_power less fall_power at the largest load is its CV^2 within 10%" -body {
        if {!$found} {
            error "$name has no internal_power group on Q"
        }
        set load [lindex [split $loads ,] end]
        set difference [expr {[lindex [split $risen ,] end] - [lindex [split $fallen ,] end]}]
        set ratio [expr {$difference / ($load * 1.8 * 1.8)}]
        expr {$ratio > 0.9 && $ratio < 1.1}
    } -result 1

    # Clock edge energy at 10 ps, the mean over both stored values
    set found [regexp {pin \("CLK"\).*?internal_power \(\) \{\s*rise_power \("[^"]+"\) \{\s*index_1\("([^"]+)"\);\s*values\("([^"]+)"\);\s*\}\s*fall_power \("[^"]+"\) \{\s*index_1\("[^"]+"\);\s*values\("([^"]+)"\);} \
        $text -> slews risen fallen]
    array unset ::verdict
    ed::run::task [list clock_energy 0 $kit $cell 0]
    ed::run::task [list clock_energy 1 $kit $cell 1]
    ed::run::wait
    ed::run::shutdown
    test secondsim-$name-clock-energy "$name: CLK edge energies at 10 ps within 2% of a second simulation" -body {
        if {!$found || [lindex [split $slews ,] 0] != 0.01} {
            error "$name has no CLK internal_power starting at a 10 ps slew"
        }
        lmap written [list [lindex [split $risen ,] 0] [lindex [split $fallen ,] 0]] position {0 1} {
            set simulated [expr {([lindex $::verdict(0) $position] + [lindex $::verdict(1) $position]) / 2.0 * 1e12}]
            expr {abs($written - $simulated) <= 0.02 * abs($simulated)}
        }
    } -result {1 1}

    # Leakage with the clock high and the data against the output, both ways
    set written [dict create]
    foreach {all value when} [regexp -all -inline {leakage_power \(\) \{\s*value : ([0-9.eE+-]+);\s*when : "([^"]+)";} \
            [ed::util::readfile $sample]] {
        dict set written $when [expr {$value * 1e-9}]
    }
    array unset ::verdict
    ed::run::task [list held_leakage CLK&D&!Q $kit $cell 0]
    ed::run::task [list held_leakage CLK&!D&Q $kit $cell 1]
    ed::run::wait
    ed::run::shutdown
    foreach when {CLK&D&!Q CLK&!D&Q} {
        test secondsim-$name-leakage-$when "$name: leakage at $when within 1% of a second simulation" -body {
            set value [dict get $written $when]
            expr {abs($value - $::verdict($when)) <= 0.01 * $::verdict($when)}
        } -result 1
    }
}

cleanupTests
