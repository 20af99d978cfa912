# One bare kit MIM unit of Cint's size, extracted with every capacitance kept
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
load mim_unit
device sky130_fd_pr__cap_mim_m3_1 C0 0 0 w 17.53 l 17.53
select top cell
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
