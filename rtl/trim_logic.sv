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

    logic [1:0] select_sync;

    // Search for the code
    trim_search #(.WAIT_CYCLES(WAIT_CYCLES)) search (
        .clk        (clk),
        .rst_n      (rst_n),
        .trim_start (trim_start),
        .comp       (comp),
        .trim       (trim_code),
        .trim_done  (trim_done)
    );

    // Synchronise the select
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            select_sync <= 2'b00;
        else
            select_sync <= {select_sync[0], trim_start};
    end

    // Drive the DAC from the search or the static pins
    // The static path has no register, so the DAC takes trim_static after
    // reset with the trim clock stopped, as it is in the field.
    assign trim = select_sync[1] ? trim_code : trim_static;

endmodule
