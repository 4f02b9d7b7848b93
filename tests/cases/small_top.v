module small_top (clk,
    rst_n,
    flag,
    up);
 input clk;
 input rst_n;
 output flag;
 output [1:0] up;

 wire \state[0] ;
 wire next;
 wire low;

 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PP0_  (.CLK(clk),
    .D(next),
    .RESET_B(rst_n),
    .Q(\state[0] ));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\state[0] ),
    .Y(next));
 sky130_fd_sc_hd__buf_2 output1 (.A(\state[0] ),
    .X(up[1]));
 sky130_fd_sc_hd__buf_2 output2 (.A(next),
    .X(up[0]));
 sky130_fd_sc_hd__conb_1 tie (.LO(low));
 sky130_fd_sc_hd__buf_2 output3 (.A(low),
    .X(flag));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_1 ();
endmodule
