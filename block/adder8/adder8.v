// An 8-bit adder with carry in and out, written as RTL: synthesis maps each bit onto the full
// adder that the platform's KUBAF_ADDER names.
module adder8 (a, b, ci, s, co);
  input [7:0] a, b;
  input ci;
  output [7:0] s;
  output co;

  assign {co, s} = a + b + ci;
endmodule
