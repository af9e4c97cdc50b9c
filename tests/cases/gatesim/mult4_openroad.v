// written by OpenROAD write_verilog through tests/cases/gatesim/openroad_mult4.py; do not edit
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

 sg13g2_decap_4 FILLER_0_1 ();
 fill_1 FILLER_0_10 ();
 fill_1 FILLER_0_11 ();
 sg13g2_decap_4 FILLER_0_17 ();
 fill_1 FILLER_0_21 ();
 fill_1 FILLER_0_38 ();
 fill_1 FILLER_0_39 ();
 fill_1 FILLER_0_40 ();
 sg13g2_decap_4 FILLER_0_42 ();
 sg13g2_decap_4 FILLER_0_46 ();
 sg13g2_decap_4 FILLER_0_5 ();
 sg13g2_decap_4 FILLER_0_50 ();
 sg13g2_decap_4 FILLER_0_54 ();
 sg13g2_decap_4 FILLER_0_58 ();
 sg13g2_decap_4 FILLER_0_62 ();
 fill_1 FILLER_0_66 ();
 fill_1 FILLER_0_67 ();
 sg13g2_decap_4 FILLER_0_72 ();
 sg13g2_decap_4 FILLER_0_76 ();
 fill_1 FILLER_0_80 ();
 fill_1 FILLER_0_81 ();
 fill_1 FILLER_0_83 ();
 fill_1 FILLER_0_9 ();
 sg13g2_decap_4 FILLER_1_1 ();
 fill_1 FILLER_1_5 ();
 fill_1 FILLER_1_6 ();
 sg13g2_decap_4 FILLER_1_60 ();
 fill_1 FILLER_1_7 ();
 sg13g2_decap_4 FILLER_1_76 ();
 fill_1 FILLER_1_80 ();
 fill_1 FILLER_1_81 ();
 fill_1 FILLER_1_82 ();
 fill_1 FILLER_2_1 ();
 fill_1 FILLER_2_42 ();
 fill_1 FILLER_2_43 ();
 fill_1 FILLER_2_44 ();
 sg13g2_decap_4 FILLER_2_79 ();
 fill_1 FILLER_2_83 ();
 sg13g2_decap_4 FILLER_3_1 ();
 sg13g2_decap_4 FILLER_3_26 ();
 sg13g2_decap_4 FILLER_3_30 ();
 fill_1 FILLER_3_39 ();
 fill_1 FILLER_3_40 ();
 sg13g2_decap_4 FILLER_3_45 ();
 sg13g2_decap_4 FILLER_3_49 ();
 sg13g2_decap_4 FILLER_3_5 ();
 sg13g2_decap_4 FILLER_3_53 ();
 fill_1 FILLER_3_57 ();
 fill_1 FILLER_3_58 ();
 sg13g2_decap_4 FILLER_4_1 ();
 sg13g2_decap_4 FILLER_4_17 ();
 sg13g2_decap_4 FILLER_4_21 ();
 fill_1 FILLER_4_25 ();
 sg13g2_decap_4 FILLER_4_31 ();
 sg13g2_decap_4 FILLER_4_35 ();
 fill_1 FILLER_4_39 ();
 fill_1 FILLER_4_40 ();
 sg13g2_decap_4 FILLER_4_42 ();
 fill_1 FILLER_4_46 ();
 sg13g2_decap_4 FILLER_4_5 ();
 sg13g2_decap_4 FILLER_4_71 ();
 sg13g2_decap_4 FILLER_4_75 ();
 sg13g2_decap_4 FILLER_4_79 ();
 fill_1 FILLER_4_83 ();
 sg13g2_decap_4 FILLER_4_9 ();
 sg13g2_decap_4 FILLER_5_1 ();
 sg13g2_decap_4 FILLER_5_13 ();
 sg13g2_decap_4 FILLER_5_17 ();
 fill_1 FILLER_5_21 ();
 fill_1 FILLER_5_22 ();
 sg13g2_decap_4 FILLER_5_5 ();
 sg13g2_decap_4 FILLER_5_59 ();
 sg13g2_decap_4 FILLER_5_63 ();
 sg13g2_decap_4 FILLER_5_67 ();
 sg13g2_decap_4 FILLER_5_71 ();
 sg13g2_decap_4 FILLER_5_75 ();
 sg13g2_decap_4 FILLER_5_79 ();
 sg13g2_decap_4 FILLER_5_9 ();
 sg13g2_decap_4 FILLER_6_1 ();
 fill_1 FILLER_6_10 ();
 fill_1 FILLER_6_33 ();
 fill_1 FILLER_6_34 ();
 fill_1 FILLER_6_35 ();
 sg13g2_decap_4 FILLER_6_47 ();
 sg13g2_decap_4 FILLER_6_5 ();
 fill_1 FILLER_6_51 ();
 fill_1 FILLER_6_52 ();
 sg13g2_decap_4 FILLER_6_77 ();
 fill_1 FILLER_6_81 ();
 fill_1 FILLER_6_82 ();
 fill_1 FILLER_6_83 ();
 fill_1 FILLER_6_9 ();
 sg13g2_decap_4 FILLER_7_1 ();
 sg13g2_decap_4 FILLER_7_5 ();
 sg13g2_decap_4 FILLER_7_73 ();
 sg13g2_decap_4 FILLER_7_77 ();
 fill_1 FILLER_7_81 ();
 fill_1 FILLER_7_82 ();
 fill_1 FILLER_7_9 ();
 sg13g2_decap_4 FILLER_8_1 ();
 sg13g2_decap_4 FILLER_8_13 ();
 sg13g2_decap_4 FILLER_8_17 ();
 sg13g2_decap_4 FILLER_8_21 ();
 sg13g2_decap_4 FILLER_8_25 ();
 sg13g2_decap_4 FILLER_8_29 ();
 sg13g2_decap_4 FILLER_8_33 ();
 sg13g2_decap_4 FILLER_8_37 ();
 sg13g2_decap_4 FILLER_8_42 ();
 sg13g2_decap_4 FILLER_8_46 ();
 sg13g2_decap_4 FILLER_8_5 ();
 sg13g2_decap_4 FILLER_8_50 ();
 sg13g2_decap_4 FILLER_8_54 ();
 sg13g2_decap_4 FILLER_8_58 ();
 sg13g2_decap_4 FILLER_8_62 ();
 sg13g2_decap_4 FILLER_8_66 ();
 sg13g2_decap_4 FILLER_8_70 ();
 sg13g2_decap_4 FILLER_8_74 ();
 sg13g2_decap_4 FILLER_8_78 ();
 fill_1 FILLER_8_82 ();
 fill_1 FILLER_8_83 ();
 sg13g2_decap_4 FILLER_8_9 ();
 sg13g2_decap_4 FILLER_9_1 ();
 sg13g2_decap_4 FILLER_9_13 ();
 sg13g2_decap_4 FILLER_9_17 ();
 sg13g2_decap_4 FILLER_9_21 ();
 sg13g2_decap_4 FILLER_9_25 ();
 sg13g2_decap_4 FILLER_9_29 ();
 sg13g2_decap_4 FILLER_9_33 ();
 sg13g2_decap_4 FILLER_9_37 ();
 sg13g2_decap_4 FILLER_9_42 ();
 sg13g2_decap_4 FILLER_9_46 ();
 sg13g2_decap_4 FILLER_9_5 ();
 sg13g2_decap_4 FILLER_9_50 ();
 sg13g2_decap_4 FILLER_9_54 ();
 sg13g2_decap_4 FILLER_9_58 ();
 sg13g2_decap_4 FILLER_9_62 ();
 sg13g2_decap_4 FILLER_9_66 ();
 sg13g2_decap_4 FILLER_9_70 ();
 sg13g2_decap_4 FILLER_9_74 ();
 sg13g2_decap_4 FILLER_9_78 ();
 fill_1 FILLER_9_83 ();
 sg13g2_decap_4 FILLER_9_9 ();
 tap PHY_EDGE_ROW_0_Left_10 ();
 tap PHY_EDGE_ROW_0_Right_0 ();
 tap PHY_EDGE_ROW_1_Left_11 ();
 tap PHY_EDGE_ROW_1_Right_1 ();
 tap PHY_EDGE_ROW_2_Left_12 ();
 tap PHY_EDGE_ROW_2_Right_2 ();
 tap PHY_EDGE_ROW_3_Left_13 ();
 tap PHY_EDGE_ROW_3_Right_3 ();
 tap PHY_EDGE_ROW_4_Left_14 ();
 tap PHY_EDGE_ROW_4_Right_4 ();
 tap PHY_EDGE_ROW_5_Left_15 ();
 tap PHY_EDGE_ROW_5_Right_5 ();
 tap PHY_EDGE_ROW_6_Left_16 ();
 tap PHY_EDGE_ROW_6_Right_6 ();
 tap PHY_EDGE_ROW_7_Left_17 ();
 tap PHY_EDGE_ROW_7_Right_7 ();
 tap PHY_EDGE_ROW_8_Left_18 ();
 tap PHY_EDGE_ROW_8_Right_8 ();
 tap PHY_EDGE_ROW_9_Left_19 ();
 tap PHY_EDGE_ROW_9_Right_9 ();
 tap TAP_TAPCELL_ROW_0_20 ();
 tap TAP_TAPCELL_ROW_0_21 ();
 tap TAP_TAPCELL_ROW_1_22 ();
 tap TAP_TAPCELL_ROW_2_23 ();
 tap TAP_TAPCELL_ROW_3_24 ();
 tap TAP_TAPCELL_ROW_4_25 ();
 tap TAP_TAPCELL_ROW_5_26 ();
 tap TAP_TAPCELL_ROW_6_27 ();
 tap TAP_TAPCELL_ROW_7_28 ();
 tap TAP_TAPCELL_ROW_8_29 ();
 tap TAP_TAPCELL_ROW_9_30 ();
 tap TAP_TAPCELL_ROW_9_31 ();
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
