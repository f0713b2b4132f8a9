# ----------------------------------------------------------------------------
# resize.tcl  resized netlist copies within the model bins
# ----------------------------------------------------------------------------
namespace eval ed::resize {
    variable dir ""
    variable libraries [dict create]
}

# ============================================================================
# Resized copy
# ============================================================================

proc ed::resize {name args} {
    set options [ed::util::options $args {scale {} dir {}} ed::resize]
    set short [ed::util::shortname $name]
    set cells [ed::util::state cells]
    if {![dict exists $cells $short]} {
        set loaded [lsort [dict keys $cells]]
        ed::util::fail "ed::resize: cell '$short' is not loaded (loaded: [join $loaded {, }]); run ed::cell $short first"
    }
    set cell [dict get $cells $short]
    set kit [ed::util::state kit]
    set pairs [ed::resize::pairs [dict get $options scale] [dict get $cell roles]]

    # Devices and their factors
    set factors [dict create]
    set owners [dict create]
    foreach {role factor} $pairs {
        foreach instance [dict get $cell roles $role] {
            if {[dict exists $owners $instance]} {
                ed::util::fail "ed::resize: device $instance is in both [dict get $owners $instance] and $role; give it one factor"
            }
            dict set owners $instance $role
            dict set factors $instance $factor
        }
    }

    # Netlist as loaded, resized line by line
    set path [dict get $cell netlist]
    set netlist [ed::netlist::read $path [dict get $cell name]]
    set library [ed::resize::library $kit]
    set scale [ed::resize::scale $library [dict get $netlist text]]
    set lines [split [dict get $netlist text] \n]
    foreach device [dict get $netlist devices] {
        set instance [dict get $device name]
        if {![dict exists $factors $instance]} {
            continue
        }
        set factor [dict get $factors $instance]
        set changes [ed::resize::device $device $factor $scale $library $path [dict get $owners $instance]]
        set lines [ed::resize::replace $lines [dict get $device line] $changes $instance $path]
    }

    # New subcircuit name in the header and a named .ends
    set full [ed::resize::name [dict get $cell name] $pairs]
    set header [lindex $lines 0]
    if {![regexp -nocase -indices {^\s*\.subckt\s+(\S+)} $header -> where]} {
        ed::util::fail "ed::resize: $path: the first line of [dict get $cell name] is not its .subckt line"
    }
    lset lines 0 [string replace $header {*}$where $full]
    set ends [lindex $lines end]
    if {[regexp -nocase -indices {^\s*\.ends\s+(\S+)} $ends -> where]} {
        lset lines end [string replace $ends {*}$where $full]
    }

    set folder [dict get $options dir]
    if {$folder eq ""} {
        set folder [ed::resize::folder]
    }
    set written [ed::util::writefile [file join [file normalize $folder] $full.spice] "[join $lines \n]\n"]
    dict create name $full netlist $written original [dict get $cell name] devices $factors
}

# Folder of resized netlists; a test sets its own
proc ed::resize::folder {} {
    variable dir
    if {$dir eq ""} {
        return [file join $::ed::root out netlists]
    }
    return $dir
}

# ============================================================================
# Scale pairs and names
# ============================================================================

proc ed::resize::pairs {scale roles} {
    if {$scale eq ""} {
        ed::util::fail "ed::resize: -scale is missing; give pairs of role and factor such as {M1 1.32}"
    }
    if {[catch {llength $scale}] || [llength $scale] % 2} {
        ed::util::fail "ed::resize: -scale takes pairs of role and factor, got '$scale'"
    }
    set known [dict keys $roles]
    set pairs {}
    set seen {}
    foreach {role factor} $scale {
        if {![dict exists $roles $role]} {
            ed::util::fail "ed::resize: unknown role '$role' in -scale; accepted: [join $known {, }]"
        }
        if {$role in $seen} {
            ed::util::fail "ed::resize: role $role is given twice in -scale"
        }
        lappend seen $role
        if {![string is double -strict $factor] || ![regexp {^[0-9.eE+-]+$} $factor]} {
            ed::util::fail "ed::resize: factor '$factor' of $role is not a number"
        }
        if {$factor <= 0} {
            ed::util::fail "ed::resize: factor $factor of $role must be greater than 0"
        }
        lappend pairs $role [expr {double($factor)}]
    }
    return $pairs
}

