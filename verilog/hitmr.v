// hitmr behavioural models, written by hitmr.circuits from hitmr/cells/*.toml
// specify delays: the typical Liberty
`timescale 1ns/1ps

`celldefine
module hitmr_maj3_1 (X, A, B, C);
  output X;
  input A;
  input B;
  input C;

  assign X = A&B | B&C | C&A;

  specify
    (A => X) = (0.195, 0.214);
    (B => X) = (0.194, 0.213);
    (C => X) = (0.186, 0.204);
  endspecify
endmodule
`endcelldefine

`celldefine
module hitmr_nmaj3_1 (Y, A, B, C);
  output Y;
  input A;
  input B;
  input C;

  assign Y = ~(A&B | B&C | C&A);

  specify
    (A => Y) = (0.259, 0.173);
    (B => Y) = (0.256, 0.171);
    (C => Y) = (0.246, 0.165);
  endspecify
endmodule
`endcelldefine

`celldefine
module hitmr_stbuf_1 (X, A);
  output X;
  input A;

  assign X = A;

  specify
    (A => X) = (0.228, 0.249);
  endspecify
endmodule
`endcelldefine
