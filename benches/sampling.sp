joisar sampling switch and top plate, full-scale step while tracking

.param vdd=1.8
.param vr=0.1323
.param low=0.836 high=0.964

* SUPPLIES
* The switch has its own vdda source, so that its leakage is read alone.
vdda vdda 0 {vdd}
vswitch vdda_switch 0 {vdd}
vssa vssa 0 0

* REFERENCES AND VCM
vrefp_source refp_source 0 {0.4 + vr / 2}
rrefp refp_source vrefp 200
vrefn_source refn_source 0 {0.4 - vr / 2}
rrefn refn_source vrefn 200
vcm_source cm_source 0 0.4
rcm cm_source vcm 200

* INPUT
* Track from 100 ns to 500 ns at the low level, hold, then track again from
* 1000 ns with the step 1 ns into it. The input falls back during the hold.
vinput source 0 pwl(0 {low} 1001n {low} 1001.2n {high} 1600n {high} 1600.2n {low})
rinput source vin 10k
vsample sample 0 pwl(0 0 100n 0 100.2n {vdd} 500n {vdd} 500.2n 0 1000n 0 1000.2n {vdd} 1401n {vdd} 1401.2n 0)

* CIRCUIT
xswitch vin top sample vdda_switch vssa joisar_bootstrap
xdac top vssa vssa vssa vssa vssa vssa vssa vssa vrefp vrefn vcm vdda vssa joisar_cdac

* NEXT STAGE
* The comparator stays in precharge, as it is while the plates track. Its
* other input is held at 0.9 V through 10 kOhm.
vclock clock 0 0
xcomparator top top_other clock outp outn vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vdda vssa joisar_comparator
vother other_source 0 0.9
rother other_source top_other 10k

* WIRE LOAD ESTIMATE
* The run from the array to the comparator, until the core is drawn.
cwire top vssa 5f

.control
save v(source) v(top) v(xswitch.gate) v(vin) i(vswitch)

* The pedestal is charge moved within about 100 ps. Without a 20 ps step
* limit ngspice steps over the edge and reports a third of it.
tran 0.1n 3000n 0 0.02n

* Trapezoidal ringing on a supply current aliases in a plain mean, so take
* the leakage from the charge drawn over the window.
let charge = integ(i(vswitch))
linearize v(source) v(top) v(xswitch.gate) v(vin) charge
let step = 0.1n
let first_end = 500n / step
let first_hold = 550n / step
let track_end = 1401n / step
let hold = 1451n / step
let hold_end = 1900n / step

* tracking
let tracking_error_mv = 1000 * abs(v(top)[track_end] - v(source)[track_end])
let boost_v = v(xswitch.gate)[track_end - 100] - v(vin)[track_end - 100]
let gate_peak_v = vecmax(v(xswitch.gate))

* pedestal at both input levels
let pedestal_low = v(top)[first_hold] - v(top)[first_end]
let pedestal_high = v(top)[hold] - v(top)[track_end]
let pedestal_mv = 500 * (abs(pedestal_low) + abs(pedestal_high) + abs(abs(pedestal_low) - abs(pedestal_high)))
let pedestal_spread_mv = 1000 * abs(pedestal_high - pedestal_low)

* hold
let hold_change_mv = 1000 * abs(v(top)[hold_end] - v(top)[hold])
let leakage_na = 1e9 * abs(charge[29990] - charge[25000]) / 499n
print tracking_error_mv pedestal_mv pedestal_spread_mv hold_change_mv boost_v gate_peak_v leakage_na
.endc
.end
