`timescale 1ns / 1ps

// Stands in for the model under the model bench: 10 uA into the storage at all times, and a
// flip 1.6 us long at every half cycle from 300 us, taking CP from 1.25 V to -0.75 V and back.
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

    real  v_cp = 1.25;
    real  q_store = 0.0;
    real  supply_current = SUPPLY_CURRENT;
    logic diode_on = 1'b0;
    logic clamps_on = 1'b0;

    assign CLK_REQ = 1'b0;

    always #10 q_store = q_store + 10.0e-6 * 10.0e-9;

    initial begin
        ON_LX = 1'b0;
        ON_INN = 1'b0;
`ifndef NO_FLIP
        #(CROSSING);
        forever begin
            ON_LX = 1'b1;
            ON_INN = 1'b1;
            #(1.6e3);
            ON_LX = 1'b0;
            ON_INN = 1'b0;
            diode_on = 1'b1;
            #(50.0);
            diode_on = 1'b0;
            v_cp = v_cp > 0.0 ? -0.75 : 1.25;
            #(1.0e9 / 225.0 / 2.0 - 1.65e3);
        end
`endif
    end

endmodule
