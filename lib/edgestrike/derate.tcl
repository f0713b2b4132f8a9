# ----------------------------------------------------------------------------
# derate.tcl  late clock-to-q derate files for OpenSTA
# ----------------------------------------------------------------------------
namespace eval ed::derate {
    variable script  [file join $::ed::root sta arc_delay.tcl]
    variable keys    {cell pin arc edge clock_slew data_slew load diff charge tskew status reference}
    variable places  4
    variable guard   1e-5
    variable counter 0
}

# ----------------------------------------------------------------------------
# Table delays through OpenSTA
# ----------------------------------------------------------------------------
# One flip-flop between the ports clk, d and q, as sta/arc_delay.tcl expects
proc ed::derate::netlist {path cell} {
    set lines [list \
        "module flop (clk, d, q);" \
        "    input  clk, d;" \
        "    output q;" \
        "" \
        "    $cell u1 (.CLK(clk), .D(d), .Q(q));" \
        "endmodule"]
    ed::util::writefile $path [join $lines \n]\n
}

proc ed::derate::scratch {} {
    variable counter
    set path [file join $::ed::root build sta derate-[pid]-[incr counter]]
    file delete -force $path
    file mkdir $path
    return $path
}

# Runs an OpenSTA script with SETTINGS as EDGESTRIKE_ variables and returns
# its output. Every EDGESTRIKE_ variable of the caller is set aside first,
# so that a stale value cannot reach the run.
proc ed::derate::sta {script settings what} {
    set program [ed::util::program sta]
    if {$program eq ""} {
        ed::util::fail "$what: sta (OpenSTA) is not on PATH"
    }
    set saved [array get ::env EDGESTRIKE_*]
    array unset ::env EDGESTRIKE_*
    dict for {name value} $settings {
        set ::env(EDGESTRIKE_$name) $value
    }
    set status [catch {exec $program -no_init -no_splash -exit $script 2>@1} output options]
    array unset ::env EDGESTRIKE_*
    array set ::env $saved

    # The script's own lines, or else OpenSTA's
    regsub {\n?child process exited abnormally$} $output {} output
    set lines [lsearch -all -inline -regexp [split $output \n] {^sta: (?!linked )}]
    if {![llength $lines]} {
        set lines [lsearch -all -inline -regexp [split $output \n] {\S}]
    }
    if {$status} {
        set code [dict get $options -errorcode]
        set how [expr {[lindex $code 0] eq "CHILDSTATUS" ? "with status [lindex $code 2]" : "([lrange $code 0 2])"}]
        ed::util::fail "$what: OpenSTA stopped $how: [join [lrange $lines 0 9] {; }]"
    }

    # A warning is a failure, because OpenSTA goes on after an unread table
    # or a lib cell that get_lib_cells did not find
    set warnings [lsearch -all -inline -regexp [split $output \n] {^(Warning|Error)\M}]
    if {[llength $warnings]} {
        ed::util::fail "$what: OpenSTA warned: [join [lrange $warnings 0 9] {; }]"
    }
    return $output
}

