joisar DAC half, top-plate level for the group setting behind each transition

.param vdd=1.8
.param vr=0.1323

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0

* REFERENCES AND VCM
vrefp_source refp_source 0 {0.4 + vr / 2}
rrefp refp_source vrefp 200
vrefn_source refn_source 0 {0.4 - vr / 2}
rrefn refn_source vrefn 200
vcm_source cm_source 0 0.4
rcm cm_source vcm 200

* PRECHARGE
* The top plate tracks 0.9 V from 100 ns to 500 ns and then holds its
* charge through every setting.
vinput source 0 0.9
rinput source vin 10k
vsample sample 0 pwl(0 0 100n 0 100.2n {vdd} 500n {vdd} 500.2n 0)
xswitch vin top sample vdda vssa joisar_bootstrap

* GROUP MOVES

* CIRCUIT
xdac top up3 up2 up1 up0 dn3 dn2 dn1 dn0 vrefp vrefn vcm vdda vssa joisar_cdac

* NEXT STAGE
* The comparator stays in precharge, where the DAC settles in a
* conversion, so that no evaluation kicks the plate. Its other input is
* held at 0.9 V through 10 kOhm.
vclock clock 0 0
xcomparator top top_other clock outp outn vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vdda vssa joisar_comparator
vother other_source 0 0.9
rother other_source top_other 10k

* WIRE LOAD ESTIMATE
* The run from the array to the comparator, until the core is drawn.
cwire top vssa 5f

.control
save v(top)
tran 0.2n 4400n 0 0.2n
linearize v(top)
set wr_singlescale
set wr_vecnames
wrdata cdac.txt v(top)
echo cdac done
.endc
.end
