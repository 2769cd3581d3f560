// not a module: the bench must fail to compile it
module chop_control (input logic clk, input logic rst_n, input logic sample,
                     input logic [1:0] mode, output logic chop, output logic chop_state)
    assign chop = 1'b0
endmodule
