.subckt small_top clk rst_n up1 up0 flag vddd vssd
xstate_0___DFF_PP0_ clk next rst_n vssd vssd vddd vddd state_0_ sky130_fd_sc_hd__dfrtp_1
x_1_ state_0_ vssd vssd vddd vddd next sky130_fd_sc_hd__inv_1
xoutput1 state_0_ vssd vssd vddd vddd up1 sky130_fd_sc_hd__buf_2
xoutput2 next vssd vssd vddd vddd up0 sky130_fd_sc_hd__buf_2
xtie vssd vssd vddd vddd tie_HI_open low sky130_fd_sc_hd__conb_1
xoutput3 low vssd vssd vddd vddd flag sky130_fd_sc_hd__buf_2
xTAP_1 vssd vddd sky130_fd_sc_hd__tapvpwrvgnd_1
xFILLER_1 vssd vssd vddd vddd sky130_fd_sc_hd__fill_1
.ends small_top
