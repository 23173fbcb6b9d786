module drive (band,
    bandsel,
    baseon,
    deten,
    deton,
    en,
    enb,
    kick,
    kickn,
    kickp,
    qmode,
    qres,
    search,
    dq,
    q);
 input band;
 output bandsel;
 output baseon;
 input deten;
 output deton;
 input en;
 output enb;
 input kick;
 output kickn;
 output kickp;
 input qmode;
 output qres;
 input search;
 output [4:0] dq;
 input [4:0] q;

 wire \gate[0] ;
 wire nsearch;

 sg13g2_inv_1 _0_ (.Y(enb),
    .A(en));
 sg13g2_inv_1 _1_ (.Y(bandsel),
    .A(band));
 sg13g2_and2_1 _2_ (.B(q[0]),
    .X(dq[0]),
    .A(en));
 sg13g2_and2_1 _3_ (.A(en),
    .B(q[1]),
    .X(dq[1]));
 sg13g2_and2_1 _4_ (.A(en),
    .B(q[2]),
    .X(dq[2]));
 sg13g2_and2_1 _5_ (.A(en),
    .B(q[3]),
    .X(\gate[0] ));
 sg13g2_inv_1 _6_ (.A(\gate[0] ),
    .Y(dq[3]));
 sg13g2_and2_1 _7_ (.A(en),
    .B(q[4]),
    .X(dq[4]));
 sg13g2_and2_1 _8_ (.A(en),
    .B(qmode),
    .X(baseon));
 sg13g2_inv_1 _9_ (.A(search),
    .Y(nsearch));
 sg13g2_and2_1 _10_ (.A(baseon),
    .B(nsearch),
    .X(qres));
 sg13g2_and2_1 _11_ (.A(en),
    .B(deten),
    .X(deton));
 sg13g2_and2_1 _12_ (.A(en),
    .B(kick),
    .X(kickp));
 sg13g2_inv_1 _13_ (.A(kickp),
    .Y(kickn));
 sg13g2_decap_4 DECAP_1 ();
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_fill_2 FILLER_0_2 ();
endmodule