# CLK to Q delays of CELL in LIBRARY at each clock slew and one load (SI),
# as a dict keyed by slew and then rise or fall, in seconds. With DERATE
# the file is sourced first and the delays are the late derated ones.
proc ed::derate::delays {library cell slews load {derate ""}} {
    variable script
    set what "delays of $cell in $library"
    if {![file isfile $library]} {
        ed::util::fail "$what: library $library does not exist"
    }
    if {$derate ne "" && ![file isfile $derate]} {
        ed::util::fail "$what: derate file $derate does not exist"
    }
    if {![llength $slews]} {
        ed::util::fail "$what: no clock slew given"
    }
    foreach value [concat $slews [list $load]] {
        if {![string is double -strict $value] || $value <= 0} {
            ed::util::fail "$what: '$value' is not a slew or load in SI"
        }
    }

    set folder [scratch]
    set verilog [netlist [file join $folder flop.v] $cell]
    set settings [dict create LIBS $library VERILOG $verilog TOP flop CELL $cell \
        SLEWS [join [lmap slew $slews {format %.9g [expr {$slew * 1e9}]}]] \
        LOAD [format %.9g [expr {$load * 1e12}]]]
    if {$derate ne ""} {
        dict set settings DERATE $derate
    }
    try {
        set output [sta $script $settings $what]
    } finally {
        file delete -force $folder
    }

    # One line per slew, in the order given
    set result [dict create]
    set index 0
    foreach line [split $output \n] {
        if {[string trim $line] eq "" || [regexp {^sta: linked } $line]} {
            continue
        }
        set number {([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
        if {![regexp "^sta: delay (\\S+) $number $number rise $number fall $number\$" $line -> name slew answered rise fall]
                || $name ne $cell || $index >= [llength $slews]
                || [llength [lsearch -all -not -exact [lmap value [list $slew $answered $rise $fall] {string is double -strict $value}] 1]]} {
            ed::util::fail "$what: OpenSTA line not understood: '$line'"
        }
        set given [lindex $slews $index]
        if {!(abs($slew * 1e-9 - $given) <= 1e-6 * $given) || !(abs($answered * 1e-12 - $load) <= 1e-6 * $load)} {
            ed::util::fail "$what: OpenSTA answered for $slew ns and $answered pF in place of [format %.9g [expr {$given * 1e9}]] ns and [format %.9g [expr {$load * 1e12}]] pF"
        }
        dict set result $given [dict create rise [expr {$rise * 1e-9}] fall [expr {$fall * 1e-9}]]
        incr index
    }
    if {$index != [llength $slews]} {
        ed::util::fail "$what: OpenSTA gave $index delay lines for [llength $slews] slews"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
# Points that carry a struck delay. Upset and guard points are left out, as
# are points whose reference was not measured. An unconstrained point has
# no setup or hold in its bracket but a settled struck delay all the same.
proc ed::derate::usable {points what} {
    variable keys
    set kept {}
    set index 0
    foreach point $points {
        incr index
        if {[catch {dict size $point}]} {
            ed::util::fail "$what: point $index is not a dict"
        }
        foreach key $keys {
            if {![dict exists $point $key]} {
                ed::util::fail "$what: point $index has no $key"
            }
        }
        set status [dict get $point status]
        if {$status ni {ok unbounded unconstrained upset guard}} {
            ed::util::fail "$what: point $index has the unknown status '$status'"
        }
        foreach key {clock_slew data_slew load charge tskew} {
            if {![string is double -strict [dict get $point $key]]} {
                ed::util::fail "$what: point $index has the $key '[dict get $point $key]', not a number"
            }
        }
        set reference [dict get $point reference]
        if {$status in {upset guard} || $reference eq ""} {
            continue
        }
        if {![string is double -strict $reference] || $reference <= 0} {
            ed::util::fail "$what: point $index has the reference '$reference', not a delay"
        }
        lappend kept $point
    }
    return $kept
}

proc ed::derate::qedge {point} {
    expr {[ed::sweep::sense [dict get $point arc] [dict get $point edge]] ? "rise" : "fall"}
}

# Order of equal factors: the lesser clock slew, data slew and t_skew first,
# then setup before hold, a rising data edge before a falling one, and n
# diffusion before p
proc ed::derate::before {a b} {
    foreach key {clock_slew data_slew tskew} {
        if {[dict get $a $key] != [dict get $b $key]} {
            return [expr {[dict get $a $key] < [dict get $b $key]}]
        }
    }
    foreach {key order} {arc {setup hold} edge {rise fall} diff {n p}} {
        set first [lsearch -exact $order [dict get $a $key]]
        set second [lsearch -exact $order [dict get $b $key]]
        if {$first != $second} {
            return [expr {$first < $second}]
        }
    }
    return 0
}

# Table delay of a point from a dict keyed by slew
proc ed::derate::lookup {table slew edge what} {
    dict for {key delays} $table {
        if {[ed::lut::same $key $slew]} {
            return [dict get $delays $edge]
        }
    }
    ed::util::fail "$what: no table delay at clock slew [format %g [expr {$slew * 1e12}]] ps"
}

# ----------------------------------------------------------------------------
# Factors
# ----------------------------------------------------------------------------
# Greatest struck delay over table delay per cell and Q edge. DELAYS is a
# dict keyed by cell, each holding the load of its delays (SI) and under
# delays the dict that ed::derate::delays returns.
proc ed::derate::factors {points delays} {
    set best [dict create]
    set kept [usable $points "derate factors"]
    set cells [lsort -unique [lmap point $points {dict get $point cell}]]
    foreach point $kept {
        set cell [dict get $point cell]
        set edge [qedge $point]
        set what "derate factors of $cell"
        if {![dict exists $delays $cell load] || ![dict exists $delays $cell delays]} {
            ed::util::fail "$what: no table delays of the cell"
        }
        set load [dict get $delays $cell load]
        if {![ed::lut::same [dict get $point load] $load]} {
            ed::util::fail [format "%s: a point has the load %.10g fF but the table delays are at %.10g fF" \
                $what [expr {[dict get $point load] * 1e15}] [expr {$load * 1e15}]]
        }
        set table [lookup [dict get $delays $cell delays] [dict get $point clock_slew] $edge $what]
        set struck [dict get $point reference]
        set factor [expr {$struck / $table}]

        if {[dict exists $best $cell $edge]} {
            set held [dict get $best $cell $edge]
            set other [dict get $held factor]
            if {abs($factor - $other) <= 1e-12 * max($factor, $other)} {
                if {![before $point [dict get $held point]]} {
                    continue
                }
            } elseif {$factor < $other} {
                continue
            }
        }
        dict set best $cell $edge [dict create factor $factor point $point struck $struck table $table]
    }

    set result [dict create]
    foreach cell $cells {
        foreach edge {rise fall} {
            if {![dict exists $best $cell $edge]} {
                ed::util::fail "derate factors of $cell: no usable point for Q $edge"
            }
            set held [dict get $best $cell $edge]
            set point [dict get $held point]
            set entry [dict create]
            foreach key {arc edge clock_slew data_slew} {
                dict set entry $key [dict get $point $key]
            }
            dict set result $cell $edge [dict create factor [dict get $held factor] entry $entry \
                tskew [dict get $point tskew] diff [dict get $point diff] status [dict get $point status] \
                struck [dict get $held struck] table [dict get $held table]]
        }
    }
    if {![dict size $result]} {
        ed::util::fail "derate factors: no usable point"
    }
    return $result
}

# Factor as written. The ratio is raised by the guard before rounding up,
# because OpenSTA multiplies in single precision and the derated delay must
# not come out below the struck one.
proc ed::derate::rounded {ratio} {
    variable places
    variable guard
    set scale [expr {10 ** $places}]
    format %.${places}f [expr {ceil($ratio * (1 + $guard) * $scale) / $scale}]
}

# ----------------------------------------------------------------------------
# Derate file
# ----------------------------------------------------------------------------
# Liberty library name from the library line near the top of the file
proc ed::derate::libname {path} {
    if {![file isfile $path]} {
        ed::util::fail "library $path does not exist"
    }
    set channel [open $path r]
    try {
        while {[gets $channel line] >= 0} {
            if {[regexp {^\s*library\s*\(\s*"?([^"\s)]+)"?\s*\)} $line -> name]} {
                return $name
            }
            if {[regexp {^\s*(cell|lu_table_template)\s*\(} $line]} {
                break
            }
        }
    } finally {
        close $channel
    }
    ed::util::fail "library $path has no library (...) line before its first group"
}

proc ed::derate::describe {cell edge held} {
    set entry [dict get $held entry]
    format "# %s Q %s: %s %s at clock slew %g ps, data slew %g ps, t_skew %.2f ps, %s diffusion, %s, struck %.2f ps over table %.2f ps (%.6f)" \
        $cell $edge [dict get $entry arc] [dict get $entry edge] \
        [expr {[dict get $entry clock_slew] * 1e12}] [expr {[dict get $entry data_slew] * 1e12}] \
        [expr {[dict get $held tskew] * 1e12}] [dict get $held diff] [dict get $held status] \
        [expr {[dict get $held struck] * 1e12}] [expr {[dict get $held table] * 1e12}] [dict get $held factor]
}

# Writes the derate of FACTORS for the library LIBRARY_NAME read from
# LIBRARY_FILE. OpenSTA 3.1 selects a cell derate by the rise or fall of
# the arc's input pin, so both Q edges of a clock-to-q arc take one factor,
# the greater of the two.
proc ed::derate::write {path library_file library_name factors run charge} {
    set what "derate file [file tail $path]"
    set safe {^[A-Za-z0-9_.=+-]+$}
    if {![regexp $safe $library_name]} {
        ed::util::fail "$what: library name '$library_name' has characters OpenSTA would read as a pattern"
    }
    if {![string is double -strict $charge] || $charge < 0} {
        ed::util::fail "$what: charge '$charge' is not a number in coulombs"
    }
    if {[catch {dict size $factors}] || ![dict size $factors]} {
        ed::util::fail "$what: no factors given"
    }

    set lines {}
    set patterns {}
    set body {}
    set above 0
    foreach cell [lsort [dict keys $factors]] {
        if {![regexp $safe $cell]} {
            ed::util::fail "$what: cell name '$cell' has characters OpenSTA would read as a pattern"
        }
        set largest 0
        foreach edge {rise fall} {
            if {![dict exists $factors $cell $edge factor]} {
                ed::util::fail "$what: no factor of $cell for Q $edge"
            }
            set held [dict get $factors $cell $edge]
            set factor [dict get $held factor]
            if {![string is double -strict $factor] || $factor <= 0} {
                ed::util::fail "$what: factor '$factor' of $cell Q $edge is not a positive number"
            }
            lappend body [describe $cell $edge $held]
            set largest [expr {max($largest, $factor)}]
        }
        set written [rounded $largest]
        if {$written > 2.0} {
            set above 1
        }
        lappend patterns $library_name/$cell
        lappend body "set_timing_derate -late -cell_delay $written \[get_lib_cells {$library_name/$cell}\]" ""
    }

    lappend lines "# [string repeat - 76]" \
        "# [file tail $path]  late clock-to-q derate under a hit" \
        "# [string repeat - 76]" \
        "# Made by edgestrike from its own ngspice runs. Run: [string map {\n { }} $run]" \
        "# [ed::method::line]" \
        [format "# Charge %g fC. Declared for %s (library %s)." [expr {$charge * 1e15}] [file tail $library_file] $library_name] \
        "# Each factor is a struck delay over this library's table delay, so it" \
        "# holds for this library only. Both Q edges take the greater factor," \
        "# because OpenSTA 3.1 selects a cell derate by the input edge of the arc." \
        ""
    lappend lines "# A lib cell that get_lib_cells does not find only draws a warning and" \
        "# would leave its delays as they are, so the file stops instead." \
        "foreach edgestrike_cell [list $patterns] \{" \
        "    if \{!\[llength \[get_lib_cells -quiet \$edgestrike_cell\]\]\} \{" \
        "        error \"lib cell \$edgestrike_cell not found; read [file tail $library_file] first\"" \
        "    \}" \
        "\}" \
        ""
    if {$above} {
        lappend lines "# A hit can more than double the delay. OpenSTA warns (469) above 2.0," \
            "# and the warning is held off for these lines only." \
            "suppress_msg 469"
    }
    lappend lines {*}[lrange $body 0 end-1]
    if {$above} {
        lappend lines "unsuppress_msg 469"
    }
    ed::util::writefile $path [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Both derate files of a charge
# ----------------------------------------------------------------------------
# Writes STEM_late.tcl for the project's library and STEM_late_kit.tcl for
# the kit's library into DIR, from the points at CHARGE, and returns both paths
proc ed::derate::files {dir stem charge points project_lib kit_lib run} {
    set what "derate files $stem"
    usable $points $what

    # Every point at the charge goes on to factors, which names a cell or
    # edge left with no usable point
    set chosen {}
    foreach point $points {
        if {[ed::lut::same [dict get $point charge] $charge]} {
            lappend chosen $point
        }
    }
    set kept [usable $chosen $what]
    if {![llength $kept]} {
        ed::util::fail [format "%s: no usable point at %g fC" $what [expr {$charge * 1e15}]]
    }
    set loads [lsort -unique -real [lmap point $chosen {ed::sweep::canonical [dict get $point load]}]]
    if {[llength $loads] != 1} {
        ed::util::fail "$what: the points have [llength $loads] loads ([join $loads {, }]), and one file takes one"
    }
    set load [lindex $loads 0]

    set paths {}
    foreach {library suffix} [list $project_lib _late.tcl $kit_lib _late_kit.tcl] {
        set name [libname $library]
        set tables [dict create]
        foreach cell [lsort -unique [lmap point $kept {dict get $point cell}]] {
            set slews {}
            foreach point $kept {
                if {[dict get $point cell] eq $cell} {
                    lappend slews [ed::sweep::canonical [dict get $point clock_slew]]
                }
            }
            set slews [lsort -unique -real $slews]
            dict set tables $cell [dict create load $load delays [delays $library $cell $slews $load]]
        }
        set path [file join $dir $stem$suffix]
        write $path $library $name [factors $chosen $tables] $run $charge
        lappend paths $path
    }
    return $paths
}

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
# Derated against struck delay at each usable point of CELL, one dict per
# point with covered 1 when the derated delay is not below the struck one
proc ed::derate::check {library derate cell points} {
    set what "derate check of $cell"
    if {![file isfile $derate]} {
        ed::util::fail "$what: derate file $derate does not exist"
    }
    set mine {}
    foreach point [usable $points $what] {
        if {[dict get $point cell] eq $cell} {
            lappend mine $point
        }
    }
    if {![llength $mine]} {
        ed::util::fail "$what: no usable point of the cell"
    }

    # One OpenSTA run per load
    set groups [dict create]
    foreach point $mine {
        dict lappend groups [ed::sweep::key [dict get $point load]] $point
    }
    set result {}
    dict for {key group} $groups {
        set slews [lsort -unique -real [lmap point $group {ed::sweep::canonical [dict get $point clock_slew]}]]
        set derated [delays $library $cell $slews [dict get [lindex $group 0] load] $derate]
        foreach point $group {
            set edge [qedge $point]
            set delay [lookup $derated [dict get $point clock_slew] $edge $what]
            set struck [dict get $point reference]
            set entry [dict create]
            foreach name {arc edge clock_slew data_slew load} {
                dict set entry $name [dict get $point $name]
            }
            lappend result [dict create entry $entry q $edge tskew [dict get $point tskew] \
                diff [dict get $point diff] struck $struck derated $delay covered [expr {$delay >= $struck}]]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Path through the cell
# ----------------------------------------------------------------------------
# Late path from CELL to the port q in LIBRARY without and with DERATE,
# through sta/hit_timing.tcl. Returns the arrivals and slacks in seconds
# and OpenSTA's report. Slew, load, period and output delay are SI.
proc ed::derate::path {library derate cell slew load period output_delay} {
    set what "path timing of $cell in [file tail $library]"
    foreach {file kind} [list $library library $derate "derate file"] {
        if {![file isfile $file]} {
            ed::util::fail "$what: $kind $file does not exist"
        }
    }
    set folder [scratch]
    set verilog [netlist [file join $folder flop.v] $cell]
    set settings [dict create LIBS $library VERILOG $verilog TOP flop DERATE $derate \
        SLEW [format %.9g [expr {$slew * 1e9}]] LOAD [format %.9g [expr {$load * 1e12}]] \
        PERIOD [format %.9g [expr {$period * 1e9}]] OUTPUT_DELAY [format %.9g [expr {$output_delay * 1e9}]]]
    try {
        set output [sta [file join $::ed::root sta hit_timing.tcl] $settings $what]
    } finally {
        file delete -force $folder
    }

    set result [dict create report $output]
    foreach {figure key} {arrival arrival slack slack} {
        set number {(-?[0-9.]+)}
        if {![regexp -line "^sta: path q $figure $number ns plain, $number ns derated\$" $output -> plain derated]} {
            ed::util::fail "$what: OpenSTA printed no $figure line"
        }
        dict set result $key [dict create plain [expr {$plain * 1e-9}] derated [expr {$derated * 1e-9}]]
    }
    return $result
}
