module adder8 (a,
    b,
    ci,
    s,
    co);
 input [7:0] a;
 input [7:0] b;
 input ci;
 output [7:0] s;
 output co;

 wire \c1 ;
 wire \c2 ;
 wire \c3 ;
 wire \c4 ;
 wire \c5 ;
 wire \c6 ;
 wire \c7 ;

 FA28_X1 \slice[0].fa  (.A(a[0]),
    .B(b[0]),
    .CI(ci),
    .S(s[0]),
    .CO(\c1 ));
 FA28_X1 \slice[1].fa  (.A(a[1]),
    .B(b[1]),
    .CI(\c1 ),
    .S(s[1]),
    .CO(\c2 ));
 FA28_X1 \slice[2].fa  (.A(a[2]),
    .B(b[2]),
    .CI(\c2 ),
    .S(s[2]),
    .CO(\c3 ));
 FA28_X1 \slice[3].fa  (.A(a[3]),
    .B(b[3]),
    .CI(\c3 ),
    .S(s[3]),
    .CO(\c4 ));
 FA28_X1 \slice[4].fa  (.A(a[4]),
    .B(b[4]),
    .CI(\c4 ),
    .S(s[4]),
    .CO(\c5 ));
 FA28_X1 \slice[5].fa  (.A(a[5]),
    .B(b[5]),
    .CI(\c5 ),
    .S(s[5]),
    .CO(\c6 ));
 FA28_X1 \slice[6].fa  (.A(a[6]),
    .B(b[6]),
    .CI(\c6 ),
    .S(s[6]),
    .CO(\c7 ));
 FA28_X1 \slice[7].fa  (.A(a[7]),
    .B(b[7]),
    .CI(\c7 ),
    .S(s[7]),
    .CO(co));
 TAP TAP_0 ();
 TAP TAP_1 ();
endmodule
