# The macro felt: its four drawn parts placed and wired (procs in macro.tcl, shared with
# felt4.tcl), written as felt.gds and its LEF
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here macro.tcl]

# The drawn parts, as their own scripts wrote them in this folder
gds readonly true
foreach cell {felt_core felt_bias felt_ladder felt_buf} {
    gds read $cell.gds
}
load felt

# FLOORPLAN
# Pins along the bottom edge, under the VSS and VDDA rings, a channel of met3 tracks,
# and one row of parts with their pins facing the channel: ladder, bias, buffer, core.
set yvss 0.0      ;# VSS ring, bottom side: the boundary
set yvdd 5.0      ;# VDDA ring, bottom side
set ringw 2.5     ;# ring width
set ybase [expr {[tracks 9.5 1.2 {INN SHIELD_LOW VSR VG SHIELD_HIGH VSTART VSTOP PB NB}] + 1.5}]
boundary [expr {9.0 + $ladder_w + $bias_w + $buf_w + $core_w + 22.0 + 9.0}] \
    [expr {$ybase + max($core_h, $ladder_h) + 9.0}]

# PLACEMENT AND WIRING
felt_row 9.0 10.0
felt_tracks
set ysn [felt_inn_joint]
felt_vg
felt_drive ""
felt_vref
felt_controls

# SNS_IN
# From the core's channel on met4, beside Cint's top-plate spine, down past the tracks,
# then on met3 under the rings to its pin.
set xsn [expr {$xcore + 126.5}]
vwire m4 $xsn [expr {$t(INN) - 1.0}] [expr {$ysn + 0.6}] 1.2
cut m3 m4 $xsn [expr {$t(INN) - 1.0}]
vwire m3 $xsn 0 [expr {$t(INN) - 0.6}] 0.8
edgepin m3 $xsn 0.8 SNS_IN inout analog

# RINGS
# VSS outside, VDDA inside, on met4, each the supply's pin; every part's rails join them on met2.
ring VSS $yvss $ringw
ring VDDA $yvdd $ringw
felt_rails

# OUTPUT
write_macro felt
quit -noprompt
