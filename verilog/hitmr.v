// hitmr behavioural models, written by hitmr.views.verilog from hitmr/cells/*.toml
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
    (A => X) = (0.204, 0.225);
    (B => X) = (0.205, 0.229);
    (C => X) = (0.194, 0.216);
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
    (A => Y) = (0.261, 0.173);
    (B => Y) = (0.258, 0.172);
    (C => Y) = (0.247, 0.165);
  endspecify
endmodule
`endcelldefine

`celldefine
module hitmr_stbuf_1 (X, A);
  output X;
  input A;

  assign X = A;

  specify
    (A => X) = (0.222, 0.249);
  endspecify
endmodule
`endcelldefine

// hitmr_tmrdfpq_1: specify delays zero, as the typical Liberty does not hold the cell yet
`celldefine
module hitmr_tmrdfpq_1 (Q, CLK, D);
  output Q;
  input CLK;
  input D;
  reg q_a, q_b, q_c;

  always @(posedge CLK) begin
    q_a <= D;
    q_b <= D;
    q_c <= D;
  end

  assign Q = q_a&q_b | q_b&q_c | q_c&q_a;

  specify
    (posedge CLK => (Q : D)) = (0.000, 0.000);
  endspecify
endmodule
`endcelldefine
