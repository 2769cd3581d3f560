module chop_control(clk, rst_n, sample, mode, chop, chop_state);
  input clk;
  wire clk;
  wire _07_;
  sky130_fd_sc_hd__dfrtp_1 \chop$_DFFE_PN0P_  (
    .CLK(clk),
    .D(_07_),
    .Q(chop),
    .RESET_B(reset_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \chop_state$_DFFE_PN0P_  (
    .CLK(clk),
    .D(_08_),
    .Q(chop_state),
    .RESET_B(reset_n)
  );
  sky130_fd_sc_hd__mux2_2 _52_ (
    .A0(chop),
    .A1(_06_),
    .S(_05_),
    .X(_07_)
  );
  assign _09_ = _10_;
endmodule
