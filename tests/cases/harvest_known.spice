harvest figures on known waveforms
.param gate2=1.8
.include harvest_waves.inc

.control
tran 20n 9.25m 0 2u
.endc

.include ../../scripts/harvest_figures.inc
.end
