module phasegen (CLK,
    EN,
    PA,
    PB,
    PRE,
    TBEN,
    TBUF,
    TEST,
    ROT,
    SEL,
    TSEL);
 input CLK;
 input EN;
 output PA;
 output PB;
 output PRE;
 output TBEN;
 input TBUF;
 input TEST;
 output [3:0] ROT;
 output [3:0] SEL;
 input [1:0] TSEL;

 wire net1;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net14;
 wire net15;
 wire net16;
 wire net17;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire _09_;
 wire _10_;
 wire _11_;
 wire _12_;
 wire _13_;
 wire _14_;
 wire _15_;
 wire _16_;
 wire _17_;
 wire _18_;
 wire _19_;
 wire _20_;
 wire _21_;
 wire _22_;
 wire _23_;
 wire _24_;
 wire _25_;
 wire _26_;
 wire _27_;
 wire \enable_sync[0] ;
 wire \enable_sync[1] ;
 wire \precharge_count[0] ;
 wire \precharge_count[1] ;
 wire \precharge_count[2] ;
 wire \precharge_count[3] ;
 wire \test_sync[0] ;
 wire \test_sync[1] ;
 wire net;
 wire net20;
 wire clknet_0_CLK;
 wire clknet_1_0__leaf_CLK;
 wire clknet_1_1__leaf_CLK;
 wire net21;
 wire net22;
 wire net23;
 wire net24;

 sky130_fd_sc_hd__dfrtp_1 \PA$_DFF_PN0_  (.D(_00_),
    .Q(net6),
    .RESET_B(net20),
    .CLK(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__dfstp_1 \PB$_DFF_PN1_  (.D(_01_),
    .Q(net7),
    .SET_B(net20),
    .CLK(clknet_1_1__leaf_CLK));
 sky130_fd_sc_hd__dfstp_1 \PRE$_DFFE_PN1P_  (.D(_10_),
    .Q(net8),
    .SET_B(net20),
    .CLK(clknet_1_1__leaf_CLK));
 sky130_fd_sc_hd__dfstp_1 \ROT[0]$_DFFE_PN1P_  (.D(_14_),
    .Q(net9),
    .SET_B(net20),
    .CLK(clknet_1_1__leaf_CLK));
 sky130_fd_sc_hd__dfrtp_1 \ROT[1]$_DFFE_PN0P_  (.D(_13_),
    .Q(net10),
    .RESET_B(net20),
    .CLK(clknet_1_1__leaf_CLK));
 sky130_fd_sc_hd__dfrtp_1 \ROT[2]$_DFFE_PN0P_  (.D(_12_),
    .Q(net11),
    .RESET_B(net20),
    .CLK(clknet_1_1__leaf_CLK));
 sky130_fd_sc_hd__dfrtp_1 \ROT[3]$_DFFE_PN0P_  (.D(_11_),
    .Q(net12),
    .RESET_B(net20),
    .CLK(clknet_1_1__leaf_CLK));
 sky130_fd_sc_hd__nand2_1 _29_ (.A(net2),
    .B(net20),
    .Y(_15_));
 sky130_fd_sc_hd__inv_1 _30_ (.A(_15_),
    .Y(net17));
 sky130_fd_sc_hd__inv_1 _31_ (.A(net5),
    .Y(_16_));
 sky130_fd_sc_hd__nor3_1 _32_ (.A(net4),
    .B(_16_),
    .C(_15_),
    .Y(net15));
 sky130_fd_sc_hd__nand3_1 _33_ (.A(net2),
    .B(net20),
    .C(net4),
    .Y(_17_));
 sky130_fd_sc_hd__nor2_1 _34_ (.A(net5),
    .B(_17_),
    .Y(net14));
 sky130_fd_sc_hd__nor3_1 _35_ (.A(net4),
    .B(net5),
    .C(_15_),
    .Y(net13));
 sky130_fd_sc_hd__nor2_1 _36_ (.A(_16_),
    .B(_17_),
    .Y(net16));
 sky130_fd_sc_hd__or2b_1 _37_ (.A(_02_),
    .B_N(net8),
    .X(_18_));
 sky130_fd_sc_hd__and3b_1 _38_ (.A_N(net6),
    .B(_18_),
    .C(\enable_sync[1] ),
    .X(_00_));
 sky130_fd_sc_hd__nand3b_1 _39_ (.A_N(net6),
    .B(_18_),
    .C(\enable_sync[1] ),
    .Y(_01_));
 sky130_fd_sc_hd__nand2_1 _40_ (.A(\enable_sync[1] ),
    .B(net8),
    .Y(_19_));
 sky130_fd_sc_hd__mux2_2 _41_ (.A0(_04_),
    .A1(\precharge_count[2] ),
    .S(_19_),
    .X(_06_));
 sky130_fd_sc_hd__mux2_2 _42_ (.A0(_05_),
    .A1(\precharge_count[1] ),
    .S(_19_),
    .X(_07_));
 sky130_fd_sc_hd__xnor2_1 _43_ (.A(\precharge_count[0] ),
    .B(_19_),
    .Y(_08_));
 sky130_fd_sc_hd__mux2_2 _44_ (.A0(_03_),
    .A1(\precharge_count[3] ),
    .S(_19_),
    .X(_09_));
 sky130_fd_sc_hd__a21boi_0 _45_ (.A1(\enable_sync[1] ),
    .A2(_02_),
    .B1_N(net8),
    .Y(_10_));
 sky130_fd_sc_hd__nor2b_1 _46_ (.A(\test_sync[1] ),
    .B_N(net11),
    .Y(_20_));
 sky130_fd_sc_hd__and3b_4 _47_ (.A_N(net8),
    .B(net7),
    .C(\enable_sync[1] ),
    .X(_21_));
 sky130_fd_sc_hd__mux2_4 _48_ (.A0(net12),
    .A1(_20_),
    .S(_21_),
    .X(_11_));
 sky130_fd_sc_hd__nor2b_1 _49_ (.A(\test_sync[1] ),
    .B_N(net10),
    .Y(_22_));
 sky130_fd_sc_hd__mux2_4 _50_ (.A0(net11),
    .A1(_22_),
    .S(_21_),
    .X(_12_));
 sky130_fd_sc_hd__nor2b_1 _51_ (.A(\test_sync[1] ),
    .B_N(net9),
    .Y(_23_));
 sky130_fd_sc_hd__mux2_4 _52_ (.A0(net10),
    .A1(_23_),
    .S(_21_),
    .X(_13_));
 sky130_fd_sc_hd__nor3_1 _53_ (.A(net11),
    .B(net10),
    .C(net9),
    .Y(_24_));
 sky130_fd_sc_hd__nand4bb_1 _54_ (.A_N(\test_sync[1] ),
    .B_N(net8),
    .C(net7),
    .D(\enable_sync[1] ),
    .Y(_25_));
 sky130_fd_sc_hd__o22a_2 _55_ (.A1(net9),
    .A2(_21_),
    .B1(_24_),
    .B2(_25_),
    .X(_14_));
 sky130_fd_sc_hd__ha_1 _56_ (.A(\precharge_count[3] ),
    .B(_26_),
    .COUT(_02_),
    .SUM(_03_));
 sky130_fd_sc_hd__ha_1 _57_ (.A(\precharge_count[2] ),
    .B(_27_),
    .COUT(_26_),
    .SUM(_04_));
 sky130_fd_sc_hd__ha_1 _58_ (.A(\precharge_count[0] ),
    .B(\precharge_count[1] ),
    .COUT(_27_),
    .SUM(_05_));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_0__f_CLK (.A(clknet_0_CLK),
    .X(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_1__f_CLK (.A(clknet_0_CLK),
    .X(clknet_1_1__leaf_CLK));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_1_1__leaf_CLK));
 sky130_fd_sc_hd__dfrtp_1 \enable_sync[0]$_DFF_PN0_  (.D(net),
    .Q(\enable_sync[0] ),
    .RESET_B(net20),
    .CLK(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__conb_1 \enable_sync[0]$_DFF_PN0__1  (.HI(net));
 sky130_fd_sc_hd__dfrtp_1 \enable_sync[1]$_DFF_PN0_  (.D(\enable_sync[0] ),
    .Q(\enable_sync[1] ),
    .RESET_B(net20),
    .CLK(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__dlygate4sd3_1 hold22 (.A(EN),
    .X(net21));
 sky130_fd_sc_hd__dlygate4sd3_1 hold23 (.A(net1),
    .X(net22));
 sky130_fd_sc_hd__dlygate4sd3_1 hold24 (.A(TEST),
    .X(net23));
 sky130_fd_sc_hd__dlygate4sd3_1 hold25 (.A(net3),
    .X(net24));
 sky130_fd_sc_hd__clkbuf_1 input2 (.A(net21),
    .X(net1));
 sky130_fd_sc_hd__buf_1 input3 (.A(TBUF),
    .X(net2));
 sky130_fd_sc_hd__buf_1 input4 (.A(net23),
    .X(net3));
 sky130_fd_sc_hd__buf_1 input5 (.A(TSEL[0]),
    .X(net4));
 sky130_fd_sc_hd__buf_1 input6 (.A(TSEL[1]),
    .X(net5));
 sky130_fd_sc_hd__buf_1 output10 (.A(net9),
    .X(ROT[0]));
 sky130_fd_sc_hd__buf_1 output11 (.A(net10),
    .X(ROT[1]));
 sky130_fd_sc_hd__buf_1 output12 (.A(net11),
    .X(ROT[2]));
 sky130_fd_sc_hd__buf_1 output13 (.A(net12),
    .X(ROT[3]));
 sky130_fd_sc_hd__buf_1 output14 (.A(net13),
    .X(SEL[0]));
 sky130_fd_sc_hd__buf_1 output15 (.A(net14),
    .X(SEL[1]));
 sky130_fd_sc_hd__buf_1 output16 (.A(net15),
    .X(SEL[2]));
 sky130_fd_sc_hd__buf_1 output17 (.A(net16),
    .X(SEL[3]));
 sky130_fd_sc_hd__buf_1 output18 (.A(net17),
    .X(TBEN));
 sky130_fd_sc_hd__buf_1 output7 (.A(net6),
    .X(PA));
 sky130_fd_sc_hd__buf_1 output8 (.A(net7),
    .X(PB));
 sky130_fd_sc_hd__buf_1 output9 (.A(net8),
    .X(PRE));
 sky130_fd_sc_hd__buf_2 place21 (.A(net22),
    .X(net20));
 sky130_fd_sc_hd__dfrtp_1 \precharge_count[0]$_DFFE_PN0P_  (.D(_08_),
    .Q(\precharge_count[0] ),
    .RESET_B(net20),
    .CLK(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__dfrtp_1 \precharge_count[1]$_DFFE_PN0P_  (.D(_07_),
    .Q(\precharge_count[1] ),
    .RESET_B(net20),
    .CLK(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__dfrtp_1 \precharge_count[2]$_DFFE_PN0P_  (.D(_06_),
    .Q(\precharge_count[2] ),
    .RESET_B(net20),
    .CLK(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__dfrtp_1 \precharge_count[3]$_DFFE_PN0P_  (.D(_09_),
    .Q(\precharge_count[3] ),
    .RESET_B(net20),
    .CLK(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__dfrtp_1 \test_sync[0]$_DFF_PN0_  (.D(net24),
    .Q(\test_sync[0] ),
    .RESET_B(net20),
    .CLK(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__dfrtp_1 \test_sync[1]$_DFF_PN0_  (.D(\test_sync[0] ),
    .Q(\test_sync[1] ),
    .RESET_B(net20),
    .CLK(clknet_1_1__leaf_CLK));
endmodule
