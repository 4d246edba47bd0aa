`timescale 1ns / 1ps
`default_nettype none

// The hysteresis has no digital counterpart: A enters the first flop once it is past a threshold.
// Q takes A on the second rising edge of CLK, and is unknown until then, because there is no clear.
`celldefine
module fostr__schmitt_sync2_1 (
    output wire Q,
    input  wire A,
    input  wire CLK
`ifdef USE_POWER_PINS
    ,
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB
`endif
);

    reg iq1;
    reg iq2;

    always @(posedge CLK) begin
        iq2 <= iq1;
        iq1 <= A;
    end

    assign Q = iq2;

endmodule
`endcelldefine

`default_nettype wire
