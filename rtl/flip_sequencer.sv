module flip_sequencer (
    input  logic       DET_P,
    input  logic       DET_N,
    input  logic       HOLD,
    input  logic       CLK,
    input  logic [3:0] CODE,
    input  logic       EN,
    input  logic       RST_N,
    output logic       ON_LX,
    output logic       ON_INN,
    output logic       HOLD_CLR,
    output logic       CLK_REQ
);

    // the counter starts at 15 - CODE, so the end of the width is a constant compare
    localparam logic [4:0] WIDTH_LAST = 5'd22;

    logic       stop;
    logic       busy;
    logic [4:0] count;
    logic       arm_p, arm_n;
    logic       req_p, req_n;
    logic       clear;
    logic       set_p, set_n;
    logic       from_n;
    logic       clear_from;
    logic       early, late;
    logic       release_late;
    logic       late_next;
    logic       clock;
    logic       det_p_edge, det_n_edge;
    logic       take_p, take_n;

    // clock buffer
    // CLK arrives with 2 pF of pad and wire, so its edge is slow, and flops that switch at
    // different points of it race each other. A kit clock buffer gives them one sharp edge.
    sky130_fd_sc_hd__clkbuf_2 clock_buffer (
        .A(CLK),
        .X(clock)
    );

    assign stop = ~EN | ~RST_N;
    assign CLK_REQ = req_p | req_n | busy;
    assign HOLD_CLR = CLK_REQ | stop;

    // arming latches
    // Yosys turns an inferred reset latch into a plain latch with logic on D, which can
    // drop an arm as DET rises. The kit reset latch is placed instead, with D tied high,
    // so an arm holds through its own DET edge. Set needs CLK_REQ low and clear needs busy
    // or stop, so the two are never active together. Arming reads the same buffered DET as
    // the request gate: a comparator falls slowly as its leg creeps past the trip point, and
    // read raw at the NOR's threshold it armed while the buffer still gave the request gate
    // a high, which set the request and started a flip mid-cycle.
    assign clear = busy | stop;
    assign set_p = ~det_p_edge & ~CLK_REQ & ~HOLD & ~stop;
    assign set_n = ~det_n_edge & ~CLK_REQ & ~HOLD & ~stop;

    sky130_fd_sc_hd__dlrtp_1 arm_p_latch (
        .D(1'b1),
        .GATE(set_p),
        .RESET_B(~clear),
        .Q(arm_p)
    );

    sky130_fd_sc_hd__dlrtp_1 arm_n_latch (
        .D(1'b1),
        .GATE(set_n),
        .RESET_B(~clear),
        .Q(arm_n)
    );

    // crossing requests
    // No clock runs when a comparator rises, so its own level raises CLK_REQ. An armed
    // comparator has been seen low, so its rise is the crossing. The requests are reset
    // latches rather than flops clocked by the comparators, because a latch takes a slow
    // comparator edge without a race between master and slave.
    sky130_fd_sc_hd__clkbuf_1 det_p_buffer (
        .A(DET_P),
        .X(det_p_edge)
    );

    sky130_fd_sc_hd__clkbuf_1 det_n_buffer (
        .A(DET_N),
        .X(det_n_edge)
    );

    assign take_p = det_p_edge & arm_p;
    assign take_n = det_n_edge & arm_n;

    sky130_fd_sc_hd__dlrtp_1 req_p_latch (
        .D(1'b1),
        .GATE(take_p),
        .RESET_B(~clear),
        .Q(req_p)
    );

    sky130_fd_sc_hd__dlrtp_1 req_n_latch (
        .D(1'b1),
        .GATE(take_n),
        .RESET_B(~clear),
        .Q(req_n)
    );

    // flip width
    always_ff @(posedge clock or posedge stop) begin
        if (stop) begin
            busy  <= 1'b0;
            early <= 1'b0;
            count <= 5'd0;
        end else if (!busy) begin
            busy  <= req_p | req_n;
            early <= req_p | req_n;
            count <= {1'b0, ~CODE};
        end else begin
            count <= count + 5'd1;
            if (count == WIDTH_LAST) begin
                busy  <= 1'b0;
                early <= 1'b0;
            end
        end
    end

    // polarity of the flip
    // Kept through a reset, so that a reset in a flip still knows which device to leave on.
    // It is cleared only once the late device is off and released, so neither gate moves,
    // and from then on both outputs are known after reset and the first hold-off.
    assign clear_from = release_late & ~late;

    always_ff @(posedge clock or posedge clear_from) begin
        if (clear_from)
            from_n <= 1'b0;
        else if (!busy && (req_p || req_n))
            from_n <= req_n;
    end

    // device left on until the hold-off expires
    // It is released only with HOLD and HOLD_CLR both low, so neither a reset nor the end
    // of the width opens it against the ring's current. Nothing else clears it, so its
    // state at power-up stands until the first hold-off after reset has run; the kit flop
    // is placed by name so that a testbench can start it idle.
    assign release_late = ~HOLD & ~HOLD_CLR;
    assign late_next = late | (~busy & (req_p | req_n));

    sky130_fd_sc_hd__dfrtp_1 late_flop (
        .CLK(clock),
        .D(late_next),
        .RESET_B(~release_late),
        .Q(late)
    );

    // the body diode of the early device carries what is left of the ring's current
    assign ON_INN = from_n ? early : late;
    assign ON_LX = from_n ? late : early;

endmodule
