single-flip margins, INN kicked high in the flip and below ground after it
.param pol=-1 ratio=0.58 arm_p=60u arm_n=120u
.include single_flip_waves.inc
.param inn_up=2.4 up_at=210.3u inn_down=-0.7

.control
tran 20n 500u 0 1u
.endc

.include ../../scripts/single_flip_figures.inc
.end
