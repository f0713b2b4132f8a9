# ----------------------------------------------------------------------------
# kit.tcl  kit selection and shipped header conventions
# ----------------------------------------------------------------------------
namespace eval ed::kit {
    variable library    sky130_fd_sc_hd
    variable thresholds {
        input_threshold_pct_rise      input_threshold_pct_fall
        output_threshold_pct_rise     output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
}

# ============================================================================
# Kit selection
# ============================================================================

proc ed::kit {name args} {
    set options [ed::util::options $args {lib combined corner tt temp 25 vdd auto} ed::kit]
    set kit [ed::kit::select $name $options]
    ed::util::setstate kit $kit
    return $kit
}

proc ed::kit::select {name options} {
    variable library

    # Installed kits
    set pdkroot [pdkroot]
    set installed [installed $pdkroot]
    if {$name ni $installed} {
        ed::util::fail "kit '$name' is not installed in $pdkroot; installed kits: [join $installed {, }]"
    }
    set root [file join $pdkroot $name]
    set reference [file join $root libs.ref $library]
    if {![file isdirectory $reference]} {
        ed::util::fail "kit '$name' has no $library library ($reference)"
    }

    # Model library and sections
    set lib [ed::util::oneof [dict get $options lib] {combined} "model library"]
    set models [file join $root libs.tech $lib sky130.lib.spice]
    if {![file readable $models]} {
        ed::util::fail "kit '$name' has no model file $models"
    }
    set sections [sections $models]

    # Corner
    set headers [headers [file join $reference lib]]
    set corners {}
    foreach header $headers {
        set corner [dict get $header corner]
        if {$corner in $sections && $corner ni $corners} {
            lappend corners $corner
        }
    }
    set corners [lsort $corners]
    set corner [dict get $options corner]
    if {$corner ni $corners} {
        ed::util::fail "unknown corner '$corner' for kit $name (a .lib section of $models with shipped Liberty headers); accepted: [join $corners {, }]"
    }

    # Temperature and supply
    set temp [ed::util::value [dict get $options temp] temperature]
    set header [choose $headers $corner $temp [dict get $options vdd]]
    set path [dict get $header path]
    set conventions [header $path]
    set nominal [dict get $conventions attributes nom_voltage]
    if {abs($nominal - [dict get $header supply]) > 1e-6} {
        ed::util::fail "shipped header $path gives nom_voltage $nominal, not its supply [dict get $header supply] V"
    }

    dict create \
        name    $name \
        root    $root \
        lib     $lib \
        corner  $corner \
        temp    $temp \
        vdd     $nominal \
        models  [list $models $corner] \
        spice   [file join $reference spice $library.spice] \
        liberty $path \
        lef     [file join $reference lef $library.lef] \
        stem    [dict get $header stem] \
        header  $conventions
}

# PDK_ROOT, or the default that the Makefile also gives it
proc ed::kit::pdkroot {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return $::ed::pdkroot
}

# Kits laid out as libs.ref and libs.tech under PDK_ROOT
proc ed::kit::installed {pdkroot} {
    set kits {}
    foreach folder [glob -nocomplain -types d -directory $pdkroot *] {
        if {[file isdirectory [file join $folder libs.ref]] && [file isdirectory [file join $folder libs.tech]]} {
            lappend kits [file tail $folder]
        }
    }
    return [lsort $kits]
}

# Section names of a model file (.lib NAME ... .endl NAME)
proc ed::kit::sections {path} {
    set sections {}
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> section]} {
            lappend sections [string tolower $section]
        }
    }
    close $channel
    return $sections
}

# ============================================================================
# Shipped header choice
# ============================================================================

# One dict per shipped Liberty file. The ccsnoise files do not match the pattern.
proc ed::kit::headers {folder} {
    variable library
    set headers {}
    foreach path [lsort [glob -nocomplain -directory $folder ${library}__*.lib]] {
        set pattern "^${library}__(\[a-z\]+)_((n?)(\[0-9\]+)C)_((\[0-9\]+)v(\[0-9\]+))\\.lib\$"
        if {![regexp $pattern [file tail $path] -> corner temptext minus degrees supplytext volts fraction]} {
            continue
        }
        set temp [expr {double([scan $degrees %d]) * ($minus eq "n" ? -1 : 1)}]
        set supply [expr {double("$volts.$fraction")}]
        lappend headers [dict create path $path corner $corner temp $temp supply $supply \
            stem ${corner}_${temptext}_$supplytext]
    }
    return $headers
}

