`timescale 1ns / 1ps

module model_bench;

    parameter real VSTORE = 1.2;
    parameter real LOOP_RES = 8.0;
    parameter real BRIDGE_DROP = 0.05;
    parameter real DETECT_DELAY = 40.0e3;
    parameter real SUPPLY_CURRENT = 0.65e-6;
    parameter real DIODE_DROP = 0.7;
    parameter real CLAMP_DROP = 0.7;
    parameter real HOLD_TIME = 9.0e3;
    parameter integer CODE = 8;
    parameter integer POLARITY = 1;
    parameter integer CYCLES = 2;
    parameter integer SETTLE_CYCLES = 0;

    localparam real CLOCK_PERIOD = 100.0;
    localparam real HALF_CYCLE = 1.0e9 / 225.0 / 2.0;
    localparam real CROSSING = 300.0e3;

    logic [3:0] code = CODE;
    logic       en = 1'b1;
    logic       rst_n = 1'b0;
    wire        clk, clk_req, on_lx, on_inn;

    biasflip_rectifier #(
        .VSTORE(VSTORE),
        .LOOP_RES(LOOP_RES),
        .BRIDGE_DROP(BRIDGE_DROP),
        .DETECT_DELAY(DETECT_DELAY),
        .SUPPLY_CURRENT(SUPPLY_CURRENT),
        .DIODE_DROP(DIODE_DROP),
        .CLAMP_DROP(CLAMP_DROP),
        .HOLD_TIME(HOLD_TIME),
        .CROSSING(CROSSING),
        .POLARITY(POLARITY)
    ) dut (
        .CLK(clk),
        .CODE(code),
        .EN(en),
        .RST_N(rst_n),
        .CLK_REQ(clk_req),
        .ON_LX(on_lx),
        .ON_INN(on_inn)
    );

    // chip oscillator and clock gate
    logic oscillator = 1'b0;
    logic enable_latched = 1'b0;

    always #(CLOCK_PERIOD / 2) oscillator = ~oscillator;

    always @(oscillator or clk_req)
        if (!oscillator)
            enable_latched <= clk_req;

    assign clk = oscillator & enable_latched;

    // reset released 20 us into the record, as in the transistor benches
    initial begin
        #(20.0e3);
        rst_n = 1'b1;
    end

    // flips and the CP voltage on each side of the first one
    wire    closed = on_lx && on_inn;
    integer flips = 0;
    real    first_flip = -1.0;
    real    cp_before = 0.0;
    real    cp_after = 0.0;
    logic   ratio_pending = 1'b0;

    always @(posedge closed) begin
        flips = flips + 1;
        if (first_flip < 0.0) begin
            first_flip = $realtime;
            cp_before = dut.v_cp;
            ratio_pending = 1'b1;
        end
    end

    always @(negedge closed) begin
        if (ratio_pending) begin
            // the model hands the current to the diode or the clamps on its next step
            #(2.0);
            wait (!dut.diode_on && !dut.clamps_on);
            cp_after = dut.v_cp;
            ratio_pending = 1'b0;
        end
    end

    // power into the storage over whole cycles from the first flip. The window ends 1 us
    // early, as the harvest bench's starts 1 us before the flip, so the flip after it is
    // left out; the bridge carries a few pC at most in that microsecond.
    real start, stop, q_start, q_stop;
    integer window_flips;

    initial begin
        wait (first_flip >= 0.0);
        if (CYCLES == 0) begin
            wait (!ratio_pending);
            $display("flip_ratio = %.5f", -cp_after / cp_before);
            $finish;
        end

        #(SETTLE_CYCLES * 2.0 * HALF_CYCLE);
        start = $realtime;
        q_start = dut.q_store;
        window_flips = flips - (SETTLE_CYCLES == 0 ? 1 : 0);
        #(CYCLES * 2.0 * HALF_CYCLE - 1.0e3);
        stop = $realtime;
        q_stop = dut.q_store;
        window_flips = flips - window_flips;

        $display("power_uw = %.4f", 1.0e6 * VSTORE * (q_stop - q_start) / ((stop - start) * 1.0e-9));
        $display("flip_ratio = %.5f", -cp_after / cp_before);
        $display("flips = %0d", window_flips);
        $display("crossings = %0d", 2 * CYCLES);
        $display("idd_ua = %.4f", 1.0e6 * dut.supply_current);
        $finish;
    end

    // no flip in the first 2 ms is a failed run
    initial begin
        #(2.0e6);
        if (first_flip < 0.0) begin
            $display("Error: no flip within 2 ms");
            $fatal(1);
        end
    end

endmodule
