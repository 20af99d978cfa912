# The macro's LEF from its GDS: pins on their metal, everything else as obstruction
gds readonly true
gds read ../layout/felt.gds
load felt
lef write felt.lef -hide
quit -noprompt
