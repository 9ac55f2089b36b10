// Analog path model for the trim logic

`timescale 1ns / 1ps

module trim_path (
    input  logic       clk,
    input  logic       cmp_en,
    input  logic [5:0] dac,
    output logic       cmp
);

    localparam real DECIDE_DELAY = 2.0;

    // Offsets in DAC LSB, positive when outp is above outn
    real offset;
    real cmp_offset;

    // Start the SR latch unknown, as at power-up
    initial begin
        offset     = 0.0;
        cmp_offset = 0.0;
        cmp        = 1'bx;
    end

    task automatic set_offsets(input real output_offset, input real comparator_offset);
        offset     = output_offset;
        cmp_offset = comparator_offset;
    endtask

    // Output offset after the DAC's correction
    function automatic real residual(input int code);
        return offset + (code - 32);
    endfunction

    // Find the code the comparator should settle on
    function automatic int best_code();
        real seen, least;
        best_code = 0;
        least = 1.0e9;
        for (int code = 0; code < 64; code++) begin
            seen = residual(code) + cmp_offset;
            if (seen < 0.0)
                seen = -seen;
            if (seen < least) begin
                least     = seen;
                best_code = code;
            end
        end
    endfunction

    // Decide on the gated clock edge and hold until the next one
    always @(posedge clk)
        if (cmp_en === 1'b1) begin
            if ($isunknown(dac))
                cmp <= #(DECIDE_DELAY) 1'bx;
            else
                cmp <= #(DECIDE_DELAY) (residual(dac) + cmp_offset > 0.0);
        end

endmodule
