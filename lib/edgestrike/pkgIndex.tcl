# ----------------------------------------------------------------------------
# pkgIndex.tcl  package index for edgestrike
# ----------------------------------------------------------------------------
package ifneeded edgestrike 0.1 [list source [file join $dir edgestrike.tcl]]
