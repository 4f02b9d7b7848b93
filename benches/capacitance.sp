joisar DAC capacitances, top-plate parasitic and comparator kickback for the model

.param vr=0.1323 vref_cm=0.4
.param cm=0.9 full=0.06 near=0.002

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0

* REFERENCES AND VCM
* VCM moves the fixed units with the rest from 7900 ns: up by half of Vr,
* back, down by as much and back, 400 ns apart.
vrefp_source refp_source 0 {vref_cm + vr/2}
rrefp refp_source vrefp 200
vrefn_source refn_source 0 {vref_cm - vr/2}
rrefn refn_source vrefn 200
vcm_source cm_source 0 pwl(0 {vref_cm}
+ 7900n {vref_cm} 7900.2n {vref_cm + vr/2} 8300n {vref_cm + vr/2} 8300.2n {vref_cm}
+ 8700n {vref_cm} 8700.2n {vref_cm - vr/2} 9100n {vref_cm - vr/2} 9100.2n {vref_cm})
rcm cm_source vcm 200

* INPUTS
* One differential level a sampling event, changed as its hold ends: -20 and
* +20 mV for the moves, clear of any sample's offset, then ten levels for
* the kickback.
vinp_source inp_source 0 pwl(0 0.890
+ 9760n 0.890 9760.2n 0.910 10360n 0.910 10360.2n 0.840 10880n 0.840 10880.2n 0.870
+ 11480n 0.870 11480.2n 0.886 12080n 0.886 12080.2n 0.894 12680n 0.894 12680.2n 0.898
+ 13280n 0.898 13280.2n 0.902 13880n 0.902 13880.2n 0.906 14480n 0.906 14480.2n 0.914
+ 15080n 0.914 15080.2n 0.930 15680n 0.930 15680.2n 0.960)
vinn_source inn_source 0 pwl(0 0.910
+ 9760n 0.910 9760.2n 0.890 10360n 0.890 10360.2n 0.960 10880n 0.960 10880.2n 0.930
+ 11480n 0.930 11480.2n 0.914 12080n 0.914 12080.2n 0.906 12680n 0.906 12680.2n 0.902
+ 13280n 0.902 13280.2n 0.898 13880n 0.898 13880.2n 0.894 14480n 0.894 14480.2n 0.886
+ 15080n 0.886 15080.2n 0.870 15680n 0.870 15680.2n 0.840)
rinp inp_source vinp 10k
rinn inn_source vinn 10k

* SAMPLE
* The boost capacitors charge for 100 ns first. Tracking to 9500 ns for the
* charge measurements, then two holds of 260 ns and ten of 180 ns, one every
* 600 ns.
vsample sample 0 pwl(0 0 100n 0 100.2n {vdd}
+ 9500n {vdd} 9500.2n 0 9760n 0 9760.2n {vdd} 10100n {vdd} 10100.2n 0 10360n 0 10360.2n {vdd}
+ 10700n {vdd} 10700.2n 0 10880n 0 10880.2n {vdd} 11300n {vdd} 11300.2n 0 11480n 0 11480.2n {vdd}
+ 11900n {vdd} 11900.2n 0 12080n 0 12080.2n {vdd} 12500n {vdd} 12500.2n 0 12680n 0 12680.2n {vdd}
+ 13100n {vdd} 13100.2n 0 13280n 0 13280.2n {vdd} 13700n {vdd} 13700.2n 0 13880n 0 13880.2n {vdd}
+ 14300n {vdd} 14300.2n 0 14480n 0 14480.2n {vdd} 14900n {vdd} 14900.2n 0 15080n 0 15080.2n {vdd}
+ 15500n {vdd} 15500.2n 0 15680n 0 15680.2n {vdd} 16100n {vdd} 16100.2n 0 16280n 0 16280.2n {vdd})

* COMPARATOR CLOCK
* Clock cycles of 100 ns from 20 ns after each sampling edge, as in a
* conversion: two in each of the first two holds, one in each of the rest.
vclock clock 0 pwl(0 0
+ 9520n 0 9520.2n {vdd} 9570n {vdd} 9570.2n 0 9620n 0 9620.2n {vdd} 9670n {vdd} 9670.2n 0
+ 10120n 0 10120.2n {vdd} 10170n {vdd} 10170.2n 0 10220n 0 10220.2n {vdd} 10270n {vdd} 10270.2n 0
+ 10720n 0 10720.2n {vdd} 10770n {vdd} 10770.2n 0 11320n 0 11320.2n {vdd} 11370n {vdd} 11370.2n 0
+ 11920n 0 11920.2n {vdd} 11970n {vdd} 11970.2n 0 12520n 0 12520.2n {vdd} 12570n {vdd} 12570.2n 0
+ 13120n 0 13120.2n {vdd} 13170n {vdd} 13170.2n 0 13720n 0 13720.2n {vdd} 13770n {vdd} 13770.2n 0
+ 14320n 0 14320.2n {vdd} 14370n {vdd} 14370.2n 0 14920n 0 14920.2n {vdd} 14970n {vdd} 14970.2n 0
+ 15520n 0 15520.2n {vdd} 15570n {vdd} 15570.2n 0 16120n 0 16120.2n {vdd} 16170n {vdd} 16170.2n 0)

