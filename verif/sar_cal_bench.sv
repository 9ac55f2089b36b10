// Trim logic testbench

`timescale 1ns / 1ps

module sar_cal_bench;

    localparam real PERIOD        = 10.0;
    localparam int  BITS          = 6;
    localparam int  TRIM_CYCLES   = 76;
    localparam int  SETTLE_CYCLES = 10;
    localparam int  HOLD_CYCLES   = 150;
    localparam int  RANDOM_RUNS   = 100;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic [5:0] dac;
    logic       cmp_en;
    logic       cal_done;

    sar_cal dut (.clk, .rst_n, .cmp, .dac, .cmp_en, .cal_done);
    trim_path path (.clk, .cmp_en, .dac, .cmp);

    int      failures = 0;
    int      edges    = 0;
    int      dac_edge = 0;
    int      firings, pulses, early_firings, wrong_pulses, bad_edges, output_changes;
    bit      in_pulse = 1'b0;
    bit      holding  = 1'b0;
    realtime pulse_start;

    always #(PERIOD / 2) clk = ~clk;

    // Count latch firings, and those that come before the reference settles
    always @(posedge clk) begin
        edges++;
        if (cmp_en === 1'b1) begin
            firings++;
            if (edges - dac_edge < SETTLE_CYCLES)
                early_firings++;
        end
    end

    always @(dac)
        dac_edge = edges;

    // Count enable pulses and time each one
    always @(posedge cmp_en) begin
        pulses++;
        in_pulse    = 1'b1;
        pulse_start = $realtime;
    end

    always @(negedge cmp_en)
        if (in_pulse) begin
            in_pulse = 1'b0;
            if ($realtime - pulse_start > PERIOD + 0.001 || $realtime - pulse_start < PERIOD - 0.001)
                wrong_pulses++;
        end

    // Outside reset, cmp_en may move on falling clock edges only
    always @(cmp_en)
        if (rst_n === 1'b1 && clk !== 1'b0)
            bad_edges++;

    // Watch the outputs once the trim is done
    always @(dac or cmp_en or cal_done)
        if (holding)
            output_changes++;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("bench: FAIL %s", what);
        end
    endtask

    // Run one trim from reset and check it
    task automatic run_trim(input real offset, input real cmp_offset, input int phase,
                            output int code, output int best);
        int    cycles;
        string tag;

        tag = $sformatf("offset %+.2f LSB, comparator %+.2f LSB", offset, cmp_offset);

        // Hold reset with the new offsets
        rst_n = 1'b0;
        path.set_offsets(offset, cmp_offset);
        repeat (3) @(posedge clk);
        firings        = 0;
        pulses         = 0;
        early_firings  = 0;
        wrong_pulses   = 0;
        bad_edges      = 0;
        output_changes = 0;

        // Release between rising edges and count edges to cal_done
        #(phase);
        rst_n  = 1'b1;
        cycles = 0;
        for (int count = 1; count <= 2 * TRIM_CYCLES; count++) begin
            @(posedge clk);
            #1;
            if (cal_done === 1'b1) begin
                cycles = count;
                break;
            end
        end
        check(cycles > 0 && cycles <= TRIM_CYCLES,
              $sformatf("%s: cal_done after %0d cycles (0: not within %0d)", tag, cycles, 2 * TRIM_CYCLES));

        // Compare the code with the best one in range
        best = path.best_code();
        code = dac;
        check(!$isunknown(dac) && code >= best - 1 && code <= best + 1,
              $sformatf("%s: code %b, best %0d", tag, dac, best));

        // Hold after cal_done
        holding = 1'b1;
        repeat (HOLD_CYCLES) @(posedge clk);
        #1;
        holding = 1'b0;
        check(output_changes == 0,
              $sformatf("%s: outputs changed %0d times in %0d cycles after cal_done", tag, output_changes, HOLD_CYCLES));
        check(cal_done === 1'b1 && cmp_en === 1'b0,
              $sformatf("%s: cal_done %b, cmp_en %b at the end of the hold", tag, cal_done, cmp_en));

        // Check the latch clocking
        check(firings == BITS, $sformatf("%s: latch fired %0d times", tag, firings));
        check(pulses == BITS, $sformatf("%s: %0d cmp_en pulses", tag, pulses));
        check(wrong_pulses == 0, $sformatf("%s: %0d cmp_en pulses not one period long", tag, wrong_pulses));
        check(bad_edges == 0, $sformatf("%s: cmp_en moved %0d times off a falling edge", tag, bad_edges));
        check(early_firings == 0,
              $sformatf("%s: latch fired %0d times within %0d cycles of a DAC step", tag, early_firings, SETTLE_CYCLES));
    endtask

    real offsets[$] = '{
        0.0, 0.3, -0.3, 0.5, -0.5, 1.0, -1.0,
        16.0, 15.99, 16.01, -16.0, -15.99, -16.01, 8.01, -7.99, 24.0, -24.01,
        4.5, -12.5, 2.01, -1.99,
        31.6, 32.0, 32.4, -30.6, -31.0, -31.4,
        40.0, -40.0, 100.0, -100.0
    };
    real cmp_offsets[5] = '{0.0, 0.4, -0.4, 2.5, -2.5};

    initial begin
        int    seed;
        int    run;
        int    code, best;
        string codes, bests;

        seed = 7919;
        run  = 0;

        // Add random offsets from a fixed seed
        for (int count = 0; count < RANDOM_RUNS; count++)
            offsets.push_back(($random(seed) % 40000) / 1000.0);

        $display("bench: %0d output offsets, comparator offsets %+.2f %+.2f %+.2f %+.2f %+.2f LSB",
                 offsets.size(), cmp_offsets[0], cmp_offsets[1], cmp_offsets[2], cmp_offsets[3], cmp_offsets[4]);

        foreach (offsets[i]) begin
            codes = "";
            bests = "";
            foreach (cmp_offsets[j]) begin
                run_trim(offsets[i], cmp_offsets[j], 1 + run % 9, code, best);
                codes = {codes, $sformatf(" %2d", code)};
                bests = {bests, $sformatf(" %2d", best)};
                run++;
            end
            $display("bench: offset %+8.3f LSB, codes%s, best%s, %0d failed so far", offsets[i], codes, bests, failures);
        end

        $display("bench: %0d trims run", run);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
