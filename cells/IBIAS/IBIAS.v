// IBIAS: a current reference for the current-mode blocks. It has no logic: IB sinks the unit
// current (10 uA) whenever VDD is up, which the bench ibias_dc measures.
`timescale 1ns/1ps
`celldefine
module IBIAS (IB);
  output IB;

  assign IB = 1'bz;
endmodule
`endcelldefine
