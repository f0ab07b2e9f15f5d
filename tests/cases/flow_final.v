module sequencer (CLAMP,
    PD,
    READY,
    RST_N,
    WCLK,
    EN);
 output CLAMP;
 input PD;
 output READY;
 input RST_N;
 input WCLK;
 output [3:0] EN;

 sg13g2_dfrbpq_1 \READY$_DFF_PN0_  (.RESET_B(net2),
    .D(_04_),
    .Q(net8),
    .CLK(clknet_0_gated_clock));
 sg13g2_buf_2 clkbuf_0_gated_clock (.A(gated_clock),
    .X(clknet_0_gated_clock));
 sg13g2_a21o_1 clock_gate (.A2(idle),
    .A1(pd_settled),
    .B1(WCLK),
    .X(gated_clock));
endmodule
