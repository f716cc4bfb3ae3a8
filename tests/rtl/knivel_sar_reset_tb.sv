`timescale 1ns / 1ps

module knivel_sar_reset_tb;

    localparam real CLOCK_PERIOD = 100.0;
    localparam real TARGET_UNITS = 40.3;
    localparam int  RUN_CLOCKS   = 60;
    localparam int  SEARCH_CLOCK = 29;  // two clocks into the search

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic [1:0] gain;
    logic       cmp_clk;
    logic [4:0] code;
    logic       half;
    logic       done;
    logic [2:0] through_enable;
    logic [2:0] dump_enable;

    int failures        = 0;
    int unknown_outputs = 0;
    bit checking        = 1'b0;

    knivel_sar dut (.*);

    knivel_trim_model model (
        .cmp_clk (cmp_clk),
        .code    (code),
        .half    (half),
        .cmp     (cmp)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endfunction

    // SAMPLING
    // Sample every 5 ns between edges so that no sample races a clock edge.
    initial begin
        #2.5;
        forever begin
            if (checking) begin
                if ((^{cmp_clk, code, half, done, through_enable, dump_enable}) === 1'bx) begin
                    unknown_outputs++;
                    $display("UNKNOWN at %0.1f ns: cmp_clk %b code %b half %b done %b through_enable %b dump_enable %b",
                             $realtime, cmp_clk, code, half, done, through_enable, dump_enable);
                end

                if (rst_n === 1'b0 && {code, half, done, cmp_clk, through_enable, dump_enable} !== {5'b10000, 3'b000, 6'b111000})
                    fail($sformatf("code %b half %b done %b cmp_clk %b through_enable %b dump_enable %b during reset",
                                   code, half, done, cmp_clk, through_enable, dump_enable));
            end
            #5;
        end
    end

    // The gain pins stay unknown until the search is under way, and are then set to the mode given.
    task automatic run_to_done(input string label, input logic [1:0] mode, input logic [5:0] enables);
        int clocks = 0;

        while (done !== 1'b1 && clocks < RUN_CLOCKS) begin
            @(posedge clk);
            #1 clocks++;
            if (clocks == SEARCH_CLOCK) gain = mode;
        end

        if (done !== 1'b1) fail($sformatf("%s: done did not rise", label));
        else if (code !== 5'd22) fail($sformatf("%s: code %b, expected 22", label, code));
        else if ({through_enable, dump_enable} !== enables)
            fail($sformatf("%s: through_enable %b dump_enable %b, expected %b %b",
                           label, through_enable, dump_enable, enables[5:3], enables[2:0]));

        repeat (10) @(posedge clk);
    endtask

    // TEST
    initial begin
        model.target_units = TARGET_UNITS;

        // Hold rst_n unknown over the first two clock edges, as at power-up, before asserting it.
        rst_n = 1'bx;
        gain  = 2'bxx;
        #230 rst_n = 1'b0;
        checking = 1'b1;

        repeat (5) @(posedge clk);
        #30 rst_n = 1'b1;
        run_to_done("run from unknown state", 2'b10, {3'b001, 3'b110});

        #70 rst_n = 1'b0;
        gain = 2'bxx;
        repeat (3) @(posedge clk);
        #30 rst_n = 1'b1;
        repeat (30) @(posedge clk);
        #70 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #30 rst_n = 1'b1;
        run_to_done("run after reset in the search", 2'b01, {3'b011, 3'b100});

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
