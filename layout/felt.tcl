# The macro felt: its four drawn parts placed and wired, written as felt.gds and its LEF
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here macro.tcl]

# The drawn parts, as their own scripts wrote them in this folder
gds readonly true
foreach cell {felt_core felt_bias felt_ladder felt_buf} {
    gds read $cell.gds
}
load felt

# PINS OF THE PARTS
# x of each pin on the part's pin edge, in the part's own coordinates; the core's pins
# are on its bottom edge, the leaves' on their top edge, which faces down once placed.
array set core {PB 133.0 NB 134.6 VSTOP 137.14 VSTART 138.34 SEL 146.74
                RST 207.34 DLY1 208.34 DLY0 209.34 VSS 238.34 VDDA 241.34}
array set ladder {VSTART 11.46 VG 13.94 VSTOP 56.1 VSR 58.58 VREF 77.1 VSS 42.5}
array set bias {VDDA 3.0 PB 10.41 NB 28.06 VSS 45.0}
array set buf {INN 2.95 NB 33.0 INP 36.0 PB 39.0 OUT 80.0 VDDA 94.5 VSS 98.5}
set core_w 242.34
set core_h 129.0
set ladder_w 85.0
set ladder_h 118.0
set bias_w 59.13
set bias_h 25.3
set buf_w 148.8
set buf_h 48.03

# FLOORPLAN
# Pins along the bottom edge, then the VSS and VDDA rings, a channel of met3 tracks,
# and one row of parts with their pins facing the channel: ladder, bias, buffer (turned
# so that its output stage faces the bias, 60 um and more from the ladder and Cint),
# then the core.
set yvss 0.0      ;# VSS ring, bottom side: the boundary
set yvdd 5.0      ;# VDDA ring, bottom side
set ringw 2.5     ;# ring width
set ybase [expr {[tracks 9.5 1.2 {INN SHIELD_LOW VSR VG SHIELD_HIGH VSTART VSTOP PB NB}] + 1.5}]

set xl 9.0
set xbias [expr {$xl + $ladder_w + 6.0}]
set xbuf [expr {$xbias + $bias_w + 6.0}]
set xcore [expr {$xbuf + $buf_w + 10.0}]
boundary [expr {$xcore + $core_w + 9.0}] [expr {$ybase + max($core_h, $ladder_h) + 9.0}]

# PLACEMENT
# Ladder and bias upside down, buffer turned round, so that every pin edge faces the channel
set yp [expr {$ybase + 0.5}]
part ladder xlad felt_ladder $xl $ybase $ladder_w $ladder_h flip $yp ladder
part bias xbias felt_bias $xbias $ybase $bias_w $bias_h flip $yp bias
part buf xbuf felt_buf $xbuf $ybase $buf_w $buf_h turn $yp buf
part core xcore felt_core $xcore $ybase $core_w $core_h up $yp core

# TRACKS
# Each net's track runs between its outermost drops.
track PB [list [drop bias PB] [drop buf PB] [drop core PB]]
track NB [list [drop bias NB] [drop buf NB] [drop core NB]]
track VSTART [list [drop ladder VSTART] [drop core VSTART]]
track VSTOP [list [drop ladder VSTOP] [drop core VSTOP]]

# INN JOINT
# The OTA's INN meets SNS_IN beside the reset switch, inside the core's channel.
set xi [expr {$xcore + 138.74}]
set ysn [expr {$ybase + 6.0 + 59.79}]
vwire m2 $xi [expr {$ysn - 0.185}] [expr {$ybase + 6.0 + 62.5}] 0.5
hwire m2 [expr {$xi - 0.25}] [expr {$xcore + 140.04}] $ysn 0.37

