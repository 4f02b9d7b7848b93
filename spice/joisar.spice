* joisar macro: analog core and the gate netlist of its SAR control
*
* The gate netlist calls the cells of sky130_fd_sc_hd, whose SPICE the user
* includes from the kit.
.include joisar_core.spice
.include joisar_sar.spice

.subckt joisar vinp vinn vrefp vrefn clk start pd trim_p3 trim_p2 trim_p1 trim_p0
+ trim_n3 trim_n2 trim_n1 trim_n0 data4 data3 data2 data1 data0 valid vdda vssa vddd vssd
xcore vinp vinn vrefp vrefn pd sample comp_clk up3 up2 up1 up0 dn3 dn2 dn1 dn0
+ comp_p comp_n trim_p3 trim_p2 trim_p1 trim_p0 trim_n3 trim_n2 trim_n1 trim_n0
+ vdda vdda vdda vdda vssa joisar_core
xsar clk pd start comp_p comp_n sample comp_clk up3 up2 up1 up0 dn3 dn2 dn1 dn0
+ data4 data3 data2 data1 data0 valid vddd vssd joisar_sar
.ends
