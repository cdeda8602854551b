// A register, which no library of ours can map, next to one gate that it can
module register_demo (
  input  wire clock,
  input  wire a,
  input  wire b,
  output reg  q
);
  always @(posedge clock) q <= a & b;
endmodule
