single-flip margins, LX kicked above the storage and below ground
.param pol=1 ratio=0.62 arm_p=80u arm_n=150u
.include single_flip_waves.inc
.param lx_up=0.55 lx_down=-0.5 cs_kick=-0.5

.control
tran 20n 500u 0 1u
.endc

.include ../../scripts/single_flip_figures.inc
.end
