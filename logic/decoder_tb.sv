// ============================================================================
// decoder_tb.sv    self-checking decoder testbench
// ============================================================================

`timescale 1ns / 1ps

module decoder_tb;

    localparam real STEP_DEG = 5.625;
    localparam real PI       = 3.14159265358979323846;
    localparam int  SHOWN    = 20;

    logic       load;
    logic       reset_n;
    logic [5:0] code;
    logic [1:0] test;
    logic       sign_i;
    logic       sign_q;
    logic [4:0] weight_i;
    logic [4:0] weight_q;
    logic       loop_open;
    logic       force_en;
    logic       bus_enable;

    int failures;
    int unknown_after_reset;
    int held;

    decoder dut (
        .load       (load),
        .reset_n    (reset_n),
        .code       (code),
        .test       (test),
        .sign_i     (sign_i),
        .sign_q     (sign_q),
        .weight_i   (weight_i),
        .weight_q   (weight_q),
        .loop_open  (loop_open),
        .force_en   (force_en),
        .bus_enable (bus_enable)
    );

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    function automatic int scaled(input real value);
        return $rtoi($floor(31.0 * value + 0.5));
    endfunction

    // Quadrant 0 holds (cos, sin) of the residual angle. Each further quadrant
    // turns the vector by +90 degrees, which maps (I, Q) to (-Q, I).
    function automatic logic [14:0] expected(input int state, input int mode);
        real        angle;
        logic       sign_i_ref;
        logic       sign_q_ref;
        logic       sign_swap;
        int         weight_i_ref;
        int         weight_q_ref;
        int         weight_swap;
        logic [2:0] flags;

        angle        = (state % 16) * STEP_DEG * PI / 180.0;
        weight_i_ref = scaled($cos(angle));
        weight_q_ref = scaled($sin(angle));
        sign_i_ref   = 1'b0;
        sign_q_ref   = 1'b0;

        repeat (state / 16) begin
            sign_swap    = sign_i_ref;
            weight_swap  = weight_i_ref;
            sign_i_ref   = !sign_q_ref;
            weight_i_ref = weight_q_ref;
            sign_q_ref   = sign_swap;
            weight_q_ref = weight_swap;
        end

        // Test modes as {bus_enable, force_en, loop_open}
        case (mode)
            1:       flags = 3'b011;
            2:       flags = 3'b100;
            3:       flags = 3'b111;
            default: flags = 3'b000;
        endcase

        return {flags, sign_q_ref, sign_i_ref, weight_q_ref[4:0], weight_i_ref[4:0]};
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    function automatic logic [14:0] observed();
        return {bus_enable, force_en, loop_open, sign_q, sign_i, weight_q, weight_i};
    endfunction

    function automatic string describe(input logic [14:0] outputs);
        return $sformatf({"weight_i %0d, weight_q %0d, sign_i %b, sign_q %b, ",
                          "loop_open %b, force_en %b, bus_enable %b"},
                         outputs[4:0], outputs[9:5], outputs[10], outputs[11],
                         outputs[12], outputs[13], outputs[14]);
    endfunction

    task automatic check(input string step, input int state, input int mode);
        logic [14:0] got;
        logic [14:0] want;

        got  = observed();
        want = expected(state, mode);
        if (got !== want) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %s, state %0d, test %0d: %s, expected %s",
                         step, state, mode, describe(got), describe(want));
        end
    endtask

    task automatic count_unknown();
        if ($isunknown(sign_i))     unknown_after_reset++;
        if ($isunknown(sign_q))     unknown_after_reset++;
        if ($isunknown(weight_i))   unknown_after_reset++;
        if ($isunknown(weight_q))   unknown_after_reset++;
        if ($isunknown(loop_open))  unknown_after_reset++;
        if ($isunknown(force_en))   unknown_after_reset++;
        if ($isunknown(bus_enable)) unknown_after_reset++;
    endtask

    task automatic pulse_load(input int value);
        code = value[5:0];
        #5 load = 1'b1;
        #5 load = 1'b0;
        #5;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        failures            = 0;
        unknown_after_reset = 0;
        load                = 1'b0;
        reset_n             = 1'b1;
        code                = 6'd45;
        test                = 2'b00;

        // Power-up reset
        #5 reset_n = 1'b0;
        #5 count_unknown();
        check("reset asserted", 0, 0);
        #5 reset_n = 1'b1;
        #5 count_unknown();
        check("reset released", 0, 0);

        // Every code and test setting
        held = 0;
        for (int state = 0; state < 64; state++) begin
            code = state[5:0];
            #5 check("before load edge", held, 0);

            load = 1'b1;
            #5 check("after load edge", state, 0);

            for (int mode = 1; mode < 4; mode++) begin
                test = mode[1:0];
                #2 check("test mode", state, mode);
            end
            test = 2'b00;

            // Only the rising edge may register
            code = ~state[5:0];
            #2 load = 1'b0;
            #5 check("after falling edge", state, 0);
            held = state;
        end

        // Asynchronous reset from a loaded state
        pulse_load(37);
        check("load before reset", 37, 0);
        reset_n = 1'b0;
        #1 check("reset without load edge", 0, 0);

        // A load edge during reset is ignored
        code = 6'd19;
        #2 load = 1'b1;
        #2 check("load edge during reset", 0, 0);
        load = 1'b0;
        #2 reset_n = 1'b1;
        #2 check("reset released again", 0, 0);
        pulse_load(19);
        check("load after reset", 19, 0);

        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish(0);
    end

endmodule
