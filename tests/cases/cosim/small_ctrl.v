module naicap_ctrl (CSN,
    OSIGN,
    PHI1,
    RST,
    RSTN,
    SCLK,
    SDI,
    GAIN,
    OFS,
    SDO);
 input CSN;
 output OSIGN;
 input PHI1;
 output RST;
 input RSTN;
 input SCLK;
 input SDI;
 output [4:0] GAIN;
 output [3:0] OFS;
 output SDO;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire state;

 sg13g2_buf_1 input1 (.A(RSTN),
    .X(net1));
 sg13g2_buf_4 clkbuf_0_PHI1 (.X(net2),
    .A(PHI1));
 sg13g2_buf_1 input2 (.A(SDI),
    .X(net3));
 sg13g2_dfrbpq_1 \state$_DFF_PN0_  (.RESET_B(net1),
    .D(net3),
    .Q(state),
    .CLK(net2));
 sg13g2_inv_1 _1_ (.A(net3),
    .Y(net4));
 sg13g2_buf_1 output1 (.A(state),
    .X(RST));
 sg13g2_buf_1 output2 (.A(net1),
    .X(GAIN[4]));
 sg13g2_buf_2 output3 (.A(SCLK),
    .X(GAIN[3]));
 sg13g2_buf_1 output4 (.A(net3),
    .X(GAIN[2]));
 sg13g2_buf_1 output5 (.A(CSN),
    .X(GAIN[1]));
 sg13g2_inv_1 _2_ (.A(CSN),
    .Y(GAIN[0]));
 sg13g2_buf_1 output6 (.A(net2),
    .X(OSIGN));
 sg13g2_buf_1 output7 (.A(net1),
    .X(OFS[3]));
 sg13g2_buf_1 output8 (.A(net4),
    .X(OFS[2]));
 sg13g2_buf_1 output9 (.A(SCLK),
    .X(OFS[1]));
 sg13g2_buf_1 output10 (.A(state),
    .X(OFS[0]));
 sg13g2_buf_1 output11 (.A(net3),
    .X(SDO));
endmodule
