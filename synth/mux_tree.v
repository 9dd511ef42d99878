module mux_tree (data, select, out);
  input [24:0] data;
  input [15:0] select;
  output out;

  wire [7:0] stage;

  mux4 first (.data(data[3:0]), .select(select[1:0]), .out(stage[0]));
  genvar k;
  generate
    for (k = 1; k < 8; k = k + 1) begin : chain
      mux4 next (.data({data[3 * k + 3:3 * k + 1], stage[k - 1]}), .select(select[2 * k + 1:2 * k]), .out(stage[k]));
    end
  endgenerate

  assign out = stage[7];
endmodule

module mux4 (data, select, out);
  input [3:0] data;
  input [1:0] select;
  output out;

  wire low = select[0] ? data[1] : data[0];
  wire high = select[0] ? data[3] : data[2];

  assign out = select[1] ? high : low;
endmodule
