// TERM_IV: the termination of the current-mode blocks. It has no logic: OUT is low while
// CMAJ_X1 sinks the unit current (10 uA) from it and rises to VDD when the current stops, which
// the benches term_dc and term_step measure.
`timescale 1ns/1ps
`celldefine
module TERM_IV (OUT);
  output OUT;

  assign OUT = 1'bz;
endmodule
`endcelldefine
