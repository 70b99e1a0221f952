single-flip figures, flip started by DET_P
.param pol=-1 ratio=0.58 arm_p=60u arm_n=120u
.include single_flip_waves.inc
.param il_end=0.8m

.control
tran 20n 500u 0 1u
.endc

.include ../../scripts/single_flip_figures.inc
.end
