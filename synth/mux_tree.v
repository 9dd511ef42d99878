module mux_tree (data, select, out);
  input [15:0] data;
  input [3:0] select;
  output out;

  wire [3:0] leaf;

  mux4 first (.data(data[3:0]), .select(select[1:0]), .out(leaf[0]));
  mux4 second (.data(data[7:4]), .select(select[1:0]), .out(leaf[1]));
  mux4 third (.data(data[11:8]), .select(select[1:0]), .out(leaf[2]));
  mux4 fourth (.data(data[15:12]), .select(select[1:0]), .out(leaf[3]));
  mux4 root (.data(leaf), .select(select[3:2]), .out(out));
endmodule

module mux4 (data, select, out);
  input [3:0] data;
  input [1:0] select;
  output out;

  wire low = select[0] ? data[1] : data[0];
  wire high = select[0] ? data[3] : data[2];

  assign out = select[1] ? high : low;
endmodule
