`timescale 1ns / 1ps

module knivel_sar_tb;

    localparam real CLOCK_PERIOD  = 100.0;
    localparam real BASE_UNITS    = 18.0;
    localparam int  CAL_CLOCKS    = 32;  // 2 synchroniser, 25 settle, 5 search
    localparam int  SEARCH_BITS   = 5;
    localparam int  FROZEN_CLOCKS = 8;
    localparam int  CLOCK_LIMIT   = 20000;  // watchdog

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp;
    logic [1:0] gain  = 2'b00;
    logic       cmp_clk;
    logic [4:0] code;
    logic       half;
    logic       done;
    logic [2:0] through_enable;
    logic [2:0] dump_enable;

    int failures        = 0;
    int unknown_outputs = 0;
    bit checking        = 1'b0;

    int      total_clocks         = 0;
    int      clocks_since_release = 0;
    int      done_clocks;
    int      search_pulses;
    int      pulses_after_done;
    int      held_samples;
    int      clock_edges = 0;
    bit      clock_running = 1'b1;
    bit      stirring = 1'b0;
    realtime last_fall_time;
    realtime done_rise_time;
    realtime half_rise_time;
    logic [4:0] previous_code;
    logic       previous_done;

    knivel_sar dut (.*);

    knivel_trim_model #(.BASE_UNITS(BASE_UNITS)) model (
        .cmp_clk (cmp_clk),
        .code    (code),
        .half    (half),
        .cmp     (cmp)
    );

    // CLOCK
    // Record the fall time before clk falls, so that the cmp_clk check at the same instant never reads the previous one.
    always begin
        #(CLOCK_PERIOD / 2) clk = 1'b1;
        #(CLOCK_PERIOD / 2) last_fall_time = $realtime;
        clk = 1'b0;
        wait (clock_running);
    end

    always @(clk) clock_edges++;

    // GAIN STIRRING
    // Step gain half a nanosecond off the integer times at which the outputs are sampled, so that no sample races a step.
    initial begin
        #0.5;
        forever #17 if (stirring) gain = gain + 2'd1;
    end

    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endfunction

    // through_enable and dump_enable of each mode
    function automatic logic [5:0] expected_enables(input logic [1:0] mode);
        case (mode)
            2'b00:   return {3'b111, 3'b000};
            2'b01:   return {3'b011, 3'b100};
            2'b10:   return {3'b001, 3'b110};
            2'b11:   return {3'b000, 3'b111};
            default: return 6'bx;
        endcase
    endfunction

    function automatic int expected_code(input real target);
        expected_code = 0;
        for (int c = 0; c < 32; c++)
            if (BASE_UNITS + c < target) expected_code = c;
    endfunction

    // MONITORS
    always @(posedge clk) begin
        total_clocks++;
        if (rst_n === 1'b1) clocks_since_release++;

        if (total_clocks > CLOCK_LIMIT) begin
            $display("FAIL: clock limit of %0d reached", CLOCK_LIMIT);
            $fatal(1);
        end
    end

    always @(negedge rst_n) begin
        clocks_since_release = 0;
        search_pulses        = 0;
        pulses_after_done    = 0;
        held_samples         = 0;
        done_clocks          = -1;
    end

    always @(posedge done) begin
        done_rise_time = $realtime;
        done_clocks    = clocks_since_release;
    end

    always @(posedge half) half_rise_time = $realtime;

    always @(posedge cmp_clk) begin
        if (clk !== 1'b0 || $realtime != last_fall_time) fail("cmp_clk rose away from a falling clk edge");

        if (done === 1'b1) pulses_after_done++;
        else               search_pulses++;
    end

    // The enables follow gain once done is high, and hold mode 00 before.
    task automatic check_enables(input string label);
        logic [5:0] expected;
        expected = expected_enables(done === 1'b1 ? gain : 2'b00);

        if ({through_enable, dump_enable} !== expected)
            fail($sformatf("%s: gain %b done %b gives through_enable %b dump_enable %b, expected %b %b",
                           label, gain, done, through_enable, dump_enable, expected[5:3], expected[2:0]));
    endtask

    task automatic sample_outputs();
        if ((^{cmp_clk, code, half, done, through_enable, dump_enable}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.1f ns: cmp_clk %b code %b half %b done %b through_enable %b dump_enable %b",
                     $realtime, cmp_clk, code, half, done, through_enable, dump_enable);
        end

        if (half !== done) fail($sformatf("half %b differs from done %b", half, done));
        if (clk === 1'b1 && cmp_clk !== 1'b0) fail("cmp_clk high while clk is high");
        if (rst_n === 1'b0 && {code, half, done, cmp_clk, through_enable, dump_enable} !== {5'b10000, 3'b000, 6'b111000})
            fail($sformatf("code %b half %b done %b cmp_clk %b through_enable %b dump_enable %b during reset",
                           code, half, done, cmp_clk, through_enable, dump_enable));
        check_enables("sample");
        if (search_pulses > 0 && done !== 1'b1 && gain !== 2'b00) held_samples++;
        if (done === 1'b1 && previous_done === 1'b1 && code !== previous_code)
            fail($sformatf("code moved from %0d to %0d after done", previous_code, code));

        previous_code = code;
        previous_done = done;
    endtask

    always @(clk) #1 if (checking) sample_outputs();
    always @(clk) #25 if (checking) sample_outputs();

    // SEQUENCE STEPS
    task automatic assert_reset(input real delay_after_rise);
        @(posedge clk);
        #(delay_after_rise) rst_n = 1'b0;
        checking = 1'b1;

        #1;
        if ({code, half, done, cmp_clk, through_enable, dump_enable} !== {5'b10000, 3'b000, 6'b111000})
            fail($sformatf("reset did not act at once: code %b half %b done %b cmp_clk %b through_enable %b dump_enable %b",
                           code, half, done, cmp_clk, through_enable, dump_enable));
    endtask

    task automatic release_reset(input real delay_after_rise);
        repeat (2) @(posedge clk);
        #(delay_after_rise) rst_n = 1'b1;
    endtask

    task automatic wait_for_clocks(input int clocks);
        while (clocks_since_release < clocks) begin
            @(posedge clk);
            #1;
        end
    endtask

    // Ends in mode 11, so that the next reset finds the enables away from mode 00.
    task automatic step_every_mode(input string label);
        for (int m = 0; m < 4; m++) begin
            gain = 2'(m);
            #1 check_enables(label);
        end
    endtask

    task automatic step_without_clock(input string label);
        int edges;

        clock_running = 1'b0;
        @(negedge clk);
        #10 edges = clock_edges;
        step_every_mode({label, ", clock stopped"});
        #(CLOCK_PERIOD) if (clock_edges != edges)
            fail($sformatf("%s: %0d clock edges while the clock was stopped", label, clock_edges - edges));
        clock_running = 1'b1;
    endtask

    task automatic check_result(input real target, input string label);
        int expected;
        expected = expected_code(target);

        $display("%s, target %0.2f: code %0d, done after %0d clocks", label, target, code, done_clocks);

        if (done_clocks != CAL_CLOCKS)
            fail($sformatf("%s, target %0.2f: done after %0d clocks, expected %0d", label, target, done_clocks, CAL_CLOCKS));
        if (code !== expected)
            fail($sformatf("%s, target %0.2f: code %0d, expected %0d", label, target, code, expected));
        if (half_rise_time != done_rise_time)
            fail($sformatf("%s, target %0.2f: half rose at %0.1f ns, done at %0.1f ns", label, target, half_rise_time, done_rise_time));
        if (search_pulses != SEARCH_BITS)
            fail($sformatf("%s, target %0.2f: %0d cmp_clk pulses before done, expected %0d", label, target, search_pulses, SEARCH_BITS));
        if (held_samples == 0)
            fail($sformatf("%s, target %0.2f: gain stayed at 00 throughout the search", label, target));

        repeat (FROZEN_CLOCKS) @(posedge clk);
        #1;
        if (pulses_after_done != 0)
            fail($sformatf("%s, target %0.2f: %0d cmp_clk pulses after done", label, target, pulses_after_done));
        if (done !== 1'b1)
            fail($sformatf("%s, target %0.2f: done fell without reset", label, target));

        #5 step_every_mode({label, ", clock running"});
        step_without_clock(label);
    endtask

    task automatic finish_search(input real target, input string label);
        while (done !== 1'b1 && clocks_since_release < 2 * CAL_CLOCKS) begin
            @(posedge clk);
            #1;
        end
        stirring = 1'b0;

        if (done !== 1'b1) fail($sformatf("%s, target %0.2f: done did not rise", label, target));
        else               check_result(target, label);
    endtask

    task automatic calibrate(input real target, input real release_delay, input string label);
        model.target_units = target;
        assert_reset(10.0);
        stirring = 1'b1;
        release_reset(release_delay);
        finish_search(target, label);
    endtask

    task automatic interrupt(input real target, input int clocks, input real reset_delay, input string label);
        model.target_units = target;
        assert_reset(10.0);
        stirring = 1'b1;
        release_reset(20.0);
        wait_for_clocks(clocks);
        assert_reset(reset_delay);
        release_reset(70.0);
        finish_search(target, label);
    endtask

    // TESTS
    real sweep_targets[$] = '{10.0, 17.5, 18.0, 18.25, 25.0, 33.2, 34.0, 41.0, 44.9, 49.0, 49.25, 50.0, 60.0};

    initial begin
        for (int c = 0; c < 32; c++) sweep_targets.push_back(BASE_UNITS + c + 0.5);

        foreach (sweep_targets[i])
            calibrate(sweep_targets[i], (i % 2) ? 75.0 : 20.0, "sweep");

        interrupt(37.3, 10, 70.0, "reset during settle");
        interrupt(37.3, CAL_CLOCKS - 3, 70.0, "reset during search, cmp_clk high");
        interrupt(37.3, CAL_CLOCKS - 2, 20.0, "reset during search, clk high");
        interrupt(23.7, CAL_CLOCKS + 4, 70.0, "reset after done");

        model.target_units = 45.6;
        @(posedge clk);
        #60 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        finish_search(45.6, "short reset pulse after done");

        calibrate(45.6, 20.0, "repeat after short reset");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
