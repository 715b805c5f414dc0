// a into a NAND2 whose other input is !a, so y is 1 whatever a is
module unsensitised (a, y);
  input a;
  output y;
  wire a_bar;

  sky130_fd_sc_hd__inv_1 invert (.A(a), .Y(a_bar));
  sky130_fd_sc_hd__nand2_1 gate (.A(a), .B(a_bar), .Y(y));
endmodule
