// oai21_b into a kit inverter, the oai21_b pins named out of their SPICE order
module two_cells (a1, a2, b1, y);
  input a1;
  input a2;
  input b1;
  output y;
  wire oai_y;

  oai21_b first (.Y(oai_y), .B1(b1), .A2(a2), .A1(a1));
  sky130_fd_sc_hd__inv_1 second (.A(oai_y), .Y(y));
endmodule
