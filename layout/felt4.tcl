# The macro felt4: felt's four drawn parts with felt_mux and felt_park, placed and wired by
# the procs felt.tcl uses (macro.tcl), written as felt4.gds and its LEF
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here macro.tcl]

# The drawn parts, as their own scripts wrote them in this folder
gds readonly true
foreach cell {felt_core felt_bias felt_ladder felt_buf felt_mux felt_park} {
    gds read $cell.gds
}
load felt4

# PINS OF THE NEW PARTS
# felt_mux: the summing side on its top edge, the sensors, controls and supplies on its
# bottom edge; felt_park: every pin on its top edge, which faces down once placed.
array set mux {SNS_IN 55.0 VPK 0.8 SNS0 15.4 SNS1 41.8 SNS2 68.2 SNS3 94.6 VSS 108.0 VDDA 111.0
               ON0 116.45 PARK0 123.95 ON1 131.45 PARK1 138.95 ON2 146.45 PARK2 153.95
               ON3 161.45 PARK3 168.95}
array set park {VDDA 2.5 PB 41.5 NB 50.25 INP 51.25 OUT 79.0 VSS 97.5}
set mux_w 226.5
set mux_h 127.0
set park_w 99.0
set park_h 54.0

# FLOORPLAN
# Pins along the bottom edge, under the VSS and VDDA rings. felt_mux stands right above
# the rings, under the buffer's right end and the core's Cint, with its sensor pins
# straight down to the edge; then a channel of met3 tracks, with VPK wide at its bottom,
# and felt's row of parts, with felt_park after the core.
set yvss 0.0
set yvdd 5.0
set ringw 2.5
set ymux 10.0
set t(VPK) [expr {$ymux + $mux_h + 2.5}]
set ybase [expr {[tracks [expr {$t(VPK) + 1.8}] 1.2 \
    {INN SHIELD_LOW VSR VG SHIELD_HIGH VSTART VSTOP PB NB}] + 1.5}]

# felt_mux between SNS_SENSE's line and the core's SEL line, 3 um from each; the gap
# between the buffer and the core opens when felt_mux needs more than felt's 10 um.
set xl 9.0
set xdrv0 [expr {$xl + $ladder_w + 6.0 + $bias_w + 6.0 + $buf_w - $buf(OUT)}]
set gap [expr {max(10.0, ($xdrv0 + 2.7 + 3.0 + $mux_w + 3.0) - ($xdrv0 + $buf(OUT) + $core(SEL)))}]
felt_row $xl $gap
set xpark [expr {$xcore + $core_w + 6.0}]
boundary [expr {$xpark + $park_w + 9.0}] [expr {$ybase + max($core_h, $ladder_h, $park_h) + 9.0}]

# felt_mux mirrored, so that its SNS_IN pin comes nearest the core's SNS_IN line: over it
# where it can be, else as near as the lines beside felt_mux allow
set xsn [expr {$xcore + 126.5}]
set xlo [expr {$xdrv0 + 2.7 + 3.0}]
set xhi [expr {$xcore + $core(SEL) - 3.0 - $mux_w}]
set xmux [expr {min(max($xsn - $mux_w + $mux(SNS_IN), $xlo), $xhi)}]
part mux xmux felt_mux $xmux $ymux mirror [expr {$ymux + $mux_h - 0.5}] mux
part park xpark felt_park $xpark $ybase flip [expr {$ybase + 0.5}] park

# WIRING OF FELT'S PARTS, with felt_park's drops onto PB, NB and VG
felt_tracks [dict create PB [list [drop park PB]] NB [list [drop park NB]]]
set ysn [felt_inn_joint]
felt_vg [list [drop park INP VG]]
felt_drive SNS_SENSE
felt_vref
felt_controls

# VPK
# felt_park's output to the tie and PARK gates of felt_mux, on a track of its own, 1.2 um wide
track VPK [list [drop park OUT VPK] [drop mux VPK]] 1.2 0.5

# SNS_IN
# From the core's channel on met4, beside Cint's top-plate spine, straight down past the
# tracks to just above felt_mux's top edge, and onto its pin through a via stack there,
# clear of the hold capacitor's plates on either side of the pin inside the cell.
set xp [at mux SNS_IN]
set ytop [expr {$ymux + $mux_h}]
set yj [expr {$ytop + 1.3}]
vwire m4 $xsn $yj [expr {$ysn + 0.6}] 1.2
if {abs($xp - $xsn) > 0.01} { hwire m4 $xp $xsn $yj 1.2 }
vwire m2 $xp [expr {$ytop - 0.5}] [expr {$ytop + 1.2}] 0.5
via m2 m4 [expr {$xp - 0.25}] [expr {$ytop + 0.7}] [expr {$xp + 0.25}] [expr {$ytop + 1.2}]
box2 m3 $xp [expr {$ytop + 0.95}] 0.3 0.3
vwire m4 $xp [expr {$ytop + 0.6}] $yj 1.2

# THE SENSOR, ON AND PARK PINS
# Straight down from felt_mux's bottom edge
foreach net {SNS0 SNS1 SNS2 SNS3} {
    set x [at mux $net]
    vwire m2 $x 0 [expr {$ymux + 0.5}] 0.5
    edgepin m2 $x 0.5 $net inout analog
}
foreach net {ON0 ON1 ON2 ON3 PARK0 PARK1 PARK2 PARK3} {
    set x [at mux $net]
    vwire m2 $x 0 [expr {$ymux + 0.5}] 0.28
    edgepin m2 $x 0.28 $net input signal
}

# RINGS
ring VSS $yvss $ringw
ring VDDA $yvdd $ringw
felt_rails
join_rail [at mux VSS] VSS [expr {$ymux + 0.5}]
join_rail [at mux VDDA] VDDA [expr {$ymux + 0.5}]
join_rail [at park VSS] VSS
join_rail [at park VDDA] VDDA

# OUTPUT
write_macro felt4
quit -noprompt
