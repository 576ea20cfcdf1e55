// Icarus test of the routed kubaf_demo netlist (6_final.v) with the cells' Verilog models:
// every input vector against the block's intended function, written here apart from the netlist.
`timescale 1ns/1ps
module tb_kubaf_demo;
  reg a, b, ci;
  wire y_inv1, y_inv4, x_buf2, hi, lo, s_fa28, co_fa28, s_famj, co_famj, s_fatg, co_fatg, y_majn;
  wire maj;
  integer i, errors;

  kubaf_demo dut (.a(a), .b(b), .ci(ci), .y_inv1(y_inv1), .y_inv4(y_inv4), .x_buf2(x_buf2),
                  .hi(hi), .lo(lo), .s_fa28(s_fa28), .co_fa28(co_fa28), .s_famj(s_famj),
                  .co_famj(co_famj), .s_fatg(s_fatg), .co_fatg(co_fatg), .y_majn(y_majn));

  assign maj = (a & b) | (ci & (a | b));

  initial begin
    errors = 0;
    for (i = 0; i < 8; i = i + 1) begin
      {a, b, ci} = i[2:0];
      #5;
      if (y_inv1 !== ~b || y_inv4 !== a || x_buf2 !== ~a || hi !== 1'b1 || lo !== 1'b0
          || s_fa28 !== (a ^ b ^ ci) || co_fa28 !== maj || s_famj !== (a ^ b ^ ci)
          || co_famj !== maj || s_fatg !== (a ^ b ^ ci) || co_fatg !== maj
          || y_majn !== ~maj) begin
        errors = errors + 1;
        $display("FAIL a=%b b=%b ci=%b: y_inv1=%b y_inv4=%b x_buf2=%b hi=%b lo=%b s_fa28=%b co_fa28=%b s_famj=%b co_famj=%b s_fatg=%b co_fatg=%b y_majn=%b",
                 a, b, ci, y_inv1, y_inv4, x_buf2, hi, lo, s_fa28, co_fa28, s_famj, co_famj,
                 s_fatg, co_fatg, y_majn);
      end
    end
    if (errors != 0) begin
      $display("block-sim: %0d of 8 vectors disagree with the intended function", errors);
      $fatal(1);
    end
    $display("block-sim: 8 of 8 vectors agree with the intended function");
    $finish;
  end
endmodule
