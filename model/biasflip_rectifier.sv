`timescale 1ns / 1ps

// Real-number model of the bias-flip rectifier with its bench harvester, inductor and
// storage. The four measured parameters come from transistor runs at the same corner:
// LOOP_RES from the flip ratio at CODE 8, BRIDGE_DROP, DETECT_DELAY and SUPPLY_CURRENT.
// The body diode and clamp drops come from single_flip at CODE 0 and 15.
module biasflip_rectifier #(
    parameter real VSTORE = 1.2,
    parameter real LOOP_RES = 8.0,
    parameter real BRIDGE_DROP = 0.05,
    parameter real DETECT_DELAY = 40.0e3,
    parameter real SUPPLY_CURRENT = 0.65e-6,
    parameter real DIODE_DROP = 0.7,
    parameter real CLAMP_DROP = 0.7,
    parameter real HOLD_TIME = 9.0e3,
    parameter real CROSSING = 300.0e3,
    parameter integer POLARITY = 1
) (
    input  logic       CLK,
    input  logic [3:0] CODE,
    input  logic       EN,
    input  logic       RST_N,
    output logic       CLK_REQ,
    output logic       ON_LX,
    output logic       ON_INN
);

    // bench harvester, inductor with Q = 10 at 310 kHz
    localparam real PI = 3.141592653589793;
    localparam real SOURCE_PEAK = 40.715e-6;
    localparam real SOURCE_FREQUENCY = 225.0;
    localparam real CP = 12.0e-9;
    localparam real RP = 600.0e3;
    localparam real L = 22.0e-6;

    // steps: 1 ns while the inductor carries current, 20 ns otherwise
    localparam real RING_STEP = 1.0;
    localparam real SLOW_STEP = 20.0;
    localparam real HOLD_RISE = 150.0;

    real v_cp;
    real i_l;
    real i_source;
    real i_bridge;
    real q_store;
    real supply_current;
    real time_s;

    integer bridge_polarity;
    integer ring_polarity;
    logic   bridge_on;
    logic   was_closed;
    logic   switch_closed;
    logic   diode_on;
    logic   clamps_on;
    logic   sense_p, sense_n;
    logic   det_p, det_n;
    logic   hold;
    wire    hold_clr;

    flip_sequencer sequencer (
        .DET_P(det_p),
        .DET_N(det_n),
        .HOLD(hold),
        .CLK(CLK),
        .CODE(CODE),
        .EN(EN),
        .RST_N(RST_N),
        .ON_LX(ON_LX),
        .ON_INN(ON_INN),
        .HOLD_CLR(hold_clr),
        .CLK_REQ(CLK_REQ)
    );

    // comparators: DET_P watches INP and is low while INP is the bridge's low leg and
    // carries forward current, DET_N likewise on INN. Each edge comes DETECT_DELAY after
    // the current through the sense device changes sign.
    assign sense_p = bridge_on && bridge_polarity == -1 && i_bridge < 0.0;
    assign sense_n = bridge_on && bridge_polarity == 1 && i_bridge > 0.0;

    always @(sense_p) det_p <= #(DETECT_DELAY) !sense_p;
    always @(sense_n) det_n <= #(DETECT_DELAY) !sense_n;

    // hold-off cell
    always @(posedge hold_clr) hold <= #(HOLD_RISE) 1'b1;

    always @(negedge hold_clr) begin : expiry
        #(HOLD_TIME);
        if (!hold_clr)
            hold <= 1'b0;
    end

    assign switch_closed = (ON_LX === 1'b1) && (ON_INN === 1'b1);

    function automatic real sign(input real x);
        sign = x > 0.0 ? 1.0 : (x < 0.0 ? -1.0 : 0.0);
    endfunction

    // the inductor's loop: closed switch, then the early device's body diode while the
    // current keeps the ring's direction, or both clamps and the storage once it reversed
    task automatic ring_step(input real dt);
        real v_loop;
        real i_next;

        v_loop = v_cp - LOOP_RES * i_l;
        if (diode_on)
            v_loop = v_loop - DIODE_DROP * sign(i_l);
        if (clamps_on)
            v_loop = v_loop - (VSTORE + 2.0 * CLAMP_DROP) * sign(i_l);
        i_next = i_l + v_loop * dt / L;

        if ((diode_on || clamps_on) && i_next * i_l <= 0.0) begin
            i_next = 0.0;
            diode_on = 1'b0;
            clamps_on = 1'b0;
        end
        if (clamps_on)
            q_store = q_store + (i_l > 0.0 ? i_l : -i_l) * dt;
        i_l = i_next;
    endtask

    // CP with the source, RP, the inductor and the latched bridge
    task automatic cp_step(input real dt);
        real v_next;
        real v_limit;

        i_source = -POLARITY * SOURCE_PEAK * $sin(2.0 * PI * SOURCE_FREQUENCY * (time_s - CROSSING * 1.0e-9));

        if (bridge_on) begin
            // held at the storage, forward with the bridge's drop, backward without it
            i_bridge = i_source - v_cp / RP - i_l;
            if (bridge_polarity * i_bridge > 0.0)
                v_cp = bridge_polarity * (VSTORE + BRIDGE_DROP);
            else
                v_cp = bridge_polarity * VSTORE;
            q_store = q_store + bridge_polarity * i_bridge * dt;
        end else begin
            i_bridge = 0.0;
            v_next = v_cp + (i_source - v_cp / RP - i_l) * dt / CP;
            v_limit = VSTORE + BRIDGE_DROP;
            if (v_next > v_limit || v_next < -v_limit) begin
                bridge_on = 1'b1;
                bridge_polarity = v_next > 0.0 ? 1 : -1;
                v_next = bridge_polarity * v_limit;
            end
            v_cp = v_next;
        end
    endtask

    initial begin
        time_s = 0.0;
        v_cp = POLARITY * (VSTORE + BRIDGE_DROP);
        i_l = 0.0;
        i_bridge = 0.0;
        q_store = 0.0;
        supply_current = SUPPLY_CURRENT;
        bridge_on = 1'b1;
        bridge_polarity = POLARITY;
        ring_polarity = POLARITY;
        diode_on = 1'b0;
        clamps_on = 1'b0;
        was_closed = 1'b0;
        det_p = 1'b1;
        det_n = 1'b1;
        // the hold-off runs from power-up, so the first one after reset starts the
        // sequencer's late flop idle
        hold = 1'b1;

        forever begin : simulate
            real dt;
            dt = (switch_closed || diode_on || clamps_on) ? RING_STEP : SLOW_STEP;
            #(dt);
            time_s = time_s + dt * 1.0e-9;

            // a flip starts: the latched bridge lets go and CP rings
            if (switch_closed && !was_closed) begin
                bridge_on = 1'b0;
                ring_polarity = v_cp > 0.0 ? 1 : -1;
            end
            was_closed = switch_closed;

            // the switch opens: the diode carries the ring's direction, the clamps the reverse
            if (!switch_closed && !diode_on && !clamps_on && i_l != 0.0) begin
                if (ring_polarity * i_l > 0.0)
                    diode_on = 1'b1;
                else
                    clamps_on = 1'b1;
            end

            if (switch_closed || diode_on || clamps_on)
                ring_step(dt * 1.0e-9);
            cp_step(dt * 1.0e-9);
        end
    end

endmodule