# A factor as a name part: 1.32 as 1p32, 2.5e-3 as 2p5em3
proc ed::resize::factorname {factor} {
    string map {. p - m + {}} [format %.12g $factor]
}

proc ed::resize::name {full pairs} {
    set name $full
    foreach {role factor} $pairs {
        append name _${role}x[factorname $factor]
    }
    return $name
}

# The original short name of a resized copy, or an empty string. A copy is
# named by its original and one _ROLExFACTOR a pair, with ROLE from the
# original's role table.
proc ed::resize::origin {short} {
    set folder [file join $::ed::root cells]
    foreach path [lsort [glob -nocomplain -directory $folder *.tcl]] {
        set original [file rootname [file tail $path]]
        if {![string match ${original}_* $short]} {
            continue
        }
        if {[catch {ed::cell::table $path} table]} {
            continue
        }
        set roles [concat [dict keys [dict get $table roles]] [dict keys [dict get $table aliases]]]
        set alternatives [join [lmap role $roles {regsub -all {[][\\.*+?(){}|^$]} $role {\\&}}] |]
        set pattern "^(?:_(?:$alternatives)x\[0-9\]+(?:p\[0-9\]+)?(?:em?\[0-9\]+)?)+\$"
        if {[regexp $pattern [string range $short [string length $original] end]]} {
            return $original
        }
    }
    return ""
}

# ============================================================================
# Device lines
# ============================================================================

# Returns {key {old new}} for the parameters of one device. W and the
# junction areas scale with the factor, because the diffusion keeps its
# length along the channel. Each perimeter gains 2(f-1)W, the two edges of
# length W (the gate edge and the far edge), because the kit's models set
# permod=1, which counts the gate edge in ps and pd.
proc ed::resize::device {device factor scale library path role} {
    set instance [dict get $device name]
    set model [dict get $device model]
    set params [dict get $device params]
    foreach key {w l} {
        if {![dict exists $params $key]} {
            ed::util::fail "ed::resize: $path: device $instance of $role has no $key= to resize"
        }
    }
    set width [number $params w $instance $path]
    set length [number $params l $instance $path]
    set newwidth [expr {$width * $factor}]

    # Bins as ngspice sees the sizes
    check $library $instance $model [expr {$newwidth * $scale}] [expr {$length * $scale}] $factor $role

    set changes [dict create w [list [dict get $params w] [written [dict get $params w] $newwidth]]]
    foreach key {ad as} {
        if {[dict exists $params $key]} {
            set area [number $params $key $instance $path]
            dict set changes $key [list [dict get $params $key] [written [dict get $params $key] [expr {$area * $factor}]]]
        }
    }
    foreach key {pd ps} {
        if {[dict exists $params $key]} {
            set perimeter [expr {[number $params $key $instance $path] + 2 * ($factor - 1) * $width}]
            if {$perimeter <= 0} {
                ed::util::fail "ed::resize: $key of $instance would fall to [format %.6g $perimeter] at factor $factor"
            }
            dict set changes $key [list [dict get $params $key] [written [dict get $params $key] $perimeter]]
        }
    }
    return $changes
}

proc ed::resize::number {params key instance path} {
    set text [dict get $params $key]
    if {[catch {ed::util::value $text $key} value]} {
        ed::util::fail "ed::resize: $path: $key=$text of $instance is not a number (an expression cannot be resized)"
    }
    return $value
}

# A value in the suffix of the text it replaces
proc ed::resize::written {text value} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set suffix ""
    regexp -nocase {(meg|[tgkmunpfa])$} $text -> suffix
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [format %.12g $value]
    }
    return [format %.12g [expr {$value / [dict get $scales $suffix]}]][string range $text end-[expr {[string length $suffix] - 1}] end]
}

