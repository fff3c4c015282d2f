// Trim logic testbench

`timescale 1ns/1ps

module trim_logic_tb;

    localparam real CLOCK_PERIOD = 100.0;
    localparam int  WAIT_CYCLES  = 4;

    // Count two synchroniser edges and the edge detector before the first bit
    localparam int SEARCH_CYCLES = 5 * WAIT_CYCLES + 3;

    // Keep comp wrong for 170 ns after every DAC change. The synchroniser
    // samples 200 ns after the change, so a search that samples one cycle
    // early finds the wrong code.
    localparam real SETTLE_TIME = 170.0;

    // Stage one spans -27.3% to +27.3% of target over the 32 codes, as the
    // trim bench measures it at typ on the nominal sample
    localparam real TARGET_MA = 2.7;
    localparam real LSB       = 0.546 / 31.0;

    localparam int SAMPLES = 12;

    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    logic       rst_n = 1'b1;
    logic       trim_start = 1'b0;
    logic       comp;
    logic [4:0] trim_static = 5'b00000;
    logic [4:0] trim;
    logic [4:0] trim_code;
    logic       trim_done;

    // Analog side of the sample under test
    real offset = 0.0;
    real gain_error = 0.0;
    real comp_offset_lsb = 0.0;
    real threshold_ma = 0.0;
    real settle_until = 0.0;

    int  checks = 0;
    int  failures = 0;
    int  start_edges = 0;
    int  dac_changes = 0;
    int  done_rises = 0;
    bit  watching = 1'b0;
    int  offset_seed = 7;

    trim_logic #(.WAIT_CYCLES(WAIT_CYCLES)) dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .trim_start  (trim_start),
        .comp        (comp),
        .trim_static (trim_static),
        .trim        (trim),
        .trim_code   (trim_code),
        .trim_done   (trim_done)
    );

    always #(CLOCK_PERIOD / 2.0) if (clock_running) clk = ~clk;

    function automatic real stage_one_ma(input logic [4:0] code);
        return TARGET_MA * (1.0 + offset + (1.0 + gain_error) * LSB * (real'(code) - 15.5));
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Place the comparator threshold half an LSB above the target, as the
    // half-LSB piece under Rref does (0.45 LSB of the DAC at typ), plus the
    // comparator's own offset
    function automatic real threshold_for(input real target_ma);
        return target_ma * (1.0 + LSB / 2.0) + comp_offset_lsb * LSB * TARGET_MA;
    endfunction

    // Find the largest code below the threshold by a plain scan
    function automatic logic [4:0] expected_code();
        logic [4:0] best = 5'd0;
        for (int c = 0; c < 32; c++)
            if (stage_one_ma(5'(c)) < threshold_ma)
                best = 5'(c);
        return best;
    endfunction

    // Model the bias loop and comparator
    always @(trim, threshold_ma)
        settle_until = $realtime + SETTLE_TIME;

    always #1 begin
        if (^trim === 1'bx)
            comp = 1'bx;
        else if ($realtime >= settle_until)
            comp = stage_one_ma(trim) < threshold_ma;
        else
            comp = !(stage_one_ma(trim) < threshold_ma);
    end

    // Count clock edges seen with trim_start high since it rose
    always @(posedge clk or negedge rst_n or negedge trim_start)
        if (!rst_n || !trim_start)
            start_edges <= 0;
        else if (start_edges < 1000)
            start_edges <= start_edges + 1;

    always @(trim)
        dac_changes++;

    always @(posedge trim_done)
        done_rises++;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL  %s at %t", what, $realtime);
        end
    endtask

    // Check outputs for X and Z, and the select, in the middle of each cycle
    always @(negedge clk) begin
        if (watching) begin
            logic [4:0] want;
            want = (trim_start === 1'b1 && start_edges >= 2) ? trim_code : trim_static;
            check(^{trim, trim_code, trim_done} !== 1'bx,
                  $sformatf("outputs known (trim=%b code=%b done=%b)", trim, trim_code, trim_done));
            check(trim === want,
                  $sformatf("select: DAC %b, expected %b (trim_start=%b, %0d edges)",
                            trim, want, trim_start, start_edges));
        end
    end

    task automatic set_target(input real target_ma);
        threshold_ma = threshold_for(target_ma);
    endtask

    task automatic set_sample(input real sample_offset, input real sample_gain_error,
                              input real sample_comp_offset_lsb);
        offset = sample_offset;
        gain_error = sample_gain_error;
        comp_offset_lsb = sample_comp_offset_lsb;
    endtask

    // Raise trim_start off the clock grid and count clock edges to trim_done
    task automatic run_search(input string label);
        int cycles = 0;
        logic [4:0] want;

        want = expected_code();
        check(trim_done === 1'b0, {label, ": trim_done low before the search"});
        #($dist_uniform(offset_seed, 5, 95)) trim_start = 1'b1;

        while (trim_done !== 1'b1 && cycles < 40) begin
            @(posedge clk);
            #1;
            cycles++;
        end

        check(trim_done === 1'b1, {label, ": trim_done rises"});
        check(trim_code === want,
              $sformatf("%s: code %0d, expected %0d", label, trim_code, want));
        check(cycles == SEARCH_CYCLES,
              $sformatf("%s: search took %0d cycles, expected %0d", label, cycles, SEARCH_CYCLES));
    endtask

    // Play the tester: read the code, drive it on trim_static, release trim_start
    task automatic hand_over(input string label);
        logic [4:0] found;
        int changes;

        // Push comp away from the found code, then hold
        found = trim_code;
        threshold_ma = (found > 5'd15) ? 0.0 : 100.0;
        repeat (6) @(posedge clk);
        #1;
        check(trim_code === found && trim === found && trim_done === 1'b1,
              {label, ": code held on the DAC while trim_start is high"});

        changes = dac_changes;
        #13 trim_static = trim_code;
        repeat (2) @(posedge clk);
        #29 trim_start = 1'b0;
        #1;
        check(trim === found, {label, ": DAC takes trim_static at once"});
        repeat (4) @(posedge clk);
        #1;
        check(trim_done === 1'b0, {label, ": trim_done falls after trim_start"});
        check(trim_code === found, {label, ": code held after trim_start falls"});
        check(dac_changes == changes,
              $sformatf("%s: DAC moved %0d times at the change-over", label, dac_changes - changes));
    endtask

    // Drop trim_start without a hand-over and check that the DAC takes trim_static
    task automatic release_to(input logic [4:0] value, input string label);
        trim_static = value;
        #17 trim_start = 1'b0;
        #1;
        check(trim === value, $sformatf("%s: DAC takes trim_static %0d at once", label, value));
        repeat (4) @(posedge clk);
        #1;
        check(trim_done === 1'b0, {label, ": trim_done low"});
    endtask

    task automatic search_and_hand_over(input string label);
        run_search(label);
        hand_over(label);
    endtask

    initial begin
        int seed;
        real drawn_offset, drawn_gain, drawn_comp;
        logic [4:0] found;

        $timeformat(-9, 0, " ns", 0);
        $display("Trim logic testbench, WAIT_CYCLES = %0d, %0d cycles a search", WAIT_CYCLES, SEARCH_CYCLES);

        // Static path with no reset and no clock
        $display("Checking the static path before reset, clock stopped");
        for (int value = 0; value < 32; value += 5) begin
            #7 trim_static = 5'(value);
            #1;
            check(trim === 5'(value),
                  $sformatf("no reset, clock stopped: DAC %b for trim_static %0d", trim, value));
        end

        // Reset without a clock edge
        $display("Checking reset with the clock stopped");
        trim_static = 5'b01101;
        #3 rst_n = 1'b0;
        #5;
        check(trim_code === 5'b00000 && trim_done === 1'b0 && trim === 5'b01101,
              "asynchronous reset gives code 00000 and the DAC on trim_static");

        // Start the clock and release reset off the grid
        clock_running = 1'b1;
        repeat (3) @(posedge clk);
        #27 rst_n = 1'b1;
        watching = 1'b1;
        $display("Reset released");

        // Idle without a search
        set_target(TARGET_MA);
        repeat (30) @(posedge clk);
        #1;
        check(trim_code === 5'b00000 && trim_done === 1'b0 && trim === trim_static,
              "idle: code 00000, trim_done low, DAC on trim_static");

        // Static path with the clock stopped after reset
        $display("Checking the static path with the clock stopped");
        @(negedge clk);
        clock_running = 1'b0;
        watching = 1'b0;
        for (int value = 31; value >= 0; value -= 6) begin
            #40 trim_static = 5'(value);
            #1;
            check(trim === 5'(value) && trim_code === 5'b00000 && trim_done === 1'b0,
                  $sformatf("clock stopped: DAC %b for trim_static %0d", trim, value));
        end
        #40 trim_start = 1'b1;
        #300;
        check(trim === trim_static && trim_done === 1'b0,
              "clock stopped: trim_start alone leaves the DAC on trim_static");
        trim_start = 1'b0;
        #20 clock_running = 1'b1;
        @(negedge clk);
        watching = 1'b1;

        // Nominal sample, every code
        $display("Searching every code, nominal sample");
        set_sample(0.0, 0.0, 0.0);
        for (int c = 0; c < 32; c++) begin
            set_target(stage_one_ma(5'(c)));
            search_and_hand_over($sformatf("target on code %0d", c));
        end
        for (int c = 0; c < 32; c++) begin
            threshold_ma = stage_one_ma(5'(c)) + 0.01 * LSB * TARGET_MA;
            search_and_hand_over($sformatf("threshold just above code %0d", c));
        end
        for (int c = 1; c < 32; c++) begin
            threshold_ma = stage_one_ma(5'(c));
            search_and_hand_over($sformatf("threshold exactly on code %0d", c));
        end

        // Ends of the range
        $display("Searching targets at and beyond the ends of the range");
        set_target(stage_one_ma(5'd0) - 10.0 * LSB * TARGET_MA);
        run_search("target below code 0");
        check(trim_code === 5'd0, "target below code 0 gives 0");
        hand_over("target below code 0");
        set_target(stage_one_ma(5'd31) + 10.0 * LSB * TARGET_MA);
        run_search("target above code 31");
        check(trim_code === 5'd31, "target above code 31 gives 31");
        hand_over("target above code 31");
        set_target(stage_one_ma(5'd0));
        run_search("target exactly on code 0");
        check(trim_code === 5'd0, "target exactly on code 0 gives 0");
        hand_over("target exactly on code 0");
        set_target(stage_one_ma(5'd31));
        run_search("target exactly on code 31");
        check(trim_code === 5'd31, "target exactly on code 31 gives 31");
        hand_over("target exactly on code 31");
        threshold_ma = stage_one_ma(5'd0);
        run_search("threshold exactly on code 0");
        check(trim_code === 5'd0, "threshold exactly on code 0 gives 0");
        hand_over("threshold exactly on code 0");
        threshold_ma = stage_one_ma(5'd31);
        run_search("threshold exactly on code 31");
        check(trim_code === 5'd30, "threshold exactly on code 31 gives 30");
        hand_over("threshold exactly on code 31");

        // Seeded samples of offset, gain error and comparator offset
        $display("Searching %0d seeded samples", SAMPLES);
        seed = 20;
        for (int sample = 1; sample <= SAMPLES; sample++) begin
            drawn_offset = $dist_normal(seed, 0, 6000) / 1.0e5;
            drawn_gain = $dist_normal(seed, 0, 4000) / 1.0e5;
            drawn_comp = $dist_normal(seed, 0, 150) / 1.0e3;
            set_sample(drawn_offset, drawn_gain, drawn_comp);
            set_target(TARGET_MA);
            $display("  sample %0d: offset %.2f%%, gain error %.2f%%, comparator %.2f LSB, expected code %0d",
                     sample, 100.0 * offset, 100.0 * gain_error, comp_offset_lsb, expected_code());
            run_search($sformatf("sample %0d", sample));

            // Round to the nearest code while the target lies in range
            if (TARGET_MA > stage_one_ma(5'd0) && TARGET_MA < stage_one_ma(5'd31))
                check(magnitude(stage_one_ma(trim_code) - TARGET_MA)
                          <= (0.5 * (1.0 + gain_error) + magnitude(comp_offset_lsb)) * LSB * TARGET_MA + 1.0e-9,
                      $sformatf("sample %0d: code %0d is %.3f LSB from target", sample, trim_code,
                                (stage_one_ma(trim_code) - TARGET_MA) / (LSB * TARGET_MA)));
            hand_over($sformatf("sample %0d", sample));
        end
        set_sample(0.0, 0.0, 0.0);

        // Hand-over to a different static code
        $display("Checking a release onto another static code");
        set_target(stage_one_ma(5'd12));
        run_search("release onto another code");
        release_to(trim_code ^ 5'b10101, "release onto another code");
        trim_static = 5'b00000;

        // Search cut short by trim_start falling
        $display("Checking a search cut short");
        set_target(stage_one_ma(5'd3));
        trim_static = 5'b11010;
        #13 trim_start = 1'b1;
        repeat (9) @(posedge clk);
        #17 trim_start = 1'b0;
        #1;
        check(trim === 5'b11010, "cut short: DAC takes trim_static at once");
        begin
            int rises;
            rises = done_rises;
            repeat (40) @(posedge clk);
            check(done_rises == rises && trim_done === 1'b0, "cut short: trim_done stays low");
        end
        check(trim === 5'b11010, "cut short: DAC stays on trim_static");
        trim_static = 5'b00000;
        set_target(stage_one_ma(5'd27));
        search_and_hand_over("restart after a search cut short");

        // Restart by a new rising edge after a finished search
        $display("Checking restarts");
        set_target(stage_one_ma(5'd9));
        run_search("first search");
        found = trim_code;
        trim_static = found;
        #31 trim_start = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        set_target(stage_one_ma(5'd22));
        run_search("restart after a finished search");
        hand_over("restart after a finished search");

        // Restart within a search
        set_target(stage_one_ma(5'd5));
        #13 trim_start = 1'b1;
        repeat (11) @(posedge clk);
        #21 trim_start = 1'b0;
        repeat (3) @(posedge clk);
        set_target(stage_one_ma(5'd18));
        run_search("restart within a search");
        hand_over("restart within a search");

        // Reset during a search, trim_start dropped during reset
        $display("Checking reset during a search");
        set_target(stage_one_ma(5'd31));
        trim_static = 5'b00111;
        #13 trim_start = 1'b1;
        repeat (12) @(posedge clk);
        #21 rst_n = 1'b0;
        #2;
        check(trim_code === 5'b00000 && trim_done === 1'b0 && trim === 5'b00111,
              "reset during a search: code 00000, DAC on trim_static");
        #31 trim_start = 1'b0;
        repeat (2) @(posedge clk);
        #33 rst_n = 1'b1;
        repeat (30) @(posedge clk);
        #1;
        check(trim_code === 5'b00000 && trim_done === 1'b0 && trim === 5'b00111,
              "after reset: idle with code 00000");
        trim_static = 5'b00000;
        set_target(stage_one_ma(5'd14));
        search_and_hand_over("search after reset");

        // Reset during a search, trim_start held through reset
        set_target(stage_one_ma(5'd20));
        trim_static = 5'b01001;
        #13 trim_start = 1'b1;
        repeat (15) @(posedge clk);
        #21 rst_n = 1'b0;
        #2;
        check(trim_code === 5'b00000 && trim_done === 1'b0 && trim === 5'b01001,
              "reset with trim_start high: code 00000, DAC on trim_static");
        repeat (2) @(posedge clk);
        set_target(stage_one_ma(5'd6));
        #33 rst_n = 1'b1;
        begin
            int cycles;
            cycles = 0;
            while (trim_done !== 1'b1 && cycles < 40) begin
                @(posedge clk);
                #1;
                cycles++;
            end
            check(trim_done === 1'b1 && trim_code === expected_code(),
                  $sformatf("reset with trim_start high: new search gives %0d, expected %0d",
                            trim_code, expected_code()));
        end
        hand_over("reset with trim_start high");

        watching = 1'b0;
        $display("%0d checks", checks);
        $display("logic.failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #50ms;
        $display("FAIL  testbench timed out");
        $fatal(1, "trim logic testbench timed out");
    end

endmodule
