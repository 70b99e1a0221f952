single-flip figures, flip started by DET_N
.param pol=1 ratio=0.62 arm_p=80u arm_n=150u
.include single_flip_waves.inc
.param il_end=1.5m

.control
tran 20n 500u 0 1u
.endc

.include ../../scripts/single_flip_figures.inc
.end
