// Offset trim sequencer

`timescale 1ns / 1ps

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] dac,
    output logic       cmp_en,
    output logic       cal_done
);

    localparam int WAIT_CYCLES   = 8;
    localparam int SETTLE_CYCLES = 10;

    typedef enum logic [1:0] {WAIT, SETTLE, DECIDE, DONE} state_t;

    state_t     state;
    logic [3:0] count;
    logic [2:0] bit_index;
    logic [1:0] reset_sync;
    logic       run_n;
    logic [5:0] decided;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // Keep the trial bit only when the output offset is negative
    always_comb begin
        decided = dac;
        decided[bit_index] = ~cmp;
    end

    // Walk the code from the MSB down
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            state     <= WAIT;
            count     <= '0;
            bit_index <= 3'd5;
            dac       <= 6'b100000;
            cal_done  <= 1'b0;
        end else begin
            case (state)
                WAIT:
                    if (count == WAIT_CYCLES - 1) begin
                        state <= SETTLE;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end

                // The latch fires on the edge that ends the last settling cycle
                SETTLE:
                    if (count == SETTLE_CYCLES - 1)
                        state <= DECIDE;
                    else
                        count <= count + 1'b1;

                DECIDE:
                    if (bit_index == 0) begin
                        state    <= DONE;
                        dac      <= decided;
                        cal_done <= 1'b1;
                    end else begin
                        state     <= SETTLE;
                        count     <= '0;
                        bit_index <= bit_index - 1'b1;
                        dac       <= decided | (6'b000001 << (bit_index - 1'b1));
                    end

                default:
                    state <= DONE;
            endcase
        end

    // Move the latch enable on the falling edge only, so that the clock gate
    // passes exactly one whole pulse for each decision.
    always_ff @(negedge clk or negedge run_n)
        if (!run_n)
            cmp_en <= 1'b0;
        else
            cmp_en <= (state == SETTLE) && (count == SETTLE_CYCLES - 1);

endmodule

// Flatten the ports for d_cosim
// The wrapper is compiled only with COSIM defined, so that synthesis and the
// logic testbench find sar_cal as the only top level.
`ifdef COSIM

module sar_cal_cosim (
    input  logic [2:0] digital_in,
    output logic [7:0] digital_out
);

    sar_cal core (
        .clk      (digital_in[2]),
        .rst_n    (digital_in[1]),
        .cmp      (digital_in[0]),
        .dac      (digital_out[7:2]),
        .cmp_en   (digital_out[1]),
        .cal_done (digital_out[0])
    );

endmodule

`endif
