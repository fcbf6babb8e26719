module hitmr_maj3_1 (A, B, C, X);
  input A, B, C;
  output X;
  assign X = A & B | B & C | C & A;
endmodule
