`timescale 1fs / 1fs

module bh_seq_reset_tb;

    localparam longint PERIOD = 25_000_000;

    logic clk;
    logic en;
    logic bottom_plate;
    real  in_p = 0.3;
    real  in_n = 0.1;
    real  out_p;
    real  out_n;
    logic ready;

    bh_model dut (.clk, .en, .bottom_plate, .in_p, .in_n, .out_p, .out_n, .ready);

    int checks = 0;
    int unknown_outputs = 0;

    task automatic check_known(input string where);
        logic [4:0] seen;
        seen = {dut.u_seq.mode, dut.u_seq.bias_on, dut.u_seq.run, dut.u_seq.ready, ready};
        for (int k = 0; k < 5; k++) begin
            checks++;
            if ($isunknown(seen[k])) begin
                unknown_outputs++;
                $display("UNKNOWN at %0.3f ns: %s is %b (%s)", real'($time) / 1e6,
                         k == 4 ? "mode" : k == 3 ? "bias_on" : k == 2 ? "run" : k == 1 ? "ready" : "model ready", seen[k], where);
            end
        end
    endtask

    task automatic half_cycles(input int count, input string where);
        repeat (count) begin
            #(PERIOD / 2);
            clk = ~clk;
            #1_000_000;
            check_known(where);
        end
    endtask

    // every flop starts unknown; the reset is en falling from unknown to 0, and bottom_plate stays high so mode is one at each later reset
    initial begin
        #1_000_000;
        clk = 1'b0;
        en = 1'b0;
        bottom_plate = 1'b1;
        #1000;
        check_known("1 ps after reset, clock stopped low");
        half_cycles(8, "reset held, clock running");

        en = 1'b1;
        half_cycles(60, "running after reset");
        clk = 1'b1;
        #(PERIOD / 4);
        en = 1'b0;
        #1000;
        check_known("1 ps after en fell in mid-track");
        half_cycles(8, "reset held after running");

        // reset with the clock stopped high
        en = 1'b1;
        half_cycles(9, "running after reset");
        en = 1'b0;
        #1000;
        check_known("1 ps after en fell, clock stopped high");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