proc ed::kit::choose {headers corner temp vdd} {
    set atcorner {}
    set matches {}
    foreach header $headers {
        if {[dict get $header corner] ne $corner} {
            continue
        }
        lappend atcorner $header
        if {abs([dict get $header temp] - $temp) < 1e-6} {
            lappend matches $header
        }
    }
    set supplies [lmap header $matches {format %.2f [dict get $header supply]}]
    set where "corner $corner at [format %g $temp] C"

    # No header at this temperature
    if {![llength $matches]} {
        set temps [lsort -real -unique [lmap header $atcorner {dict get $header temp}]]
        set temps [lmap item $temps {format %g $item}]
        ed::util::fail "no shipped Liberty header for $where (supplies: none); temperatures with headers at $corner: [join $temps {, }]"
    }

    # Automatic supply
    if {$vdd eq "auto"} {
        if {[llength $matches] > 1} {
            ed::util::fail "-vdd auto is ambiguous for $where: [llength $matches] supplies have shipped headers ([join $supplies {, }] V); give -vdd"
        }
        return [lindex $matches 0]
    }

    # Given supply
    set volts [ed::util::value $vdd supply]
    foreach header $matches {
        if {abs([dict get $header supply] - $volts) < 1e-4} {
            return $header
        }
    }
    ed::util::fail "no shipped Liberty header for $where and [format %g $volts] V; supplies: [join $supplies {, }] V"
}

# ============================================================================
# Header conventions
# ============================================================================

