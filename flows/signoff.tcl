# ----------------------------------------------------------------------------
# signoff.tcl  sign-off of one written library or its measurement run
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/signoff.tcl -config signoff/edgestrike.toml
#         -library out/lib/LIB ?-measure build/measure? ?-jobs N?

set options [ed::util::options $argv [dict create \
    config  "" \
    library "" \
    measure build/measure \
    jobs    0] flows/signoff.tcl]
foreach key {config library} {
    if {[dict get $options $key] eq ""} {
        ed::util::fail "flows/signoff.tcl: -$key is required"
    }
}
set config  [dict get $options config]
set library [dict get $options library]
set name    [file rootname [file tail $config]]
set signoff [ed::util::program signoff]
if {$signoff eq ""} {
    ed::util::fail "signoff is not on PATH"
}
if {![file exists $library]} {
    ed::util::fail "written library $library does not exist; run make lib first"
}
set jobs [expr {[dict get $options jobs] > 0 ? [list -j [dict get $options jobs]] : {}}]

# Left-out cells
# The rows that the measurement run of make lib produced must equal the
# committed ones, so that a cell whose classes pass is written again at once.
set produced  [ed::classes::produced [file join [dict get $options measure] $name.rows]]
set committed [ed::classes::committed signoff/pending $name]
set differences [ed::classes::compare $produced $committed]
if {[llength $differences]} {
    puts "==== $config: the left-out cells differ from signoff/pending"
    foreach line $differences {
        puts "  $line"
    }
    exit 1
}

# A written library with no cell cannot be signed off, so its measurement
# run stands in with every check but the constraint goal
if {[regexp -line {^\s*cell\s*\(} [ed::util::readfile $library]]} {
    set command [list $signoff run $config {*}$jobs]
} else {
    puts "==== $config was not run: $library holds no cell, so it cannot be signed off."
    puts "==== The cells are left out by these rows of signoff/pending:"
    foreach row $committed {
        puts "  $row"
    }
    set libdir [file join [dict get $options measure] lib]
    set command [list $signoff run $config -D libset=measure -D libdir=$libdir \
        --only lock,liberty,arcs,logic,reference,rebuilt,faults {*}$jobs]
    puts "==== Measurement run instead: signoff [join [lrange $command 1 end] { }]"
}
if {[catch {exec {*}$command >@stdout 2>@stderr}]} {
    exit 1
}
