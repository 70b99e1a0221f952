harvest figures on a record cut short of the window
.param gate2=1.8
.include harvest_waves.inc

.control
tran 20n 5m 0 2u
.endc

.include ../../scripts/harvest_figures.inc
.end
