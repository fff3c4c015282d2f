// Bias trim search

`timescale 1ns/1ps

module trim_search #(
    // Allow 4 cycles per bit at a clock of at most 10 MHz. The first
    // synchroniser flop then samples comp 200 ns after the bit is set,
    // which is the settling time of the analog loop.
    parameter int WAIT_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       comp,
    output logic [4:0] trim,
    output logic       trim_done,
    output logic       start_synced
);

    localparam int COUNT_WIDTH = (WAIT_CYCLES > 1) ? $clog2(WAIT_CYCLES) : 1;

    typedef enum logic [1:0] {IDLE, SETTLE, HOLD} state_t;

    logic [1:0]             start_sync;
    logic [1:0]             comp_sync;
    logic                   start_last;
    logic                   start_rise;
    state_t                 state;
    logic [2:0]             bit_index;
    logic [COUNT_WIDTH-1:0] wait_count;

    // Synchronise start and comp
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 2'b00;
            comp_sync  <= 2'b00;
            start_last <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], trim_start};
            comp_sync  <= {comp_sync[0], comp};
            start_last <= start_sync[1];
        end
    end

    // Detect the start edge
    assign start_rise   = start_sync[1] & ~start_last;
    assign start_synced = start_sync[1];

    // Search MSB first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            trim       <= 5'b00000;
            trim_done  <= 1'b0;
            bit_index  <= 3'd4;
            wait_count <= '0;
        end else if (start_rise) begin
            state      <= SETTLE;
            trim       <= 5'b10000;
            trim_done  <= 1'b0;
            bit_index  <= 3'd4;
            wait_count <= COUNT_WIDTH'(WAIT_CYCLES - 1);
        end else begin
            case (state)
                SETTLE: begin
                    if (wait_count != 0) begin
                        wait_count <= wait_count - 1'b1;
                    end else begin
                        // Keep the bit while stage one is still below target
                        trim[bit_index] <= comp_sync[1];

                        // Raise trim_done only if trim_start is still high.
                        // A search that loses trim_start runs to the end and
                        // leaves trim_done low.
                        if (bit_index == 0) begin
                            state     <= HOLD;
                            trim_done <= start_sync[1];
                        end else begin
                            // Set the next bit
                            trim[bit_index - 1] <= 1'b1;
                            bit_index  <= bit_index - 1'b1;
                            wait_count <= COUNT_WIDTH'(WAIT_CYCLES - 1);
                        end
                    end
                end

                // Hold the code
                HOLD: begin
                    if (!start_sync[1])
                        trim_done <= 1'b0;
                end

                default: begin
                    trim_done <= 1'b0;
                end
            endcase
        end
    end

endmodule
