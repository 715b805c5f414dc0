// Three-state drivers, each into one kit inverter
module three_state (own_a, own_en, own_y, einvn_a, einvn_te_b, einvn_y);
  input own_a;
  input own_en;
  output own_y;
  input einvn_a;
  input einvn_te_b;
  output einvn_y;
  wire own_z;
  wire einvn_z;

  einv_own own_driver (.A(own_a), .EN(own_en), .Z(own_z));
  sky130_fd_sc_hd__inv_1 own_load (.A(own_z), .Y(own_y));
  sky130_fd_sc_hd__einvn_4 einvn_driver (.A(einvn_a), .TE_B(einvn_te_b), .Z(einvn_z));
  sky130_fd_sc_hd__inv_1 einvn_load (.A(einvn_z), .Y(einvn_y));
endmodule
