v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -1300 0 0 {name=p1 lab=top}
C {ipin.sym} -900 -1260 0 0 {name=p2 lab=up3}
C {ipin.sym} -900 -1220 0 0 {name=p3 lab=up2}
C {ipin.sym} -900 -1180 0 0 {name=p4 lab=up1}
C {ipin.sym} -900 -1140 0 0 {name=p5 lab=up0}
C {ipin.sym} -900 -1100 0 0 {name=p6 lab=dn3}
C {ipin.sym} -900 -1060 0 0 {name=p7 lab=dn2}
C {ipin.sym} -900 -1020 0 0 {name=p8 lab=dn1}
C {ipin.sym} -900 -980 0 0 {name=p9 lab=dn0}
C {iopin.sym} -900 -940 0 0 {name=p10 lab=vrefp}
C {iopin.sym} -900 -900 0 0 {name=p11 lab=vrefn}
C {iopin.sym} -900 -860 0 0 {name=p12 lab=vcm}
C {iopin.sym} -900 -820 0 0 {name=p13 lab=vdda}
C {iopin.sym} -900 -780 0 0 {name=p14 lab=vssa}
T {UNIT CAPACITORS} -400 -1400 0 0 0.4 0.4 {}
T {16 units of 60 fF (W = L = 5.33), capm plate on top} -400 -1360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -1200 0 0 {name=C1 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -1230 0 1 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} -400 -1170 0 1 {name=l16 sig_type=std_logic lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} -320 -1200 0 0 {name=C2 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} -320 -1230 0 1 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} -320 -1170 0 1 {name=l18 sig_type=std_logic lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -1200 0 0 {name=C3 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} -240 -1230 0 1 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} -240 -1170 0 1 {name=l20 sig_type=std_logic lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -1200 0 0 {name=C4 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} -160 -1230 0 1 {name=l21 sig_type=std_logic lab=top}
C {lab_pin.sym} -160 -1170 0 1 {name=l22 sig_type=std_logic lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 -1200 0 0 {name=C5 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} -80 -1230 0 1 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} -80 -1170 0 1 {name=l24 sig_type=std_logic lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1200 0 0 {name=C6 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -1230 0 1 {name=l25 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 -1170 0 1 {name=l26 sig_type=std_logic lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -1200 0 0 {name=C7 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 -1230 0 1 {name=l27 sig_type=std_logic lab=top}
C {lab_pin.sym} 80 -1170 0 1 {name=l28 sig_type=std_logic lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -1200 0 0 {name=C8 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -1230 0 1 {name=l29 sig_type=std_logic lab=top}
C {lab_pin.sym} 160 -1170 0 1 {name=l30 sig_type=std_logic lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -1200 0 0 {name=C9 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -1230 0 1 {name=l31 sig_type=std_logic lab=top}
C {lab_pin.sym} 240 -1170 0 1 {name=l32 sig_type=std_logic lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -1200 0 0 {name=C10 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -1230 0 1 {name=l33 sig_type=std_logic lab=top}
C {lab_pin.sym} 320 -1170 0 1 {name=l34 sig_type=std_logic lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1200 0 0 {name=C11 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -1230 0 1 {name=l35 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 -1170 0 1 {name=l36 sig_type=std_logic lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -1200 0 0 {name=C12 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -1230 0 1 {name=l37 sig_type=std_logic lab=top}
C {lab_pin.sym} 480 -1170 0 1 {name=l38 sig_type=std_logic lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -1200 0 0 {name=C13 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -1230 0 1 {name=l39 sig_type=std_logic lab=top}
C {lab_pin.sym} 560 -1170 0 1 {name=l40 sig_type=std_logic lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -1200 0 0 {name=C14 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -1230 0 1 {name=l41 sig_type=std_logic lab=top}
C {lab_pin.sym} 640 -1170 0 1 {name=l42 sig_type=std_logic lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -1200 0 0 {name=C15 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -1230 0 1 {name=l43 sig_type=std_logic lab=top}
C {lab_pin.sym} 720 -1170 0 1 {name=l44 sig_type=std_logic lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -1200 0 0 {name=C16 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -1230 0 1 {name=l45 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 -1170 0 1 {name=l46 sig_type=std_logic lab=vcm}
T {fixed} 770 -1140 0 0 0.25 0.25 {}
T {GROUP 3} -440 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -850 0 0 {name=M1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -880 0 1 {name=l47 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -420 -850 0 0 {name=l48 sig_type=std_logic lab=on_refp3}
C {lab_pin.sym} -380 -820 0 1 {name=l49 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} -380 -850 0 1 {name=l50 sig_type=std_logic lab=vssa}
T {2.5 um for 8 units; 1.25 times the vrefn switch, whose source sits 0.13 V lower, so the two on-resistances match} -290 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -700 0 0 {name=M2 L=0.15 W=2.24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -730 0 1 {name=l51 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -420 -700 0 0 {name=l52 sig_type=std_logic lab=on_cm3}
C {lab_pin.sym} -380 -670 0 1 {name=l53 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} -380 -700 0 1 {name=l54 sig_type=std_logic lab=vssa}
T {1.12 times the vrefn switch, the same on-resistance at 0.4 V} -290 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -550 0 0 {name=M3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -580 0 1 {name=l55 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -420 -550 0 0 {name=l56 sig_type=std_logic lab=on_refn3}
C {lab_pin.sym} -380 -520 0 1 {name=l57 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} -380 -550 0 1 {name=l58 sig_type=std_logic lab=vssa}
T {2 um for 8 units: low enough that both top plates share the comparator kick in common mode} -290 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -350 0 0 {name=M4 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -320 0 1 {name=l59 sig_type=std_logic lab=up3_b}
C {lab_pin.sym} -420 -350 0 0 {name=l60 sig_type=std_logic lab=up3}
C {lab_pin.sym} -380 -380 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -380 -350 0 1 {name=l62 sig_type=std_logic lab=vdda}
T {on in power-down; L=0.25 stays off under a vddd high, W=1.4 keeps the edge} -290 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -220 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -250 0 1 {name=l63 sig_type=std_logic lab=up3_b}
C {lab_pin.sym} -420 -220 0 0 {name=l64 sig_type=std_logic lab=up3}
C {lab_pin.sym} -380 -190 0 1 {name=l65 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 -220 0 1 {name=l66 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} -290 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -70 0 0 {name=M6 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -40 0 1 {name=l67 sig_type=std_logic lab=on_refp3}
C {lab_pin.sym} -420 -70 0 0 {name=l68 sig_type=std_logic lab=up3_b}
C {lab_pin.sym} -380 -100 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -380 -70 0 1 {name=l70 sig_type=std_logic lab=vdda}
T {long, off with vdda across it in power-down} -290 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 60 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 30 0 1 {name=l71 sig_type=std_logic lab=on_refp3}
C {lab_pin.sym} -420 60 0 0 {name=l72 sig_type=std_logic lab=up3_b}
C {lab_pin.sym} -380 90 0 1 {name=l73 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 60 0 1 {name=l74 sig_type=std_logic lab=vssa}
T {minimum, drives one gate} -290 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 250 0 0 {name=M8 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 280 0 1 {name=l75 sig_type=std_logic lab=dn3_b}
C {lab_pin.sym} -420 250 0 0 {name=l76 sig_type=std_logic lab=dn3}
C {lab_pin.sym} -380 220 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -380 250 0 1 {name=l78 sig_type=std_logic lab=vdda}
T {on in power-down; L=0.25 stays off under a vddd high, W=1.4 keeps the edge} -290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 380 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 350 0 1 {name=l79 sig_type=std_logic lab=dn3_b}
C {lab_pin.sym} -420 380 0 0 {name=l80 sig_type=std_logic lab=dn3}
C {lab_pin.sym} -380 410 0 1 {name=l81 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 380 0 1 {name=l82 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} -290 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 530 0 0 {name=M10 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 560 0 1 {name=l83 sig_type=std_logic lab=on_refn3}
C {lab_pin.sym} -420 530 0 0 {name=l84 sig_type=std_logic lab=dn3_b}
C {lab_pin.sym} -380 500 0 1 {name=l85 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -380 530 0 1 {name=l86 sig_type=std_logic lab=vdda}
T {long, off with vdda across it in power-down} -290 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 660 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 630 0 1 {name=l87 sig_type=std_logic lab=on_refn3}
C {lab_pin.sym} -420 660 0 0 {name=l88 sig_type=std_logic lab=dn3_b}
C {lab_pin.sym} -380 690 0 1 {name=l89 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 660 0 1 {name=l90 sig_type=std_logic lab=vssa}
T {minimum, drives one gate} -290 650 0 0 0.2 0.2 {}
T {NOR, holds the group on vcm while neither input is high} -440 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 900 0 0 {name=M12 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 930 0 1 {name=l91 sig_type=std_logic lab=stack3}
C {lab_pin.sym} -420 900 0 0 {name=l92 sig_type=std_logic lab=up3}
C {lab_pin.sym} -380 870 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -380 900 0 1 {name=l94 sig_type=std_logic lab=vdda}
T {on in power-down, doubled for the series pair, 0.25 long as the inverters} -290 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1050 0 0 {name=M13 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1080 0 1 {name=l95 sig_type=std_logic lab=on_cm3}
C {lab_pin.sym} -420 1050 0 0 {name=l96 sig_type=std_logic lab=dn3}
C {lab_pin.sym} -380 1020 0 1 {name=l97 sig_type=std_logic lab=stack3}
C {lab_pin.sym} -380 1050 0 1 {name=l98 sig_type=std_logic lab=vdda}
T {as above} -290 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1170 0 1 {name=l99 sig_type=std_logic lab=on_cm3}
C {lab_pin.sym} -420 1200 0 0 {name=l100 sig_type=std_logic lab=up3}
C {lab_pin.sym} -380 1230 0 1 {name=l101 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 1200 0 1 {name=l102 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} -290 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1350 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1320 0 1 {name=l103 sig_type=std_logic lab=on_cm3}
C {lab_pin.sym} -420 1350 0 0 {name=l104 sig_type=std_logic lab=dn3}
C {lab_pin.sym} -380 1380 0 1 {name=l105 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -380 1350 0 1 {name=l106 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} -290 1340 0 0 0.2 0.2 {}
T {GROUP 2} 560 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -850 0 0 {name=M16 L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -880 0 1 {name=l107 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 580 -850 0 0 {name=l108 sig_type=std_logic lab=on_refp2}
C {lab_pin.sym} 620 -820 0 1 {name=l109 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 620 -850 0 1 {name=l110 sig_type=std_logic lab=vssa}
T {half of group 3} 710 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=M17 L=0.15 W=1.12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l111 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 580 -700 0 0 {name=l112 sig_type=std_logic lab=on_cm2}
C {lab_pin.sym} 620 -670 0 1 {name=l113 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 620 -700 0 1 {name=l114 sig_type=std_logic lab=vssa}
T {half of group 3} 710 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -550 0 0 {name=M18 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -580 0 1 {name=l115 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 580 -550 0 0 {name=l116 sig_type=std_logic lab=on_refn2}
C {lab_pin.sym} 620 -520 0 1 {name=l117 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 620 -550 0 1 {name=l118 sig_type=std_logic lab=vssa}
T {half of group 3} 710 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -350 0 0 {name=M19 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -320 0 1 {name=l119 sig_type=std_logic lab=up2_b}
C {lab_pin.sym} 580 -350 0 0 {name=l120 sig_type=std_logic lab=up2}
C {lab_pin.sym} 620 -380 0 1 {name=l121 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 -350 0 1 {name=l122 sig_type=std_logic lab=vdda}
T {on in power-down; L=0.25 stays off under a vddd high, W=1.4 keeps the edge} 710 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -250 0 1 {name=l123 sig_type=std_logic lab=up2_b}
C {lab_pin.sym} 580 -220 0 0 {name=l124 sig_type=std_logic lab=up2}
C {lab_pin.sym} 620 -190 0 1 {name=l125 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 -220 0 1 {name=l126 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} 710 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -70 0 0 {name=M21 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -40 0 1 {name=l127 sig_type=std_logic lab=on_refp2}
C {lab_pin.sym} 580 -70 0 0 {name=l128 sig_type=std_logic lab=up2_b}
C {lab_pin.sym} 620 -100 0 1 {name=l129 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 -70 0 1 {name=l130 sig_type=std_logic lab=vdda}
T {long, off with vdda across it in power-down} 710 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l131 sig_type=std_logic lab=on_refp2}
C {lab_pin.sym} 580 60 0 0 {name=l132 sig_type=std_logic lab=up2_b}
C {lab_pin.sym} 620 90 0 1 {name=l133 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 60 0 1 {name=l134 sig_type=std_logic lab=vssa}
T {minimum, drives one gate} 710 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M23 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l135 sig_type=std_logic lab=dn2_b}
C {lab_pin.sym} 580 250 0 0 {name=l136 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 620 220 0 1 {name=l137 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 250 0 1 {name=l138 sig_type=std_logic lab=vdda}
T {on in power-down; L=0.25 stays off under a vddd high, W=1.4 keeps the edge} 710 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 350 0 1 {name=l139 sig_type=std_logic lab=dn2_b}
C {lab_pin.sym} 580 380 0 0 {name=l140 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 620 410 0 1 {name=l141 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 380 0 1 {name=l142 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} 710 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 530 0 0 {name=M25 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 560 0 1 {name=l143 sig_type=std_logic lab=on_refn2}
C {lab_pin.sym} 580 530 0 0 {name=l144 sig_type=std_logic lab=dn2_b}
C {lab_pin.sym} 620 500 0 1 {name=l145 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 530 0 1 {name=l146 sig_type=std_logic lab=vdda}
T {long, off with vdda across it in power-down} 710 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l147 sig_type=std_logic lab=on_refn2}
C {lab_pin.sym} 580 660 0 0 {name=l148 sig_type=std_logic lab=dn2_b}
C {lab_pin.sym} 620 690 0 1 {name=l149 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 660 0 1 {name=l150 sig_type=std_logic lab=vssa}
T {minimum, drives one gate} 710 650 0 0 0.2 0.2 {}
T {NOR, holds the group on vcm while neither input is high} 560 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M27 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l151 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 580 900 0 0 {name=l152 sig_type=std_logic lab=up2}
C {lab_pin.sym} 620 870 0 1 {name=l153 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 900 0 1 {name=l154 sig_type=std_logic lab=vdda}
T {on in power-down, doubled for the series pair, 0.25 long as the inverters} 710 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1050 0 0 {name=M28 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1080 0 1 {name=l155 sig_type=std_logic lab=on_cm2}
C {lab_pin.sym} 580 1050 0 0 {name=l156 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 620 1020 0 1 {name=l157 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 620 1050 0 1 {name=l158 sig_type=std_logic lab=vdda}
T {as above} 710 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l159 sig_type=std_logic lab=on_cm2}
C {lab_pin.sym} 580 1200 0 0 {name=l160 sig_type=std_logic lab=up2}
C {lab_pin.sym} 620 1230 0 1 {name=l161 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 1200 0 1 {name=l162 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} 710 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1350 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1320 0 1 {name=l163 sig_type=std_logic lab=on_cm2}
C {lab_pin.sym} 580 1350 0 0 {name=l164 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 620 1380 0 1 {name=l165 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 1350 0 1 {name=l166 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} 710 1340 0 0 0.2 0.2 {}
T {GROUP 1} 1560 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -850 0 0 {name=M31 L=0.15 W=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -880 0 1 {name=l167 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1580 -850 0 0 {name=l168 sig_type=std_logic lab=on_refp1}
C {lab_pin.sym} 1620 -820 0 1 {name=l169 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 1620 -850 0 1 {name=l170 sig_type=std_logic lab=vssa}
T {twice minimum, ratios as group 3} 1710 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -700 0 0 {name=M32 L=0.15 W=0.94 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=l171 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 -700 0 0 {name=l172 sig_type=std_logic lab=on_cm1}
C {lab_pin.sym} 1620 -670 0 1 {name=l173 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 1620 -700 0 1 {name=l174 sig_type=std_logic lab=vssa}
T {twice minimum, ratios as group 3} 1710 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -550 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -580 0 1 {name=l175 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1580 -550 0 0 {name=l176 sig_type=std_logic lab=on_refn1}
C {lab_pin.sym} 1620 -520 0 1 {name=l177 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 1620 -550 0 1 {name=l178 sig_type=std_logic lab=vssa}
T {twice minimum} 1710 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -350 0 0 {name=M34 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -320 0 1 {name=l179 sig_type=std_logic lab=up1_b}
C {lab_pin.sym} 1580 -350 0 0 {name=l180 sig_type=std_logic lab=up1}
C {lab_pin.sym} 1620 -380 0 1 {name=l181 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 -350 0 1 {name=l182 sig_type=std_logic lab=vdda}
T {on in power-down; L=0.25 stays off under a vddd high, W=1.4 keeps the edge} 1710 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -220 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -250 0 1 {name=l183 sig_type=std_logic lab=up1_b}
C {lab_pin.sym} 1580 -220 0 0 {name=l184 sig_type=std_logic lab=up1}
C {lab_pin.sym} 1620 -190 0 1 {name=l185 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 -220 0 1 {name=l186 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} 1710 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -70 0 0 {name=M36 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -40 0 1 {name=l187 sig_type=std_logic lab=on_refp1}
C {lab_pin.sym} 1580 -70 0 0 {name=l188 sig_type=std_logic lab=up1_b}
C {lab_pin.sym} 1620 -100 0 1 {name=l189 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 -70 0 1 {name=l190 sig_type=std_logic lab=vdda}
T {long, off with vdda across it in power-down} 1710 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l191 sig_type=std_logic lab=on_refp1}
C {lab_pin.sym} 1580 60 0 0 {name=l192 sig_type=std_logic lab=up1_b}
C {lab_pin.sym} 1620 90 0 1 {name=l193 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 60 0 1 {name=l194 sig_type=std_logic lab=vssa}
T {minimum, drives one gate} 1710 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=M38 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 280 0 1 {name=l195 sig_type=std_logic lab=dn1_b}
C {lab_pin.sym} 1580 250 0 0 {name=l196 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1620 220 0 1 {name=l197 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 250 0 1 {name=l198 sig_type=std_logic lab=vdda}
T {on in power-down; L=0.25 stays off under a vddd high, W=1.4 keeps the edge} 1710 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 380 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 350 0 1 {name=l199 sig_type=std_logic lab=dn1_b}
C {lab_pin.sym} 1580 380 0 0 {name=l200 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1620 410 0 1 {name=l201 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 380 0 1 {name=l202 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} 1710 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 530 0 0 {name=M40 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 560 0 1 {name=l203 sig_type=std_logic lab=on_refn1}
C {lab_pin.sym} 1580 530 0 0 {name=l204 sig_type=std_logic lab=dn1_b}
C {lab_pin.sym} 1620 500 0 1 {name=l205 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 530 0 1 {name=l206 sig_type=std_logic lab=vdda}
T {long, off with vdda across it in power-down} 1710 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l207 sig_type=std_logic lab=on_refn1}
C {lab_pin.sym} 1580 660 0 0 {name=l208 sig_type=std_logic lab=dn1_b}
C {lab_pin.sym} 1620 690 0 1 {name=l209 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 660 0 1 {name=l210 sig_type=std_logic lab=vssa}
T {minimum, drives one gate} 1710 650 0 0 0.2 0.2 {}
T {NOR, holds the group on vcm while neither input is high} 1560 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M42 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l211 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1580 900 0 0 {name=l212 sig_type=std_logic lab=up1}
C {lab_pin.sym} 1620 870 0 1 {name=l213 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 900 0 1 {name=l214 sig_type=std_logic lab=vdda}
T {on in power-down, doubled for the series pair, 0.25 long as the inverters} 1710 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1050 0 0 {name=M43 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1080 0 1 {name=l215 sig_type=std_logic lab=on_cm1}
C {lab_pin.sym} 1580 1050 0 0 {name=l216 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1620 1020 0 1 {name=l217 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1620 1050 0 1 {name=l218 sig_type=std_logic lab=vdda}
T {as above} 1710 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l219 sig_type=std_logic lab=on_cm1}
C {lab_pin.sym} 1580 1200 0 0 {name=l220 sig_type=std_logic lab=up1}
C {lab_pin.sym} 1620 1230 0 1 {name=l221 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 1200 0 1 {name=l222 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} 1710 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1350 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1320 0 1 {name=l223 sig_type=std_logic lab=on_cm1}
C {lab_pin.sym} 1580 1350 0 0 {name=l224 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1620 1380 0 1 {name=l225 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 1350 0 1 {name=l226 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} 1710 1340 0 0 0.2 0.2 {}
T {GROUP 0} 2560 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -850 0 0 {name=M46 L=0.15 W=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -880 0 1 {name=l227 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2580 -850 0 0 {name=l228 sig_type=std_logic lab=on_refp0}
C {lab_pin.sym} 2620 -820 0 1 {name=l229 sig_type=std_logic lab=bottom0}
C {lab_pin.sym} 2620 -850 0 1 {name=l230 sig_type=std_logic lab=vssa}
T {as group 1} 2710 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -700 0 0 {name=M47 L=0.15 W=0.94 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -730 0 1 {name=l231 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2580 -700 0 0 {name=l232 sig_type=std_logic lab=on_cm0}
C {lab_pin.sym} 2620 -670 0 1 {name=l233 sig_type=std_logic lab=bottom0}
C {lab_pin.sym} 2620 -700 0 1 {name=l234 sig_type=std_logic lab=vssa}
T {as group 1} 2710 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -550 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -580 0 1 {name=l235 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2580 -550 0 0 {name=l236 sig_type=std_logic lab=on_refn0}
C {lab_pin.sym} 2620 -520 0 1 {name=l237 sig_type=std_logic lab=bottom0}
C {lab_pin.sym} 2620 -550 0 1 {name=l238 sig_type=std_logic lab=vssa}
T {as group 1} 2710 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -350 0 0 {name=M49 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -320 0 1 {name=l239 sig_type=std_logic lab=up0_b}
C {lab_pin.sym} 2580 -350 0 0 {name=l240 sig_type=std_logic lab=up0}
C {lab_pin.sym} 2620 -380 0 1 {name=l241 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2620 -350 0 1 {name=l242 sig_type=std_logic lab=vdda}
T {on in power-down; L=0.25 stays off under a vddd high, W=1.4 keeps the edge} 2710 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -220 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -250 0 1 {name=l243 sig_type=std_logic lab=up0_b}
C {lab_pin.sym} 2580 -220 0 0 {name=l244 sig_type=std_logic lab=up0}
C {lab_pin.sym} 2620 -190 0 1 {name=l245 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2620 -220 0 1 {name=l246 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} 2710 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -70 0 0 {name=M51 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -40 0 1 {name=l247 sig_type=std_logic lab=on_refp0}
C {lab_pin.sym} 2580 -70 0 0 {name=l248 sig_type=std_logic lab=up0_b}
C {lab_pin.sym} 2620 -100 0 1 {name=l249 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2620 -70 0 1 {name=l250 sig_type=std_logic lab=vdda}
T {long, off with vdda across it in power-down} 2710 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 60 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l251 sig_type=std_logic lab=on_refp0}
C {lab_pin.sym} 2580 60 0 0 {name=l252 sig_type=std_logic lab=up0_b}
C {lab_pin.sym} 2620 90 0 1 {name=l253 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2620 60 0 1 {name=l254 sig_type=std_logic lab=vssa}
T {minimum, drives one gate} 2710 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 250 0 0 {name=M53 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 280 0 1 {name=l255 sig_type=std_logic lab=dn0_b}
C {lab_pin.sym} 2580 250 0 0 {name=l256 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 2620 220 0 1 {name=l257 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2620 250 0 1 {name=l258 sig_type=std_logic lab=vdda}
T {on in power-down; L=0.25 stays off under a vddd high, W=1.4 keeps the edge} 2710 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 380 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 350 0 1 {name=l259 sig_type=std_logic lab=dn0_b}
C {lab_pin.sym} 2580 380 0 0 {name=l260 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 2620 410 0 1 {name=l261 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2620 380 0 1 {name=l262 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} 2710 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 530 0 0 {name=M55 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 560 0 1 {name=l263 sig_type=std_logic lab=on_refn0}
C {lab_pin.sym} 2580 530 0 0 {name=l264 sig_type=std_logic lab=dn0_b}
C {lab_pin.sym} 2620 500 0 1 {name=l265 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2620 530 0 1 {name=l266 sig_type=std_logic lab=vdda}
T {long, off with vdda across it in power-down} 2710 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 660 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 630 0 1 {name=l267 sig_type=std_logic lab=on_refn0}
C {lab_pin.sym} 2580 660 0 0 {name=l268 sig_type=std_logic lab=dn0_b}
C {lab_pin.sym} 2620 690 0 1 {name=l269 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2620 660 0 1 {name=l270 sig_type=std_logic lab=vssa}
T {minimum, drives one gate} 2710 650 0 0 0.2 0.2 {}
T {NOR, holds the group on vcm while neither input is high} 2560 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 900 0 0 {name=M57 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 930 0 1 {name=l271 sig_type=std_logic lab=stack0}
C {lab_pin.sym} 2580 900 0 0 {name=l272 sig_type=std_logic lab=up0}
C {lab_pin.sym} 2620 870 0 1 {name=l273 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2620 900 0 1 {name=l274 sig_type=std_logic lab=vdda}
T {on in power-down, doubled for the series pair, 0.25 long as the inverters} 2710 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1050 0 0 {name=M58 L=0.25 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1080 0 1 {name=l275 sig_type=std_logic lab=on_cm0}
C {lab_pin.sym} 2580 1050 0 0 {name=l276 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 2620 1020 0 1 {name=l277 sig_type=std_logic lab=stack0}
C {lab_pin.sym} 2620 1050 0 1 {name=l278 sig_type=std_logic lab=vdda}
T {as above} 2710 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1200 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l279 sig_type=std_logic lab=on_cm0}
C {lab_pin.sym} 2580 1200 0 0 {name=l280 sig_type=std_logic lab=up0}
C {lab_pin.sym} 2620 1230 0 1 {name=l281 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2620 1200 0 1 {name=l282 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} 2710 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1350 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1320 0 1 {name=l283 sig_type=std_logic lab=on_cm0}
C {lab_pin.sym} 2580 1350 0 0 {name=l284 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 2620 1380 0 1 {name=l285 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2620 1350 0 1 {name=l286 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} 2710 1340 0 0 0.2 0.2 {}
