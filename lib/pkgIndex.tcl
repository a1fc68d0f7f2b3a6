# ------------------------------------------------------------------
# pkgIndex.tcl  Packages of the lane bench
# ------------------------------------------------------------------
package ifneeded hardix_measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded hardix_lane    1.0 [list source [file join $dir lane.tcl]]
package ifneeded hardix_margin  1.0 [list source [file join $dir margin.tcl]]
