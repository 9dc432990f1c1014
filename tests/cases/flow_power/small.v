// a hand-written routed netlist in the flow's form, for tests/test_flow_power.py
module rx_ctrl (clk125, q);
 input clk125;
 input [7:0] q;
 wire \u_lms.ce[3] ;
 wire _0001_;
 wire _0002_;
 sky130_fd_sc_hd__dfrtp_1 \u_lms.ce[3]$_DFFE_PN0P_  (.D(_0001_),
    .Q(\u_lms.ce[3] ),
    .RESET_B(net1),
    .CLK(clknet_leaf_1_clk125));
 sky130_fd_sc_hd__dfxtp_1 _1234_ (.D(_0002_),
    .Q(_0003_),
    .CLK(clknet_leaf_2_clk125));
 sky130_fd_sc_hd__nand2_1 _0999_ (.A(q[0]),
    .B(_0003_),
    .Y(_0002_));
endmodule
