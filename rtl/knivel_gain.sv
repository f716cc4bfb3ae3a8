// Gain step decode for the cascode islands, held at full gain until the trim search is done.
module knivel_gain (
    input  logic [1:0] gain,
    input  logic       done,
    output logic [2:0] through_enable,
    output logic [2:0] dump_enable
);

    logic [1:0] mode;

    // hold at full gain during search
    assign mode = done ? gain : 2'b00;

    // ISLAND GROUPS
    // Eight islands conduct in every mode, so each dump group is the complement of its through group.
    assign through_enable = {mode == 2'b00, !mode[1], mode != 2'b11};
    assign dump_enable    = ~through_enable;

endmodule
