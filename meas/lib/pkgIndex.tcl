# Package index of the measurement library (meas/lib).
package ifneeded tunella::meas 1.0 [list source [file join $dir meas.tcl]]
