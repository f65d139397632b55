// ============================================================================
// decoder_cosim.sv    decoder wrapper for the ngspice d_cosim model
// ============================================================================

// The Icarus shim takes its tick from this timescale and maps the first node
// of each d_cosim vector to the most significant bit.
`timescale 1ps / 1ps

module decoder_cosim (
    input  wire [9:0]  din,
    output wire [14:0] dout
);

    decoder core (
        .reset_n    (din[9]),
        .load       (din[8]),
        .test       (din[7:6]),
        .code       (din[5:0]),
        .bus_enable (dout[14]),
        .force_en   (dout[13]),
        .loop_open  (dout[12]),
        .sign_q     (dout[11]),
        .sign_i     (dout[10]),
        .weight_q   (dout[9:5]),
        .weight_i   (dout[4:0])
    );

endmodule
