// written by hand in the form of OpenROAD's write_verilog, with the cells that the flow adds
module mult2 (a,
    b,
    p);
 input [1:0] a;
 input [1:0] b;
 output [3:0] p;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire \pp[0][0] ;
 wire \pp[0][1] ;
 wire \pp[1][0] ;
 wire \pp[1][1] ;
 wire \carry[1] ;
 wire \carry[2] ;
 wire zero_;
 wire one_;

 tap PHY_EDGE_ROW_0_Left_4 ();
 tap TAP_TAPCELL_ROW_0_6 ();
 fill_1 FILLER_0_7 ();
 sg13g2_fill_1 FILLER_0_12 ();
 sg13g2_fill_2 FILLER_1_3 ();
 sg13g2_decap_4 FILLER_1_0 ();
 sg13g2_decap_8 FILLER_1_9 ();
 sg13g2_antennanp ANTENNA_input1_A (.A(a[0]));
 sg13g2_antennanp ANTENNA_u_add_2_CI (.A(zero_));
 sg13g2_tielo TIEOFF_zero_ (.L_LO(zero_));
 sg13g2_tiehi TIEOFF_one_ (.L_HI(one_));
 sg13g2_buf_1 input1 (.A(a[0]),
    .X(net1));
 sg13g2_buf_1 input2 (.A(a[1]),
    .X(net2));
 sg13g2_buf_4 input3 (.A(b[0]),
    .X(net3));
 sg13g2_buf_4 input4 (.A(b[1]),
    .X(net4));
 sg13g2_buf_1 output5 (.A(net5),
    .X(p[1]));
 sg13g2_buf_1 output6 (.A(net6),
    .X(p[2]));
 sg13g2_and2_1 \u_pp[0][0]  (.A(net1),
    .B(net3),
    .X(\pp[0][0] ));
 sg13g2_and2_1 \u_pp[0][1]  (.A(net1),
    .B(net4),
    .X(\pp[0][1] ));
 sg13g2_and2_1 \u_pp[1][0]  (.A(net2),
    .B(net3),
    .X(\pp[1][0] ));
 sg13g2_and2_1 \u_pp[1][1]  (.A(net2),
    .B(net4),
    .X(\pp[1][1] ));
 ha_1 u_add_1 (.A(\pp[0][1] ),
    .B(\pp[1][0] ),
    .CO(\carry[1] ),
    .S(net5));
 fa_1 u_add_2 (.A(\pp[1][1] ),
    .B(\carry[1] ),
    .CI(zero_),
    .CO(\carry[2] ),
    .S(net6));
 xor2_1 u_spare_xor (.A(zero_),
    .B(one_),
    .X());
 assign p[0] = \pp[0][0] ;
 assign p[3] = \carry[2] ;
endmodule
