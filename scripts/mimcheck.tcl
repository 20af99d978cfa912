# Plate-to-plate capacitance that Magic's extraction adds to a bare kit MIM unit, and
# what it makes of Cint's 16 units and the OTA's Miller capacitor.
# Usage: tclsh scripts/mimcheck.tcl EXTRACTED_UNIT.spice
source [file join [file dirname [info script]] measure.tcl]

set unit_um 17.53
if {[catch {measure::plate_extra_ff [lindex $argv 0]} extra]} {
    puts stderr "Error: $extra"
    exit 1
}
set per_um2 [expr {$extra / ($unit_um * $unit_um)}]
puts [format "mim_unit_extra_ff = %.2f" $extra]
puts [format "mim_extra_af_per_um2 = %.1f" [expr {$per_um2 * 1e3}]]
puts [format "cint_extra_pf = %.3f" [expr {16 * $extra / 1e3}]]
puts [format "cint_extra_pct = %.2f" [expr {16 * $extra / 1e4 * 100}]]
