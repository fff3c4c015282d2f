// Bias trim logic

`timescale 1ns/1ps

module trim_logic #(
    parameter int WAIT_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       comp,
    input  logic [4:0] trim_static,
    output logic [4:0] trim,
    output logic [4:0] trim_code,
    output logic       trim_done
);

    logic start_synced;
    logic select_code;

    // Search for the code
    trim_search #(.WAIT_CYCLES(WAIT_CYCLES)) search (
        .clk          (clk),
        .rst_n        (rst_n),
        .trim_start   (trim_start),
        .comp         (comp),
        .trim         (trim_code),
        .trim_done    (trim_done),
        .start_synced (start_synced)
    );

    // Select the search code while trim_start is high
    // The select takes the search's own synchronised start, so the DAC takes the
    // code on the same clock edge on which the search sees trim_start. It is
    // gated with trim_start itself, so the DAC takes trim_static as soon as
    // trim_start falls and, with trim_start low, whatever state the flops hold
    // without a reset or a clock, as in the field.
    assign select_code = trim_start & start_synced;

    // Drive the DAC
    assign trim = select_code ? trim_code : trim_static;

endmodule
