harvest figures with no flip at the third crossing
.param gate2=0
.include harvest_waves.inc

.control
tran 20n 9.25m 0 2u
.endc

.include ../../scripts/harvest_figures.inc
.end
