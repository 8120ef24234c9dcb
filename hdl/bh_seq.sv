module bh_seq #(
    parameter int N_REF = 16,
    parameter int N_PRE = 4,
    parameter int N_RDY = 2
) (
    input  logic clk,
    input  logic en,
    input  logic bottom_plate,
    output logic bias_on,
    output logic run,
    output logic ready,
    output logic mode
);

    localparam int PRE_AT = N_REF - 1;
    localparam int RUN_AT = N_REF + N_PRE - 1;
    localparam int READY_AT = N_REF + N_PRE + N_RDY - 1;
    localparam int COUNT_WIDTH = $clog2(READY_AT + 1);

    // state is a thermometer code (OFF 000, REF 001, PRE 011, RUN 111), so bias_on and run leave flops directly
    localparam logic [2:0] OFF = 3'b000;

    logic                   en_meta;
    logic [2:0]             state;
    logic [COUNT_WIDTH-1:0] count;

    // the state register is the second synchroniser stage, so REF starts on the second falling edge after en
    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            state   <= OFF;
            count   <= '0;
            ready   <= 1'b0;
            mode    <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            state[0] <= en_meta;
            if (count == COUNT_WIDTH'(PRE_AT)) state[1] <= 1'b1;
            if (state[1] && count == COUNT_WIDTH'(RUN_AT)) state[2] <= 1'b1;
            if (state[2] && count == COUNT_WIDTH'(READY_AT)) ready <= 1'b1;
            if (state[0] && !ready) count <= count + 1'b1;

            // mode loads on the step from OFF to REF, behind the synchroniser, so en's release still reaches only en_meta
            if (en_meta && !state[0]) mode <= bottom_plate;
        end
    end

    assign bias_on = state[0];
    assign run     = state[2];

endmodule
