single-flip figures, flip too late in the record
.param pol=1 ratio=0.62 arm_p=80u arm_n=150u
.include single_flip_waves.inc
.param f=470u

.control
tran 20n 500u 0 1u
.endc

.include ../../scripts/single_flip_figures.inc
.end
