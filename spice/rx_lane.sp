* rx_lane: the receiver lane, pad to deserialised word. Top level: included by the decks, never
* listed as a cell. Two levels: rx_front (pads, termination, CTLE, the five threshold DACs and the
* three slicer cells, everything up to the SR-latch outputs) and rx_lane (rx_front with the clock
* buffer and the deserialiser). The lane bench's pulse runs use rx_front alone, with the slicers'
* clocks held, which costs a fifth of the whole lane's transistors.
* Thresholds: the even and odd slicer pairs get +h1 (A) and -h1 (B) from their own DACs, each code
* being that slicer's trim plus or minus h1; the error slicer (m = 2) its level from the fifth DAC.
* Codes: five 8-bit DAC codes (two's complement, bit 7 the sign): cae* even A, cbe* even B,
* cao* odd A, cbo* odd B, ce* error. Outputs q0..q7 (q0 the earliest bit, even bits on q0 q2 q4
* q6), err_s (the error decision of the bit on q2, same word), clk125; one supply per block.

.subckt rx_front padp padn ck_e ck_o ibias ctle_c0 ctle_c1 ctle_c2 cal_en
+ cae0 cae1 cae2 cae3 cae4 cae5 cae6 cae7
+ cbe0 cbe1 cbe2 cbe3 cbe4 cbe5 cbe6 cbe7
+ cao0 cao1 cao2 cao3 cao4 cao5 cao6 cao7
+ cbo0 cbo1 cbo2 cbo3 cbo4 cbo5 cbo6 cbo7
+ ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7
+ qa_e qb_e qa_o qb_o e yp yn
+ vdd_pad vdd_ctle vdd_slc vdd_dac vss
xpad padp padn inp inn vdd_pad vss rx_pad
xterm inp inn vcm vdd_pad vss rx_term
* CTLE input strap: 40 um from the termination to the pair
cw_inp inp vss 8f ; wire, 40 um
cw_inn inn vss 8f ; wire, 40 um
xctle inp inn yp yn ctle_c0 ctle_c1 ctle_c2 cal_en ibias vdd_ctle vss ctle
* y runs about 100 um past the five slicers
cw_yp yp vss 20f ; wire, 100 um
cw_yn yn vss 20f ; wire, 100 um
xdae cae0 cae1 cae2 cae3 cae4 cae5 cae6 cae7 tap_e tan_e vdd_dac vss thdac
xdbe cbe0 cbe1 cbe2 cbe3 cbe4 cbe5 cbe6 cbe7 tbp_e tbn_e vdd_dac vss thdac
xdao cao0 cao1 cao2 cao3 cao4 cao5 cao6 cao7 tap_o tan_o vdd_dac vss thdac
xdbo cbo0 cbo1 cbo2 cbo3 cbo4 cbo5 cbo6 cbo7 tbp_o tbn_o vdd_dac vss thdac
xde ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7 tp_e tn_e vdd_dac vss thdac
xspe yp yn tap_e tan_e tbp_e tbn_e ck_e qa_e qb_e vdd_slc vss slicer_pair
xspo yp yn tap_o tan_o tbp_o tbn_o ck_o qa_o qb_o vdd_slc vss slicer_pair
xse yp yn tp_e tn_e ck_e e vdd_slc vss slicer_err
.ends rx_front

.subckt rx_lane padp padn ckp ckn ibias ctle_c0 ctle_c1 ctle_c2 cal_en
+ cae0 cae1 cae2 cae3 cae4 cae5 cae6 cae7
+ cbe0 cbe1 cbe2 cbe3 cbe4 cbe5 cbe6 cbe7
+ cao0 cao1 cao2 cao3 cao4 cao5 cao6 cao7
+ cbo0 cbo1 cbo2 cbo3 cbo4 cbo5 cbo6 cbo7
+ ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7
+ q0 q1 q2 q3 q4 q5 q6 q7 err_s clk125
+ vdd_pad vdd_ctle vdd_clk vdd_slc vdd_dac vdd_des vss
xfront padp padn ck_e ck_o ibias ctle_c0 ctle_c1 ctle_c2 cal_en
+ cae0 cae1 cae2 cae3 cae4 cae5 cae6 cae7
+ cbe0 cbe1 cbe2 cbe3 cbe4 cbe5 cbe6 cbe7
+ cao0 cao1 cao2 cao3 cao4 cao5 cao6 cao7
+ cbo0 cbo1 cbo2 cbo3 cbo4 cbo5 cbo6 cbo7
+ ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7
+ qa_e qb_e qa_o qb_o e yp yn
+ vdd_pad vdd_ctle vdd_slc vdd_dac vss rx_front
xclk ckp ckn ck_e ck_o ck_d vdd_clk vss clkbuf
* the clock wires to the slicers are clkbuf's own loads
* SR outputs to the deserialiser: about 60 um each
cw_qae qa_e vss 12f ; wire, 60 um
cw_qbe qb_e vss 12f ; wire, 60 um
cw_qao qa_o vss 12f ; wire, 60 um
cw_qbo qb_o vss 12f ; wire, 60 um
cw_e e vss 12f ; wire, 60 um
xdes qa_e qb_e qa_o qb_o e ck_d q0 q1 q2 q3 q4 q5 q6 q7 err_s clk125 vdd_des vss deser
.ends rx_lane
