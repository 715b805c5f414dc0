// The kit's ebufn_2 into one kit inverter, outside CI's sample
module three_state_ebufn (a, te_b, y);
  input a;
  input te_b;
  output y;
  wire z;

  sky130_fd_sc_hd__ebufn_2 driver (.A(a), .TE_B(te_b), .Z(z));
  sky130_fd_sc_hd__inv_1 load (.A(z), .Y(y));
endmodule
