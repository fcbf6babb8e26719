// hitmr behavioural models, written by hitmr.circuits from hitmr/cells/*.toml
// specify delays: the typical Liberty
`timescale 1ns/1ps

`celldefine
module hitmr_stbuf_1 (X, A);
  output X;
  input A;

  assign X = A;

  specify
    (A => X) = (0.233, 0.270);
  endspecify
endmodule
`endcelldefine
