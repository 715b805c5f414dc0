// a reaches the NOR2 twice: through the inverter (A) and through the NAND2 (B), which c enables
module reconvergent (a, c, y);
  input a;
  input c;
  output y;
  wire a_bar;
  wire nand_y;

  sky130_fd_sc_hd__inv_1 invert (.A(a), .Y(a_bar));
  sky130_fd_sc_hd__nand2_1 side (.A(a), .B(c), .Y(nand_y));
  sky130_fd_sc_hd__nor2_1 gate (.A(a_bar), .B(nand_y), .Y(y));
endmodule
