`timescale 1ns / 1ps

module dly_nand2_1 (
    input  A,
    input  EN,
    input  EN_TOP,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    // EN_TOP is the far end of the enable bus column and always carries EN
    assign Y = ~(A & EN);

endmodule
