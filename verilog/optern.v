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

module tmin (
    input  [1:0] A,
    input  [1:0] B,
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
        case ({A, B})
            4'b0000: y = 2'b00;
            4'b0001: y = 2'b00;
            4'b0010: y = 2'b00;
            4'b0100: y = 2'b00;
            4'b0101: y = 2'b01;
            4'b0110: y = 2'b01;
            4'b1000: y = 2'b00;
            4'b1001: y = 2'b01;
            4'b1010: y = 2'b10;
            default: y = 2'bxx;
        endcase

    assign Y = y;

endmodule

module tha (
    input  [1:0] A,
    input  [1:0] B,
    output [1:0] S,
    output [1:0] C
`ifdef USE_POWER_PINS
    ,
    input        VDD,
    input        VSS,
    input        VMID,
    input        VPB,
    input        VNB
`endif
);

    reg [1:0] s;
    reg [1:0] c;

    always @(*)
        case ({A, B})
            4'b0000: {s, c} = {2'b00, 2'b00};
            4'b0001: {s, c} = {2'b01, 2'b00};
            4'b0010: {s, c} = {2'b10, 2'b00};
            4'b0100: {s, c} = {2'b01, 2'b00};
            4'b0101: {s, c} = {2'b10, 2'b00};
            4'b0110: {s, c} = {2'b00, 2'b01};
            4'b1000: {s, c} = {2'b10, 2'b00};
            4'b1001: {s, c} = {2'b00, 2'b01};
            4'b1010: {s, c} = {2'b01, 2'b01};
            default: {s, c} = {2'bxx, 2'bxx};
        endcase

    assign S = s;
    assign C = c;

endmodule

module tdffrs (
    input  [1:0] D,
    input        CLK,
    input        SET_B,
    input        RESET_B,
    output [1:0] Q
`ifdef USE_POWER_PINS
    ,
    input        VDD,
    input        VSS,
    input        VMID,
    input        VPB,
    input        VNB
`endif
);

    reg [1:0] q;
    reg       clock;

    function [1:0] trit;
        input [1:0] code;
        case (code)
            2'b00, 2'b01, 2'b10: trit = code;
            default:             trit = 2'bxx;
        endcase
    endfunction

    // Set and reset act on their levels, so releasing reset while SET_B is low gives 2
    always @(SET_B or RESET_B)
        if (RESET_B === 1'b0)
            q = 2'b00;
        else if (RESET_B === 1'b1 && SET_B === 1'b0)
            q = 2'b10;
        else if (RESET_B !== 1'b1 || SET_B !== 1'b1)
            q = 2'bxx;

    // A rising edge to or from x or z may or may not have taken D
    always @(CLK) begin
        if (RESET_B === 1'b1 && SET_B === 1'b1)
            if (clock === 1'b0 && CLK === 1'b1)
                q <= trit(D);
            else if (clock !== 1'b1 && CLK !== 1'b0 && q !== trit(D))
                q <= 2'bxx;
        clock = CLK;
    end

    assign Q = q;

endmodule
