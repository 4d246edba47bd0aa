`timescale 1ns / 1ps
`default_nettype none

// The hysteresis has no digital counterpart: Y is the inverse of A once A is past a threshold.
`celldefine
module fostr__schmitt_inv_1 (
    output wire Y,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB
`endif
);

    assign Y = ~A;

endmodule
`endcelldefine

`default_nettype wire
