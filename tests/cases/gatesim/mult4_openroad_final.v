// written by OpenROAD write_verilog through tests/cases/gatesim/openroad_mult4.py with the physical-only cells removed as in ORFS's 6_final.v; do not edit
module mult4 (a,
    b,
    p);
 input [3:0] a;
 input [3:0] b;
 output [7:0] p;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire carry_1;
 wire carry_2;
 wire carry_3;
 wire carry_4;
 wire carry_5;
 wire carry_6;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net14;
 wire \pp[0][0] ;
 wire \pp[0][1] ;
 wire \pp[0][2] ;
 wire \pp[0][3] ;
 wire \pp[1][0] ;
 wire \pp[1][1] ;
 wire \pp[1][2] ;
 wire \pp[1][3] ;
 wire \pp[2][0] ;
 wire \pp[2][1] ;
 wire \pp[2][2] ;
 wire \pp[2][3] ;
 wire \pp[3][0] ;
 wire \pp[3][1] ;
 wire \pp[3][2] ;
 wire \pp[3][3] ;
 wire s1_w3_c0_o0;
 wire s1_w3_c0_o1;
 wire s1_w4_c0_o0;
 wire s1_w4_c0_o1;
 wire s2_w2_c0_o0;
 wire s2_w2_c0_o1;
 wire s2_w3_c0_o0;
 wire s2_w3_c0_o1;
 wire s2_w4_c0_o0;
 wire s2_w4_c0_o1;
 wire s2_w5_c0_o0;
 wire s2_w5_c0_o1;
 wire zero_;

 sg13g2_tielo TIEOFF_zero_ (.L_LO(zero_));
 sg13g2_buf_1 input1 (.A(a[0]),
    .X(net1));
 sg13g2_buf_1 input2 (.A(a[1]),
    .X(net2));
 sg13g2_buf_1 input3 (.A(a[2]),
    .X(net3));
 sg13g2_buf_1 input4 (.A(a[3]),
    .X(net4));
 sg13g2_buf_1 input5 (.A(b[0]),
    .X(net5));
 sg13g2_buf_1 input6 (.A(b[1]),
    .X(net6));
 sg13g2_buf_1 input7 (.A(b[2]),
    .X(net7));
 sg13g2_buf_1 input8 (.A(b[3]),
    .X(net8));
 sg13g2_buf_1 output10 (.A(net9),
    .X(p[1]));
 sg13g2_buf_1 output11 (.A(net10),
    .X(p[2]));
 sg13g2_buf_1 output12 (.A(net11),
    .X(p[3]));
 sg13g2_buf_1 output13 (.A(net12),
    .X(p[4]));
 sg13g2_buf_1 output14 (.A(net13),
    .X(p[5]));
 sg13g2_buf_1 output15 (.A(net14),
    .X(p[6]));
 sg13g2_buf_1 output16 (.A(\pp[0][0] ),
    .X(p[0]));
 sg13g2_buf_1 output9 (.A(carry_6),
    .X(p[7]));
 fa_1 u_add_1 (.A(\pp[0][1] ),
    .B(\pp[1][0] ),
    .CI(zero_),
    .CO(carry_1),
    .S(net9));
 fa_1 u_add_2 (.A(s2_w2_c0_o0),
    .B(\pp[2][0] ),
    .CI(carry_1),
    .CO(carry_2),
    .S(net10));
 fa_1 u_add_3 (.A(s2_w2_c0_o1),
    .B(s2_w3_c0_o0),
    .CI(carry_2),
    .CO(carry_3),
    .S(net11));
 fa_1 u_add_4 (.A(s2_w3_c0_o1),
    .B(s2_w4_c0_o0),
    .CI(carry_3),
    .CO(carry_4),
    .S(net12));
 fa_1 u_add_5 (.A(s2_w4_c0_o1),
    .B(s2_w5_c0_o0),
    .CI(carry_4),
    .CO(carry_5),
    .S(net13));
 fa_1 u_add_6 (.A(s2_w5_c0_o1),
    .B(\pp[3][3] ),
    .CI(carry_5),
    .CO(carry_6),
    .S(net14));
 sg13g2_and2_1 \u_pp[0][0]  (.A(net1),
    .B(net5),
    .X(\pp[0][0] ));
 sg13g2_and2_1 \u_pp[0][1]  (.A(net1),
    .B(net6),
    .X(\pp[0][1] ));
 sg13g2_and2_1 \u_pp[0][2]  (.A(net1),
    .B(net7),
    .X(\pp[0][2] ));
 sg13g2_and2_1 \u_pp[0][3]  (.A(net1),
    .B(net8),
    .X(\pp[0][3] ));
 sg13g2_and2_1 \u_pp[1][0]  (.A(net2),
    .B(net5),
    .X(\pp[1][0] ));
 sg13g2_and2_1 \u_pp[1][1]  (.A(net2),
    .B(net6),
    .X(\pp[1][1] ));
 sg13g2_and2_1 \u_pp[1][2]  (.A(net2),
    .B(net7),
    .X(\pp[1][2] ));
 sg13g2_and2_1 \u_pp[1][3]  (.A(net2),
    .B(net8),
    .X(\pp[1][3] ));
 sg13g2_and2_1 \u_pp[2][0]  (.A(net3),
    .B(net5),
    .X(\pp[2][0] ));
 sg13g2_and2_1 \u_pp[2][1]  (.A(net3),
    .B(net6),
    .X(\pp[2][1] ));
 sg13g2_and2_1 \u_pp[2][2]  (.A(net3),
    .B(net7),
    .X(\pp[2][2] ));
 sg13g2_and2_1 \u_pp[2][3]  (.A(net3),
    .B(net8),
    .X(\pp[2][3] ));
 sg13g2_and2_1 \u_pp[3][0]  (.A(net4),
    .B(net5),
    .X(\pp[3][0] ));
 sg13g2_and2_1 \u_pp[3][1]  (.A(net4),
    .B(net6),
    .X(\pp[3][1] ));
 sg13g2_and2_1 \u_pp[3][2]  (.A(net4),
    .B(net7),
    .X(\pp[3][2] ));
 sg13g2_and2_1 \u_pp[3][3]  (.A(net4),
    .B(net8),
    .X(\pp[3][3] ));
 ha_1 u_s1_w3_c0 (.A(\pp[0][3] ),
    .B(\pp[1][2] ),
    .CO(s1_w3_c0_o1),
    .S(s1_w3_c0_o0));
 ha_1 u_s1_w4_c0 (.A(\pp[1][3] ),
    .B(\pp[2][2] ),
    .CO(s1_w4_c0_o1),
    .S(s1_w4_c0_o0));
 ha_1 u_s2_w2_c0 (.A(\pp[0][2] ),
    .B(\pp[1][1] ),
    .CO(s2_w2_c0_o1),
    .S(s2_w2_c0_o0));
 fa_1 u_s2_w3_c0 (.A(s1_w3_c0_o0),
    .B(\pp[2][1] ),
    .CI(\pp[3][0] ),
    .CO(s2_w3_c0_o1),
    .S(s2_w3_c0_o0));
 fa_1 u_s2_w4_c0 (.A(s1_w3_c0_o1),
    .B(s1_w4_c0_o0),
    .CI(\pp[3][1] ),
    .CO(s2_w4_c0_o1),
    .S(s2_w4_c0_o0));
 fa_1 u_s2_w5_c0 (.A(s1_w4_c0_o1),
    .B(\pp[2][3] ),
    .CI(\pp[3][2] ),
    .CO(s2_w5_c0_o1),
    .S(s2_w5_c0_o0));
endmodule
