// Lone einvp_1 driver
module lone_einvp_1 (A, TE, Z);
  input A;
  input TE;
  output Z;

  sky130_fd_sc_hd__einvp_1 driver (.A(A), .TE(TE), .Z(Z));
endmodule
