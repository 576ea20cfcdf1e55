// CMAJ_X1: current-summing majority. OUT stands for the output current as TERM_IV turns it into a
// voltage: low (the current flows) when the majority of A, B and C is 1. IB takes the unit bias
// current from IBIAS and carries no logic.
`timescale 1ns/1ps
`celldefine
module CMAJ_X1 (A, B, C, IB, OUT);
  input A, B, C, IB;
  output OUT;

  assign OUT = ~((A & B) | (A & C) | (B & C));
endmodule
`endcelldefine