# Replaces the values in the device's own lines and nowhere else
proc ed::resize::replace {lines original changes instance path} {
    set block [split $original \n]
    set count [llength $block]
    set first -1
    for {set index 0} {$index + $count <= [llength $lines]} {incr index} {
        if {[lrange $lines $index [expr {$index + $count - 1}]] eq $block} {
            set first $index
            break
        }
    }
    if {$first < 0} {
        ed::util::fail "ed::resize: $path: the lines of $instance are not found in its subcircuit"
    }

    dict for {key values} $changes {
        lassign $values old new
        set found 0
        for {set index $first} {$index < $first + $count} {incr index} {
            set line [lindex $lines $index]
            # A '$' comment stays as it is
            set code $line
            set comment ""
            if {[regexp -indices {(^|\s)\$} $line where]} {
                set code [string range $line 0 [expr {[lindex $where 0] - 1}]]
                set comment [string range $line [lindex $where 0] end]
            }
            set pattern "(?i)(^|\\s)($key\\s*=\\s*)[regsub -all {[][\\.*+?(){}|^$]} $old {\\&}](?=\\s|\$)"
            set hits [regexp -all $pattern $code]
            if {$hits} {
                incr found $hits
                regsub $pattern $code "\\1\\2[string map {\\ \\\\ & \\&} $new]" code
                lset lines $index $code$comment
            }
        }
        if {$found != 1} {
            ed::util::fail "ed::resize: $path: $key=$old of $instance is found $found times in its lines, not once"
        }
    }
    return $lines
}

# ============================================================================
# Model bins
# ============================================================================

# Bins of each model as ngspice loads them for the kit's corner. Read once a
# session, because the model files hold some 100k lines.
proc ed::resize::library {kit} {
    variable libraries
    lassign [dict get $kit models] path section
    set key [list [file normalize $path] $section]
    if {![dict exists $libraries $key]} {
        set library [dict create subckts {} cards {} scale {} files {}]
        set library [walk $library [file normalize $path] [string tolower $section]]
        dict set libraries $key $library
    }
    return [dict get $libraries $key]
}

# Logical lines of a model file, comment lines dropped
proc ed::resize::logical {path} {
    if {![file isfile $path] || ![file readable $path]} {
        ed::util::fail "model file $path cannot be read"
    }
    set logical {}
    foreach line [split [ed::util::readfile $path] \n] {
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[string index $text 0] eq "+"} {
            if {[llength $logical]} {
                lset logical end "[lindex $logical end] [string range $text 1 end]"
            }
            continue
        }
        lappend logical [regsub {(^|\s)\$.*$} $text {}]
    }
    return $logical
}

proc ed::resize::walk {library path section} {
    if {[list $path $section] in [dict get $library files]} {
        return $library
    }
    dict lappend library files [list $path $section]
    set inside [expr {$section eq ""}]
    set subckt ""
    foreach text [logical $path] {
        set words [ed::netlist::words $text]
        set first [string tolower [lindex $words 0]]

        # Sections
        if {$first eq ".lib" && [llength $words] == 2} {
            if {[string tolower [lindex $words 1]] eq $section} {
                set inside 1
            }
            continue
        }
        if {$first eq ".endl"} {
            if {$section ne "" && $inside} {
                break
            }
            continue
        }
        if {!$inside} {
            continue
        }

        switch -glob -- $first {
            .include - .inc {
                set library [walk $library [relative $path [lindex $words 1]] ""]
            }
            .lib {
                set library [walk $library [relative $path [lindex $words 1]] [string tolower [lindex $words 2]]]
            }
            .option - .options {
                foreach word $words {
                    if {[regexp -nocase {^scale=(.+)$} $word -> value]} {
                        dict set library scale [ed::util::value $value "scale option in $path"]
                    }
                }
            }
            .subckt {
                set subckt [string tolower [lindex $words 1]]
                set files {}
                if {[dict exists $library subckts $subckt]} {
                    set files [dict get $library subckts $subckt files]
                }
                dict set library subckts $subckt [list inner {} files [lappend files $path]]
            }
            .ends {
                set subckt ""
            }
            .model {
                set card [string tolower [lindex $words 1]]
                regsub {\.[0-9]+$} $card {} base
                set limits [dict create]
                foreach word [lrange $words 3 end] {
                    if {[regexp -nocase {^(lmin|lmax|wmin|wmax)=(.+)$} $word -> key value]} {
                        dict set limits [string tolower $key] [ed::util::value $value "$key of model $card in $path"]
                    }
                }
                dict set library cards [list $subckt $base] $card [list limits $limits file $path]
            }
            m* {
                if {$subckt ne "" && [llength $words] >= 6} {
                    dict set library subckts $subckt inner [string tolower [lindex $words 5]]
                }
            }
        }
    }
    return $library
}

