# OpenROAD: read the kit's technology LEF and one macro's LEF, and list the macro's origin,
# size and pins as an integrator's flow sees them. Arguments come from the environment:
# TECH_LEF, MACRO_LEF and MACRO.
read_lef $env(TECH_LEF)
read_lef $env(MACRO_LEF)
set master ""
foreach lib [[ord::get_db] getLibs] {
    set m [$lib findMaster $env(MACRO)]
    if {$m ne "NULL" && $m ne ""} { set master $m }
}
if {$master eq ""} {
    puts "lefpins: no macro $env(MACRO) in $env(MACRO_LEF)"
    exit 1
}
set um [expr {double([[ord::get_db] getDbuPerMicron])}]
lassign [$master getOrigin] ox oy
puts [format "macro %s origin %.3f %.3f size %.3f %.3f" $env(MACRO) [expr {$ox / $um}] [expr {$oy / $um}] \
    [expr {[$master getWidth] / $um}] [expr {[$master getHeight] / $um}]]
foreach term [$master getMTerms] {
    puts "pin [$term getName] [$term getIoType] [$term getSigType]"
}
exit 0
