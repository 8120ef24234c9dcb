`timescale 1fs / 1fs

module bh_model_tb;

    // times in fs
    localparam longint PERIOD = 25_000_000;
    localparam longint STEP = 100_000;
    localparam real AMPLITUDE = 0.4;
    localparam real COMMON_MODE = 0.2;
    localparam int  SETTLE_SAMPLES = 2;
    localparam longint WAKE_LIMIT = 1000;

    logic clk = 1'b1;
    logic en = 1'b0;
    logic bottom_plate = 1'b0;
    real  in_p = COMMON_MODE;
    real  in_n = COMMON_MODE;
    real  out_p;
    real  out_n;
    logic ready;

    int    samples;
    int    bin;
    string out_path;
    real   omega;
    bit    recording = 1'b0;

    bh_model dut (.clk, .en, .bottom_plate, .in_p, .in_n, .out_p, .out_n, .ready);

    initial begin
        if (!$value$plusargs("samples=%d", samples) || samples <= 0) $fatal(1, "bh_model_tb: +samples=N missing");
        if (!$value$plusargs("bin=%d", bin) || bin <= 0 || 2 * bin >= samples) $fatal(1, "bh_model_tb: +bin=K missing or not below N/2");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "bh_model_tb: +out=PATH missing");
        if ($test$plusargs("bottom_plate")) bottom_plate = 1'b1;
        omega = 6.283185307179586 * real'(bin) / real'(samples) / (real'(PERIOD) * 1e-15);
    end

    // clock, high is track
    always #(PERIOD / 2) clk = ~clk;

    // input steps sit half a step off the clock edges, so no clock edge meets an input change;
    // products keep one constant each, because Verilator reorders a chain of constants and real variables
    initial begin
        real diff;
        real count;
        real now;
        #(STEP / 2);
        forever begin
            count = $realtime;
            now = count * 1e-15;
            diff = AMPLITUDE * $sin(omega * now);
            in_p = COMMON_MODE + diff / 2.0;
            in_n = COMMON_MODE - diff / 2.0;
            #(STEP);
        end
    end

    // power-down, then enable in mid-track
    initial begin
        #(4 * PERIOD + 5_000_000);
        en = 1'b1;
    end

    initial begin
        #(WAKE_LIMIT * PERIOD);
        if (!recording) $fatal(1, "bh_model_tb: no valid output %0d clocks after the start", WAKE_LIMIT);
    end

    // one line per held sample, read at the end of the hold
    initial begin
        int file;
        wait (ready === 1'b1);
        wait (dut.mode != dut.OFF);
        recording = 1'b1;
        repeat (SETTLE_SAMPLES) @(posedge clk);
        file = $fopen(out_path, "w");
        if (file == 0) $fatal(1, "bh_model_tb: cannot write %s", out_path);
        for (int index = 0; index < samples; index++) begin
            @(posedge clk);
            $fdisplay(file, "%0d %.12e", index, out_p - out_n);
        end
        $fclose(file);
        $finish;
    end

endmodule
