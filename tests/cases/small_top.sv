// Port order of the small test netlist.
module small_top (
  input  logic       clk,
  input  logic       rst_n,
  output logic [1:0] up,   // group moves
  output logic       flag
);
endmodule
