// Own cells that ABC does not choose, in a chain into a kit inverter
module chain (a1, a2, b1, g_a, g_b, g_c, g_d, h_a, h_c, h_d, h_e, enable, y);
  input a1;
  input a2;
  input b1;
  input g_a;
  input g_b;
  input g_c;
  input g_d;
  input h_a;
  input h_c;
  input h_d;
  input h_e;
  input enable;
  output y;
  wire oai_y;
  wire bridge_g_y;
  wire bridge_h_y;
  wire einv_z;

  oai21_b oai (.A1(a1), .A2(a2), .B1(b1), .Y(oai_y));
  bridge_g bridge_g_stage (.A(g_a), .B(g_b), .C(g_c), .D(g_d), .E(oai_y), .Y(bridge_g_y));
  bridge_h bridge_h_stage (.A(h_a), .B(bridge_g_y), .C(h_c), .D(h_d), .E(h_e), .Y(bridge_h_y));
  einv_own einv (.A(bridge_h_y), .EN(enable), .Z(einv_z));
  sky130_fd_sc_hd__inv_1 load (.A(einv_z), .Y(y));
endmodule