* GROUP MOVES
* While tracking, each group in turn moves up, back, down and back, 400 ns
* apart, and the charges of the four edges are weighted +1, -1, -1, +1, so
* that a current through the input source that is steady or drifts linearly
* drops out. The drift is large early on. The comparator's tail floats while
* its clock is low and creeps up for microseconds after the plates first
* track, and its input pair draws charge from both plates alike as it does,
* so the moves start at 1500 ns.
* In the first two holds the 8-unit group moves on the falling edge that
* ends the second evaluation: up at -20 mV, down at +20 mV. In each of the
* ten kick holds it moves on the falling edge that ends the evaluation, up
* at the five negative levels and down at the positive ones, as a decision
* of that sign calls for, and is back on VCM 5 ns before tracking resumes.
vup3 up3 0 pwl(0 0
+ 1500n 0 1500.2n {vdd} 1900n {vdd} 1900.2n 0
+ 9670n 0 9670.2n {vdd} 9755n {vdd} 9755.2n 0
+ 10770n 0 10770.2n {vdd} 10875n {vdd} 10875.2n 0 11370n 0 11370.2n {vdd} 11475n {vdd} 11475.2n 0
+ 11970n 0 11970.2n {vdd} 12075n {vdd} 12075.2n 0 12570n 0 12570.2n {vdd} 12675n {vdd} 12675.2n 0
+ 13170n 0 13170.2n {vdd} 13275n {vdd} 13275.2n 0)
vdn3 dn3 0 pwl(0 0
+ 2300n 0 2300.2n {vdd} 2700n {vdd} 2700.2n 0
+ 10270n 0 10270.2n {vdd} 10355n {vdd} 10355.2n 0
+ 13770n 0 13770.2n {vdd} 13875n {vdd} 13875.2n 0 14370n 0 14370.2n {vdd} 14475n {vdd} 14475.2n 0
+ 14970n 0 14970.2n {vdd} 15075n {vdd} 15075.2n 0 15570n 0 15570.2n {vdd} 15675n {vdd} 15675.2n 0
+ 16170n 0 16170.2n {vdd} 16275n {vdd} 16275.2n 0)
vup2 up2 0 pwl(0 0 3100n 0 3100.2n {vdd} 3500n {vdd} 3500.2n 0)
vdn2 dn2 0 pwl(0 0 3900n 0 3900.2n {vdd} 4300n {vdd} 4300.2n 0)
vup1 up1 0 pwl(0 0 4700n 0 4700.2n {vdd} 5100n {vdd} 5100.2n 0)
vdn1 dn1 0 pwl(0 0 5500n 0 5500.2n {vdd} 5900n {vdd} 5900.2n 0)
vup0 up0 0 pwl(0 0 6300n 0 6300.2n {vdd} 6700n {vdd} 6700.2n 0)
vdn0 dn0 0 pwl(0 0 7100n 0 7100.2n {vdd} 7500n {vdd} 7500.2n 0)

* CIRCUIT
* As in joisar_core, the N half takes up and dn exchanged.
xswitch_p vinp top_p sample vdda vssa joisar_bootstrap
xswitch_n vinn top_n sample vdda vssa joisar_bootstrap
xshort top_p top_n vssa vdda vssa joisar_bootstrap
xdac_p top_p up3 up2 up1 up0 dn3 dn2 dn1 dn0 vrefp vrefn vcm vdda vssa joisar_cdac
xdac_n top_n dn3 dn2 dn1 dn0 up3 up2 up1 up0 vrefp vrefn vcm vdda vssa joisar_cdac
xcomparator top_p top_n clock comp_p comp_n vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vdda vssa joisar_comparator

* LOGIC INPUT LOADS
xload_pn load_p comp_p vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xload_pp load_p comp_p vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
xload_nn load_n comp_n vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xload_np load_n comp_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

* WIRE LOAD ESTIMATES
* The model bench sets these to the top-plate estimates of joisar_core.
.param wire_top_p=5f
.param wire_top_n=5f
cwire_p top_p vssa {wire_top_p}
cwire_n top_n vssa {wire_top_n}

* KLU takes a fifth off this deck's run, which has no XSPICE devices.
.options klu

.control
save v(top_p) v(top_n) v(inp_source) v(inn_source) i(vinp_source) i(vinn_source) v(vcm)
+ v(xdac_p.bottom3) v(xdac_p.bottom2) v(xdac_p.bottom1) v(xdac_p.bottom0)
+ v(xdac_n.bottom3) v(xdac_n.bottom2) v(xdac_n.bottom1) v(xdac_n.bottom0)
tran 0.5n 16700n 0 2n
let charge_p = integ(i(vinp_source))
let charge_n = integ(i(vinn_source))
linearize v(top_p) v(top_n) v(inp_source) v(inn_source) charge_p charge_n v(vcm)
+ v(xdac_p.bottom3) v(xdac_p.bottom2) v(xdac_p.bottom1) v(xdac_p.bottom0)
+ v(xdac_n.bottom3) v(xdac_n.bottom2) v(xdac_n.bottom1) v(xdac_n.bottom0)
set wr_singlescale
set wr_vecnames
wrdata capacitance.txt v(top_p) v(top_n) v(inp_source) v(inn_source) charge_p charge_n v(vcm)
+ v(xdac_p.bottom3) v(xdac_p.bottom2) v(xdac_p.bottom1) v(xdac_p.bottom0)
+ v(xdac_n.bottom3) v(xdac_n.bottom2) v(xdac_n.bottom1) v(xdac_n.bottom0)
echo capacitance done
.endc
.end
