`timescale 1fs / 1fs

module bh_seq_tb;

    // times in fs
    localparam longint PERIOD = 25_000_000;
    localparam longint STEP = 100_000;
    localparam longint SETTLE = 1_000_000;

    // counts of the operating sequence, in falling edges of clk after en rises
    localparam int SYNC = 2;
    localparam int N_REF = 16;
    localparam int N_PRE = 4;
    localparam int N_RDY = 2;
    localparam int BIAS_AT = SYNC;
    localparam int RUN_AT = SYNC + N_REF + N_PRE;
    localparam int READY_AT = RUN_AT + N_RDY;

    localparam real AMPLITUDE = 0.4;
    localparam real COMMON_MODE = 0.2;
    localparam real OMEGA = 6.283185307179586 * 7.0 / 128.0 / 25e-9;
    localparam real TOLERANCE = 1e-3;
    localparam int  REPORT_LIMIT = 20;

    logic clk = 1'b1;
    logic en;
    logic bottom_plate = 1'b0;
    real  in_p = COMMON_MODE;
    real  in_n = COMMON_MODE;
    real  out_p;
    real  out_n;
    logic ready;

    bh_model dut (.clk, .en, .bottom_plate, .in_p, .in_n, .out_p, .out_n, .ready);

    int  checks = 0;
    int  failures = 0;
    int  falls = 0;
    int  held_checks = 0;
    real v_at_fall = 0.0;
    logic plate_at_wake = 1'b0;

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORT_LIMIT) $display("FAIL at %0.3f ns: %s", real'($time) / 1e6, what);
    endtask

    task automatic check_bit(input string name, input logic seen, input logic expected, input string where);
        checks++;
        if (seen !== expected) fail($sformatf("%s is %b, expected %b (%s, %0d falls after en)", name, seen, expected, where, falls));
    endtask

    function automatic real input_at(input real t);
        return AMPLITUDE * $sin(OMEGA * t);
    endfunction

    // expected outputs from the counts
    task automatic check_state(input string where);
        check_bit("bias_on", dut.bias_on, en && falls >= BIAS_AT, where);
        check_bit("run", dut.run, en && falls >= RUN_AT, where);
        check_bit("ready", ready, en && falls >= READY_AT, where);
        check_bit("mode", dut.bottom_mode, en && falls >= BIAS_AT && plate_at_wake, where);
        if (!(en && falls >= RUN_AT)) begin
            checks++;
            if (out_p != 0.0 || out_n != 0.0)
                fail($sformatf("outputs %g %g V before run, expected 0 V (%s)", out_p, out_n, where));
        end
    endtask

    // clock, high is track
    always #(PERIOD / 2) clk = ~clk;

    // input, half a step off the clock edges
    initial begin
        real count;
        real diff;
        #(STEP / 2);
        forever begin
            count = $realtime;
            diff = input_at(count * 1e-15);
            in_p = COMMON_MODE + diff / 2.0;
            in_n = COMMON_MODE - diff / 2.0;
            #(STEP);
        end
    end

    always @(negedge clk) begin
        real count;
        count = $realtime;
        if (en) falls++;
        v_at_fall = input_at(count * 1e-15);
    end

    always @(negedge en) falls = 0;

    // bottom_plate may change only while en is low, so its value at the rise of en is the mode expected
    always @(posedge en) plate_at_wake = bottom_plate;

    // every half cycle, after the edge
    always @(clk) begin
        #(SETTLE);
        check_state(clk ? "after a rise" : "after a fall");
    end

    // en falling resets at once
    always @(negedge en) begin
        #1000;
        check_bit("bias_on", dut.bias_on, 1'b0, "1 ps after en fell");
        check_bit("run", dut.run, 1'b0, "1 ps after en fell");
        check_bit("ready", ready, 1'b0, "1 ps after en fell");
        check_bit("mode", dut.bottom_mode, 1'b0, "1 ps after en fell");
    end

    // with en high the sequencer moves only on falling edges, so run changes only while clk is low
    always @(dut.bias_on or dut.run or ready or dut.bottom_mode) begin
        if (en === 1'b1) begin
            checks++;
            if (clk !== 1'b0) fail("bias_on, run, ready or mode changed while clk was high");
        end
    end

    // with en high, mode moves only on the step from OFF to REF
    always @(dut.bottom_mode) begin
        if (en === 1'b1) begin
            checks++;
            if (falls != BIAS_AT) fail($sformatf("mode changed to %b %0d falls after en", dut.bottom_mode, falls));
        end
    end

    // held output at the end of each hold against the input at the fall
    always @(posedge clk) begin
        real diff;
        real common;
        if (en && falls >= READY_AT) begin
            diff = out_p - out_n;
            common = (out_p + out_n) / 2.0;
            checks++;
            held_checks++;
            if (diff - v_at_fall > TOLERANCE || v_at_fall - diff > TOLERANCE)
                fail($sformatf("held output %.6f V against %.6f V at the fall", diff, v_at_fall));
            checks++;
            if (common - COMMON_MODE > TOLERANCE || COMMON_MODE - common > TOLERANCE)
                fail($sformatf("output common mode %.6f V", common));
        end
    end

    // en moves a quarter period after an edge: in mid-track after a rise, in mid-hold after a fall
    task automatic enable_in(input bit track);
        if (track) @(posedge clk); else @(negedge clk);
        #(PERIOD / 4);
        en = 1'b1;
    endtask

    task automatic disable_in(input bit track);
        if (track) @(posedge clk); else @(negedge clk);
        #(PERIOD / 4);
        en = 1'b0;
    endtask

    task automatic run_falls(input int count);
        repeat (count) @(negedge clk);
    endtask

    // bottom_plate inverted for one period from mid-track, across one fall of clk
    task automatic pulse_plate();
        @(posedge clk);
        #(PERIOD / 4);
        bottom_plate = !bottom_plate;
        #(PERIOD);
        bottom_plate = !bottom_plate;
    endtask

    task automatic expect_held(input int start, input string where);
        checks++;
        if (held_checks - start < 8) fail($sformatf("%0d held samples checked %s", held_checks - start, where));
    endtask

    initial begin
        int held_before;

        // en starts unknown, so its fall to 0 resets the sequencer; then power-down with the clock running
        #1000;
        en = 1'b0;
        run_falls(6);

        // first wake-up from mid-track in the first mode, a one-cycle pulse on bottom_plate while running,
        // then en falls in mid-track
        held_before = held_checks;
        enable_in(1'b1);
        run_falls(READY_AT + 4);
        pulse_plate();
        run_falls(4);
        disable_in(1'b1);
        expect_held(held_before, "after the first wake-up");
        run_falls(2);

        // bottom_plate set with en low; the second wake-up from mid-hold, en falls in mid-hold during REF
        #(PERIOD / 4);
        bottom_plate = 1'b1;
        run_falls(3);
        enable_in(1'b0);
        run_falls(BIAS_AT + 5);
        disable_in(1'b0);
        run_falls(3);

        // third wake-up from mid-track in the bottom-plate mode, a pulse on bottom_plate and then its fall
        // while running, en falls in mid-hold
        held_before = held_checks;
        enable_in(1'b1);
        run_falls(READY_AT + 2);
        pulse_plate();
        run_falls(2);
        #(PERIOD / 4);
        bottom_plate = 1'b0;
        run_falls(4);
        disable_in(1'b0);
        expect_held(held_before, "in the bottom-plate mode");
        run_falls(3);

        // fourth wake-up from mid-track, back in the first mode, en falls in mid-track during PRE
        enable_in(1'b1);
        run_falls(RUN_AT - 2);
        disable_in(1'b1);
        run_falls(3);

        // wake-up after these power-downs, en falls in mid-hold while running
        held_before = held_checks;
        enable_in(1'b0);
        run_falls(READY_AT + 10);
        disable_in(1'b0);
        expect_held(held_before, "after the last wake-up");
        run_falls(4);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
