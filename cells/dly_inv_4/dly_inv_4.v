`timescale 1ns / 1ps

module dly_inv_4 (
    input  A,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    assign Y = ~A;

endmodule
