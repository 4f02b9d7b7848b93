* joisar analog core

* Each block has its own vdda rail, joined at the macro level, so that the
* benches can give each block's share of the supply current.
.subckt joisar_core vinp vinn vrefp vrefn pd sample cal_short comp_clk up3 up2 up1 up0 dn3 dn2 dn1 dn0
+ comp_p comp_n bank_p3 bank_p2 bank_p1 bank_p0 bank_n3 bank_n2 bank_n1 bank_n0 half_p half_n
+ vdda_switch vdda_dac vdda_comparator vdda_cmgen vssa

* SAMPLING SWITCHES
xswitch_p vinp top_p sample vdda_switch vssa joisar_bootstrap
xswitch_n vinn top_n sample vdda_switch vssa joisar_bootstrap

* TOP-PLATE SHORT
* A third bootstrapped switch shorts the held plates for the trim search,
* because a gate driven from vdda is below threshold at ss_cold with the
* plates at 0.9 V. Its boost capacitor charges from top_p as it turns on,
* which moves the shorted plates' common mode down by 14 to 16 mV. On, it
* settles 128 mV across the plates to 0.1 mV within 19 ns at ss_cold. Off,
* it loads top_p with 0.57 to 0.68 fF and top_n with half that, and leaks
* at most 6.4 uV of their difference over 1 us at ff_hot (cal and short
* benches).
xshort top_p top_n cal_short vdda_switch vssa joisar_bootstrap

* DAC HALVES
* The N half takes up and dn exchanged, so a code moves the two halves apart.
xdac_p top_p up3 up2 up1 up0 dn3 dn2 dn1 dn0 vrefp vrefn vcm vdda_dac vssa joisar_cdac
xdac_n top_n dn3 dn2 dn1 dn0 up3 up2 up1 up0 vrefp vrefn vcm vdda_dac vssa joisar_cdac

* COMPARATOR
xcomparator top_p top_n comp_clk comp_p comp_n bank_p3 bank_p2 bank_p1 bank_p0
+ bank_n3 bank_n2 bank_n1 bank_n0 half_p half_n vdda_comparator vssa joisar_comparator

* COMMON MODE
xcmgen vrefp vrefn vcm pd vdda_cmgen vssa joisar_cmgen

* WIRE LOAD ESTIMATES
* The wiring inside the switches and the DAC halves comes with their
* extracted layouts. What stays is an estimate of the runs between the
* blocks until the core is drawn: each top plate from its array to the
* comparator, about 50 um, and VCM from the CM generator to both halves.
cwire_top_p top_p vssa 5f
cwire_top_n top_n vssa 5f
cwire_vcm vcm vssa 15f

.ends
