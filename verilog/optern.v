// Behavioural models of the optern ternary cells, two bits per trit.
`timescale 1ns / 1ps

module sti (
    input  [1:0] A,
    output [1:0] Y
`ifdef USE_POWER_PINS
    ,
    input        VDD,
    input        VSS,
    input        VMID,
    input        VPB,
    input        VNB
`endif
);

    reg [1:0] y;

    always @(*)
        case (A)
            2'b00:   y = 2'b10;
            2'b01:   y = 2'b01;
            2'b10:   y = 2'b00;
            default: y = 2'bxx;
        endcase

    assign Y = y;

endmodule
