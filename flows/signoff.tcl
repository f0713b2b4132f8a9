# ----------------------------------------------------------------------------
# signoff.tcl  sign-off of one configuration and its left-out parts
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/signoff.tcl -config signoff/NAME.toml
#         ?-rows FILE -prefix KEY? ?-library out/lib/LIB?
#         ?-measure build/measure? ?-jobs N?

set options [ed::util::options $argv [dict create \
    config  "" \
    rows    "" \
    prefix  "" \
    library "" \
    measure build/measure \
    jobs    0] flows/signoff.tcl]
if {[dict get $options config] eq ""} {
    ed::util::fail "flows/signoff.tcl: -config is required"
}
if {([dict get $options rows] eq "") != ([dict get $options prefix] eq "")} {
    ed::util::fail "flows/signoff.tcl: -rows and -prefix go together"
}
set config  [dict get $options config]
set library [dict get $options library]
set signoff [ed::util::program signoff]
if {$signoff eq ""} {
    ed::util::fail "signoff is not on PATH"
}
set jobs [expr {[dict get $options jobs] > 0 ? [list -j [dict get $options jobs]] : {}}]

# Left-out parts
# The rows that make lib produced must equal the committed ones, so that a
# part that comes within its bounds is written again at once.
set committed {}
if {[dict get $options rows] ne ""} {
    set produced  [ed::classes::produced [dict get $options rows]]
    set committed [ed::classes::committed signoff/pending [dict get $options prefix]]
    set differences [ed::classes::compare $produced $committed]
    if {[llength $differences]} {
        puts "==== $config: the parts left out differ from signoff/pending"
        foreach line $differences {
            puts "  $line"
        }
        exit 1
    }
}

# A written library with no cell cannot be signed off, so its measurement
# run stands in with every check but the constraint goal
set command [list $signoff run $config {*}$jobs]
if {$library ne ""} {
    if {![file exists $library]} {
        ed::util::fail "written library $library does not exist; run make lib first"
    }
    if {![regexp -line {^\s*cell\s*\(} [ed::util::readfile $library]]} {
        puts "==== $config was not run: $library holds no cell, so it cannot be signed off."
        puts "==== The cells are left out by these rows of signoff/pending:"
        foreach row $committed {
            puts "  $row"
        }
        set libdir [file join [dict get $options measure] lib]
        set command [list $signoff run $config -D libset=measure -D libdir=$libdir \
            --only lock,liberty,arcs,logic,reference,spec,rebuilt,faults {*}$jobs]
        puts "==== Measurement run instead: signoff [join [lrange $command 1 end] { }]"
    }
}
if {[catch {exec {*}$command >@stdout 2>@stderr}]} {
    exit 1
}
