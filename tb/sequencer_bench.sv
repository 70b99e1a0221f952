`timescale 1ns / 1ps

module sequencer_bench;

    localparam real CLOCK_PERIOD = 100.0;
    localparam real HALF_CYCLE = 1.0e9 / 225.0 / 2.0;
    localparam real DETECT_LAG = 10.0e3;
    localparam real RECHARGE = 100.0e3;
    localparam real HOLD_RISE = 150.0;
    localparam real HOLD_TIME = 9.0e3;
    localparam real SETTLED = 300.0e3;

    logic       det_p, det_n, hold, clk, en, rst_n;
    logic [3:0] code;
    wire        on_lx, on_inn, hold_clr, clk_req;

    flip_sequencer dut (
        .DET_P(det_p),
        .DET_N(det_n),
        .HOLD(hold),
        .CLK(clk),
        .CODE(code),
        .EN(en),
        .RST_N(rst_n),
        .ON_LX(on_lx),
        .ON_INN(on_inn),
        .HOLD_CLR(hold_clr),
        .CLK_REQ(clk_req)
    );

    // chip oscillator and clock gate
    logic oscillator = 1'b0;
    logic enable_latched = 1'b0;

    always #(CLOCK_PERIOD / 2) oscillator = ~oscillator;

    always @(oscillator or clk_req)
        if (!oscillator)
            enable_latched <= clk_req;

    assign clk = oscillator & enable_latched;

    // hold-off cell
    always @(hold_clr) begin
        if (hold_clr)
            hold <= #(HOLD_RISE) 1'b1;
    end

    always @(negedge hold_clr) begin
        fork : expiry
            begin
                #(HOLD_TIME);
                if (!hold_clr)
                    hold = 1'b0;
            end
            @(posedge hold_clr) disable expiry;
        join
    end

    // harvester and bridge
    // forward is +1 while the harvester current charges INP, and the bridge's high leg
    // is INP (side +1) or INN (side -1). A flip reverses CP, so it turns the side over
    // when the first gate opens.
    integer forward = 1;
    integer side = 1;
    real    last_flip = -1.0e12;
    real    last_crossing = -1.0e12;
    logic   glitch_p = 1'b0, glitch_n = 1'b0;

    wire first_open = on_lx & on_inn;
    logic in_flip = 1'b0;
    real  flip_start;

    always @(posedge first_open) begin
        if (first_open === 1'b1 && !in_flip) begin
            in_flip = 1'b1;
            flip_start = $realtime;
        end
    end

    always @(negedge first_open) begin
        if (in_flip) begin
            side = -side;
            last_flip = $realtime;
            in_flip = 1'b0;
        end
    end

    // comparators: a leg is above its trip point when it is the high leg, when the
    // current through it has reversed (after the detection lag), or while it still
    // carries the recharge after a flip
    always #1000 begin
        logic reversed_p, reversed_n;
        reversed_p = (side == -1) && (forward == 1) && ($realtime - last_crossing >= DETECT_LAG);
        reversed_n = (side == 1) && (forward == -1) && ($realtime - last_crossing >= DETECT_LAG);
        det_p = ~glitch_p & ((side == 1) | reversed_p | ($realtime - last_flip < RECHARGE));
        det_n = ~glitch_n & ((side == -1) | reversed_n | ($realtime - last_flip < RECHARGE));
    end

    task automatic crossing();
        forward = -forward;
        last_crossing = $realtime;
    endtask

    // checks
    integer width_errors = 0;
    integer order_errors = 0;
    integer request_errors = 0;
    integer armed_in_hold = 0;
    integer missed_crossings = 0;
    integer extra_flips = 0;
    integer reset_errors = 0;
    integer unknown_outputs = 0;
    integer flips = 0;
    logic [15:0] codes_seen = 16'b0;

    logic last_rise_n = 1'b0;
    logic from_n = 1'b0;

    // the comparator that rose last before the request started the flip
    always @(posedge det_p) last_rise_n = 1'b0;
    always @(posedge det_n) last_rise_n = 1'b1;
    always @(posedge clk_req) from_n = last_rise_n;

    always @(posedge in_flip)
        flips = flips + 1;

    // the diode-side gate opens first, with CLK_REQ, after exactly 8 + CODE cycles
    real rise_lx, rise_inn;

    always @(posedge on_lx) rise_lx = $realtime;
    always @(posedge on_inn) rise_inn = $realtime;

    always @(negedge in_flip) begin
        real width;
        width = $realtime - (on_lx ? rise_inn : rise_lx);
        if (rst_n && en) begin
            codes_seen[code] = 1'b1;
            if (width < (8 + code) * CLOCK_PERIOD - 0.5 || width > (8 + code) * CLOCK_PERIOD + 0.5) begin
                width_errors = width_errors + 1;
                $display("width error at %0.0f ns: code %0d, %0.1f ns", $realtime, code, width);
            end
        end
        if ((from_n && on_inn) || (!from_n && on_lx)) begin
            order_errors = order_errors + 1;
            $display("order error at %0.0f ns: the device on the wrong side opened first", $realtime);
        end
        #1;
        if (clk_req) begin
            request_errors = request_errors + 1;
            $display("CLK_REQ outlasts the width at %0.0f ns", $realtime);
        end
    end

    // the other gate opens only once HOLD has fallen
    always @(negedge on_lx or negedge on_inn) begin
        if (!on_lx && !on_inn && hold) begin
            order_errors = order_errors + 1;
            $display("order error at %0.0f ns: the second gate opened with HOLD high", $realtime);
        end
    end

    always @(posedge clk) begin
        if (!clk_req) begin
            request_errors = request_errors + 1;
            $display("clock edge without a request at %0.0f ns", $realtime);
        end
    end

    // one flip, in the right direction, at each crossing
    task automatic half_cycle(input logic judged);
        integer flips_before;
        flips_before = flips;
        #(HALF_CYCLE / 2);
        crossing();
        #(SETTLED);
        if (judged) begin
            if (side != forward) begin
                missed_crossings = missed_crossings + 1;
                $display("crossing at %0.0f ns left the bridge reversed", last_crossing);
            end
            if (flips - flips_before > 1) begin
                extra_flips = extra_flips + flips - flips_before - 1;
                $display("%0d flips at the crossing at %0.0f ns", flips - flips_before, last_crossing);
            end
        end
        #(HALF_CYCLE / 2 - SETTLED);
    endtask

    task automatic check_known();
        if (^{on_lx, on_inn, hold_clr, clk_req} === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("unknown output at %0.0f ns: %b", $realtime, {on_lx, on_inn, hold_clr, clk_req});
        end
    endtask

    initial begin
        real glitch_time;

        code = 4'd8;
        en = 1'b1;
        rst_n = 1'b0;
        hold = 1'b1;
        det_p = 1'b1;
        det_n = 1'b0;

        // reset, then the hold-off runs before anything is armed
        #(20.0e3);
        rst_n = 1'b1;
        #(HALF_CYCLE / 2 - 20.0e3);
        check_known();

        // every code, two harvester cycles each
        for (integer index = 0; index < 16; index = index + 1) begin
            code = index[3:0];
            repeat (4) half_cycle(1'b1);
        end
        code = 4'd8;

        // a glitch on either comparator during the hold-off starts nothing
        repeat (2) begin
            #(HALF_CYCLE / 2);
            crossing();
            @(negedge first_open);
            #(3.0e3);
            if (side == 1) glitch_p = 1'b1; else glitch_n = 1'b1;
            #(1.5e3);
            glitch_p = 1'b0;
            glitch_n = 1'b0;
            #(SETTLED);
            if (flips_since(last_crossing) != 1) begin
                armed_in_hold = armed_in_hold + 1;
                $display("a comparator glitch in the hold-off started a flip");
            end
            #(HALF_CYCLE / 2 - SETTLED - 4.5e3);
        end

        // a spurious edge on the comparator whose leg is held high flips the bridge at a
        // wrong phase, and the block must be back in step within one harvester cycle
        #(HALF_CYCLE / 4);
        if (side == 1) glitch_p = 1'b1; else glitch_n = 1'b1;
        #(2.0e3);
        glitch_p = 1'b0;
        glitch_n = 1'b0;
        #(HALF_CYCLE / 4 - 2.0e3);
        half_cycle(1'b0);
        repeat (4) half_cycle(1'b1);

        // reset at the ring's peak, 0.8 us into a flip
        #(HALF_CYCLE / 2);
        crossing();
        @(posedge first_open);
        #(800.0);
        rst_n = 1'b0;
        #(2.0);
        if (!(on_lx ^ on_inn) || (from_n ? on_inn : on_lx)) begin
            reset_errors = reset_errors + 1;
            $display("reset during a flip did not open exactly the diode-side gate");
        end
        #(20.0e3);
        if (!(on_lx | on_inn)) begin
            reset_errors = reset_errors + 1;
            $display("reset opened the second gate before the hold-off ran");
        end
        rst_n = 1'b1;
        #(HOLD_TIME + 1.0e3);
        if (on_lx | on_inn) begin
            reset_errors = reset_errors + 1;
            $display("second gate still closed after the hold-off");
        end
        check_known();
        #(HALF_CYCLE / 2 - HOLD_TIME - 22.0e3);
        repeat (4) half_cycle(1'b1);

        // EN dropped in a flip, and again in the hold-off
        #(HALF_CYCLE / 2);
        crossing();
        @(posedge first_open);
        #(800.0);
        en = 1'b0;
        #(2.0);
        if (!(on_lx ^ on_inn)) begin
            reset_errors = reset_errors + 1;
            $display("EN low during a flip did not open exactly one gate");
        end
        #(5.0e3);
        en = 1'b1;
        #(HALF_CYCLE / 2 - 5.0e3);
        repeat (2) half_cycle(1'b1);
        #(HALF_CYCLE / 2);
        crossing();
        @(negedge first_open);
        #(2.0e3);
        en = 1'b0;
        #(1.0e3);
        en = 1'b1;
        #(HALF_CYCLE / 2 - 3.0e3);
        repeat (4) half_cycle(1'b1);

        $display("flips = %0d", flips);
        $display("width_errors = %0d", width_errors);
        $display("codes_checked = %0d", $countones(codes_seen));
        $display("order_errors = %0d", order_errors);
        $display("request_errors = %0d", request_errors);
        $display("armed_in_hold = %0d", armed_in_hold);
        $display("missed_crossings = %0d", missed_crossings);
        $display("extra_flips = %0d", extra_flips);
        $display("reset_errors = %0d", reset_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // a run that stalls prints no figures
    initial begin
        #(200.0e6);
        $display("sequencer bench stalled at %0.0f ns", $realtime);
        $fatal(1);
    end

    // flips that started since a given time
    real flip_times[$];

    always @(posedge in_flip)
        flip_times.push_back($realtime);

    function automatic integer flips_since(input real start);
        integer total = 0;
        foreach (flip_times[index])
            if (flip_times[index] >= start)
                total = total + 1;
        return total;
    endfunction

endmodule
