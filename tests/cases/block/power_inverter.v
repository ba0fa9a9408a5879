// One inverter for the hand check of OpenSTA's power
module inverter (A, Y);
  input A;
  output Y;

  evt_inv_1 inv (.A(A), .Y(Y));
endmodule
