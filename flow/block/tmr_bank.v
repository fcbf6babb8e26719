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

  // three copies, each reloaded from the vote
  (* keep *)
  tmr_copy #(.WIDTH(WIDTH)) register_a (
    .clock(clock), .reset_n(reset_n), .load(enable_filtered), .data(data_filtered),
    .voted(value), .value(copy_a)
  );
  (* keep *)
  tmr_copy #(.WIDTH(WIDTH)) register_b (
    .clock(clock), .reset_n(reset_n), .load(enable_filtered), .data(data_filtered),
    .voted(value), .value(copy_b)
  );
  (* keep *)
  tmr_copy #(.WIDTH(WIDTH)) register_c (
    .clock(clock), .reset_n(reset_n), .load(enable_filtered), .data(data_filtered),
    .voted(value), .value(copy_c)
  );

  // per-bit majority
  assign value = (copy_a & copy_b) | (copy_a & copy_c) | (copy_b & copy_c);

endmodule

// Each copy has its own kit multiplexers and flops, kept, so that synthesis cannot
// share one next-state path or one flop among the copies.
module tmr_copy #(
  parameter WIDTH = 8
) (
  input clock,
  input reset_n,
  input load,
  input [WIDTH-1:0] data,
  input [WIDTH-1:0] voted,
  output [WIDTH-1:0] value
);

  wire [WIDTH-1:0] next;

  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < WIDTH; bit_index = bit_index + 1) begin : bits
      (* keep *)
      sg13g2_mux2_1 select (.A0(voted[bit_index]), .A1(data[bit_index]), .S(load), .X(next[bit_index]));
      (* keep *)
      sg13g2_dfrbpq_1 flop (.D(next[bit_index]), .CLK(clock), .RESET_B(reset_n), .Q(value[bit_index]));
    end
  endgenerate

endmodule
