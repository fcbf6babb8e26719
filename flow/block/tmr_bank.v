module tmr_bank #(
  parameter WIDTH = 8
) (
  input clock,
  input reset_n,
  input enable,
  input [WIDTH-1:0] data,
  output [WIDTH-1:0] value
);

  wire enable_filtered;
  wire [WIDTH-1:0] data_filtered;
  wire [WIDTH-1:0] copy_a, copy_b, copy_c;
  wire [WIDTH-1:0] copy_a_n, copy_b_n, copy_c_n;

  // schmitt-filtered inputs
  (* keep *)
  hitmr_stbuf_1 enable_schmitt (.A(enable), .X(enable_filtered));

  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < WIDTH; bit_index = bit_index + 1) begin : filter
      (* keep *)
      hitmr_stbuf_1 data_schmitt (.A(data[bit_index]), .X(data_filtered[bit_index]));
    end
  endgenerate

  // three copies; each reloads from a feedback voter of its own, so that an upset
  // voter corrupts one copy and the next load of the other two outvotes it
  (* keep *)
  tmr_copy #(.WIDTH(WIDTH)) register_a (
    .clock(clock), .reset_n(reset_n), .load(enable_filtered), .data(data_filtered),
    .vote_a_n(copy_a_n), .vote_b_n(copy_b_n), .vote_c_n(copy_c_n),
    .value(copy_a), .value_n(copy_a_n)
  );
  (* keep *)
  tmr_copy #(.WIDTH(WIDTH)) register_b (
    .clock(clock), .reset_n(reset_n), .load(enable_filtered), .data(data_filtered),
    .vote_a_n(copy_a_n), .vote_b_n(copy_b_n), .vote_c_n(copy_c_n),
    .value(copy_b), .value_n(copy_b_n)
  );
  (* keep *)
  tmr_copy #(.WIDTH(WIDTH)) register_c (
    .clock(clock), .reset_n(reset_n), .load(enable_filtered), .data(data_filtered),
    .vote_a_n(copy_a_n), .vote_b_n(copy_b_n), .vote_c_n(copy_c_n),
    .value(copy_c), .value_n(copy_c_n)
  );

  // the output vote, one majority gate a bit
  generate
    for (bit_index = 0; bit_index < WIDTH; bit_index = bit_index + 1) begin : vote
      (* keep *)
      hitmr_maj3_1 voter (.A(copy_a[bit_index]), .B(copy_b[bit_index]), .C(copy_c[bit_index]),
                          .X(value[bit_index]));
    end
  endgenerate

endmodule

// Each copy has its own kit multiplexers and flops and its own feedback voters, kept, so
// that synthesis cannot share one next-state path, one flop or one voter among the copies.
// The majority is self-dual, so the inverting voter over the three inverted outputs gives
// the true vote without an inverter.
module tmr_copy #(
  parameter WIDTH = 8
) (
  input clock,
  input reset_n,
  input load,
  input [WIDTH-1:0] data,
  input [WIDTH-1:0] vote_a_n,
  input [WIDTH-1:0] vote_b_n,
  input [WIDTH-1:0] vote_c_n,
  output [WIDTH-1:0] value,
  output [WIDTH-1:0] value_n
);

  wire [WIDTH-1:0] voted;
  wire [WIDTH-1:0] next;

  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < WIDTH; bit_index = bit_index + 1) begin : bits
      (* keep *)
      hitmr_nmaj3_1 voter (.A(vote_a_n[bit_index]), .B(vote_b_n[bit_index]), .C(vote_c_n[bit_index]),
                           .Y(voted[bit_index]));
      (* keep *)
      sg13g2_mux2_1 select (.A0(voted[bit_index]), .A1(data[bit_index]), .S(load), .X(next[bit_index]));
      (* keep *)
      sg13g2_dfrbp_1 flop (.D(next[bit_index]), .CLK(clock), .RESET_B(reset_n), .Q(value[bit_index]),
                           .Q_N(value_n[bit_index]));
    end
  endgenerate

endmodule
