// output ports in the form of the routed netlist (6_final.v)
module ports (clk,
    rst_n,
    a,
    b,
    good,
    gated,
    inverted,
    direct,
    bus);
 input clk;
 input rst_n;
 input a;
 input b;
 output good;
 output gated;
 output inverted;
 output direct;
 output [1:0] bus;

 wire \state[0] ;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire _000_;

 // good: a flop through two buffers
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.D(a),
    .Q(\state[0] ),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__buf_2 rebuffer1 (.A(\state[0] ),
    .X(net1));
 sky130_fd_sc_hd__clkbuf_1 output1 (.A(net1),
    .X(good));

 // gated: an and-gate of the flop and an input, through one buffer
 sky130_fd_sc_hd__and2_1 _100_ (.A(\state[0] ),
    .B(b),
    .X(_000_));
 sky130_fd_sc_hd__buf_1 output2 (.A(_000_),
    .X(gated));

 // inverted: an inverter behind a buffer
 sky130_fd_sc_hd__inv_1 _101_ (.A(net1),
    .Y(net2));
 sky130_fd_sc_hd__buf_4 output3 (.A(net2),
    .X(inverted));

 // direct: an input port through a buffer
 sky130_fd_sc_hd__buf_2 output4 (.A(b),
    .X(direct));

 // bus: a set flop behind a hold delay cell, and a flop's Q_N straight out
 sky130_fd_sc_hd__dfstp_1 _102_ (.D(b),
    .Q(net3),
    .SET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(net3),
    .X(net4));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output5 (.A(net4),
    .X(bus[0]));
 sky130_fd_sc_hd__dfrbp_1 _103_ (.D(a),
    .Q(net5),
    .Q_N(bus[1]),
    .RESET_B(rst_n),
    .CLK(clk));
endmodule
