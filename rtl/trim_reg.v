// This register holds the mixer's weak-device bias and bleed trim codes.
`timescale 1ns/1ps

`include "trim_defaults.vh"

module trim_reg (
    input  wire       SCLK,
    input  wire       SDI,
    input  wire       LOAD,
    input  wire       RSTN,
    output reg  [3:0] TRIM_BIAS,
    output reg  [2:0] TRIM_BLEED
);

    localparam [6:0] DEFAULT_FRAME = {`TRIM_BIAS_DEFAULT, `TRIM_BLEED_DEFAULT};

    reg [6:0] shift;

    // shift register, MSB first
    always @(posedge SCLK or negedge RSTN) begin
        if (!RSTN)
            shift <= DEFAULT_FRAME;
        else
            shift <= {shift[5:0], SDI};
    end

    // Outputs are a register clocked by the rising edge of LOAD, so SCLK edges while LOAD
    // stays high move the shift register but not the outputs until the next LOAD edge.
    always @(posedge LOAD or negedge RSTN) begin
        if (!RSTN)
            {TRIM_BIAS, TRIM_BLEED} <= DEFAULT_FRAME;
        else
            {TRIM_BIAS, TRIM_BLEED} <= shift;
    end

endmodule
