// add4 in SystemVerilog: the 4-bit adder of add4.v with typed ports and an always_comb
module add4 (
  input  logic [3:0] A, B,
  input  logic       CI,
  output logic [3:0] S,
  output logic       CO
);
  always_comb {CO, S} = A + B + CI;
endmodule
