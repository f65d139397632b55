// ============================================================================
// decoder.sv    phase code register and vector weight decoder
// ============================================================================

module decoder (
    input  logic       load,
    input  logic       reset_n,
    input  logic [5:0] code,
    input  logic [1:0] test,
    output logic       sign_i,
    output logic       sign_q,
    output logic [4:0] weight_i,
    output logic [4:0] weight_q,
    output logic       loop_open,
    output logic       force_en,
    output logic       bus_enable
);

    // ------------------------------------------------------------------------
    // State register
    // ------------------------------------------------------------------------

    logic [5:0] state;

    always_ff @(posedge load or negedge reset_n)
        if (!reset_n)
            state <= 6'd0;
        else
            state <= code;

    // ------------------------------------------------------------------------
    // Weight table
    // ------------------------------------------------------------------------

    logic [1:0] quadrant;
    logic [3:0] index;
    logic [9:0] entry;
    logic [4:0] cosine;
    logic [4:0] sine;

    assign quadrant = state[5:4];
    assign index    = state[3:0];

    // Each entry is {round(31 cos), round(31 sin)} of index x 5.625 degrees.
    // The x defaults are never reached in hardware. They let an unknown state
    // reach the outputs in simulation instead of a plausible table entry.
    always_comb
        case (index)
            4'd0:    entry = {5'd31, 5'd0 };
            4'd1:    entry = {5'd31, 5'd3 };
            4'd2:    entry = {5'd30, 5'd6 };
            4'd3:    entry = {5'd30, 5'd9 };
            4'd4:    entry = {5'd29, 5'd12};
            4'd5:    entry = {5'd27, 5'd15};
            4'd6:    entry = {5'd26, 5'd17};
            4'd7:    entry = {5'd24, 5'd20};
            4'd8:    entry = {5'd22, 5'd22};
            4'd9:    entry = {5'd20, 5'd24};
            4'd10:   entry = {5'd17, 5'd26};
            4'd11:   entry = {5'd15, 5'd27};
            4'd12:   entry = {5'd12, 5'd29};
            4'd13:   entry = {5'd9,  5'd30};
            4'd14:   entry = {5'd6,  5'd30};
            4'd15:   entry = {5'd3,  5'd31};
            default: entry = 'x;
        endcase

    assign {cosine, sine} = entry;

    // ------------------------------------------------------------------------
    // Quadrant mapping
    // ------------------------------------------------------------------------

    // A set sign bit subtracts that axis. The signs follow the quadrant rather
    // than the weight, and a zero weight can carry a set sign.
    always_comb
        case (quadrant)
            2'd0:    {sign_i, sign_q, weight_i, weight_q} = {1'b0, 1'b0, cosine, sine  };
            2'd1:    {sign_i, sign_q, weight_i, weight_q} = {1'b1, 1'b0, sine,   cosine};
            2'd2:    {sign_i, sign_q, weight_i, weight_q} = {1'b1, 1'b1, cosine, sine  };
            2'd3:    {sign_i, sign_q, weight_i, weight_q} = {1'b0, 1'b1, sine,   cosine};
            default: {sign_i, sign_q, weight_i, weight_q} = 'x;
        endcase

    // ------------------------------------------------------------------------
    // Test modes
    // ------------------------------------------------------------------------

    assign loop_open  = test[0];
    assign force_en   = test[0];
    assign bus_enable = test[1];

endmodule
