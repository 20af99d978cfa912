set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
foreach cell {felt_cint felt_refsel felt_cmp felt_rst felt_ota} {
    source [file join $here $cell.tcl]
    draw_$cell
}

load felt_core

# PLACEMENT
# Cint on the left, mirrored so that its plates' pins face the channel; the other
# blocks in a column right of the channel: refsel and the comparator at the bottom,
# the reset switch (mirrored, so that A and B face the channel), the OTA on top.
set x0 141.34                    ;# column's left edge, 14 um of channel
set xc [expr {$x0 + 24.0}]       ;# comparator
set yr 44.14                     ;# reset switch: its A level with Cint's TOP pin
set yo 70.0                      ;# OTA
set xs [expr {$x0 + 96.0}]       ;# supply straps
set yb -6.0                      ;# bottom edge: the ports below

place felt_cint xcint 0 0
select cell xcint
sideways
select clear
place felt_refsel xref $x0 0
place felt_cmp xcmp $xc 0
place felt_rst xrst $x0 $yr
select cell xrst
sideways
select clear
place felt_ota xota $x0 $yo

# SNS_IN
# Cint's top plate (met4) straight across the channel to the switch's A, short and
# over nothing but the OUT trunk and the quiet bias risers.
set ysn [expr {$yr + 15.65}]
rect m4 125.34 59.19 [expr {$x0 - 1.0}] 60.39
cut m4 m3 [expr {$x0 - 1.3}] $ysn
cut m3 m2 [expr {$x0 - 1.3}] $ysn
hwire m2 [expr {$x0 - 1.3}] [expr {$x0 + 0.3}] $ysn 0.37
box 130um 59.19um 132um 60.39um
label SNS_IN c m4
port make

# OUT
# From the OTA's right edge over its top, down the channel to Cint's bottom plate,
# the switch's B and the comparator's INP, all on met3.
set xt 129.8
rect m3 [expr {$x0 + 90.32}] 109.7 [expr {$x0 + 93.32}] 123.0
rect m3 [expr {$xt - 1.5}] 120.0 [expr {$x0 + 93.32}] 123.0
rect m3 [expr {$xt - 1.5}] 22.9 [expr {$xt + 1.5}] 123.0
rect m3 124.74 55.19 $xt 56.39
rect m3 $xt [expr {$yr + 3.3}] [expr {$x0 + 0.6}] [expr {$yr + 3.7}]
rect m3 $xt 22.9 [expr {$xc + 1.7}] 23.3
box [expr {$xt - 1.5}]um 100um [expr {$xt + 1.5}]um 104um
label OUT c m3
port make

# INN AND VG
# INN comes down beside the switch to end next to SNS_IN, where the level above
# joins them; VG leaves the OTA's INP on met3 into the channel.
set xi [expr {$x0 - 2.6}]
hwire m2 $x0 $xi 91.94 0.5
vwire m2 $xi 91.94 62.0 0.5
pin m2 [expr {$xi - 0.25}] 62.0 [expr {$xi + 0.25}] 63.0 INN
hwire m2 $x0 [expr {$x0 - 0.6}] 80.66 0.5
cut m2 m3 [expr {$x0 - 0.6}] 80.66
hwire m3 [expr {$x0 - 0.6}] 133.5 80.66 0.5
pin m3 133.5 80.41 134.5 80.91 VG

# BIAS
# PB and NB rise in the channel from the bottom edge, cross under the OTA on met3
# and reach the comparator below it on met3.
set xpb 133.0
set xnb 134.6
foreach {net x ytop xo ybot xcp} [list PB $xpb 67.0 [expr {$x0 + 35.21}] -2.0 [expr {$xc + 7.3}] \
                                      NB $xnb 68.3 [expr {$x0 + 46.385}] -3.5 [expr {$xc + 15.9}]] {
    vwire m2 $x $yb $ytop 0.5
    cut m2 m3 $x $ytop
    hwire m3 $x $xo $ytop 0.5
    vwire m2 $xo $ytop [expr {$yo + 1.0}] 0.8
    cut m2 m3 $xo $ytop
    cut m2 m3 $x $ybot
    hwire m3 $x $xcp $ybot 0.5
    vwire m2 $xcp $ybot 1.0 0.6
    cut m2 m3 $xcp $ybot
    pin m2 [expr {$x - 0.25}] $yb [expr {$x + 0.25}] [expr {$yb + 1.0}] $net
}

