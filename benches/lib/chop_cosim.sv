// chop_control with scalar ports and a timescale, for ngspice's d_cosim
`timescale 1ns / 1ps

module chop_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic sample,
    input  logic mode0,
    input  logic mode1,
    output logic chop,
    output logic chop_state
);

    chop_control control (
        .clk(clk),
        .rst_n(rst_n),
        .sample(sample),
        .mode({mode1, mode0}),
        .chop(chop),
        .chop_state(chop_state)
    );

endmodule
