single-flip margins, INP kicked above the storage and below ground
.param pol=1 ratio=0.62 arm_p=80u arm_n=150u
.include single_flip_waves.inc
.param inp_up=0.35 inp_down=-0.6 ginn_kick=0.4

.control
tran 20n 500u 0 1u
.endc

.include ../../scripts/single_flip_figures.inc
.end
