joisar DAC half, settling of each group and gain from the 8-unit move

.param vdd=1.8
.param vr=0.1323

* SUPPLIES
* The DAC has its own vdda source, so that its leakage is read alone.
vdda vdda 0 {vdd}
vdac vdda_dac 0 {vdd}
vssa vssa 0 0

* REFERENCES AND VCM
* VCM is pulled to ground at 2000 ns, as in power-down.
vrefp_source refp_source 0 {0.4 + vr / 2}
rrefp refp_source vrefp 200
vrefn_source refn_source 0 {0.4 - vr / 2}
rrefn refn_source vrefn 200
vcm_source cm_source 0 pwl(0 0.4 2000n 0.4 2000.2n 0)
rcm cm_source vcm 200

* PRECHARGE
* The top plate is sampled at 0.9 V from 100 ns to 500 ns and again from
* 1000 ns to 1500 ns, and floats during each series of moves.
vinput source 0 0.9
rinput source vin 10k
vsample sample 0 pwl(0 0 100n 0 100.2n {vdd} 500n {vdd} 500.2n 0 1000n 0 1000.2n {vdd} 1500n {vdd} 1500.2n 0)
xswitch vin top sample vdda vssa joisar_bootstrap

* GROUP MOVES
* One group per clock period, on the falling edges at 600 ns to 900 ns (up)
* and 1600 ns to 1900 ns (down). Every group returns to VCM at 1000 ns and 2000 ns.
vup3 up3 0 pwl(0 0 600n 0 600.2n {vdd} 1000n {vdd} 1000.2n 0)
vup2 up2 0 pwl(0 0 700n 0 700.2n {vdd} 1000n {vdd} 1000.2n 0)
vup1 up1 0 pwl(0 0 800n 0 800.2n {vdd} 1000n {vdd} 1000.2n 0)
vup0 up0 0 pwl(0 0 900n 0 900.2n {vdd} 1000n {vdd} 1000.2n 0)
vdn3 dn3 0 pwl(0 0 1600n 0 1600.2n {vdd} 2000n {vdd} 2000.2n 0)
vdn2 dn2 0 pwl(0 0 1700n 0 1700.2n {vdd} 2000n {vdd} 2000.2n 0)
vdn1 dn1 0 pwl(0 0 1800n 0 1800.2n {vdd} 2000n {vdd} 2000.2n 0)
vdn0 dn0 0 pwl(0 0 1900n 0 1900.2n {vdd} 2000n {vdd} 2000.2n 0)

* CIRCUIT
xdac top up3 up2 up1 up0 dn3 dn2 dn1 dn0 vrefp vrefn vcm vdda_dac vssa joisar_cdac

* NEXT STAGE
* The comparator is held in precharge, as it is in the low half of each
* clock cycle while the DAC settles, so that no evaluation kicks the top
* plate inside the window that is measured. Its other input is a second top
* plate, sampled with the first on an idle DAC half.
vclock clock 0 0
xcomparator top top_other clock outp outn vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vdda vssa joisar_comparator
xswitch_other vin top_other sample vdda vssa joisar_bootstrap
xdac_other top_other vssa vssa vssa vssa vssa vssa vssa vssa vrefp vrefn vcm vdda vssa joisar_cdac

* WIRE LOAD ESTIMATES
* The run from the array to the comparator, until the core is drawn.
cwire top vssa 5f
cwire_other top_other vssa 5f

.control
save v(top) v(vrefp) v(vrefn) v(xdac.on_refp3) v(xdac.bottom3) i(vdac)
tran 0.1n 4000n 0 0.05n

* Trapezoidal ringing on a supply current aliases in a plain mean, so take
* the leakage from the charge drawn over the window.
let charge = integ(i(vdac))
linearize v(top) v(vrefp) v(vrefn) v(xdac.on_refp3) v(xdac.bottom3) charge
let step = 0.1n

* settling at the next evaluation
let worst = 0
foreach move 600 700 800 900 1600 1700 1800 1900
  let evaluation = ($move + 50) * 1n / step
  let final = ($move + 99) * 1n / step
  let error = abs(v(top)[evaluation] - v(top)[final])
  if error > worst
    let worst = error
  end
end
let settle_error_mv = 1000 * worst

* time to 0.2 mV after the 8-unit move
let before = 599n / step
let move = 600n / step
let after = 699n / step
let index = move
let last = move
while index < after
  if abs(v(top)[index] - v(top)[after]) > 0.2m
    let last = index
  end
  let index = index + 1
end
let settle_time_ns = (last + 1 - move) * step / 1n

* gain and parasitic share
let half_range = (v(vrefp)[before] - v(vrefn)[before]) / 2
let dac_gain = (v(top)[after] - v(top)[before]) / (half_range * 8 / 16)
let parasitic_pct = 100 * (1 - dac_gain)

* the same from the 8-unit move down, where the top plate sits lower
let before_down = 1599n / step
let after_down = 1699n / step
let parasitic_down_pct = 100 * (1 - (v(top)[before_down] - v(top)[after_down]) / (half_range * 8 / 16))

let switch_drive_v = v(xdac.on_refp3)[after] - v(xdac.bottom3)[after]
let leakage_na = 1e9 * abs(charge[39990] - charge[35000]) / 499n
print settle_error_mv settle_time_ns dac_gain parasitic_pct parasitic_down_pct switch_drive_v leakage_na
.endc
.end
