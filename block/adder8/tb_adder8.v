// Icarus test of the routed adder8 netlist (6_final.v) with the cells' Verilog models: every
// (a, b, ci) against a + b + ci, written here apart from the netlist. The first 20 wrong vectors
// are named; the count covers them all.
`timescale 1ns/1ps
module tb_adder8;
  reg [7:0] a, b;
  reg ci;
  wire [7:0] s;
  wire co;
  reg [8:0] sum;
  integer i, vectors, errors;

  adder8 dut (.a(a), .b(b), .ci(ci), .s(s), .co(co));

  initial begin
    vectors = 0;
    errors = 0;
    for (i = 0; i < 131072; i = i + 1) begin
      {ci, a, b} = i[16:0];
      #5;
      sum = a + b + ci;
      vectors = vectors + 1;
      if ({co, s} !== sum) begin
        errors = errors + 1;
        if (errors <= 20)
          $display("FAIL a=%0d b=%0d ci=%b (a + b + ci = %0d): co=%b s=%0d", a, b, ci, sum, co, s);
      end
    end
    if (vectors != 131072) begin
      $display("adder8-sim: %0d vectors ran, not 131072", vectors);
      $fatal(1);
    end
    if (errors != 0) begin
      $display("adder8-sim: %0d of %0d vectors disagree with a + b + ci", errors, vectors);
      $fatal(1);
    end
    $display("adder8-sim: %0d of 131072 vectors agree with a + b + ci", vectors);
    $finish;
  end
endmodule