# Lines of the library group up to the first cell, continued lines joined
proc ed::kit::preamble {path} {
    set lines {}
    set channel [open $path r]
    set pending ""
    while {[gets $channel line] >= 0} {
        # Continued lines
        if {[string index [string trimright $line] end] eq "\\"} {
            append pending [string range [string trimright $line] 0 end-1] " "
            continue
        }
        set line "$pending$line"
        set pending ""
        if {[regexp {^\s*cell\s*\(} $line]} {
            break
        }
        lappend lines $line
    }
    close $channel
    return $lines
}

# Group openings at library level, in the dict of conventions found so far
proc ed::kit::opening {found kind label} {
    dict with found {
        switch -- $kind {
            operating_conditions {
                if {![dict size $conditions]} {
                    set conditions [dict create name $label]
                }
            }
            lu_table_template {
                dict set templates $label [dict create]
            }
            normalized_driver_waveform {
                set waveform [dict create template $label variables {} name {} \
                    index_1 {} index_2 {} values {}]
            }
        }
    }
    return $found
}

# Simple attributes of the library and of its kept groups
proc ed::kit::simple {found depth group groupname key value} {
    dict with found {
        set value [plain $value]
        if {$depth == 1} {
            dict set attributes $key $value
        } elseif {$depth == 2} {
            switch -- $group {
                operating_conditions {
                    if {[dict get $conditions name] eq $groupname} {
                        dict set conditions $key $value
                    }
                }
                lu_table_template {
                    dict set templates $groupname $key $value
                }
                normalized_driver_waveform {
                    if {$key eq "driver_waveform_name"} {
                        dict set waveform name $value
                    }
                }
            }
        }
    }
    return $found
}

# Complex attributes of the library and of the driver waveform
proc ed::kit::complex {found depth group key body} {
    dict with found {
        set items [lmap item [split $body ,] {string trim [string trim $item] {" }}]
        if {$depth == 1} {
            switch -- $key {
                capacitive_load_unit {
                    set loadunit [list [plain [lindex $items 0]] [string tolower [lindex $items 1]]]
                }
                voltage_map {
                    dict set voltages [lindex $items 0] [plain [lindex $items 1]]
                }
            }
        } elseif {$depth == 2 && $group eq "normalized_driver_waveform"} {
            set rows [regexp -all -inline {"[^"]*"} $body]
            set rows [lmap row $rows {lmap item [split [string trim $row {"}] ,] {string trim $item}}]
            switch -- $key {
                index_1 - index_2 {
                    dict set waveform $key [lindex $rows 0]
                }
                values {
                    dict set waveform values $rows
                }
            }
        }
    }
    return $found
}

# Conventions of the preamble lines, by group depth
proc ed::kit::conventions {lines} {
    set found [dict create attributes {} templates {} voltages {} conditions {} waveform {} loadunit {}]
    set depth 0
    set group {}
    set groupname {}
    foreach line $lines {
        set bare [regsub -all {"[^"]*"} $line {""}]
        set opens [regexp -all {\{} $bare]
        set closes [regexp -all {\}} $bare]

        # Group openings
        if {$opens} {
            set kind {}
            set label {}
            regexp {^\s*(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{} $line -> kind label
            incr depth $opens
            incr depth -$closes
            if {$depth == 2} {
                set group $kind
                set groupname $label
                set found [opening $found $kind $label]
            }
            continue
        }

        # Simple and complex attributes
        if {[regexp {^\s*(\w+)\s*:\s*([^;]*);} $line -> key value]} {
            set found [simple $found $depth $group $groupname $key $value]
        } elseif {[regexp {^\s*(\w+)\s*\((.*)\)\s*;\s*$} $line -> key body]} {
            set found [complex $found $depth $group $key $body]
        }
        incr depth $opens
        incr depth -$closes
    }
    return $found
}

proc ed::kit::required {path attributes loadunit conditions} {
    variable thresholds
    foreach key [list time_unit nom_voltage {*}$thresholds] {
        if {![dict exists $attributes $key]} {
            ed::util::fail "shipped header $path lacks $key"
        }
    }
    if {$loadunit eq ""} {
        ed::util::fail "shipped header $path lacks capacitive_load_unit"
    }
    if {![dict size $conditions]} {
        ed::util::fail "shipped header $path lacks operating_conditions"
    }
    if {![string is double -strict [dict get $attributes nom_voltage]]} {
        ed::util::fail "shipped header $path gives nom_voltage '[dict get $attributes nom_voltage]', not a number"
    }
}

# Reads the library group up to the first cell and keeps only conventions.
proc ed::kit::header {path} {
    if {![file readable $path]} {
        ed::util::fail "shipped header $path cannot be read"
    }
    set found [conventions [preamble $path]]
    set attributes [dict get $found attributes]
    set templates [dict get $found templates]
    set voltages [dict get $found voltages]
    set conditions [dict get $found conditions]
    set waveform [dict get $found waveform]
    set loadunit [dict get $found loadunit]

    # Required conventions
    required $path $attributes $loadunit $conditions

    # Driver waveform variables from its template
    if {[dict size $waveform]} {
        set template [dict get $waveform template]
        foreach key {variable_1 variable_2} {
            if {[dict exists $templates $template $key]} {
                dict lappend waveform variables [dict get $templates $template $key]
            }
        }
    }

    set header [dict create \
        attributes           $attributes \
        capacitive_load_unit $loadunit \
        time_scale           [timescale $path [dict get $attributes time_unit]] \
        cap_scale            [capscale $path $loadunit] \
        operating_conditions $conditions \
        driver_waveform      $waveform \
        voltage_map          $voltages \
        templates            $templates]
    if {[dict exists $attributes leakage_power_unit]} {
        dict set header power_scale [powerscale $path [dict get $attributes leakage_power_unit]]
    }
    return $header
}

# Quoted strings lose their quotes and numbers take Tcl's canonical form
proc ed::kit::plain {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\"" && [string index $text end] eq "\""} {
        set text [string range $text 1 end-1]
    }
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    return $text
}

proc ed::kit::timescale {path unit} {
    set scale [ed::util::unit $unit {ps 1e-12 ns 1e-9 us 1e-6}]
    if {$scale eq ""} {
        ed::util::fail "shipped header $path gives time_unit '$unit'; accepted: 1ps, 10ps, 100ps, 1ns"
    }
    return $scale
}

proc ed::kit::powerscale {path unit} {
    set scale [ed::util::unit $unit {pw 1e-12 nw 1e-9 uw 1e-6 mw 1e-3}]
    if {$scale eq ""} {
        ed::util::fail "shipped header $path gives leakage_power_unit '$unit'; accepted units: pW, nW, uW, mW"
    }
    return $scale
}

proc ed::kit::capscale {path unit} {
    set scales {ff 1e-15 pf 1e-12}
    lassign $unit number suffix
    if {![string is double -strict $number] || ![dict exists $scales $suffix]} {
        ed::util::fail "shipped header $path gives capacitive_load_unit '$unit'; accepted units: ff, pf"
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# ============================================================================
# Index axes of one cell
# ============================================================================

# Only index lines are read, never the values of a shipped table
proc ed::kit::axes {kit cell} {
    set full [ed::util::fullname $cell]
    set path [dict get $kit liberty]
    set header [dict get $kit header]
    set delay {}
    set constraint {}

    set channel [open $path r]
    set found 0
    while {[gets $channel line] >= 0} {
        if {[string first cell $line] >= 0 && [regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> name] && $name eq $full} {
            set found 1
            break
        }
    }
    if {!$found} {
        close $channel
        ed::util::fail "cell $full is not in $path"
    }

    # Walk the cell group
    set depth 1
    set pin {}
    set timing {}
    set table {}
    while {[gets $channel line] >= 0 && $depth > 0} {
        set opens [regexp -all {\{} $line]
        set closes [regexp -all {\}} $line]
        if {$opens && [regexp {^\s*(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{} $line -> kind label]} {
            switch -- $kind {
                pin - bus {
                    set pin [dict create depth $depth direction {} table {}]
                }
                timing {
                    set timing [dict create depth $depth type {} tables {}]
                }
                cell_rise - rise_constraint {
                    set table [dict create kind $kind template $label]
                }
            }
        } elseif {[regexp {^\s*(index_[12])\s*\(\s*"([^"]*)"\s*\)} $line -> key list]} {
            if {[dict size $table]} {
                dict set table $key [lmap item [split $list ,] {expr {double([string trim $item])}}]
            }
        } elseif {[regexp {^\s*(direction|timing_type)\s*:\s*"?([A-Za-z_]+)"?} $line -> key value]} {
            if {$key eq "direction" && [dict size $pin] && ![dict size $timing]} {
                dict set pin direction $value
            } elseif {$key eq "timing_type" && [dict size $timing]} {
                dict set timing type $value
            }
        }
        incr depth $opens
        incr depth -$closes
        if {!$closes} {
            continue
        }

        # Group closings, innermost first
        if {[dict size $table] && [dict exists $table index_1]} {
            set kind [dict get $table kind]
            if {[dict size $timing]} {
                dict set timing tables $kind $table
            }
            if {$kind eq "cell_rise" && [dict size $pin] && ![dict size [dict get $pin table]]} {
                dict set pin table $table
            }
        }
        set table {}
        if {[dict size $timing] && $depth <= [dict get $timing depth]} {
            if {$constraint eq "" && [dict get $timing type] eq "setup_rising" && [dict exists $timing tables rise_constraint]} {
                set constraint [dict get $timing tables rise_constraint]
            }
            set timing {}
        }
        if {[dict size $pin] && $depth <= [dict get $pin depth]} {
            if {$delay eq "" && [dict get $pin direction] eq "output" && [dict size [dict get $pin table]]} {
                set delay [dict get $pin table]
            }
            set pin {}
        }
        if {$delay ne "" && $constraint ne ""} {
            break
        }
    }
    close $channel

    if {$delay eq ""} {
        ed::util::fail "cell $full in $path has no cell_rise table on an output pin"
    }
    if {$constraint eq ""} {
        ed::util::fail "cell $full in $path has no setup_rising rise_constraint table"
    }
    dict create \
        delay      [scaled $header $delay {input_net_transition total_output_net_capacitance}] \
        constraint [scaled $header $constraint {related_pin_transition constrained_pin_transition}]
}

# Index lists in SI after the template's variables are checked
proc ed::kit::scaled {header table expected} {
    set template [dict get $table template]
    set templates [dict get $header templates]
    if {![dict exists $templates $template]} {
        ed::util::fail "table template $template is not in the shipped header"
    }
    set result {}
    foreach key {index_1 index_2} variable $expected number {1 2} {
        set actual {}
        if {[dict exists $templates $template variable_$number]} {
            set actual [dict get $templates $template variable_$number]
        }
        if {$actual ne $variable} {
            ed::util::fail "table template $template has variable_$number '$actual', expected $variable"
        }
        if {![dict exists $table $key]} {
            ed::util::fail "a $template table has no $key"
        }
        set scale [dict get $header [expr {[string match *capacitance $variable] ? "cap_scale" : "time_scale"}]]
        dict set result $key [lmap item [dict get $table $key] {expr {double([format %.12g [expr {$item * $scale}]])}}]
    }
    return $result
}

# ============================================================================
# Cell area from the LEF
# ============================================================================

proc ed::kit::area {kit cell} {
    set full [ed::util::fullname $cell]
    set path [dict get $kit lef]
    set channel [open $path r]
    set inside 0
    set area {}
    while {[gets $channel line] >= 0} {
        if {!$inside} {
            if {[regexp {^\s*MACRO\s+(\S+)} $line -> name] && $name eq $full} {
                set inside 1
            }
            continue
        }
        if {[regexp {^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)} $line -> width height]} {
            set area [expr {double([format %.6f [expr {$width * $height}]])}]
            break
        }
        if {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $full} {
            break
        }
    }
    close $channel
    if {!$inside} {
        ed::util::fail "macro $full is not in $path"
    }
    if {$area eq ""} {
        ed::util::fail "macro $full in $path has no SIZE"
    }
    return $area
}
