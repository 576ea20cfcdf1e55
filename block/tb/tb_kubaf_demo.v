// Icarus test of the routed kubaf_demo netlist (6_final.v) with the cells' Verilog models: every
// (A, B) pair of the three 4-bit adders against a + b, written here apart from the netlist.
`timescale 1ns/1ps
module tb_kubaf_demo;
  reg [3:0] a, b;
  reg d;
  wire [3:0] s_fa28, s_famj, s_fatg;
  wire co_fa28, co_famj, co_fatg, vote_n, y_inv1, y_inv4, x_buf2, hi;
  reg [4:0] sum;
  integer i, vectors, errors;

  kubaf_demo dut (.a(a), .b(b), .d(d), .s_fa28(s_fa28), .co_fa28(co_fa28), .s_famj(s_famj),
                  .co_famj(co_famj), .s_fatg(s_fatg), .co_fatg(co_fatg), .vote_n(vote_n),
                  .y_inv1(y_inv1), .y_inv4(y_inv4), .x_buf2(x_buf2), .hi(hi));

  initial begin
    vectors = 0;
    errors = 0;
    for (i = 0; i < 256; i = i + 1) begin
      {a, b} = i[7:0];
      // the row cells' input takes both values over the run
      d = ^i[7:0];
      #5;
      sum = a + b;
      vectors = vectors + 1;
      if ({co_fa28, s_fa28} !== sum || {co_famj, s_famj} !== sum || {co_fatg, s_fatg} !== sum
          || vote_n !== ~sum[4] || y_inv1 !== d || y_inv4 !== d || x_buf2 !== ~d
          || hi !== 1'b1) begin
        errors = errors + 1;
        $display("FAIL a=%0d b=%0d d=%b (a + b = %0d): fa28 %0d famj %0d fatg %0d vote_n=%b y_inv1=%b y_inv4=%b x_buf2=%b hi=%b",
                 a, b, d, sum, {co_fa28, s_fa28}, {co_famj, s_famj}, {co_fatg, s_fatg}, vote_n,
                 y_inv1, y_inv4, x_buf2, hi);
      end
    end
    if (vectors != 256) begin
      $display("block-sim: %0d vectors ran, not 256", vectors);
      $fatal(1);
    end
    if (errors != 0) begin
      $display("block-sim: %0d of %0d vectors disagree with a + b", errors, vectors);
      $fatal(1);
    end
    $display("block-sim: %0d of 256 vectors agree with a + b", vectors);
    $finish;
  end
endmodule
