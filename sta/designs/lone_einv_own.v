// Lone einv_own driver
module lone_einv_own (A, EN, Z);
  input A;
  input EN;
  output Z;

  einv_own driver (.A(A), .EN(EN), .Z(Z));
endmodule
