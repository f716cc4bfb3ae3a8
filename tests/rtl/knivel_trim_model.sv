module knivel_trim_model #(
    parameter real BASE_UNITS     = 18.0,
    parameter real VOLTS_PER_UNIT = 0.015
) (
    input  logic       cmp_clk,
    input  logic [4:0] code,
    input  logic       half,
    output logic       cmp
);

    real target_units = BASE_UNITS;
    real dac_units;
    real replica_drop;
    real reference_drop;

    always @* begin
        dac_units      = BASE_UNITS + code + (half ? 0.5 : 0.0);
        replica_drop   = VOLTS_PER_UNIT * dac_units;
        reference_drop = VOLTS_PER_UNIT * target_units;
    end

    // SR latch, unknown at power-up
    // Test for unknown bits by reduction, since Icarus 13 returns 1 from $isunknown of a concatenation even when every bit is known.
    always @(posedge cmp_clk) begin
        if ((^{code, half}) === 1'bx) cmp <= 1'bx;
        else                          cmp <= replica_drop < reference_drop;
    end

endmodule
