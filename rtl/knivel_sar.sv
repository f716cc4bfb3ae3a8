// Start-up bias trim search for the Knivel LNA, and the decode of its gain step.
module knivel_sar #(
    // Wait 25 clocks, so that the board DC block charges through the 50 kOhm gate resistor before the first decision.
    parameter int SETTLE_CLOCKS = 25
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [1:0] gain,
    output logic       cmp_clk,
    output logic [4:0] code,
    output logic       half,
    output logic       done,
    output logic [2:0] through_enable,
    output logic [2:0] dump_enable
);

    localparam int COUNT_WIDTH = $clog2(SETTLE_CLOCKS + 1);

    logic [1:0]             reset_sync;
    logic                   rst_sync_n;
    logic [COUNT_WIDTH-1:0] settle_count;
    logic                   searching;
    logic [4:0]             trial;
    logic                   compare_enable;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    // SETTLE AND SEARCH
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            settle_count <= '0;
            searching    <= 1'b0;
            trial        <= 5'b10000;
            code         <= 5'b10000;
            half         <= 1'b0;
            done         <= 1'b0;
        end else if (searching) begin
            code  <= (cmp ? code : code & ~trial) | (trial >> 1);
            trial <= trial >> 1;

            if (trial[0]) begin
                searching <= 1'b0;
                half      <= 1'b1;
                done      <= 1'b1;
            end
        end else if (!done) begin
            if (settle_count == COUNT_WIDTH'(SETTLE_CLOCKS - 1)) searching <= 1'b1;
            else settle_count <= settle_count + 1'b1;
        end
    end

    // COMPARATOR CLOCK GATE
    // The enable passes the latch only while clk is high, so it is steady through the low phase in which cmp_clk may be high.
    always_latch begin
        if (!rst_sync_n) compare_enable = 1'b0;
        else if (clk)    compare_enable = searching;
    end

    assign cmp_clk = ~clk & compare_enable;

    // GAIN STEP
    knivel_gain gain_decode (
        .gain           (gain),
        .done           (done),
        .through_enable (through_enable),
        .dump_enable    (dump_enable)
    );

endmodule
