module flip_sequencer(CLK, EN, DET_P, DET_N, HOLD, CODE, RST_N, ON_LX, ON_INN, HOLD_CLR, CLK_REQ);
  input CLK, EN, DET_P, DET_N, HOLD, RST_N;
  input [3:0] CODE;
  output ON_LX, ON_INN, HOLD_CLR, CLK_REQ;
  wire low;
  sky130_fd_sc_hd__conb_1 tie (.LO(low));
  sky130_fd_sc_hd__dfxtp_1 flop (.CLK(CLK), .D(DET_P), .Q(ON_INN));
  sky130_fd_sc_hd__clkinv_1 stop (.A(RST_N), .Y(HOLD_CLR));
  sky130_fd_sc_hd__buf_1 lx (.A(low), .X(ON_LX));
  sky130_fd_sc_hd__buf_1 request (.A(low), .X(CLK_REQ));
endmodule