proc ed::resize::relative {from path} {
    set path [string trim $path {"'}]
    if {[file pathtype $path] eq "relative"} {
        set path [file join [file dirname $from] $path]
    }
    return [file normalize $path]
}

# Scale of the sizes: an option in the netlist, else the model files', else 1
proc ed::resize::scale {library text} {
    set scale [dict get $library scale]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.options?\s.*\mscale\s*=\s*(\S+)} $line -> value]} {
            set scale [ed::util::value $value "scale option"]
        }
    }
    if {$scale eq ""} {
        return 1.0
    }
    return $scale
}

# Bins of a device model: {card name, cards as {card {lmin lmax wmin wmax}}}
proc ed::resize::bins {library model} {
    set model [string tolower $model]
    set scope ""
    set base $model
    if {[dict exists $library subckts $model]} {
        set scope $model
        set files [dict get $library subckts $model files]
        if {[llength $files] > 1} {
            ed::util::fail "model subcircuit $model is defined [llength $files] times in the model files of the kit ([join $files {, }]), so its bins are ambiguous"
        }
        set base [dict get $library subckts $model inner]
        if {$base eq ""} {
            ed::util::fail "model subcircuit $model holds no MOSFET to take the bins of"
        }
    }
    foreach key [list [list $scope $base] [list {} $base]] {
        if {[dict exists $library cards $key]} {
            set cards {}
            dict for {card entry} [dict get $library cards $key] {
                set limits [dict get $entry limits]
                if {[dict size $limits] != 4} {
                    set missing [lmap name {lmin lmax wmin wmax} {expr {[dict exists $limits $name] ? [continue] : $name}}]
                    ed::util::fail "model card $card in [dict get $entry file] lacks [join $missing {, }], so the bins of $model cannot be checked"
                }
                lappend cards $card [lmap name {lmin lmax wmin wmax} {dict get $limits $name}]
            }
            return [list $base $cards]
        }
    }
    ed::util::fail "model $model is not in the model files of the kit, so its bins cannot be checked"
}

# Refuses a size outside every bin. ngspice 45 also takes a size within
# 1 nm past an edge, but the model was fitted to the card's range only.
proc ed::resize::check {library instance model width length factor role} {
    lassign [bins $library $model] base cards
    set slack 1e-9
    set inside {}
    foreach {card limits} $cards {
        lassign $limits lmin lmax wmin wmax
        if {$length >= $lmin * (1 - $slack) && $length <= $lmax * (1 + $slack)} {
            lappend inside $card $limits
        }
    }
    set where "$instance ($model, $role x[format %g $factor])"
    if {![llength $inside]} {
        set lows [lmap {card limits} $cards {lindex $limits 0}]
        set highs [lmap {card limits} $cards {lindex $limits 1}]
        set limit [limit $length [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::max {*}$highs] \
            lmin lmax "between the bins of L"]
        ed::util::fail "ed::resize: L [microns $length] um of $where is $limit of model $base"
    }
    foreach {card limits} $inside {
        lassign $limits lmin lmax wmin wmax
        if {$width >= $wmin * (1 - $slack) && $width <= $wmax * (1 + $slack)} {
            return $card
        }
    }
    set limit [limit $width [tcl::mathfunc::min {*}[lmap {card limits} $inside {lindex $limits 2}]] \
        [tcl::mathfunc::max {*}[lmap {card limits} $inside {lindex $limits 3}]] wmin wmax "in a gap between the bins of W"]
    ed::util::fail "ed::resize: W [microns $width] um of $where is $limit of model $base at L [microns $length] um"
}

# Which limit a size misses: the least, the greatest, or a gap between bins
proc ed::resize::limit {size low high least greatest gap} {
    if {$size < $low} {
        return "below $least [microns $low] um"
    }
    if {$size > $high} {
        return "above $greatest [microns $high] um"
    }
    return "$gap [microns $low] to [microns $high] um"
}

proc ed::resize::microns {metres} {
    format %.6g [expr {$metres * 1e6}]
}
