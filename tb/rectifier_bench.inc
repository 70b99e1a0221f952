.param ip=40.715u fh=225
.param code3={floor(code/8)} code2={floor(code/4) - 2*floor(code/8)}
.param code1={floor(code/2) - 2*floor(code/4)} code0={code - 2*floor(code/2)}

* harvester, current zero at t0 with INP high before it (polarity 1) or INN high (-1)
Ih inn inp dc 0 sin(0 {ip*polarity} {fh} 0 0 {180 - 360*fh*t0})
Cp inp inn 12n
Rp inp inn 600k
.ic v(inp)={polarity > 0 ? vstore + 0.05 : -0.02} v(inn)={polarity > 0 ? -0.02 : vstore + 0.05}

* external inductor, Q of 10 at 310 kHz
Lx inp lxm 22u
Rlx lxm lx 4.29

* storage held by the bench sink
Vist vstore_pin vstore 0
Cst vstore 0 10u
Rst vstore vstore_src 0.5
Vst vstore_src 0 {vstore}

* controller supply with its decoupling
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 10
Cdd vdd 0 1n
Vidd vdd vdd_pin 0

* chip oscillator, running only while CLK_REQ is high, with its phase counted from the
* enable, and the kit clock gate standing for the oscillator's own enable. The enable is a
* smooth function of CLK_REQ, so that Newton's iterations see a finite slope there.
.param ramp=30
Bph 0 phase i = (0.5 + 0.5*tanh({ramp}*(v(clk_req) - {vdd/2})))*1e-6
+ - (0.5 - 0.5*tanh({ramp}*(v(clk_req) - {vdd/2})))*v(phase)*1e-3
Cph phase 0 1p
Rph phase 0 1g
Bosc osc 0 v = (0.5 + 0.5*tanh({ramp}*(v(clk_req) - {vdd/2})))
+ * {vdd}*0.5*(1 - tanh(20*sin(6.283185e7*v(phase)*1e-6)))
Rosc osc osc_in 1k

* Time-step pilot, tied to nothing of the block. A flop or latch of the kit holds its
* state on a few fF, and when ngspice takes one long step across a logic event it rejects
* the step and retries from the rejected solution, so the sequencer's latches and flops
* start the shorter step in their later state, set before their input moved. The pilot
* keeps the step near 50 ps while the clock is requested, while DET_P or DET_N is anywhere
* between the rails, and while HOLD is inside its switching band, and near 1 ns while HOLD
* sags towards its snap, while the hold-off runs, or while either comparator's gain node is
* between its rails, so that no step crosses a decision. Its amplitude follows those nodes
* through 20 mV ramps, because a pilot switched on at once is itself a step that ngspice
* rejects, and the retry set the second gate's flop with no clock running. The decks keep
* their largest step at 200 ns, so that a creeping gain node enters the window before a
* step can carry it through the decision. The pilot's tones (0.973 GHz and 9.1 MHz) are
* not whole multiples of 1/200 ns: at 10 MHz a 200 ns step saw the pilot at the same phase,
* so the step stayed at 200 ns beside a creeping gain node, and a latch set in the retry of
* the next step.
.param lo=0.02 hi={vdd - 0.02} band_lo={0.2*vdd} band_hi={0.8*vdd} edge=0.02
.func rise(x) {min(1, max(0, x/edge))}
.func inside(x, a, b) {rise(x - a)*rise(b - x)}
Bfast fast 0 v = max(max(rise(v(clk_req) - {lo}), inside(v(xdut.hold), {band_lo}, {band_hi})),
+ max(inside(v(xdut.det_p), {lo}, {hi}), inside(v(xdut.det_n), {lo}, {hi})))
Bslow slow 0 v = max(max(inside(v(xdut.hold), {lo}, {hi}), rise(v(xdut.hold) - {lo})*rise({vdd/2} - v(xdut.hold_clr))),
+ max(inside(v(xdut.xdetp.c), {lo}, {hi}), inside(v(xdut.xdetn.c), {lo}, {hi})))
Bpilot pilot 0 v = v(fast)*sin(6.1136e9*time) + (1 - v(fast))*v(slow)*sin(5.7177e7*time)
Cpilot pilot 0 1p
xgate osc_in clk_req 0 0 vdd vdd clk sky130_fd_sc_hd__dlclkp_1

* control pins
Vcode3 code3_src 0 {vdd*code3}
Rcode3 code3_src code3 1k
Vcode2 code2_src 0 {vdd*code2}
Rcode2 code2_src code2 1k
Vcode1 code1_src 0 {vdd*code1}
Rcode1 code1_src code1 1k
Vcode0 code0_src 0 {vdd*code0}
Rcode0 code0_src code0 1k
Ven en_src 0 {vdd*en}
Ren en_src en 1k
Vrst rst_src 0 pwl(0 0 20u 0 20.005u {vdd})
Rrst rst_src rst_n 1k

* Reset does not reach the flop that holds the second gate, and an operating point can
* leave it in either state, so its slave latch starts idle, as in a block settled between
* flips.
.ic v(xdut.xseq.xlate_flop.a_1108_47#)=0

* pads and wires
Cpad1 inp 0 2p
Cpad2 inn 0 2p
Cpad3 lx 0 2p
Cpad4 vstore_pin 0 2p
Cpad5 vdd_pin 0 2p
Cpad6 clk 0 2p
Cpad7 clk_req 0 2p
Cpad8 code3 0 2p
Cpad9 code2 0 2p
Cpad10 code1 0 2p
Cpad11 code0 0 2p
Cpad12 en 0 2p
Cpad13 rst_n 0 2p

xdut inp inn lx vstore_pin vdd_pin 0 clk clk_req code3 code2 code1 code0 en rst_n biasflip_rectifier
