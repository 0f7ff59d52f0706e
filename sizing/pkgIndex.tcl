# ==============================================================================
# pkgIndex.tcl  Package index of the sizing scripts
# ==============================================================================

package ifneeded acm 1.0 [list source [file join $dir acm.tcl]]
