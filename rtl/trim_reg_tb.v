// This bench checks every trim code, the reset value and SCLK edges under a high LOAD.
`timescale 1ns/1ps

`include "trim_defaults.vh"

module trim_reg_tb;

    localparam [6:0] DEFAULT_FRAME = {`TRIM_BIAS_DEFAULT, `TRIM_BLEED_DEFAULT};

    reg        SCLK = 1'b0;
    reg        SDI  = 1'b0;
    reg        LOAD = 1'b0;
    reg        RSTN = 1'b1;
    wire [3:0] TRIM_BIAS;
    wire [2:0] TRIM_BLEED;

    integer passed = 0;
    integer failed = 0;
    integer code;
    integer index;
    integer handle;
    reg [8*256-1:0] codes_file;
    reg [8*40-1:0] readback_name;

    trim_reg dut (
        .SCLK(SCLK),
        .SDI(SDI),
        .LOAD(LOAD),
        .RSTN(RSTN),
        .TRIM_BIAS(TRIM_BIAS),
        .TRIM_BLEED(TRIM_BLEED)
    );

    // STIMULUS

    task clock_bit(input value);
        begin
            SDI = value;
            #5 SCLK = 1'b1;
            #5 SCLK = 1'b0;
        end
    endtask

    task shift_frame(input [6:0] frame);
        integer position;
        begin
            for (position = 6; position >= 0; position = position - 1)
                clock_bit(frame[position]);
        end
    endtask

    task pulse_load;
        begin
            #5 LOAD = 1'b1;
            #5 LOAD = 1'b0;
            #5;
        end
    endtask

    task pulse_reset;
        begin
            #5 RSTN = 1'b0;
            #5 RSTN = 1'b1;
            #5;
        end
    endtask

    // CHECKS

    task check(input [6:0] expected, input [8*40-1:0] label);
        begin
            if ({TRIM_BIAS, TRIM_BLEED} === expected) begin
                passed = passed + 1;
            end else begin
                failed = failed + 1;
                $display("FAIL %0s: bias %b bleed %b, expected bias %b bleed %b",
                         label, TRIM_BIAS, TRIM_BLEED, expected[6:3], expected[2:0]);
            end
        end
    endtask

    task report(input [8*40-1:0] prefix);
        begin
            $display("%0s_bias = %0d", prefix, TRIM_BIAS);
            $display("%0s_bleed = %0d", prefix, TRIM_BLEED);
        end
    endtask

    initial begin
        #10;

        // Readback mode: +codes=FILE names a list of codes, one a line, loaded in turn after
        // a reset and printed as name = value lines to be compared with the co-simulation.
        if ($value$plusargs("codes=%s", codes_file)) begin
            handle = $fopen(codes_file, "r");
            if (handle == 0)
                $fatal(1, "trim_reg_tb: cannot open %0s", codes_file);

            pulse_reset;
            check(DEFAULT_FRAME, "reset");
            report("reset");

            index = 0;
            while ($fscanf(handle, "%d\n", code) == 1) begin
                shift_frame(code[6:0]);
                pulse_load;
                check(code[6:0], "listed code");
                $sformat(readback_name, "code%0d", index);
                report(readback_name);
                index = index + 1;
            end
            $fclose(handle);
        end else begin

            // reset value
            pulse_reset;
            check(DEFAULT_FRAME, "reset outputs");
            report("reset");
            pulse_load;
            check(DEFAULT_FRAME, "reset shift register");

            // asynchronous reset
            shift_frame(~DEFAULT_FRAME);
            pulse_load;
            check(~DEFAULT_FRAME, "complement loaded");
            #5 RSTN = 1'b0;
            #1 check(DEFAULT_FRAME, "asynchronous reset");
            #4 RSTN = 1'b1;

            // Three edges after a reset keep the low four default bits, moved up by three.
            shift_frame(7'b0000101);
            pulse_reset;
            clock_bit(1'b1);
            clock_bit(1'b0);
            clock_bit(1'b1);
            pulse_load;
            check({DEFAULT_FRAME[3:0], 3'b101}, "partial frame after reset");

            // every code
            for (code = 0; code < 128; code = code + 1) begin
                shift_frame(code[6:0]);
                pulse_load;
                check(code[6:0], "code");
            end

            // SCLK while LOAD is high
            shift_frame(7'b1010101);
            #5 LOAD = 1'b1;
            #5 check(7'b1010101, "load held high");
            shift_frame(7'b0101010);
            check(7'b1010101, "edges under a high load");
            #5 LOAD = 1'b0;
            #5 check(7'b1010101, "load fallen");
            #5 LOAD = 1'b1;
            #5 check(7'b0101010, "next load edge");
            LOAD = 1'b0;
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "trim_reg_tb: %0d checks failed", failed);
        $finish(0);
    end

endmodule
