# One drawn block by its own script, written as CELL.gds in the working folder
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
set cell $env(CELL)
source [file join $here $cell.tcl]
draw_$cell
load $cell
select top cell
gds write $cell.gds
quit -noprompt
