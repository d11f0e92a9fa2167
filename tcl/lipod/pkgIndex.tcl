# ----------------------------------------------------------------------------
# pkgIndex.tcl : package index of the lipod Tcl package
# ----------------------------------------------------------------------------

package ifneeded lipod 1.0 [list apply {{dir} {
    foreach file {convert.tcl measure.tcl trim.tcl aging.tcl jitter.tcl spice.tcl bench.tcl model.tcl coupling.tcl} {
        source [file join $dir $file]
    }
    package provide lipod 1.0
}} $dir]
