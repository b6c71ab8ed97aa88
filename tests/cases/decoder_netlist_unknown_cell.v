module phase_decoder (I_SIGN,
    Q_SIGN,
    RST_N,
    STROBE,
    I_MAG,
    Q_MAG,
    STATE);
 output I_SIGN;
 output Q_SIGN;
 input RST_N;
 input STROBE;
 output [4:0] I_MAG;
 output [4:0] Q_MAG;
 input [5:0] STATE;

 wire _000_;
 wire \q_magnitude[0] ;
 wire net1;

 // register with an escaped name and an open output
 sg13g2_dfrbp_1 \I_MAG[0]$_DFF_PN1_  (.RESET_B(RST_N),
    .D(\q_magnitude[0] ),
    .Q(_000_),
    .Q_N(),
    .CLK(STROBE));
 sg13g2_inv_7 _1_ (.A(_000_),
    .Y(net1));
 sg13g2_buf_1 output1 (.A(net1),
    .X(I_MAG[0]));
 sg13g2_nand2_1 _2_ (.A(STATE[5]), .B(STATE[0]), .Y(\q_magnitude[0] ));
 sg13g2_tielo tie1 (.L_LO(Q_SIGN));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_1 ();
 assign I_SIGN = net1;
endmodule
