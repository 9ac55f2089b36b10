// Trim logic reset test

`timescale 1ns / 1ps

module sar_cal_reset_test;

    localparam real PERIOD      = 10.0;
    localparam int  TRIM_CYCLES = 76;
    localparam int  HOLD_CYCLES = 3;
    localparam int  SHOWN       = 20;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic [5:0] dac;
    logic       cmp_en;
    logic       cal_done;

    sar_cal dut (.clk, .rst_n, .cmp, .dac, .cmp_en, .cal_done);
    trim_path path (.clk, .cmp_en, .dac, .cmp);

    int checks          = 0;
    int unknown_outputs = 0;
    int failures        = 0;

    always #(PERIOD / 2) clk = ~clk;

    // Count a check that sees X or Z on any output
    // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits, so
    // each output is tested on its own.
    task automatic check_known(input string where);
        checks++;
        if ($isunknown(dac) || $isunknown(cmp_en) || $isunknown(cal_done)) begin
            unknown_outputs++;
            if (unknown_outputs <= SHOWN)
                $display("reset: UNKNOWN %s: dac %b, cmp_en %b, cal_done %b", where, dac, cmp_en, cal_done);
        end
    endtask

    task automatic fail(input string what);
        failures++;
        $display("reset: FAIL %s", what);
    endtask

    // Check for the reset values
    task automatic check_reset(input string where);
        check_known(where);
        if (dac !== 6'b100000 || cmp_en !== 1'b0 || cal_done !== 1'b0)
            fail($sformatf("%s: dac %b, cmp_en %b, cal_done %b instead of the reset values",
                           where, dac, cmp_en, cal_done));
    endtask

    // Hold reset low, checking after every edge
    task automatic hold_reset(input string where);
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #1 check_reset({where, ", after a rising edge in reset"});
            @(negedge clk);
            #1 check_reset({where, ", after a falling edge in reset"});
        end
    endtask

    // Release reset off the clock edges
    task automatic release_reset();
        @(posedge clk);
        #3 rst_n = 1'b1;
    endtask

    // Run on to cal_done, checking after every edge
    task automatic finish_trim(input string where);
        int cycles;

        cycles = 0;
        for (int count = 1; count <= 2 * TRIM_CYCLES; count++) begin
            @(posedge clk);
            #1 check_known($sformatf("%s, trim cycle %0d, rising edge", where, count));
            if (cal_done === 1'b1) begin
                cycles = count;
                break;
            end
            @(negedge clk);
            #1 check_known($sformatf("%s, trim cycle %0d, falling edge", where, count));
        end
        if (cycles == 0 || cycles > TRIM_CYCLES)
            fail($sformatf("%s: cal_done after %0d cycles (0: not within %0d)", where, cycles, 2 * TRIM_CYCLES));
        $display("reset: %s, trim done after %0d cycles with code %b, %0d unknown so far",
                 where, cycles, dac, unknown_outputs);
    endtask

    // Start a trim, assert reset at one point, then trim again
    task automatic interrupt(input int cycles, input real delay, input real width,
                             input bit enable_high, input string where);
        release_reset();
        repeat (cycles) @(posedge clk);
        #(delay - 0.5);
        if (enable_high && cmp_en !== 1'b1)
            fail($sformatf("%s: cmp_en %b, so the point missed its enable pulse", where, cmp_en));
        #0.5 rst_n = 1'b0;
        #0.5 check_reset({where, ", just after assertion"});

        // Release a runt at once, or hold reset for a few cycles
        if (width > 0.0) begin
            #(width - 0.5) rst_n = 1'b1;
        end else begin
            hold_reset(where);
            release_reset();
        end
        finish_trim(where);

        rst_n = 1'b0;
        #0.5 check_reset({where, ", reset after the new trim"});
    endtask

    initial begin
        path.set_offsets(-7.3, 0.4);

        // Power up with reset low from time zero
        // Icarus makes no rst_n edge at time zero, so the registers stay unknown
        // until the first rising edge, and the checks start after it.
        hold_reset("power-up");
        release_reset();
        finish_trim("power-up");
        rst_n = 1'b0;
        #0.5 check_reset("power-up, reset after the trim");

        // Assert reset at points through the trim
        interrupt( 1,  2.0, 0.0, 1'b0, "reset in the synchroniser");
        interrupt( 6,  2.5, 0.0, 1'b0, "reset while waiting");
        interrupt(26,  2.5, 0.0, 1'b0, "reset mid-bit");
        interrupt(40,  5.0, 0.0, 1'b0, "reset at a falling edge");
        interrupt(41,  7.0, 0.0, 1'b1, "reset while cmp_en is high");
        interrupt(52, 10.0, 0.0, 1'b1, "reset at a firing edge");
        interrupt(64, 10.0, 0.0, 1'b0, "reset at a decision edge");
        interrupt(75, 10.0, 0.0, 1'b0, "reset at the edge that raises cal_done");
        interrupt(90,  3.0, 0.0, 1'b0, "reset after cal_done");
        interrupt(33,  2.0, 2.0, 1'b0, "runt reset of 2 ns mid-bit");
        interrupt(47,  5.0, 1.0, 1'b0, "runt reset of 1 ns from a falling edge");

        $display("reset: %0d checks, %0d saw an unknown output, %0d other checks failed",
                 checks, unknown_outputs, failures);
        $display("unknown_outputs = %0d", unknown_outputs);

        // Stop with an error on a wrong reset value or an unfinished trim, since
        // only the unknown outputs have a figure of their own
        if (failures > 0)
            $fatal(1, "reset: outputs missed their reset values or a trim did not finish");
        $finish(0);
    end

endmodule
