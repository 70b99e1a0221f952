module flip_sequencer(CLK, EN, DET_P, DET_N, HOLD, CODE, RST_N, ON_LX, ON_INN, HOLD_CLR, CLK_REQ);
  input CLK, EN, DET_P, DET_N, HOLD, RST_N;
  input [3:0] CODE;
  output ON_LX, ON_INN, HOLD_CLR, CLK_REQ;
  wire low;
  sky130_fd_sc_hd__conb_1 tie (.LO(low));
  sky130_fd_sc_hd__dfrtp_1 flop (.CLK(CLK), .D(DET_P), .RESET_B(RST_N), .Q(ON_INN)