# LADDER TAPS, REF AND SEL
foreach {net y x} [list VSTART 6.25 [expr {$x0 - 3.0}] VSTOP 11.45 [expr {$x0 - 4.2}]] {
    hwire m2 $x0 $x $y 0.28
    vwire m2 $x $y $yb 0.28
    pin m2 [expr {$x - 0.14}] $yb [expr {$x + 0.14}] [expr {$yb + 1.0}] $net
}
hwire m2 [expr {$x0 + 21.36}] [expr {$x0 + 23.0}] 9.05 0.37
vwire m2 [expr {$x0 + 23.0}] 9.05 23.7 0.28
hwire m2 [expr {$x0 + 23.0}] [expr {$xc + 1.0}] 23.7 0.32
vwire m2 [expr {$x0 + 5.4}] 0.3 $yb 0.28
pin m2 [expr {$x0 + 5.26}] $yb [expr {$x0 + 5.54}] [expr {$yb + 1.0}] SEL

# CONTROLS AND CMP
# RST, DLY1 and DLY0 leave the switch's drivers downwards, away from SNS_IN, and run
# to the bottom edge right of the comparator.
set k 0
foreach {net xp} [list RST [expr {$x0 + 59.6}] DLY1 [expr {$x0 + 60.2}] DLY0 [expr {$x0 + 60.9}]] {
    set yh [expr {42.5 - $k}]
    set xv [expr {$x0 + 66.0 + $k}]
    vwire m2 $xp [expr {$yr + 0.3}] $yh 0.28
    cut m2 m3 $xp $yh
    hwire m3 $xp $xv $yh 0.5
    cut m2 m3 $xv $yh
    vwire m2 $xv $yh $yb 0.28
    pin m2 [expr {$xv - 0.14}] $yb [expr {$xv + 0.14}] [expr {$yb + 1.0}] $net
    incr k
}
hwire m2 [expr {$xc + 37.7}] [expr {$xc + 39.7}] 12.6 0.32
pin m2 [expr {$xc + 39.2}] 12.44 [expr {$xc + 39.7}] 12.76 CMP

# SUPPLIES
# Every block's met1 rails run right to two met2 straps.
rect m1 [expr {$x0 + 21.0}] 0 [expr {$xc + 1.0}] 2.0
foreach {y1 y2 net} [list 0 2.0 VSS 35.0 37.2 VDDA $yr [expr {$yr + 2.0}] VSS \
                         [expr {$yr + 19.45}] [expr {$yr + 21.45}] VDDA \
                         $yo [expr {$yo + 2.5}] VSS [expr {$yo + 46.2}] [expr {$yo + 48.7}] VDDA] {
    rect m1 [expr {$x0 + 60.0}] $y1 [expr {$xs + 5.0}] $y2
    set x [expr {$net eq "VSS" ? $xs + 1.0 : $xs + 4.0}]
    via m1 m2 [expr {$x - 0.8}] [expr {$y1 + 0.3}] [expr {$x + 0.8}] [expr {$y2 - 0.3}]
}
rect m2 $xs 0 [expr {$xs + 2.0}] [expr {$yo + 48.7}]
rect m2 [expr {$xs + 3.0}] 0 [expr {$xs + 5.0}] [expr {$yo + 48.7}]
pin m2 $xs [expr {$yo + 46.7}] [expr {$xs + 2.0}] [expr {$yo + 48.7}] VSS
pin m2 [expr {$xs + 3.0}] [expr {$yo + 46.7}] [expr {$xs + 5.0}] [expr {$yo + 48.7}] VDDA

# The refsel's VDDA rail reaches the comparator's over met4, above REF and INP.
set xv [expr {$x0 + 22.3}]
rect m1 [expr {$x0 + 21.0}] 12.1 [expr {$xv + 0.4}] 14.1
rect m1 [expr {$xv - 0.4}] 35.0 [expr {$xc + 1.0}] 37.2
foreach y {13.1 36.1} {
    cut m1 m2 $xv $y
    cut m2 m3 $xv $y
    cut m3 m4 $xv $y
}
vwire m4 $xv 13.1 36.1 1.0

# OUTPUT
select top cell
gds write felt_core.gds
quit -noprompt
