joisar macro: code centres on the delivered netlist with the gate-level logic
.include ../spice/joisar.spice
.include $ROOT/build/kit/sky130_fd_sc_hd.spice

* Vr puts one LSB at 8 mV for the mean of the ss_cold and ff_hot DAC gains.
.param vr=0.1323 vref_cm=0.4

* SUPPLIES
vvdda vdda 0 {vdd}
vvssa vssa 0 0
vvddd vddd 0 {vddd}
vvssd vssd 0 0

* REFERENCES
vvrefp vrefp_source 0 {vref_cm + vr/2}
vvrefn vrefn_source 0 {vref_cm - vr/2}
rrefp vrefp_source vrefp 200
rrefn vrefn_source vrefn 200

* INPUT
* Codes 0 31 3 26 20 13 at their centres. Each low nibble but those of 0
* and 31 reads differently backwards, so a reversed DAC bus moves the code,
* and crossed comparator outputs turn every code into 31 less it.
rvinp vinp_source vinp 10k
rvinn vinn_source vinn 10k
vvinp_source vinp_source 0 pwl(0 0.838
+ 1260n 0.838 1265n 0.962 2260n 0.962 2265n 0.850 3260n 0.850 3265n 0.942
+ 4260n 0.942 4265n 0.918 5260n 0.918 5265n 0.890)
vvinn_source vinn_source 0 pwl(0 0.962
+ 1260n 0.962 1265n 0.838 2260n 0.838 2265n 0.950 3260n 0.950 3265n 0.858
+ 4260n 0.858 4265n 0.882 5260n 0.882 5265n 0.910)

* CLOCK, START, POWER-DOWN
* The first start is taken 0.45 us after release, when VCM has settled.
rpd pd_source pd 1k
vpd pd_source 0 pwl(0 {vddd} 200n {vddd} 200.2n 0)
vclk clk 0 pulse(0 {vddd} 50n 0.2n 0.2n 49.8n 100n)
vstart start 0 pulse(0 {vddd} 555n 0.2n 0.2n 99.8n 1u)

* ACCURACY AND SPEED
* At ngspice's default trtol of 7 the gate netlist's edges let the step
* grow through the comparator's first nanoseconds, and a decision 3.4 mV
* from its trip point came out wrong. trtol = 1 resolves it. KLU takes a
* third off the run time of this deck; it serves transients only.
.options trtol=1
.options klu

* MACRO
xmacro vinp vinn vrefp vrefn clk start pd 0 0 0 0 0 0 0 0 data4 data3 data2 data1 data0 valid
+ vdda vssa vddd vssd joisar

.control
save v(valid) v(data4) v(data3) v(data2) v(data1) v(data0) v(xmacro.sample) v(xmacro.comp_clk)
+ v(vinp_source) v(vinn_source) v(xmacro.xcore.top_p) v(xmacro.xcore.top_n)
tran 0.5n 6.4u
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(valid) v(data4) v(data3) v(data2) v(data1) v(data0) v(xmacro.sample) v(xmacro.comp_clk)
+ v(vinp_source) v(vinn_source) v(xmacro.xcore.top_p) v(xmacro.xcore.top_n)
.endc
.end
