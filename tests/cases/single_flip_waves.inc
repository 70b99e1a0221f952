* one flip at 210 us with flat stretches, so every extreme is known: before the window
* (150 us) LX and the common source stand far apart and must be ignored, and each
* comparator dips during the flip, which the hold-off blanks, and falls for good at its
* own time after it (arm_p and arm_n, in us). Kicks of 10 ns, none by default, raise a pin
* at up_at or lower it at 300 us, and shift the common source or the INN gate in the flip.
* The inductor carries 20 mA the way CP drives it while the switch is closed, and il_end
* (signed as the bench's Lx) for 10 ns from the first opening at f + 1.6 us. The storage feeds 0.1 mA into the
* flip while the switch is closed.
.param f=210u
.param il_end=0 lx_up=0 lx_down=0 inp_up=0 inp_down=0 inn_up=0 inn_down=0 up_at=180u cs_kick=0 ginn_kick=0
.param ta={f} tb={f + 1n} tc={f + 1.6u} td={f + 1.6u + 1n} te={f + 1.9u} tf={f + 1.9u + 1n}
.param high={pol > 0 ? 1.2 : 0} low={pol > 0 ? 0 : 1.2}
.param endp={pol > 0 ? 0 : 1.2*ratio} endn={pol > 0 ? 1.2*ratio : 0}

vdd vdd 0 1.8
vstore vstore_node 0 1.2
vist vstore_pin vstore_node 0
istore vstore_pin 0 pwl(0 0 {tb} 0 {tb + 1n} 0.1m {tc} 0.1m {tc + 1n} 0)
cp inp inn 12n
rlx rlx_end 0 4.29
vinp inp_wave 0 pwl(0 {high} {ta} {high} {tb} 0.6 {tc} 0.6 {td} {endp} 1 {endp})
vinn inn_wave 0 pwl(0 {low} {ta} {low} {tb} 0.6 {tc} 0.6 {td} {endn} 1 {endn})
iil 0 il_node pwl(0 0 {ta} 0 {tb} {pol*20m} {tc - 1n} {pol*20m} {tc} {il_end} {tc + 10n} {il_end} {tc + 11n} 0)
lx il_node 0 1n
vlx lx_wave 0 pwl(0 1.6 149u 1.6 149.001u 1.2 {ta} 1.2 {tb} 0.5 {tc} 0.5 {td} -0.45 {te} -0.45 {tf} 0 1 0)

.subckt kick out in params: up=0 down=0
vkick out in pwl(0 0 {up_at} 0 {up_at + 1n} {up} {up_at + 10n} {up} {up_at + 11n} 0
+ 300u 0 300.001u {down} 300.01u {down} 300.011u 0)
.ends
xkick_inp inp inp_wave kick up={inp_up} down={inp_down}
xkick_inn inn inn_wave kick up={inn_up} down={inn_down}
xkick_lx lx lx_wave kick up={lx_up} down={lx_down}

.subckt switchnodes
vginn_kick ginn ginn_wave pwl(0 0 {f + 0.8u} 0 {f + 0.801u} {ginn_kick} {f + 0.81u} {ginn_kick} {f + 0.811u} 0)
vglx glx 0 pwl(0 0 {ta} 0 {tb} 2.35 {tc} 2.35 {td} 0 1 0)
vginn ginn_wave 0 pwl(0 0 {ta} 0 {tb} 2.35 {tc} 2.35 {td} 0 1 0)
.ends

.subckt block
von_lx on_lx 0 pwl(0 0 {ta} 0 {tb} 1.8 {pol > 0 ? f + 12u : f + 1.6u} 1.8 {pol > 0 ? f + 12.001u : f + 1.601u} 0)
von_inn on_inn 0 pwl(0 0 {ta} 0 {tb} 1.8 {pol > 0 ? f + 1.6u : f + 12u} 1.8 {pol > 0 ? f + 1.601u : f + 12.001u} 0)
vdet_p det_p 0 pwl(0 {pol > 0 ? 1.8 : 0} {f - 1u} {pol > 0 ? 1.8 : 0} {f - 0.999u} 1.8
+ {f + 1u} 1.8 {f + 1.001u} 0 {f + 2u} 0 {f + 2.001u} 1.8 {f + arm_p} 1.8 {f + arm_p + 1n} 0)
vdet_n det_n 0 pwl(0 {pol > 0 ? 0 : 1.8} {f - 1u} {pol > 0 ? 0 : 1.8} {f - 0.999u} 1.8
+ {f + 1u} 1.8 {f + 1.001u} 0 {f + 2u} 0 {f + 2.001u} 1.8 {f + arm_n} 1.8 {f + arm_n + 1n} 0)
vhold hold 0 pwl(0 0 {f - 0.5u} 0 {f - 0.499u} 1.8 {f + 9u} 1.8 {f + 9.001u} 0)
vcs_kick sw_cs cs_wave pwl(0 0 {f + 0.5u} 0 {f + 0.501u} {cs_kick} {f + 0.51u} {cs_kick} {f + 0.511u} 0)
vcs cs_wave 0 pwl(0 -1 149u -1 149.001u 0 {ta} 0 {tb} 0.55 {tc} 0.55 {td} -0.1 {te} -0.1 {tf} 0 1 0)
vboot sw_boot 0 pwl(0 1.8 {ta} 1.8 {tb} 2.35 {tc} 2.35 {td} 1.7 1 1.7)
xswitch switchnodes
.ends
xdut block
