// Lone sky130_fd_sc_hd__einvn_4 driver
module lone_einvn_4 (A, TE_B, Z);
  input A;
  input TE_B;
  output Z;

  sky130_fd_sc_hd__einvn_4 driver (.A(A), .TE_B(TE_B), .Z(Z));
endmodule
