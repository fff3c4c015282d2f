// Trim search testbench

`timescale 1ns/1ps

module trim_search_tb;

    localparam real CLOCK_PERIOD = 100.0;
    localparam int  WAIT_CYCLES  = 4;

    // Count two synchroniser edges and the edge detector before the first bit
    localparam int SEARCH_CYCLES = 5 * WAIT_CYCLES + 3;

    // Keep comp wrong for 170 ns after every trim change. The synchroniser
    // samples 200 ns after the change, so a search that samples one cycle
    // early finds the wrong code.
    localparam real SETTLE_TIME = 170.0;

    // Stage-one current in uA at code 0 and per LSB
    localparam real I_ZERO = 3000.0;
    localparam real I_LSB  = 4000.0 / 62.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       trim_start = 1'b0;
    logic       comp = 1'b0;
    logic [4:0] trim;
    logic       trim_done;

    real     target = 0.0;
    bit      checking_x = 1'b0;
    int      passed = 0;
    int      failed = 0;
    int      unknown_outputs = 0;

    trim_search #(.WAIT_CYCLES(WAIT_CYCLES)) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .trim_start (trim_start),
        .comp       (comp),
        .trim       (trim),
        .trim_done  (trim_done)
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // Give each bit its own weight error, small enough to stay monotonic
    function automatic real model_current(input logic [4:0] code);
        real weight_error[5] = '{0.05, -0.04, 0.03, -0.02, 0.015};
        real current = I_ZERO;
        for (int k = 0; k < 5; k++)
            if (code[k])
                current += I_LSB * (2.0 ** k) * (1.0 + weight_error[k]);
        return current;
    endfunction

    function automatic logic [4:0] expected_code(input real level);
        logic [4:0] best = 5'd0;
        for (int c = 0; c < 32; c++)
            if (model_current(5'(c)) < level)
                best = 5'(c);
        return best;
    endfunction

    // Model the loop and its comparator
    always @(trim or target) begin
        comp = !(model_current(trim) < target);
        comp <= #(SETTLE_TIME) model_current(trim) < target;
    end

    // Watch for X and Z from reset on. The XOR reduction is used
    // because $isunknown of a concatenation misreports in Icarus 13.
    always @(posedge clk)
        if (checking_x && (^{trim, trim_done} === 1'bx)) begin
            $display("FAIL  X or Z on outputs at %t: trim=%b done=%b",
                     $realtime, trim, trim_done);
            unknown_outputs++;
            failed++;
        end

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL  %s at %t", what, $realtime);
        end
    endtask

    // Raise trim_start off the clock grid and count clock edges to trim_done
    task automatic run_search(input real level, input string label);
        int cycles = 0;
        logic [4:0] want;

        target = level;
        want = expected_code(level);
        #($urandom_range(95, 5)) trim_start = 1'b1;

        while (trim_done !== 1'b1 && cycles < 40) begin
            @(posedge clk);
            #1;
            cycles++;
        end

        check(trim_done === 1'b1, {label, ": trim_done rises"});
        check(trim === want,
              $sformatf("%s: code %0d, expected %0d", label, trim, want));
        check(cycles == SEARCH_CYCLES,
              $sformatf("%s: search took %0d cycles", label, cycles));
    endtask

    // Drop trim_start and check that the code stays
    task automatic end_search(input string label);
        logic [4:0] found = trim;

        // Push comp away from the found code
        target = (target > I_ZERO + 16.0 * I_LSB) ? 0.0 : 1.0e6;
        repeat (6) @(posedge clk);
        check(trim === found && trim_done === 1'b1,
              {label, ": code and trim_done held while trim_start is high"});

        #29 trim_start = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        check(trim_done === 1'b0, {label, ": trim_done falls with trim_start"});
        check(trim === found, {label, ": code held after trim_start falls"});
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("Trim search testbench, WAIT_CYCLES = %0d, %0d cycles a search",
                 WAIT_CYCLES, SEARCH_CYCLES);

        // Reset without a clock edge
        #3 rst_n = 1'b0;
        #5;
        check(trim === 5'b00000 && trim_done === 1'b0,
              "asynchronous reset gives 00000");
        checking_x = 1'b1;

        repeat (3) @(posedge clk);
        #27 rst_n = 1'b1;
        $display("Reset released");

        // Idle without a search
        target = 1.0e6;
        repeat (30) @(posedge clk);
        #1;
        check(trim === 5'b00000 && trim_done === 1'b0,
              "code stays 00000 without a search");
        target = 0.0;
        repeat (10) @(posedge clk);
        check(trim === 5'b00000, "code stays 00000 with comp low");

        // Search every code, between codes and exactly on codes
        $display("Searching targets just above each code");
        for (int c = 0; c < 32; c++) begin
            run_search(model_current(5'(c)) + 0.01 * I_LSB,
                       $sformatf("above code %0d", c));
            end_search($sformatf("above code %0d", c));
        end

        $display("Searching targets between codes");
        for (int c = 0; c < 31; c++) begin
            run_search((model_current(5'(c)) + model_current(5'(c + 1))) / 2.0,
                       $sformatf("between %0d and %0d", c, c + 1));
            end_search($sformatf("between %0d and %0d", c, c + 1));
        end

        $display("Searching targets exactly on codes");
        for (int c = 0; c < 32; c++) begin
            run_search(model_current(5'(c)), $sformatf("on code %0d", c));
            end_search($sformatf("on code %0d", c));
        end

        $display("Searching targets outside the range");
        run_search(I_ZERO - 10.0 * I_LSB, "below range");
        check(trim === 5'd0, "below range gives 0");
        end_search("below range");
        run_search(I_ZERO + 40.0 * I_LSB, "above range");
        check(trim === 5'd31, "above range gives 31");
        end_search("above range");

        // Restart after a finished search
        $display("Checking restart");
        run_search(model_current(5'd9) + 0.5 * I_LSB, "restart first");
        end_search("restart first");
        run_search(model_current(5'd22) + 0.5 * I_LSB, "restart second");
        end_search("restart second");

        // Restart after a search cut short
        $display("Checking a search cut short");
        target = model_current(5'd3) + 0.5 * I_LSB;
        #13 trim_start = 1'b1;
        repeat (9) @(posedge clk);
        #17 trim_start = 1'b0;
        repeat (30) @(posedge clk);
        check(trim_done === 1'b0, "aborted search leaves trim_done low");
        run_search(model_current(5'd27) + 0.5 * I_LSB, "restart after abort");
        end_search("restart after abort");

        // Reset during a search
        $display("Checking reset during a search");
        target = model_current(5'd31) + 0.5 * I_LSB;
        #13 trim_start = 1'b1;
        repeat (12) @(posedge clk);
        #21 rst_n = 1'b0;
        #2;
        check(trim === 5'b00000 && trim_done === 1'b0,
              "reset during a search gives 00000");
        #31 trim_start = 1'b0;
        repeat (2) @(posedge clk);
        #33 rst_n = 1'b1;
        repeat (30) @(posedge clk);
        check(trim === 5'b00000 && trim_done === 1'b0,
              "code stays 00000 after reset");
        run_search(model_current(5'd14) + 0.5 * I_LSB, "search after reset");
        end_search("search after reset");

        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "trim search testbench failed");
        $finish;
    end

endmodule
