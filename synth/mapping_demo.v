// Small combinational design for the Yosys mapping test of every written library.
// It holds an AND-OR-INVERT term, an XNOR, a 4 to 1 mux and a bus with two
// tri-state drivers, so that ABC and the tri-state techmap both have work to do.

module mapping_demo (
  input  wire       a,
  input  wire       b,
  input  wire       c,
  input  wire       d,
  input  wire       e,
  input  wire [3:0] data,
  input  wire [1:0] select,
  input  wire       drive_0,
  input  wire       drive_1,
  input  wire       enable_0,
  input  wire       enable_1,
  output wire       aoi,
  output wire       same,
  output wire       mux,
  output wire       bus
);

  // Logic
  assign aoi  = ~((a & b) | (c & d) | e);
  assign same = ~(a ^ e);
  assign mux  = data[select];

  // Shared bus, one driver per enable
  assign bus = enable_0 ? drive_0 : 1'bz;
  assign bus = enable_1 ? drive_1 : 1'bz;

endmodule
