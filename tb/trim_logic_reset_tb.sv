// Trim logic reset test

`timescale 1ns/1ps

module trim_logic_reset_tb;

    localparam real CLOCK_PERIOD = 100.0;

    // Every output bit: trim, trim_code and trim_done
    localparam int OUTPUT_BITS = 11;

    logic       clk = 1'b0;
    logic       clk_stopped = 1'b0;
    logic       rst_n;
    logic       rst_n_stopped = 1'b1;
    logic       trim_start = 1'b0;
    logic       comp = 1'b1;
    logic       trim_start_unknown = 1'bx;
    logic       comp_unknown = 1'bx;
    logic [4:0] trim_static = 5'b01101;

    logic [OUTPUT_BITS-1:0] driven_outputs;
    logic [OUTPUT_BITS-1:0] unknown_outputs;
    logic [OUTPUT_BITS-1:0] stopped_outputs;

    int unknown_bits = 0;

    // Inputs driven as a tester drives them, clock running
    trim_logic driven (
        .clk         (clk),
        .rst_n       (rst_n),
        .trim_start  (trim_start),
        .comp        (comp),
        .trim_static (trim_static),
        .trim        (driven_outputs[10:6]),
        .trim_code   (driven_outputs[5:1]),
        .trim_done   (driven_outputs[0])
    );

    // trim_start and comp unknown through reset, clock running
    trim_logic unknown (
        .clk         (clk),
        .rst_n       (rst_n),
        .trim_start  (trim_start_unknown),
        .comp        (comp_unknown),
        .trim_static (trim_static),
        .trim        (unknown_outputs[10:6]),
        .trim_code   (unknown_outputs[5:1]),
        .trim_done   (unknown_outputs[0])
    );

    // Clock stopped, reset asserted from high
    trim_logic stopped (
        .clk         (clk_stopped),
        .rst_n       (rst_n_stopped),
        .trim_start  (trim_start),
        .comp        (comp),
        .trim_static (trim_static),
        .trim        (stopped_outputs[10:6]),
        .trim_code   (stopped_outputs[5:1]),
        .trim_done   (stopped_outputs[0])
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // Count output bits that are X or Z, bit by bit
    task automatic count(input logic [OUTPUT_BITS-1:0] outputs, input string label);
        int found = 0;
        for (int k = 0; k < OUTPUT_BITS; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz)
                found++;
        unknown_bits += found;
        if (found != 0)
            $display("FAIL  %s: %0d unknown output bits (trim=%b code=%b done=%b) at %t",
                     label, found, outputs[10:6], outputs[5:1], outputs[0], $realtime);
        else
            $display("reset: %s: trim=%b code=%b done=%b", label,
                     outputs[10:6], outputs[5:1], outputs[0]);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("Trim logic reset test");

        // Power up into reset, before the first clock edge
        #1 rst_n = 1'b0;
        #3;
        count(driven_outputs, "driven, reset before a clock edge");
        count(unknown_outputs, "unknown inputs, reset before a clock edge");

        // Assert reset with the clock stopped
        #20 rst_n_stopped = 1'b0;
        #3;
        count(stopped_outputs, "clock stopped, in reset");

        // Hold reset over clock edges
        repeat (4) @(posedge clk);
        #7;
        count(driven_outputs, "driven, in reset after 4 edges");
        count(unknown_outputs, "unknown inputs, in reset after 4 edges");

        // Drive the unknown pins before release, as the tester does
        trim_start_unknown = 1'b0;
        comp_unknown = 1'b0;
        #31 rst_n = 1'b1;
        #17 rst_n_stopped = 1'b1;
        repeat (10) @(posedge clk);
        #7;
        count(driven_outputs, "driven, 10 edges after release");
        count(unknown_outputs, "unknown inputs, 10 edges after release");
        count(stopped_outputs, "clock stopped, after release");

        // Reset again in the middle of a search
        trim_start = 1'b1;
        repeat (9) @(posedge clk);
        comp = 1'bx;
        #11 rst_n = 1'b0;
        #3;
        count(driven_outputs, "driven, reset during a search with comp unknown");

        $display("logic.unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
