// pufsa_x1: an identity bit.  Each rising CLK edge resolves the sense amplifier by device
// mismatch alone; the bit is the sign of the cell's input-referred offset (positive: the
// sn side wins, Q = 1).  The offset is not a pin: `offset_sign` stands for it, and a bench
// sets it before each edge (versatrack/signoff/pufsim.py injects the offset of that sign into
// the extracted netlist and compares).  Left unset, Q is unknown after an edge, as a cell's
// bit is unknown before it is read.
module pufsa_x1(input CLK, output reg Q, output Q_N);
  reg offset_sign;
  initial offset_sign = 1'bx;
  always @(posedge CLK) Q <= offset_sign;
  assign Q_N = ~Q;
endmodule
