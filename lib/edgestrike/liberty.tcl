# ----------------------------------------------------------------------------
# liberty.tcl  Liberty library writer for measured cell results
# ----------------------------------------------------------------------------
namespace eval ed::liberty {
    variable variants   {nohit}
    variable kinds      {plain extracted}
    variable units      {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit}
    variable thresholds {
        input_threshold_pct_rise      input_threshold_pct_fall
        output_threshold_pct_rise     output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable nominal    {slew_derate_from_library nom_process nom_temperature nom_voltage}
    variable tables     {cell_rise cell_fall rise_transition fall_transition}
    variable checks     {setup_rising hold_rising}
    variable senses     {positive_unate negative_unate non_unate}
    variable edges      {rising_edge falling_edge}
    variable groups     {ff latch}
    variable formats    {time %.6f cap %.7f power %.9f energy %.7f}
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc ed::write_liberty {dir args} {
    set options [ed::util::options $args {variant nohit cells {} run {} leave {}} ed::write_liberty]
    set variant [ed::liberty::variant [dict get $options variant]]
    set kit     [ed::util::state kit]
    set loaded  [ed::util::state cells]
    set results [ed::util::state results]

    # Cells to write
    set names [dict get $options cells]
    if {![llength $names]} {
        set names [dict keys $loaded]
    }
    set cells {}
    foreach name $names {
        set short [ed::util::shortname $name]
        if {![dict exists $loaded $short]} {
            ed::util::fail "ed::write_liberty: cell '$name' is not loaded; loaded: [join [lsort [dict keys $loaded]] {, }]"
        }
        dict set cells $short [dict get $loaded $short]
    }

    # Cells left out, each with its reason
    set leave {}
    if {[llength [dict get $options leave]] % 2} {
        ed::util::fail "ed::write_liberty: -leave takes cell and reason pairs, got '[dict get $options leave]'"
    }
    dict for {name reason} [dict get $options leave] {
        set short [ed::util::shortname $name]
        if {![dict exists $cells $short]} {
            ed::util::fail "ed::write_liberty: cell '$name' to leave out is not among those written: [join [lsort [dict keys $cells]] {, }]"
        }
        if {[string trim $reason] eq ""} {
            ed::util::fail "ed::write_liberty: cell '$name' is left out with no reason"
        }
        dict set leave $short $reason
    }

    set run [dict get $options run]
    if {$run eq ""} {
        set run [ed::liberty::runs $cells $results]
    }

    # Under a hit the constraint tables are the worst over t_skew at the
    # variant's charge, and the header lists how each entry was taken
    set notes {}
    if {$variant ne "nohit"} {
        set charge [ed::liberty::charge $variant]
        if {[catch {ed::util::state worst}]} {
            if {[catch {ed::util::state setu}] && ![catch {ed::util::state results}]} {
                ed::util::unbuilt "ed::write_liberty -variant $variant: the session holds no hit sweep, because the hit part of ed::contour" \
                    scope:cmd:contour_hit "run ed::sweep CELL and ed::worst::sweep CELL -charge Q first"
            }
            ed::util::fail "ed::write_liberty -variant $variant: no worst_q sweep in the session; run ed::worst::sweep CELL -charge Q first"
        }
        dict for {short cell} $cells {
            set full [dict get $cell name]
            set found [ed::worst::tables $full $charge]
            if {[llength [dict get $found empty]] && ![dict exists $leave $short]} {
                ed::util::fail "ed::write_liberty -variant $variant: $full has no worst value at [join [ed::worst::leaves \
                    [dict replace $found unbounded {}]] {; }], so it must be left out with -leave"
            }
            set result [ed::liberty::result $results $cell]
            dict set result constraint [dict get $found constraint]
            dict set results $full $result
            if {![dict exists $leave $short]} {
                lappend notes {*}[ed::worst::notes $full $found]
            }
        }
    }

    # The whole text is built before the file is touched, so a failure keeps the old file
    set text [ed::liberty::text $kit $cells $results $variant $run [ed::liberty::tau] $leave $notes]
    set path [file join $dir [ed::liberty::filename $kit $cells $variant]]
    ed::util::writefile $path $text
    return $path
}

# ----------------------------------------------------------------------------
# Names and session values
# ----------------------------------------------------------------------------

# The variant's name, with the charge of worst_q=Q in fC
proc ed::liberty::variant {word} {
    variable variants
    if {[regexp {^worst_q=(.+)$} $word -> charge]} {
        if {[catch {ed::util::quantity $charge charge "worst_q charge"} value] || $value <= 0} {
            ed::util::fail "Liberty variant '$word': the charge '$charge' is not a positive charge such as 10f"
        }
        return [format "worst_q=%gf" [expr {$value * 1e15}]]
    }
    if {$word ni $variants} {
        ed::util::fail "Liberty variant '$word' is neither [join $variants {, }] nor worst_q=Q (for example worst_q=10f)"
    }
    return $word
}

# Charge of a worst_q variant in coulombs
proc ed::liberty::charge {variant} {
    if {![regexp {^worst_q=(.+)f$} [variant $variant] -> femto]} {
        ed::util::fail "Liberty variant '$variant' has no charge"
    }
    return [ed::sweep::canonical [expr {$femto * 1e-15}]]
}

# Netlist kind shared by every cell of one library
proc ed::liberty::kind {cells} {
    variable kinds
    if {![dict size $cells]} {
        ed::util::fail "no cells to write"
    }
    set found {}
    dict for {short cell} $cells {
        if {![dict exists $cell kind]} {
            ed::util::fail "cell $short has no netlist kind"
        }
        set kind [ed::util::oneof [dict get $cell kind] $kinds "netlist kind of $short"]
        dict lappend found $kind $short
    }
    if {[dict size $found] > 1} {
        set listing [lmap {kind names} $found {string cat $kind ": " [join $names {, }]}]
        ed::util::fail "cells of two netlist kinds in one library ([join $listing {; }]); write each kind on its own"
    }
    return [lindex [dict keys $found] 0]
}

proc ed::liberty::filename {kit cells variant} {
    if {![dict exists $kit stem]} {
        ed::util::fail "kit has no output stem"
    }
    set suffix [expr {[kind $cells] eq "extracted" ? "_rcx" : ""}]
    return "edgestrike_[dict get $kit stem]_[variant $variant]$suffix.lib"
}

# Run names recorded with the results of the cells written
proc ed::liberty::runs {cells results} {
    set runs {}
    dict for {short cell} $cells {
        set result [result $results $cell]
        if {[dict exists $result run] && [dict get $result run] ni $runs} {
            lappend runs [dict get $result run]
        }
    }
    if {![llength $runs]} {
        ed::util::fail "ed::write_liberty: no run is named; give -run or a run in the results"
    }
    return [join $runs {; }]
}

# Hit time constant of the session strike, or the source study's figure without one
proc ed::liberty::tau {} {
    if {[catch {ed::util::state strike} strike] || ![dict exists $strike tau]} {
        return 90e-12
    }
    return [dict get $strike tau]
}

proc ed::liberty::result {results cell} {
    set name [key $cell name cell]
    if {![dict exists $results $name]} {
        ed::util::fail "cell $name has no result"
    }
    return [dict get $results $name]
}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

proc ed::liberty::figure {value scale quantity} {
    variable formats
    set text [format [dict get $formats $quantity] [expr {$value / $scale}]]
    if {[regexp {^-0\.0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc ed::liberty::quoted {items} {
    return "\"[join $items {, }]\""
}

# Index axis in SI, strictly increasing
proc ed::liberty::axis {values where} {
    if {[catch {llength $values} count] || $count < 1} {
        ed::util::fail "$where: the index is empty"
    }
    set previous {}
    set position 0
    foreach value $values {
        if {![ed::interp::isnumber $value]} {
            ed::util::fail "$where: entry $position '$value' is not a number"
        }
        if {$previous ne "" && $value <= $previous} {
            ed::util::fail "$where: entry $position ($value) does not increase on $previous"
        }
        set previous $value
        incr position
    }
    return $values
}

# Table rows against their indexes; no entry is ever filled in
proc ed::liberty::rows {rows index1 index2 where} {
    if {[catch {llength $rows} count]} {
        ed::util::fail "$where: the rows are not a list"
    }
    if {$count != [llength $index1]} {
        ed::util::fail "$where: $count rows for [llength $index1] index_1 values"
    }
    set row 0
    foreach values $rows {
        if {[catch {llength $values} length]} {
            ed::util::fail "$where: row $row is not a list"
        }
        if {$length != [llength $index2]} {
            ed::util::fail "$where: row $row has $length entries for [llength $index2] index_2 values"
        }
        numbers $values "$where: row $row, "
        incr row
    }
    return $rows
}

# Values of a table with one index
proc ed::liberty::line {values index where} {
    if {[catch {llength $values} length]} {
        ed::util::fail "$where: the values are not a list"
    }
    if {$length != [llength $index]} {
        ed::util::fail "$where: $length entries for [llength $index] index_1 values"
    }
    numbers $values "$where: "
    return $values
}

# Joules in one energy unit: the voltage unit squared times the capacitance unit
proc ed::liberty::energyscale {kit capscale} {
    return [expr {$capscale * [voltscale $kit] ** 2}]
}

# Volts in one voltage_unit of the kit header
proc ed::liberty::voltscale {kit} {
    set unit [key [key [dict get $kit header] attributes "kit header"] voltage_unit "kit header"]
    set scale [ed::util::unit $unit {mv 1e-3 v 1.0}]
    if {$scale eq ""} {
        ed::util::fail "kit header voltage_unit '$unit' is not a number of V or mV"
    }
    return $scale
}

# Every entry a plain number; PREFIX leads the message naming one that is not
proc ed::liberty::numbers {values prefix} {
    set entry 0
    foreach value $values {
        if {![ed::interp::isnumber $value]} {
            ed::util::fail "${prefix}entry $entry '$value' is not a number"
        }
        incr entry
    }
}

proc ed::liberty::key {dictionary key where} {
    if {![dict exists $dictionary $key]} {
        ed::util::fail "$where: no $key"
    }
    return [dict get $dictionary $key]
}

# Header attribute that must be a plain number
proc ed::liberty::attribute {attributes name} {
    if {![dict exists $attributes $name]} {
        ed::util::fail "kit header has no $name"
    }
    set value [dict get $attributes $name]
    if {![ed::interp::isnumber $value]} {
        ed::util::fail "kit header $name '$value' is not a number"
    }
    return $value
}

# One comment per line of text
proc ed::liberty::comment {text indent} {
    if {[string first */ $text] >= 0} {
        ed::util::fail "comment text may not contain '*/': $text"
    }
    set lines {}
    foreach line [split [string trim $text] \n] {
        lappend lines "$indent/* [string trim $line] */"
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

proc ed::liberty::template {family count1 count2} {
    if {$family eq "delay"} {
        return del_1_${count1}_$count2
    }
    if {$family eq "pulse"} {
        return width_$count1
    }
    if {$family eq "energy"} {
        return [expr {$count2 ? "energy_${count1}_$count2" : "energy_$count1"}]
    }
    return vio_${count1}_$count2
}

# Lines of one table group, converted to Liberty units
proc ed::liberty::table {name template index1 index2 rows quantities scales indent} {
    lassign $quantities quantity1 quantity2 quantity
    lassign $scales scale1 scale2 scale
    set lines [list "$indent$name (\"$template\") \{"]
    lappend lines "$indent    index_1([quoted [lmap value $index1 {figure $value $scale1 $quantity1}]]);"
    lappend lines "$indent    index_2([quoted [lmap value $index2 {figure $value $scale2 $quantity2}]]);"
    set quotedrows [lmap row $rows {quoted [lmap value $row {figure $value $scale $quantity}]}]
    lappend lines {*}[values $quotedrows "$indent    "]
    lappend lines "$indent\}"
    return $lines
}

# Lines of a table group with one index
proc ed::liberty::line_table {name template index values quantities scales indent} {
    lassign $quantities quantity1 quantity
    lassign $scales scale1 scale
    return [list "$indent$name (\"$template\") \{" \
        "$indent    index_1([quoted [lmap value $index {figure $value $scale1 $quantity1}]]);" \
        "$indent    values([quoted [lmap value $values {figure $value $scale $quantity}]]);" \
        "$indent\}"]
}

# A values() attribute, one quoted row a line with backslash continuations
proc ed::liberty::values {quotedrows indent} {
    set lines {}
    set last [expr {[llength $quotedrows] - 1}]
    set position 0
    foreach row $quotedrows {
        set head [expr {$position == 0 ? "${indent}values(" : "$indent    "}]
        set tail [expr {$position == $last ? ");" : ", \\"}]
        lappend lines "$head$row$tail"
        incr position
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Cell checks
# ----------------------------------------------------------------------------

# Validated delay and constraint results of one cell, with the pins they name
proc ed::liberty::measured {cell result} {
    set name [dict get $cell name]
    set pins [key [dict get $cell table] pins "role table of $name"]
    set delay      [delay_result $name $pins $result]
    set constraint [constraint_result $cell $pins $result]
    set pulse      [pulse_result $name $pins $result]
    set leakage    [leakage_result $name $result]
    set inputs     [energy_result $name $pins $result]
    return [list $delay $constraint $pulse $leakage $inputs]
}

# Delay arcs
proc ed::liberty::delay_result {name pins result} {
    variable tables
    variable senses
    variable edges
    set delay [key $result delay "cell $name"]
    if {![dict size $delay]} {
        ed::util::fail "cell $name: no delay result"
    }
    dict for {related outputs} $delay {
        pin $pins $related input "cell $name, delay arc from $related"
        dict for {output arc} $outputs {
            set where "cell $name, delay arc $related to $output"
            pin $pins $output output $where
            ed::util::oneof [key $arc sense $where] $senses "timing_sense of $related to $output in $name"
            ed::util::oneof [key $arc type $where] $edges "timing_type of $related to $output in $name"
            set index1 [axis [key $arc index_1 $where] "$where, index_1"]
            set index2 [axis [key $arc index_2 $where] "$where, index_2"]
            foreach table $tables {
                rows [key $arc $table $where] $index1 $index2 "$where, $table"
            }
            if {[dict exists $arc rise_power] || [dict exists $arc fall_power]} {
                foreach table {rise_power fall_power} {
                    rows [key $arc $table $where] $index1 $index2 "$where, $table"
                }
            }
        }
    }
    return $delay
}

# Setup and hold arcs, on every pin the role table constrains
proc ed::liberty::constraint_result {cell pins result} {
    variable checks
    set name [dict get $cell name]
    set constraint [key $result constraint "cell $name"]
    set constrained [dict keys $constraint]
    if {[dict exists $cell table constrained]} {
        set constrained [dict get $cell table constrained]
    }
    if {![llength $constrained]} {
        ed::util::fail "cell $name: no constraint result"
    }
    foreach pin $constrained {
        if {![dict exists $constraint $pin]} {
            ed::util::fail "cell $name: no constraint result for pin $pin"
        }
    }

    dict for {pin arcs} $constraint {
        pin $pins $pin input "cell $name, constraint on $pin"
        foreach check $checks {
            if {![dict exists $arcs $check]} {
                ed::util::fail "cell $name, pin $pin: no $check result"
            }
        }
        dict for {check arc} $arcs {
            ed::util::oneof $check $checks "constraint type on $pin of $name"
            set where "cell $name, $check of $pin"
            pin $pins [key $arc related $where] input $where
            set index1 [axis [key $arc index_1 $where] "$where, index_1"]
            set index2 [axis [key $arc index_2 $where] "$where, index_2"]
            foreach table {rise_constraint fall_constraint} {
                rows [key $arc $table $where] $index1 $index2 "$where, $table"
            }
        }
    }
    return $constraint
}

# Minimum pulse width, on clock pins only
proc ed::liberty::pulse_result {name pins result} {
    set pulse {}
    if {[dict exists $result pulse]} {
        set pulse [dict get $result pulse]
        set criterion [string trim [key $result pulse_criterion "cell $name"]]
        if {$criterion eq ""} {
            ed::util::fail "cell $name: the pulse width criterion is empty"
        }
    }
    dict for {pin arc} $pulse {
        set where "cell $name, pulse width of $pin"
        pin $pins $pin input $where
        if {![dict exists $pins $pin clock] || ![dict get $pins $pin clock]} {
            ed::util::fail "$where: $pin is not a clock pin"
        }
        set index1 [axis [key $arc index_1 $where] "$where, index_1"]
        foreach table {rise_constraint fall_constraint} {
            line [key $arc $table $where] $index1 "$where, $table"
        }
    }
    return $pulse
}

# Leakage of held states, each a positive power
proc ed::liberty::leakage_result {name result} {
    set leakage {}
    if {[dict exists $result leakage]} {
        set leakage [dict get $result leakage]
        if {![dict size $leakage]} {
            ed::util::fail "cell $name: the leakage result holds no state"
        }
    }
    dict for {when power} $leakage {
        if {[string trim $when] eq ""} {
            ed::util::fail "cell $name: a leakage state has an empty when"
        }
        if {![ed::interp::isnumber $power] || $power <= 0} {
            ed::util::fail "cell $name, leakage at $when: '$power' is not a positive number"
        }
    }
    return $leakage
}

# Internal energy of input edges, by slew
proc ed::liberty::energy_result {name pins result} {
    set inputs {}
    if {![dict exists $result pins]} {
        return $inputs
    }
    dict for {pin entry} [dict get $result pins] {
        if {![dict exists $entry energy]} {
            continue
        }
        set where "cell $name, energy of $pin"
        pin $pins $pin input $where
        set arc [dict get $entry energy]
        set index1 [axis [key $arc index_1 $where] "$where, index_1"]
        foreach table {rise_power fall_power} {
            line [key $arc $table $where] $index1 "$where, $table"
        }
        dict set inputs $pin $arc
    }
    return $inputs
}

proc ed::liberty::pin {pins pin direction where} {
    if {![dict exists $pins $pin]} {
        ed::util::fail "$where: '$pin' is not a pin of the cell; pins: [join [dict keys $pins] {, }]"
    }
    set actual [key [dict get $pins $pin] direction "$where, pin $pin"]
    if {$actual ne $direction} {
        ed::util::fail "$where: pin $pin is an $actual, not an $direction"
    }
    return $pin
}

# Greatest value of a list of SI axes
proc ed::liberty::greatest {axes} {
    set top {}
    foreach axis $axes {
        foreach value $axis {
            if {$top eq "" || $value > $top} {
                set top $value
            }
        }
    }
    return $top
}

proc ed::liberty::area {kit cell} {
    set table [dict get $cell table]
    if {[dict exists $table area]} {
        set area [dict get $table area]
    } elseif {[llength [info commands ::ed::kit::area]]} {
        set area [ed::kit::area $kit [dict get $cell name]]
    } else {
        ed::util::fail "cell [dict get $cell name]: no area, as ed::kit::area is not loaded and the role table gives none"
    }
    if {![ed::interp::isnumber $area] || $area <= 0} {
        ed::util::fail "cell [dict get $cell name]: area '$area' is not a positive number"
    }
    return $area
}

# ----------------------------------------------------------------------------
# Library text
# ----------------------------------------------------------------------------

proc ed::liberty::text {kit cells results variant run {tau 90e-12} {leave {}} {notes {}}} {
    set variant [variant $variant]
    set library [file rootname [filename $kit $cells $variant]]
    set kind [kind $cells]
    set header [key $kit header kit]
    set attributes [key $header attributes "kit header"]
    set timescale [key $header time_scale "kit header"]
    set capscale [key $header cap_scale "kit header"]
    foreach scale [list $timescale $capscale] {
        if {![ed::interp::isnumber $scale] || $scale <= 0} {
            ed::util::fail "kit header scale '$scale' is not a positive number"
        }
    }
    if {[string trim $run] eq ""} {
        ed::util::fail "no run is named for the library header"
    }
    if {![llength [info commands ::ed::strike::borrowed]]} {
        ed::util::fail "ed::strike::borrowed is not loaded, so the header cannot state the borrowed tau"
    }

    # Results of every cell written, checked before any text is made
    set order {}
    foreach short [lsort [dict keys $cells]] {
        if {![dict exists $leave $short]} {
            lappend order $short
        }
    }
    lassign [measures $cells $results $order $kind] measures criteria netlists

    # Supplies and driver waveform
    set voltages {}
    if {[dict exists $header voltage_map]} {
        set voltages [dict get $header voltage_map]
    }
    set waveform {}
    if {[dict exists $header driver_waveform]} {
        set waveform [dict get $header driver_waveform]
    }

    # Comments, library attributes, templates and cells
    set lines [header_comments $cells $variant $run $kind $netlists $criteria $tau $leave $notes]
    lappend lines {*}[header $library $header $attributes $voltages]
    lappend lines {*}[templates $measures]

    foreach short $order {
        set cell [dict get $cells $short]
        lappend lines ""
        lappend lines {*}[cell $kit $cell [dict get $results [dict get $cell name]] \
            [dict get $measures $short] $waveform $voltages $timescale $capscale]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Checked measures of the cells in ORDER, their criteria and their netlist files
proc ed::liberty::measures {cells results order kind} {
    set measures {}
    set criteria {}
    set netlists {}
    foreach short $order {
        set cell [dict get $cells $short]
        set name [key $cell name "cell $short"]
        set result [result $results $cell]
        set resultkind [key $result kind "result of $name"]
        if {$resultkind ne $kind} {
            ed::util::fail "result of $name is for the $resultkind netlist, but the cell is $kind"
        }
        set criterion [string trim [key $result criterion "result of $name"]]
        if {$criterion eq ""} {
            ed::util::fail "result of $name: the criterion is empty"
        }
        dict lappend criteria $criterion $name
        if {[dict exists $cell netlist]} {
            set tail [file tail [dict get $cell netlist]]
            if {$tail ni $netlists} {
                lappend netlists $tail
            }
        }
        dict set measures $short [measured $cell $result]
    }
    return [list $measures $criteria $netlists]
}

# Comments ahead of the library group
proc ed::liberty::header_comments {cells variant run kind netlists criteria tau leave {notes {}}} {
    set lines {}
    lappend lines {*}[comment "Made by edgestrike from its own ngspice runs." ""]
    lappend lines {*}[comment "Run: $run" ""]
    set netlist "Netlist: $kind"
    if {[llength $netlists]} {
        append netlist " ([join $netlists {, }])"
    }
    lappend lines {*}[comment $netlist ""]
    if {[dict size $criteria] == 1} {
        lappend lines {*}[comment "Criterion: [lindex [dict keys $criteria] 0]" ""]
    } else {
        dict for {criterion names} $criteria {
            lappend lines {*}[comment "Criterion for [join $names {, }]: $criterion" ""]
        }
    }
    lappend lines {*}[comment [ed::strike::borrowed $tau] ""]
    if {$variant eq "nohit"} {
        lappend lines {*}[comment "Delay and constraint tables are measured with no hit." ""]
    }
    foreach note $notes {
        lappend lines {*}[comment $note ""]
    }
    foreach short [lsort [dict keys $leave]] {
        lappend lines {*}[comment "Left out: [key [dict get $cells $short] name "cell $short"], [dict get $leave $short]" ""]
    }
    return $lines
}

# Opening of the library group, up to and including the driver waveform
proc ed::liberty::header {library header attributes voltages} {
    variable units
    variable thresholds
    variable nominal

    # Library attributes
    set lines [list "library (\"$library\") \{"]
    if {[dict exists $attributes driver_model]} {
        lappend lines "    define(driver_model, library, string);"
    }
    lappend lines "    technology (\"cmos\");"
    lappend lines "    delay_model : \"table_lookup\";"
    foreach unit $units {
        lappend lines "    $unit : \"[key $attributes $unit {kit header}]\";"
    }
    lassign [key $header capacitive_load_unit "kit header"] capvalue capunit
    lappend lines "    capacitive_load_unit ($capvalue, \"$capunit\");"
    foreach name [concat $thresholds $nominal] {
        lappend lines "    $name : [attribute $attributes $name];"
    }

    # Operating conditions and supplies
    set conditions [key $header operating_conditions "kit header"]
    set condition [key $conditions name "kit operating_conditions"]
    lappend lines "    operating_conditions (\"$condition\") \{"
    foreach name {voltage process temperature} {
        lappend lines "        $name : [key $conditions $name {kit operating_conditions}];"
    }
    if {[dict exists $conditions tree_type]} {
        lappend lines "        tree_type : \"[dict get $conditions tree_type]\";"
    }
    lappend lines "    \}"
    lappend lines "    default_operating_conditions : \"$condition\";"
    dict for {supply voltage} $voltages {
        lappend lines "    voltage_map (\"$supply\", $voltage);"
    }

    # Driver waveform
    if {[dict exists $attributes driver_model]} {
        lappend lines "    driver_model : \"[dict get $attributes driver_model]\";"
    }
    if {[dict exists $header driver_waveform]} {
        lappend lines {*}[waveform [dict get $header driver_waveform]]
    }
    return $lines
}

# Templates for every table shape written
proc ed::liberty::templates {measures} {
    set templates {}
    dict for {short measure} $measures {
        lassign $measure delay constraint pulse leakage inputs
        dict for {related outputs} $delay {
            dict for {output arc} $outputs {
                set index1 [dict get $arc index_1]
                set index2 [dict get $arc index_2]
                dict set templates [template delay [llength $index1] [llength $index2]] \
                    [list input_net_transition total_output_net_capacitance [llength $index1] [llength $index2]]
                if {[dict exists $arc rise_power]} {
                    dict set templates [template energy [llength $index1] [llength $index2]] \
                        [list input_transition_time total_output_net_capacitance [llength $index1] [llength $index2]]
                }
            }
        }
        dict for {pin arcs} $constraint {
            dict for {check arc} $arcs {
                set index1 [dict get $arc index_1]
                set index2 [dict get $arc index_2]
                dict set templates [template constraint [llength $index1] [llength $index2]] \
                    [list related_pin_transition constrained_pin_transition [llength $index1] [llength $index2]]
            }
        }
        dict for {pin arc} $pulse {
            set count [llength [dict get $arc index_1]]
            dict set templates [template pulse $count 0] [list related_pin_transition {} $count 0]
        }
        dict for {pin arc} $inputs {
            set count [llength [dict get $arc index_1]]
            dict set templates [template energy $count 0] [list input_transition_time {} $count 0]
        }
    }

    set lines {}
    foreach name [lsort -dictionary [dict keys $templates]] {
        lassign [dict get $templates $name] variable1 variable2 count1 count2
        set group [expr {$variable1 eq "input_transition_time" ? "power_lut_template" : "lu_table_template"}]
        lappend lines "    $group (\"$name\") \{"
        lappend lines "        variable_1 : \"$variable1\";"
        if {$variable2 ne ""} {
            lappend lines "        variable_2 : \"$variable2\";"
        }
        lappend lines "        index_1([placeholder $count1]);"
        if {$variable2 ne ""} {
            lappend lines "        index_2([placeholder $count2]);"
        }
        lappend lines "    \}"
    }
    return $lines
}

proc ed::liberty::placeholder {count} {
    set items {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend items $index
    }
    return [quoted $items]
}

# Kit driver waveform, numbers kept as the header gives them
proc ed::liberty::waveform {waveform} {
    set where "kit driver waveform"
    set template [key $waveform template $where]
    lassign [key $waveform variables $where] variable1 variable2
    set index1 [key $waveform index_1 $where]
    set index2 [key $waveform index_2 $where]
    set rows [key $waveform values $where]
    axis $index1 "$where, index_1"
    axis $index2 "$where, index_2"
    rows $rows $index1 $index2 "$where, values"

    set lines [list "    lu_table_template (\"$template\") \{"]
    lappend lines "        variable_1 : \"$variable1\";"
    lappend lines "        variable_2 : \"$variable2\";"
    lappend lines "        index_1([placeholder [llength $index1]]);"
    lappend lines "        index_2([placeholder [llength $index2]]);"
    lappend lines "    \}"
    lappend lines "    normalized_driver_waveform (\"$template\") \{"
    lappend lines "        index_1([quoted $index1]);"
    lappend lines "        index_2([quoted $index2]);"
    if {[dict exists $waveform name]} {
        lappend lines "        driver_waveform_name : \"[dict get $waveform name]\";"
    }
    lappend lines {*}[values [lmap row $rows {quoted $row}] "        "]
    lappend lines "    \}"
    return $lines
}

# ----------------------------------------------------------------------------
# Cell text
# ----------------------------------------------------------------------------

proc ed::liberty::cell {kit cell result measure waveform voltages timescale capscale} {
    lassign $measure delay constraint pulse leakage inputs
    set name [dict get $cell name]
    set table [dict get $cell table]
    set supplies [key $table supplies "role table of $name"]
    set group [key $table group "role table of $name"]

    set lines [list "    cell (\"$name\") \{"]
    lappend lines "        area : [format %.6f [area $kit $cell]];"
    if {[dict size $leakage]} {
        lappend lines {*}[leakage_group $kit $leakage]
    }
    if {[dict exists $waveform name]} {
        lappend lines "        driver_waveform_rise : \"[dict get $waveform name]\";"
        lappend lines "        driver_waveform_fall : \"[dict get $waveform name]\";"
    }

    # Supplies and state group
    dict for {supply entry} $supplies {
        lappend lines {*}[pg_pin_group $name $supply $entry $voltages]
    }
    lassign [primaries $name $supplies] power ground
    lappend lines {*}[state_group $name $group]

    # Signal pins in role table order
    set limits [limits $measure]
    foreach pin [dict keys [dict get $table pins]] {
        lappend lines {*}[pin_group $kit $cell $result $measure $limits $pin $power $ground $timescale $capscale]
    }
    lappend lines "    \}"
    return $lines
}

proc ed::liberty::pg_pin_group {name supply entry voltages} {
    set where "role table of $name, pg_pin $supply"
    set type [key $entry pg_type $where]
    set voltage $supply
    if {[dict exists $entry voltage_name]} {
        set voltage [dict get $entry voltage_name]
    }
    if {[dict size $voltages] && ![dict exists $voltages $voltage]} {
        ed::util::fail "$where: voltage '$voltage' is not in the kit's voltage_map; accepted: [join [dict keys $voltages] {, }]"
    }
    set lines [list "        pg_pin (\"$supply\") \{"]
    lappend lines "            pg_type : \"$type\";"
    lappend lines "            voltage_name : \"$voltage\";"
    if {[dict exists $entry related_bias_pin]} {
        lappend lines "            related_bias_pin : \"[dict get $entry related_bias_pin]\";"
    }
    lappend lines "        \}"
    return $lines
}

# First primary power and ground supplies, named by every signal pin
proc ed::liberty::primaries {name supplies} {
    set power {}
    set ground {}
    dict for {supply entry} $supplies {
        set type [dict get $entry pg_type]
        if {$type eq "primary_power" && $power eq ""} {
            set power $supply
        }
        if {$type eq "primary_ground" && $ground eq ""} {
            set ground $supply
        }
    }
    if {$power eq "" || $ground eq ""} {
        ed::util::fail "role table of $name needs a primary_power and a primary_ground supply"
    }
    return [list $power $ground]
}

# ff or latch group
proc ed::liberty::state_group {name group} {
    variable groups
    set kind [ed::util::oneof [key $group kind "group of $name"] $groups "state group of $name"]
    set names [key $group names "group of $name"]
    if {[llength $names] != 2} {
        ed::util::fail "group of $name: names must hold two variables, got '$names'"
    }
    set lines [list "        $kind (\"[lindex $names 0]\",\"[lindex $names 1]\") \{"]
    dict for {attribute value} $group {
        if {$attribute ni {kind names}} {
            lappend lines "            $attribute : \"$value\";"
        }
    }
    lappend lines "        \}"
    return $lines
}

# Slew and load limits taken from the table indexes
proc ed::liberty::limits {measure} {
    lassign $measure delay constraint pulse
    set slews {}
    set loads {}
    set everyslew {}
    dict for {related outputs} $delay {
        dict for {output arc} $outputs {
            dict lappend slews $related [dict get $arc index_1]
            dict lappend loads $output [dict get $arc index_2]
            lappend everyslew [dict get $arc index_1]
        }
    }
    dict for {pin arcs} $constraint {
        dict for {check arc} $arcs {
            dict lappend slews [dict get $arc related] [dict get $arc index_1]
            dict lappend slews $pin [dict get $arc index_2]
            lappend everyslew [dict get $arc index_1] [dict get $arc index_2]
        }
    }
    dict for {pin arc} $pulse {
        dict lappend slews $pin [dict get $arc index_1]
        lappend everyslew [dict get $arc index_1]
    }
    return [list $slews $loads $everyslew]
}

# ----------------------------------------------------------------------------
# Pin text
# ----------------------------------------------------------------------------

proc ed::liberty::pin_group {kit cell result measure limits pin power ground timescale capscale} {
    variable checks
    lassign $measure delay constraint pulse leakage inputs
    lassign $limits slews loads everyslew
    set name [dict get $cell name]
    set entry [dict get $cell table pins $pin]
    set direction [key $entry direction "role table of $name, pin $pin"]
    set where "cell $name, pin $pin"

    set lines [list "        pin (\"$pin\") \{"]
    lappend lines "            direction : \"$direction\";"
    if {[dict exists $entry clock] && [dict get $entry clock]} {
        lappend lines "            clock : \"true\";"
    }
    lappend lines "            related_power_pin : \"$power\";"
    lappend lines "            related_ground_pin : \"$ground\";"

    # Capacitance, slew limit and input energy
    if {$direction eq "input"} {
        set capacitances {}
        if {[dict exists $result pins]} {
            set capacitances [dict get $result pins]
        }
        if {![dict exists $capacitances $pin]} {
            ed::util::fail "$where: no capacitance result"
        }
        foreach attribute {capacitance rise_capacitance fall_capacitance} {
            set value [key [dict get $capacitances $pin] $attribute $where]
            if {![ed::interp::isnumber $value]} {
                ed::util::fail "$where, $attribute: '$value' is not a number"
            }
            lappend lines "            $attribute : [figure $value $capscale cap];"
        }
        set limit [greatest [expr {[dict exists $slews $pin] ? [dict get $slews $pin] : $everyslew}]]
        lappend lines "            max_transition : [figure $limit $timescale time];"
        if {[dict exists $inputs $pin]} {
            lappend lines {*}[power_group $kit [dict get $inputs $pin] {} $timescale $capscale]
        }
    }

    # Function, load limit, delay and output energy
    if {$direction eq "output"} {
        if {[dict exists $entry function]} {
            lappend lines "            function : \"[dict get $entry function]\";"
        }
        if {![dict exists $loads $pin]} {
            ed::util::fail "$where: no delay result"
        }
        lappend lines "            max_capacitance : [figure [greatest [dict get $loads $pin]] $capscale cap];"
        dict for {related outputs} $delay {
            if {![dict exists $outputs $pin]} {
                continue
            }
            set arc [dict get $outputs $pin]
            lappend lines {*}[timing_group $arc $related $timescale $capscale]
            if {[dict exists $arc rise_power]} {
                lappend lines {*}[power_group $kit $arc $related $timescale $capscale]
            }
        }
    }

    # Pulse width and constraints checked on this pin
    if {[dict exists $pulse $pin]} {
        set criterion [string trim [dict get $result pulse_criterion]]
        lappend lines {*}[pulse_group [dict get $pulse $pin] $pin $criterion $timescale]
    }
    if {[dict exists $constraint $pin]} {
        set criterion [string trim [dict get $result criterion]]
        foreach check $checks {
            lappend lines {*}[constraint_group [dict get $constraint $pin $check] $check $criterion $timescale]
        }
    }
    lappend lines "        \}"
    return $lines
}

# ----------------------------------------------------------------------------
# Timing text
# ----------------------------------------------------------------------------

# Clock-to-output delay and transition
proc ed::liberty::timing_group {arc related timescale capscale} {
    variable tables
    set index1 [dict get $arc index_1]
    set index2 [dict get $arc index_2]
    set template [template delay [llength $index1] [llength $index2]]
    set lines [list "            timing () \{"]
    lappend lines "                related_pin : \"$related\";"
    lappend lines "                timing_sense : \"[dict get $arc sense]\";"
    lappend lines "                timing_type : \"[dict get $arc type]\";"
    foreach tablekind $tables {
        lappend lines {*}[table $tablekind $template $index1 $index2 [dict get $arc $tablekind] \
            {time cap time} [list $timescale $capscale $timescale] "                "]
    }
    lappend lines "            \}"
    return $lines
}

# Setup or hold check against the related clock
proc ed::liberty::constraint_group {arc check criterion timescale} {
    set index1 [dict get $arc index_1]
    set index2 [dict get $arc index_2]
    set template [template constraint [llength $index1] [llength $index2]]
    set lines [list "            timing () \{"]
    lappend lines {*}[comment "Criterion: $criterion" "                "]
    lappend lines "                related_pin : \"[dict get $arc related]\";"
    lappend lines "                timing_type : \"$check\";"
    foreach tablekind {rise_constraint fall_constraint} {
        lappend lines {*}[table $tablekind $template $index1 $index2 [dict get $arc $tablekind] \
            {time time time} [list $timescale $timescale $timescale] "                "]
    }
    lappend lines "            \}"
    return $lines
}

# Minimum pulse width of a clock pin
proc ed::liberty::pulse_group {arc pin criterion timescale} {
    set index1 [dict get $arc index_1]
    set template [template pulse [llength $index1] 0]
    set lines [list "            timing () \{"]
    lappend lines {*}[comment "Criterion: $criterion" "                "]
    lappend lines "                related_pin : \"$pin\";"
    lappend lines "                timing_type : \"min_pulse_width\";"
    foreach tablekind {rise_constraint fall_constraint} {
        lappend lines {*}[line_table $tablekind $template $index1 [dict get $arc $tablekind] \
            {time time} [list $timescale $timescale] "                "]
    }
    lappend lines "            \}"
    return $lines
}

# ----------------------------------------------------------------------------
# Power text
# ----------------------------------------------------------------------------

# Internal energy in the energy unit, voltage squared times capacitance. An
# input pin has no related pin and its tables are indexed by slew alone.
proc ed::liberty::power_group {kit arc related timescale capscale} {
    set energyscale [energyscale $kit $capscale]
    set index1 [dict get $arc index_1]
    set lines [list "            internal_power () \{"]
    if {$related eq ""} {
        set template [template energy [llength $index1] 0]
        foreach tablekind {rise_power fall_power} {
            lappend lines {*}[line_table $tablekind $template $index1 [dict get $arc $tablekind] \
                {time energy} [list $timescale $energyscale] "                "]
        }
    } else {
        set index2 [dict get $arc index_2]
        set template [template energy [llength $index1] [llength $index2]]
        lappend lines "                related_pin : \"$related\";"
        foreach tablekind {rise_power fall_power} {
            lappend lines {*}[table $tablekind $template $index1 $index2 [dict get $arc $tablekind] \
                {time cap energy} [list $timescale $capscale $energyscale] "                "]
        }
    }
    lappend lines "            \}"
    return $lines
}

# Leakage by state, and its mean over the states as the cell's figure
proc ed::liberty::leakage_group {kit leakage} {
    set powerscale [key [dict get $kit header] power_scale "kit header (leakage_power_unit)"]
    set lines {}
    dict for {when power} $leakage {
        lappend lines "        leakage_power () \{"
        lappend lines "            value : [figure $power $powerscale power];"
        lappend lines "            when : \"$when\";"
        lappend lines "        \}"
    }
    set mean [expr {[tcl::mathop::+ {*}[dict values $leakage]] / [dict size $leakage]}]
    lappend lines "        cell_leakage_power : [figure $mean $powerscale power];"
    return $lines
}

# ----------------------------------------------------------------------------
# Reading back
# ----------------------------------------------------------------------------

# Tables of a written library as {cell {pin {timing_type {table {index_1
# index_2 values}}}}}, in the file's own units. Only what the writer emits is
# understood: one timing group per timing_type and pin.
proc ed::liberty::tables {path} {
    if {![file exists $path]} {
        ed::util::fail "Liberty file $path does not exist"
    }
    set text [ed::util::readfile $path]
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text {} text
    set result [dict create]
    set stack {}
    set group {}
    set timing {}
    set pending {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(\w+)\s*\((.*)\)\s*\{$} $line -> kind name]} {
            lappend stack [list $kind [string trim $name " \""]]
            set group [dict create]
            if {$kind eq "timing"} {
                set timing [dict create]
                set pending {}
            }
            continue
        }
        if {$line eq "\}"} {
            if {![llength $stack]} {
                ed::util::fail "Liberty file $path has an unbalanced '\}'"
            }
            lassign [lindex $stack end] kind name
            set stack [lrange $stack 0 end-1]
            if {$kind in {rise_constraint fall_constraint cell_rise cell_fall rise_transition fall_transition}} {
                set cell [lindex [lsearch -inline -index 0 $stack cell] 1]
                set pin  [lindex [lsearch -inline -index 0 $stack pin] 1]
                lappend pending [list $cell $pin $kind $group]
            } elseif {$kind eq "timing"} {
                foreach item $pending {
                    lassign $item cell pin table values
                    if {![dict exists $timing timing_type]} {
                        ed::util::fail "Liberty file $path: a timing group of $cell/$pin has no timing_type"
                    }
                    if {[dict exists $timing related_pin]} {
                        dict set values related_pin [dict get $timing related_pin]
                    }
                    dict set result $cell $pin [dict get $timing timing_type] $table $values
                }
                set pending {}
                set timing {}
            }
            set group [dict create]
            continue
        }
        if {[regexp {^(index_1|index_2|values)\s*\((.*)\)\s*;$} $line -> key body]} {
            set numbers {}
            foreach row [regexp -all -inline {"[^"]*"} $body] {
                lappend numbers [lmap item [split [string trim $row \"] ,] {
                    set item [string trim $item]
                    if {![string is double -strict $item]} {
                        ed::util::fail "Liberty file $path: '$item' in $key is not a number"
                    }
                    set item
                }]
            }
            if {$key ne "values"} {
                set numbers [lindex $numbers 0]
            }
            dict set group $key $numbers
            continue
        }
        if {[regexp {^(timing_type|related_pin)\s*:\s*"?([^";]*)"?\s*;$} $line -> key value]} {
            dict set timing $key $value
        }
    }
    if {[llength $stack]} {
        ed::util::fail "Liberty file $path ends inside [lindex $stack end 0]"
    }
    return $result
}
