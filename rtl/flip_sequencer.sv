module flip_sequencer (
    input  logic       DET_P,
    input  logic       DET_N,
    input  logic       CLK,
    input  logic [3:0] CODE,
    input  logic       EN,
    input  logic       RST_N,
    output logic       SW_ON,
    output logic       CLK_REQ
);

    // the counter starts at 15 - CODE, so both ends are constant compares
    localparam logic [4:0] SWITCH_LAST = 5'd22;
    localparam logic [4:0] TAIL_LAST = 5'd30;

    logic       busy;
    logic [4:0] count;
    logic       arm_p, arm_n;
    logic       req_p, req_n;
    logic       clear;
    logic       set_p, set_n;

    assign CLK_REQ = req_p | req_n | busy;

    assign clear = busy | ~EN | ~RST_N;
    assign set_p = ~DET_P & ~CLK_REQ & EN & RST_N;
    assign set_n = ~DET_N & ~CLK_REQ & EN & RST_N;

    // arming latches
    // Yosys turns an inferred reset latch into a plain latch with logic on D, which can
    // drop an arm as DET rises. The kit reset latch is placed instead, with D tied high,
    // so an arm holds through its own DET edge. Set needs CLK_REQ low and clear needs busy,
    // EN low or RST_N low, so the two are never active together.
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
    // No clock runs when a comparator rises, so its own edge raises CLK_REQ.
    always_ff @(posedge DET_P or posedge clear) begin
        if (clear)
            req_p <= 1'b0;
        else
            req_p <= arm_p;
    end

    always_ff @(posedge DET_N or posedge clear) begin
        if (clear)
            req_n <= 1'b0;
        else
            req_n <= arm_n;
    end

    // flip timing
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            busy  <= 1'b0;
            SW_ON <= 1'b0;
            count <= 5'd0;
        end else if (!busy) begin
            busy  <= req_p | req_n;
            SW_ON <= req_p | req_n;
            count <= {1'b0, ~CODE};
        end else begin
            count <= count + 5'd1;
            if (count == SWITCH_LAST)
                SW_ON <= 1'b0;
            if (count == TAIL_LAST)
                busy <= 1'b0;
        end
    end

endmodule
