// Chop controller for the first stage's choppers. At the first clk edge that sees sample
// (the ADC's phi1) high after it was low, chop takes its next value from the mode then
// applied, so the choppers only switch while the top plates are tied. At the first edge of
// each hold, chop_state takes chop, which tells the de-chopper the state of the held sample
// until the next hold begins.

module chop_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sample,
    input  logic [1:0] mode,
    output logic       chop,
    output logic       chop_state
);

    localparam logic [1:0] MODE_EVERY = 2'b01;
    localparam logic [1:0] MODE_PAIRS = 2'b10;
    localparam logic [1:0] MODE_RANDOM = 2'b11;

    // reset release
    // The first stage takes rst_n, which is high whenever it is not cleared, in place of a
    // constant 1. Synthesis then needs no tie cell, since conb_1 beside some cells breaks
    // npc.2 in the kit's DRC.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], rst_n};

    assign reset_n = reset_sync[1];

    // phase edges
    // sample_low clears to 0, so after a reset chop waits for a whole phi1 rather than
    // moving partway through one.
    logic sample_low;
    logic start;
    logic hold;

    assign start = sample && sample_low;
    assign hold = !sample && !sample_low;

    // sequences
    // The LFSR uses XNOR feedback (taps 15 and 14), so its cleared state, all zeros, is a
    // legal state and serves as the fixed seed. All ones is the one state it never reaches.
    logic [1:0]  count;
    logic [14:0] lfsr;
    logic        feedback;
    logic        next_chop;

    assign feedback = !(lfsr[14] ^ lfsr[13]);

    assign next_chop = (mode == MODE_EVERY)  ? count[0] :
                       (mode == MODE_PAIRS)  ? count[1] :
                       (mode == MODE_RANDOM) ? feedback : 1'b0;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sample_low <= 1'b0;
            count <= 2'b00;
            lfsr <= 15'd0;
            chop <= 1'b0;
            chop_state <= 1'b0;
        end else begin
            sample_low <= !sample;
            if (start) begin
                count <= count + 2'd1;
                lfsr <= {lfsr[13:0], feedback};
                chop <= next_chop;
            end
            if (hold) chop_state <= chop;
        end

endmodule
