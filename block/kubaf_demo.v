// KUBAF demonstrator block: a use of every row cell that exists, instantiated by hand.
// The instances are dont_touch (block/dont_touch.tcl), so no repair step removes or resizes them.
// TAP, FILL1 and FILL4 are placed by the flow. Each change that lands a row cell adds it here.
module kubaf_demo (a, b, ci, y_inv1, y_inv4, x_buf2, hi, lo, s_fa28, co_fa28, s_famj, co_famj,
                   s_fatg, co_fatg, y_majn);
  input a, b, ci;
  output y_inv1, y_inv4, x_buf2, hi, lo, s_fa28, co_fa28, s_famj, co_famj, s_fatg, co_fatg, y_majn;
  wire n1;

  INV_X1 u_inv1a (.A(a), .Y(n1));
  INV_X4 u_inv4 (.A(n1), .Y(y_inv4));
  BUF_X2 u_buf2 (.A(n1), .X(x_buf2));
  INV_X1 u_inv1b (.A(b), .Y(y_inv1));
  TIEHI u_tiehi (.L_HI(hi));
  TIELO u_tielo (.L_LO(lo));
  FA28_X1 u_fa28 (.A(a), .B(b), .CI(ci), .S(s_fa28), .CO(co_fa28));
  FAMJ_X1 u_famj (.A(a), .B(b), .CI(ci), .S(s_famj), .CO(co_famj));
  FATG_X1 u_fatg (.A(a), .B(b), .CI(ci), .S(s_fatg), .CO(co_fatg));
  MAJN3B_X1 u_majn (.A(a), .B(b), .C(ci), .Y(y_majn));
endmodule
