EN state on known waveforms, EN falling at 205u
.param fall=205u
.include en_fall_waves.inc

.control
tran 10n 400u 0 0.5u
.endc

.include ../../scripts/en_fall_state.inc
.end
