EN state on known waveforms, EN falling at 200.8u
.param fall=200.8u
.include en_fall_waves.inc

.control
tran 10n 400u 0 0.5u
.endc

.include ../../scripts/en_fall_state.inc
.end