# VG AND VSR
# A pair between two VSS shields from the ladder: VSR to the buffer's INP, VG on to the
# core's channel, where it rises on met5 over the core to the OTA's input.
set xvg [expr {$xcore + 134.0}]
track VSR [list [drop ladder VSR] [drop buf INP VSR]]
track VG [list [drop ladder VG] $xvg]
set yvg [expr {$ybase + 6.0 + 80.66}]
foreach y [list $t(VG) $yvg] {
    cut m3 m4 $xvg $y
    box2 m4 $xvg $y 0.8 0.8
    box2 via4 $xvg $y 0.8 0.8
}
vwire m5 $xvg $t(VG) $yvg 1.6
set xs1 [expr {[at ladder VG] - 2.0}]
foreach net {SHIELD_LOW SHIELD_HIGH} {
    hwire m3 $xs1 [expr {$xvg + 2.0}] $t($net) 0.6
}

# SNS_DRV
# The buffer's output straight down to its pin; INN senses it at the pin on a line
# of its own, so that no metal carrying the sensor currents lies inside the loop.
set xdrv [at buf OUT]
vwire m2 $xdrv 0 [expr {$ybase + 0.5}] 2.0
set xinn [expr {$xdrv + 2.2}]
drop buf INN
hwire m3 [expr {[at buf INN] + 0.25}] [expr {$xinn - 0.25}] $t(INN) 0.6
cut m2 m3 $xinn $t(INN)
vwire m2 $xinn 0.5 $t(INN) 0.5
rect m2 [expr {$xdrv + 0.9}] 0 [expr {$xinn + 0.25}] 0.8
edgepin m2 $xdrv 2.0 SNS_DRV output analog

# VREF
set x [at ladder VREF]
vwire m2 $x 0 [expr {$ybase + 0.5}] 0.5
edgepin m2 $x 0.5 VREF input analog

# SNS_IN
# From the core's channel on met4, beside Cint's top-plate spine, down past the tracks,
# then on met3 under the rings to its pin.
set xsn [expr {$xcore + 126.5}]
vwire m4 $xsn [expr {$t(INN) - 1.0}] [expr {$ysn + 0.6}] 1.2
cut m3 m4 $xsn [expr {$t(INN) - 1.0}]
vwire m3 $xsn 0 [expr {$t(INN) - 0.6}] 0.8
edgepin m3 $xsn 0.8 SNS_IN inout analog

# CONTROLS AND CMP
foreach net {SEL RST DLY1 DLY0} {
    set x [at core $net]
    vwire m2 $x 0 [expr {$ybase + 0.5}] 0.28
    edgepin m2 $x 0.28 $net input signal
}
# CMP leaves the comparator's right side inside the core and comes straight down.
set ycmp [expr {$ybase + 6.0 + 12.6}]
set xcmp [expr {$xcore + 205.8}]
hwire m2 [expr {$xcore + 204.8}] $xcmp $ycmp 0.32
vwire m2 $xcmp 0 $ycmp 0.32
edgepin m2 $xcmp 0.32 CMP output signal

# RINGS
# VSS outside, VDDA inside, on met4, each the supply's pin; every part's rails join them on met2.
ring VSS $yvss $ringw
ring VDDA $yvdd $ringw

join_rail [at ladder VSS] VSS
foreach part {bias buf} {
    join_rail [at $part VSS] VSS
    join_rail [at $part VDDA] VDDA
}
# The core's supply straps come down from its bottom edge.
foreach net {VSS VDDA} {
    set x [at core $net]
    vwire m2 $x [expr {$ybase + 6.0}] [expr {$ybase + 0.5}] 2.0
    join_rail $x $net
}
# The shields end on VSS at their left ends.
foreach net {SHIELD_LOW SHIELD_HIGH} {
    cut m2 m3 [expr {$xs1 + 0.3}] $t($net)
}
vwire m2 [expr {$xs1 + 0.3}] [expr {$yvss + $ringw / 2.0}] $t(SHIELD_HIGH) 0.5
via m2 m4 [expr {$xs1 - 0.3}] [expr {$yvss + 0.65}] [expr {$xs1 + 0.9}] [expr {$yvss + 1.85}]
box2 m3 [expr {$xs1 + 0.3}] [expr {$yvss + $ringw / 2.0}] 0.8 0.8

# OUTPUT
write_macro felt
quit -noprompt
