`timescale 1ns / 1ps

// one powered block: the gate-level sequencer with the chip's clock gate and its hold-off
module reset_test_block #(
    parameter logic DET_P_LEVEL = 1'b0,
    parameter logic DET_N_LEVEL = 1'b0
) (
    input  logic       oscillator,
    input  logic       rst_n,
    output logic [3:0] outputs
);

    localparam real HOLD_RISE = 150.0;
    localparam real HOLD_TIME = 9.0e3;

    logic hold = 1'b1;
    wire  clk, on_lx, on_inn, hold_clr, clk_req;

    assign outputs = {on_lx, on_inn, hold_clr, clk_req};

    flip_sequencer dut (
        .DET_P(DET_P_LEVEL),
        .DET_N(DET_N_LEVEL),
        .HOLD(hold),
        .CLK(clk),
        .CODE(4'd8),
        .EN(1'b1),
        .RST_N(rst_n),
        .ON_LX(on_lx),
        .ON_INN(on_inn),
        .HOLD_CLR(hold_clr),
        .CLK_REQ(clk_req)
    );

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK(oscillator),
        .GATE(clk_req),
        .GCLK(clk)
    );

    // hold-off cell
    // Its capacitor starts discharged, so HOLD is high at power-up. An unknown HOLD_CLR
    // makes HOLD unknown, so that the test sees it on the outputs.
    always @(hold_clr) begin
        if (hold_clr === 1'b1)
            hold <= #(HOLD_RISE) 1'b1;
        else if (hold_clr !== 1'b0)
            hold <= 1'bx;
    end

    always @(negedge hold_clr) begin
        fork : expiry
            begin
                #(HOLD_TIME);
                if (hold_clr === 1'b0)
                    hold = 1'b0;
            end
            @(posedge hold_clr) disable expiry;
        join
    end

endmodule

module reset_test;

    localparam real CLOCK_PERIOD = 100.0;
    localparam real RESET_TIME = 20.0e3;
    localparam real HOLD_END = 12.0e3;
    localparam real WATCH_TIME = 20.0e3;
    localparam integer BLOCKS = 4;

    logic oscillator = 1'b0;
    logic rst_n = 1'b0;
    wire [3:0] outputs [BLOCKS];

    always #(CLOCK_PERIOD / 2) oscillator = ~oscillator;

    // every state of the two comparators at power-up
    for (genvar index = 0; index < BLOCKS; index = index + 1) begin : powered
        reset_test_block #(
            .DET_P_LEVEL(index / 2),
            .DET_N_LEVEL(index % 2)
        ) block (
            .oscillator(oscillator),
            .rst_n(rst_n),
            .outputs(outputs[index])
        );
    end

    string names [4] = '{"ON_LX", "ON_INN", "HOLD_CLR", "CLK_REQ"};
    logic [3:0] unknown = 4'b0;
    logic [3:0] checked = 4'b0;

    task automatic check_outputs();
        for (integer block = 0; block < BLOCKS; block = block + 1) begin
            for (integer bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin
                checked[bit_index] = 1'b1;
                if (outputs[block][3 - bit_index] !== 1'b0 && outputs[block][3 - bit_index] !== 1'b1) begin
                    if (!unknown[bit_index])
                        $display("%s is %b at %0.0f ns, comparators at %b", names[bit_index],
                                 outputs[block][3 - bit_index], $realtime, block[1:0]);
                    unknown[bit_index] = 1'b1;
                end
            end
        end
    endtask

    // The power-up state of the late device stands through reset by design, so the outputs
    // are judged once RST_N has risen and the hold-off that follows it has expired.
    initial begin
        #(RESET_TIME);
        rst_n = 1'b1;
        #(HOLD_END);
        repeat (integer'(WATCH_TIME / CLOCK_PERIOD)) begin
            check_outputs();
            #(CLOCK_PERIOD);
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("outputs_checked = %0d", $countones(checked));
        $finish;
    end

endmodule
