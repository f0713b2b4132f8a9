# ----------------------------------------------------------------------------
# method.tcl  method hash check of files made outside CI
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/method.tcl FILE ...

if {![llength $argv]} {
    ed::util::fail "flows/method.tcl: name at least one committed library or report"
}
set count [ed::method::check $argv]
set methods [lsort -unique [lmap path $argv {ed::method::method $path}]]
puts "method hashes [join [lmap method $methods {string cat "$method " [ed::method::hash {} $method]}] {, }] match $count committed files"
