// Equivalence check only: a released bus reads as x

// The SAT solver has no z, so after tribuf -merge each bus is one $tribuf and
// its released state becomes x, which the miter compares as a value of its own.
(* techmap_celltype = "$tribuf" *)
module tribuf_undef #(parameter WIDTH = 1) (
  input  [WIDTH-1:0] A,
  input              EN,
  output [WIDTH-1:0] Y
);
  assign Y = EN ? A : {WIDTH{1'bx}};
endmodule
