// Self-checking testbench of the phase-state decoder against the code table's vectors.
`timescale 1ns / 1ps

module phase_decoder_tb;

    localparam real PERIOD = 20.0;    // STROBE period, ns
    localparam real WINDOW = 2.0;     // STATE valid before and after the rising edge, ns
    localparam int  STATES = 64;

    logic [5:0]  state;
    logic        strobe;
    logic        rst_n;
    logic        i_sign, q_sign;
    logic [4:0]  i_mag, q_mag;
    logic [11:0] vectors [0:STATES-1];
    bit          checked [0:STATES-1];

    int failures = 0;
    int unknown_outputs = 0;
    int checked_states = 0;

    phase_decoder dut (
        .STATE (state),
        .STROBE(strobe),
        .RST_N (rst_n),
        .I_SIGN(i_sign),
        .I_MAG (i_mag),
        .Q_SIGN(q_sign),
        .Q_MAG (q_mag)
    );

    function automatic logic [11:0] outputs();
        return {i_sign, i_mag, q_sign, q_mag};
    endfunction

    // CHECKS
    task automatic compare(input int expected_state, input string moment);
        logic [11:0] seen;
        seen = outputs();
        if (seen !== vectors[expected_state]) begin
            failures++;
            $display("mismatch: state %0d %s: outputs %b, expected %b", expected_state, moment, seen,
                     vectors[expected_state]);
        end
        if (!checked[expected_state]) begin
            checked[expected_state] = 1;
            checked_states++;
        end
    endtask

    task automatic count_unknown(input string moment);
        logic [11:0] seen;
        seen = outputs();
        for (int bit_index = 0; bit_index < 12; bit_index++) begin
            if (seen[bit_index] === 1'bx || seen[bit_index] === 1'bz) begin
                unknown_outputs++;
                $display("unknown: output bit %0d is %b %s", bit_index, seen[bit_index], moment);
            end
        end
    endtask

    // One STROBE cycle from its falling edge. STATE is driven only in the window around the rising edge
    // and is unknown outside it, so an output that follows STATE between edges shows as a mismatch.
    task automatic load(input int next_state);
        #(PERIOD / 2 - WINDOW);
        state = next_state[5:0];
        #(WINDOW);
        strobe = 1'b1;
        #(WINDOW);
        state = 'x;
        #(PERIOD / 2 - WINDOW);
        strobe = 1'b0;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("error: no +vectors=FILE");
            $fatal(1);
        end
        for (int index = 0; index < STATES; index++) vectors[index] = 'x;
        $readmemh(path, vectors);
        for (int index = 0; index < STATES; index++) begin
            if ($isunknown(vectors[index])) begin
                $display("error: %s holds no vector for state %0d", path, index);
                $fatal(1);
            end
        end

        // POWER-UP RESET
        // Nothing is initialised, so the register starts unknown until RST_N is asserted.
        state  = 'x;
        strobe = 1'b0;
        rst_n  = 1'b1;
        #5;
        rst_n = 1'b0;
        #1;
        count_unknown("after power-up reset");
        compare(0, "after power-up reset");
        #4;
        rst_n = 1'b1;

        // EVERY STATE
        for (int next_state = 0; next_state < STATES; next_state++) begin
            load(next_state);
            compare(next_state, "after its strobe");
        end

        // RESET IN A SEQUENCE
        // RST_N falls while STROBE is high and no edge follows, so only the asynchronous clear can act.
        load(47);
        compare(47, "after its strobe");
        #(PERIOD / 2 - WINDOW);
        state = 6'd21;
        #(WINDOW);
        strobe = 1'b1;
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        count_unknown("after reset in a sequence");
        compare(0, "after reset in a sequence");

        // A strobe edge while RST_N is low must not load.
        strobe = 1'b0;
        #(PERIOD / 2);
        strobe = 1'b1;
        #(PERIOD / 2);
        compare(0, "after a strobe during reset");
        strobe = 1'b0;
        rst_n = 1'b1;

        load(35);
        compare(35, "after release of reset");

        $display("failures %0d", failures);
        $display("checked_states %0d", checked_states);
        $display("unknown_outputs %0d", unknown_outputs);
        $display("finished");
        $finish;
    end

endmodule
