v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -700 0 0 {name=p1 lab=vin}
C {iopin.sym} -1100 -660 0 0 {name=p2 lab=vtop}
C {ipin.sym} -1100 -620 0 0 {name=p3 lab=sample}
C {iopin.sym} -1100 -580 0 0 {name=p4 lab=vdda}
C {iopin.sym} -1100 -540 0 0 {name=p5 lab=vssa}
T {CLOCK} -700 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -650 0 0 {name=M1 L=0.25 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -620 0 1 {name=l6 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} -720 -650 0 0 {name=l7 sig_type=std_logic lab=sample}
C {lab_pin.sym} -680 -680 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -680 -650 0 1 {name=l9 sig_type=std_logic lab=vdda}
T {0.25 long, so a vddd high 0.36 V below vdda turns it off, and wide, so sample_b rises fast and the track ends sharply} -590 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -500 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -530 0 1 {name=l10 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} -720 -500 0 0 {name=l11 sig_type=std_logic lab=sample}
C {lab_pin.sym} -680 -470 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -680 -500 0 1 {name=l13 sig_type=std_logic lab=vssa}
T {off in power-down, leaks pA at minimum length} -590 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -350 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -320 0 1 {name=l14 sig_type=std_logic lab=sample_delayed}
C {lab_pin.sym} -720 -350 0 0 {name=l15 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} -680 -380 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -680 -350 0 1 {name=l17 sig_type=std_logic lab=vdda}
T {long, off with vdda across it in power-down} -590 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -230 0 1 {name=l18 sig_type=std_logic lab=sample_delayed}
C {lab_pin.sym} -720 -200 0 0 {name=l19 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} -680 -170 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -680 -200 0 1 {name=l21 sig_type=std_logic lab=vssa}
T {minimum, drives two gates} -590 -210 0 0 0.2 0.2 {}
T {The bottom plate is grounded only after the gate is down,} -740 -100 0 0 0.25 0.25 {}
T {so the input sees no load at the sampling instant.} -740 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 0 0 0 {name=M5 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 30 0 1 {name=l22 sig_type=std_logic lab=stack}
C {lab_pin.sym} -720 0 0 0 {name=l23 sig_type=std_logic lab=sample}
C {lab_pin.sym} -680 -30 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -680 0 0 1 {name=l25 sig_type=std_logic lab=vdda}
T {long, delays the release of the bottom plate} -590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 150 0 0 {name=M6 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 180 0 1 {name=l26 sig_type=std_logic lab=discharge}
C {lab_pin.sym} -720 150 0 0 {name=l27 sig_type=std_logic lab=sample_delayed}
C {lab_pin.sym} -680 120 0 1 {name=l28 sig_type=std_logic lab=stack}
C {lab_pin.sym} -680 150 0 1 {name=l29 sig_type=std_logic lab=vdda}
T {as M5} -590 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 300 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 270 0 1 {name=l30 sig_type=std_logic lab=discharge}
C {lab_pin.sym} -720 300 0 0 {name=l31 sig_type=std_logic lab=sample}
C {lab_pin.sym} -680 330 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -680 300 0 1 {name=l33 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} -590 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 450 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 420 0 1 {name=l34 sig_type=std_logic lab=discharge}
C {lab_pin.sym} -720 450 0 0 {name=l35 sig_type=std_logic lab=sample_delayed}
C {lab_pin.sym} -680 480 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -680 450 0 1 {name=l37 sig_type=std_logic lab=vssa}
T {minimum, off in power-down} -590 440 0 0 0.2 0.2 {}
T {BOOST CAPACITOR} 0 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -650 0 0 {name=C1 model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -680 0 1 {name=l38 sig_type=std_logic lab=boot}
C {lab_pin.sym} 0 -620 0 1 {name=l39 sig_type=std_logic lab=bottom}
T {102 fF, ten times the gate node, for a boost of about 0.9 vdda} 60 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -500 0 0 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -530 0 1 {name=l42 sig_type=std_logic lab=boot}
C {lab_pin.sym} 20 -500 0 1 {name=l43 sig_type=std_logic lab=boot}
T {recharges C1 within the hold, long to cut leakage from boot while tracking} 110 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l44 sig_type=std_logic lab=bottom}
C {lab_pin.sym} -20 -350 0 0 {name=l45 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 20 -320 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 -350 0 1 {name=l47 sig_type=std_logic lab=vssa}
T {minimum, grounds the bottom plate over the hold} 110 -360 0 0 0.2 0.2 {}
T {GATE DRIVE} 700 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -650 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -620 0 1 {name=l48 sig_type=std_logic lab=gate}
C {lab_pin.sym} 680 -650 0 0 {name=l49 sig_type=std_logic lab=control}
C {lab_pin.sym} 720 -680 0 1 {name=l50 sig_type=std_logic lab=boot}
C {lab_pin.sym} 720 -650 0 1 {name=l51 sig_type=std_logic lab=boot}
T {weak, so M15 wins at the end of track, long for power-down leakage} 810 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l52 sig_type=std_logic lab=control}
C {lab_pin.sym} 680 -500 0 0 {name=l53 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 -530 0 1 {name=l54 sig_type=std_logic lab=boot}
C {lab_pin.sym} 720 -500 0 1 {name=l55 sig_type=std_logic lab=boot}
T {weak, so M13 wins at the start of track} 810 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -350 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -380 0 1 {name=l56 sig_type=std_logic lab=control}
C {lab_pin.sym} 680 -350 0 0 {name=l57 sig_type=std_logic lab=sample}
C {lab_pin.sym} 720 -320 0 1 {name=l58 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 720 -350 0 1 {name=l59 sig_type=std_logic lab=vssa}
T {twice M12, ties control to the bottom plate while tracking} 810 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l60 sig_type=std_logic lab=gate}
C {lab_pin.sym} 680 -200 0 0 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 -170 0 1 {name=l62 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 720 -200 0 1 {name=l63 sig_type=std_logic lab=vssa}
T {cascode, keeps M15 below vdda while the gate is boosted} 810 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -50 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l64 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 680 -50 0 0 {name=l65 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 720 -20 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 -50 0 1 {name=l67 sig_type=std_logic lab=vssa}
T {wide with M14, so the gate falls in about 100 ps} 810 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 150 0 0 {name=C2 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 120 0 1 {name=l68 sig_type=std_logic lab=control}
C {lab_pin.sym} 700 180 0 1 {name=l69 sig_type=std_logic lab=sample_b}
T {22 fF, four times control. It lifts control with sample_b, so M11 is off} 760 130 0 0 0.25 0.25 {}
T {before the gate falls, and C1 is not discharged through the input at the sampling instant.} 760 150 0 0 0.25 0.25 {}
T {SWITCHES} 1500 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -650 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -680 0 1 {name=l70 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1480 -650 0 0 {name=l71 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1520 -620 0 1 {name=l72 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1520 -650 0 1 {name=l73 sig_type=std_logic lab=vssa}
T {minimum, about 2 kOhm beside the 10 kOhm source, small pedestal and junction on vtop} 1610 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l74 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1480 -500 0 0 {name=l75 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1520 -470 0 1 {name=l76 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1520 -500 0 1 {name=l77 sig_type=std_logic lab=vssa}
T {minimum, lifts the bottom plate to vin} 1610 -510 0 0 0.2 0.2 {}
