single-flip figures, other comparator still high when the record ends
.param pol=1 ratio=0.62 arm_p=400u arm_n=150u
.include single_flip_waves.inc

.control
tran 20n 500u 0 1u
.endc

.include ../../scripts/single_flip_figures.inc
.end
