`timescale 1ns / 1ps
`default_nettype none

// The hysteresis has no digital counterpart: X follows A once A is past a threshold.
`celldefine
module fostr__schmitt_buf_1 (
    output wire X,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB
`endif
);

    assign X = A;

endmodule
`endcelldefine

`default_nettype wire
