// Chain through the CLA cells, which only the whole library holds
module chain_cla (a1, a2, b1, f_g0, f_g1, f_g2, f_p0, f_p1, f_p2, e_c0, e_g0, e_g1, e_g2, e_p1, e_p2, nand_b, y);
  input a1;
  input a2;
  input b1;
  input f_g0;
  input f_g1;
  input f_g2;
  input f_p0;
  input f_p1;
  input f_p2;
  input e_c0;
  input e_g0;
  input e_g1;
  input e_g2;
  input e_p1;
  input e_p2;
  input nand_b;
  output y;
  wire oai_y;
  wire cla_f_out;
  wire cla_e_out;

  oai21_a oai (.A1(a1), .A2(a2), .B1(b1), .Y(oai_y));
  cla_f cla_f_stage (.C0(oai_y), .G0(f_g0), .G1(f_g1), .G2(f_g2), .P0(f_p0), .P1(f_p1), .P2(f_p2), .OUT(cla_f_out));
  cla_e cla_e_stage (.C0(e_c0), .G0(e_g0), .G1(e_g1), .G2(e_g2), .P0(cla_f_out), .P1(e_p1), .P2(e_p2),
    .OUT(cla_e_out));
  sky130_fd_sc_hd__nand2_1 last (.A(cla_e_out), .B(nand_b), .Y(y));
endmodule
