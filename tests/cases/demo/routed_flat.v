// KUBAF test case: the demonstrator in the flow's flattened form (escaped instance names,
// one pin a line, internal nets renamed), written for tests/test_demo_sample.py
module kubaf_demo (a,
    b,
    d,
    s_fa28,
    co_fa28,
    s_famj,
    co_famj,
    s_fatg,
    co_fatg,
    vote_n,
    y_inv1,
    y_inv4,
    x_buf2,
    hi);
 input [3:0] a;
 input [3:0] b;
 input d;
 output [3:0] s_fa28;
 output co_fa28;
 output [3:0] s_famj;
 output co_famj;
 output [3:0] s_fatg;
 output co_fatg;
 output vote_n;
 output y_inv1;
 output y_inv4;
 output x_buf2;
 output hi;
 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire ci0;
 wire n1;

 TAP TAP_0 ();
 BUF_X2 u_buf2 (.A(n1),
    .X(x_buf2));
 FA28_X1 \u_fa28.u_b0  (.A(a[0]),
    .B(b[0]),
    .CI(ci0),
    .S(s_fa28[0]),
    .CO(_00_));
 FA28_X1 \u_fa28.u_b1  (.A(a[1]),
    .B(b[1]),
    .CI(_00_),
    .S(s_fa28[1]),
    .CO(_01_));
 FA28_X1 \u_fa28.u_b2  (.A(a[2]),
    .B(b[2]),
    .CI(_01_),
    .S(s_fa28[2]),
    .CO(_02_));
 FA28_X1 \u_fa28.u_b3  (.A(a[3]),
    .B(b[3]),
    .CI(_02_),
    .S(s_fa28[3]),
    .CO(co_fa28));
 FAMJ_X1 \u_famj.u_b0  (.A(a[0]),
    .B(b[0]),
    .CI(ci0),
    .S(s_famj[0]),
    .CO(_03_));
 FAMJ_X1 \u_famj.u_b1  (.A(a[1]),
    .B(b[1]),
    .CI(_03_),
    .S(s_famj[1]),
    .CO(_04_));
 FAMJ_X1 \u_famj.u_b2  (.A(a[2]),
    .B(b[2]),
    .CI(_04_),
    .S(s_famj[2]),
    .CO(_05_));
 FAMJ_X1 \u_famj.u_b3  (.A(a[3]),
    .B(b[3]),
    .CI(_05_),
    .S(s_famj[3]),
    .CO(co_famj));
 FATG_X1 \u_fatg.u_b0  (.A(a[0]),
    .B(b[0]),
    .CI(ci0),
    .S(s_fatg[0]),
    .CO(_06_));
 FATG_X1 \u_fatg.u_b1  (.A(a[1]),
    .B(b[1]),
    .CI(_06_),
    .S(s_fatg[1]),
    .CO(_07_));
 FATG_X1 \u_fatg.u_b2  (.A(a[2]),
    .B(b[2]),
    .CI(_07_),
    .S(s_fatg[2]),
    .CO(_08_));
 FATG_X1 \u_fatg.u_b3  (.A(a[3]),
    .B(b[3]),
    .CI(_08_),
    .S(s_fatg[3]),
    .CO(co_fatg));
 INV_X1 u_inv1a (.A(d),
    .Y(n1));
 INV_X1 u_inv1b (.A(n1),
    .Y(y_inv1));
 INV_X4 u_inv4 (.A(n1),
    .Y(y_inv4));
 TIEHI u_tiehi (.L_HI(hi));
 TIELO u_tielo (.L_LO(ci0));
 MAJN3B_X1 u_vote (.A(co_fa28),
    .B(co_famj),
    .C(co_fatg),
    .Y(vote_n));
 FILL4 FILLER_0_1 ();
endmodule
