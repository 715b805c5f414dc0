// Four-bit adder with operand select and zero flag
module alu4 (a, b, c, select, carry_in, sum, carry_out, zero);
  input [3:0] a;
  input [3:0] b;
  input [3:0] c;
  input select;
  input carry_in;
  output [3:0] sum;
  output carry_out;
  output zero;

  wire [3:0] operand = select ? c : b;

  assign {carry_out, sum} = a + operand + carry_in;
  assign zero = ~|sum;
endmodule
