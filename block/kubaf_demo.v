// KUBAF demonstrator block: a 4-bit ripple-carry adder of each full-adder cell on shared operands,
// a MAJN3B_X1 vote over the three carries out, and a use of every other row cell.
// The instances are dont_touch (block/dont_touch.tcl), so no repair step removes or resizes them.
// TAP, FILL1 and FILL4 are placed by the flow. Each change that lands a row cell adds it here.

module rca4_FA28 (a, b, ci, s, co);
  input [3:0] a, b;
  input ci;
  output [3:0] s;
  output co;
  wire c1, c2, c3;

  FA28_X1 u_b0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0]), .CO(c1));
  FA28_X1 u_b1 (.A(a[1]), .B(b[1]), .CI(c1), .S(s[1]), .CO(c2));
  FA28_X1 u_b2 (.A(a[2]), .B(b[2]), .CI(c2), .S(s[2]), .CO(c3));
  FA28_X1 u_b3 (.A(a[3]), .B(b[3]), .CI(c3), .S(s[3]), .CO(co));
endmodule

module rca4_FAMJ (a, b, ci, s, co);
  input [3:0] a, b;
  input ci;
  output [3:0] s;
  output co;
  wire c1, c2, c3;

  FAMJ_X1 u_b0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0]), .CO(c1));
  FAMJ_X1 u_b1 (.A(a[1]), .B(b[1]), .CI(c1), .S(s[1]), .CO(c2));
  FAMJ_X1 u_b2 (.A(a[2]), .B(b[2]), .CI(c2), .S(s[2]), .CO(c3));
  FAMJ_X1 u_b3 (.A(a[3]), .B(b[3]), .CI(c3), .S(s[3]), .CO(co));
endmodule

module rca4_FATG (a, b, ci, s, co);
  input [3:0] a, b;
  input ci;
  output [3:0] s;
  output co;
  wire c1, c2, c3;

  FATG_X1 u_b0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0]), .CO(c1));
  FATG_X1 u_b1 (.A(a[1]), .B(b[1]), .CI(c1), .S(s[1]), .CO(c2));
  FATG_X1 u_b2 (.A(a[2]), .B(b[2]), .CI(c2), .S(s[2]), .CO(c3));
  FATG_X1 u_b3 (.A(a[3]), .B(b[3]), .CI(c3), .S(s[3]), .CO(co));
endmodule

module kubaf_demo (a, b, d, s_fa28, co_fa28, s_famj, co_famj, s_fatg, co_fatg, vote_n,
                   y_inv1, y_inv4, x_buf2, hi);
  input [3:0] a, b;
  input d;
  output [3:0] s_fa28, s_famj, s_fatg;
  output co_fa28, co_famj, co_fatg, vote_n, y_inv1, y_inv4, x_buf2, hi;
  wire ci0, n1;

  // adders
  TIELO u_tielo (.L_LO(ci0));
  rca4_FA28 u_fa28 (.a(a), .b(b), .ci(ci0), .s(s_fa28), .co(co_fa28));
  rca4_FAMJ u_famj (.a(a), .b(b), .ci(ci0), .s(s_famj), .co(co_famj));
  rca4_FATG u_fatg (.a(a), .b(b), .ci(ci0), .s(s_fatg), .co(co_fatg));
  MAJN3B_X1 u_vote (.A(co_fa28), .B(co_famj), .C(co_fatg), .Y(vote_n));

  // the other row cells, on an input of their own so that the adders' operands carry only them
  INV_X1 u_inv1a (.A(d), .Y(n1));
  INV_X4 u_inv4 (.A(n1), .Y(y_inv4));
  BUF_X2 u_buf2 (.A(n1), .X(x_buf2));
  INV_X1 u_inv1b (.A(n1), .Y(y_inv1));
  TIEHI u_tiehi (.L_HI(hi));
endmodule
