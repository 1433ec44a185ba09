v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -1300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -700 -1270 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -700 -1240 0 0 {name=p3 lab=VCM}
C {iopin.sym} -700 -1210 0 0 {name=p4 lab=X0}
C {iopin.sym} -700 -1180 0 0 {name=p5 lab=X1}
C {iopin.sym} -700 -1150 0 0 {name=p6 lab=X2}
C {iopin.sym} -700 -1120 0 0 {name=p7 lab=X3}
C {iopin.sym} -700 -1090 0 0 {name=p8 lab=H0}
C {iopin.sym} -700 -1060 0 0 {name=p9 lab=H1}
C {iopin.sym} -700 -1030 0 0 {name=p10 lab=H2}
C {iopin.sym} -700 -1000 0 0 {name=p11 lab=H3}
C {ipin.sym} -700 -970 0 0 {name=p12 lab=RT0}
C {ipin.sym} -700 -940 0 0 {name=p13 lab=RT0B}
C {ipin.sym} -700 -910 0 0 {name=p14 lab=RT1}
C {ipin.sym} -700 -880 0 0 {name=p15 lab=RT1B}
C {ipin.sym} -700 -850 0 0 {name=p16 lab=RT2}
C {ipin.sym} -700 -820 0 0 {name=p17 lab=RT2B}
C {ipin.sym} -700 -790 0 0 {name=p18 lab=RT3}
C {ipin.sym} -700 -760 0 0 {name=p19 lab=RT3B}
C {ipin.sym} -700 -730 0 0 {name=p20 lab=CON}
C {ipin.sym} -700 -700 0 0 {name=p21 lab=CONB}
C {ipin.sym} -700 -670 0 0 {name=p22 lab=RST}
C {ipin.sym} -700 -640 0 0 {name=p23 lab=RSTB}
C {ipin.sym} -700 -610 0 0 {name=p24 lab=PCH}
C {ipin.sym} -700 -580 0 0 {name=p25 lab=PCHB}
C {ipin.sym} -700 -550 0 0 {name=p26 lab=HLD}
C {ipin.sym} -700 -520 0 0 {name=p27 lab=HLDB}
T {Rotator (state u connects X_k to H_((k - u) mod 4))} -200 -1420 0 0 0.4 0.4 {}
T {nfet_01v8_lvt 1.2/0.15: in series with the connect gate 7.2 kOhm at ss, -40 C and VCM + 100 mV (0.72 V), so the C_R share settles with an 11 ns time constant in a 110 ns window} -200 -1380 0 0 0.25 0.25 {}
T {The X node carries 12 fF of this cell (gates and wire) to the next history capacitor at every update, so these gates stay small} -200 -1355 0 0 0.25 0.25 {}
T {pfet_01v8 0.42/0.15 in every gate: off near VCM at ss, so kept at the minimum} -200 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -1200 0 0 {name=MRN00 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -1230 0 1 {name=l26 lab=X0}
C {lab_pin.sym} -180 -1170 0 1 {name=l27 lab=H0}
C {lab_pin.sym} -220 -1200 0 0 {name=l28 lab=RT0}
C {lab_pin.sym} -180 -1200 0 1 {name=l29 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 20 -1200 0 0 {name=MRP00 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -1170 0 1 {name=l30 lab=H0}
C {lab_pin.sym} 40 -1230 0 1 {name=l31 lab=X0}
C {lab_pin.sym} 0 -1200 0 0 {name=l32 lab=RT0B}
C {lab_pin.sym} 40 -1200 0 1 {name=l33 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -1000 0 0 {name=MRN10 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -1030 0 1 {name=l34 lab=X1}
C {lab_pin.sym} -180 -970 0 1 {name=l35 lab=H1}
C {lab_pin.sym} -220 -1000 0 0 {name=l36 lab=RT0}
C {lab_pin.sym} -180 -1000 0 1 {name=l37 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 20 -1000 0 0 {name=MRP10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -970 0 1 {name=l38 lab=H1}
C {lab_pin.sym} 40 -1030 0 1 {name=l39 lab=X1}
C {lab_pin.sym} 0 -1000 0 0 {name=l40 lab=RT0B}
C {lab_pin.sym} 40 -1000 0 1 {name=l41 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -800 0 0 {name=MRN20 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -830 0 1 {name=l42 lab=X2}
C {lab_pin.sym} -180 -770 0 1 {name=l43 lab=H2}
C {lab_pin.sym} -220 -800 0 0 {name=l44 lab=RT0}
C {lab_pin.sym} -180 -800 0 1 {name=l45 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 20 -800 0 0 {name=MRP20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -770 0 1 {name=l46 lab=H2}
C {lab_pin.sym} 40 -830 0 1 {name=l47 lab=X2}
C {lab_pin.sym} 0 -800 0 0 {name=l48 lab=RT0B}
C {lab_pin.sym} 40 -800 0 1 {name=l49 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -600 0 0 {name=MRN30 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -630 0 1 {name=l50 lab=X3}
C {lab_pin.sym} -180 -570 0 1 {name=l51 lab=H3}
C {lab_pin.sym} -220 -600 0 0 {name=l52 lab=RT0}
C {lab_pin.sym} -180 -600 0 1 {name=l53 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 20 -600 0 0 {name=MRP30 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -570 0 1 {name=l54 lab=H3}
C {lab_pin.sym} 40 -630 0 1 {name=l55 lab=X3}
C {lab_pin.sym} 0 -600 0 0 {name=l56 lab=RT0B}
C {lab_pin.sym} 40 -600 0 1 {name=l57 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -1200 0 0 {name=MRN01 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -1230 0 1 {name=l58 lab=X0}
C {lab_pin.sym} 380 -1170 0 1 {name=l59 lab=H3}
C {lab_pin.sym} 340 -1200 0 0 {name=l60 lab=RT1}
C {lab_pin.sym} 380 -1200 0 1 {name=l61 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 580 -1200 0 0 {name=MRP01 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -1170 0 1 {name=l62 lab=H3}
C {lab_pin.sym} 600 -1230 0 1 {name=l63 lab=X0}
C {lab_pin.sym} 560 -1200 0 0 {name=l64 lab=RT1B}
C {lab_pin.sym} 600 -1200 0 1 {name=l65 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -1000 0 0 {name=MRN11 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -1030 0 1 {name=l66 lab=X1}
C {lab_pin.sym} 380 -970 0 1 {name=l67 lab=H0}
C {lab_pin.sym} 340 -1000 0 0 {name=l68 lab=RT1}
C {lab_pin.sym} 380 -1000 0 1 {name=l69 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 580 -1000 0 0 {name=MRP11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -970 0 1 {name=l70 lab=H0}
C {lab_pin.sym} 600 -1030 0 1 {name=l71 lab=X1}
C {lab_pin.sym} 560 -1000 0 0 {name=l72 lab=RT1B}
C {lab_pin.sym} 600 -1000 0 1 {name=l73 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -800 0 0 {name=MRN21 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -830 0 1 {name=l74 lab=X2}
C {lab_pin.sym} 380 -770 0 1 {name=l75 lab=H1}
C {lab_pin.sym} 340 -800 0 0 {name=l76 lab=RT1}
C {lab_pin.sym} 380 -800 0 1 {name=l77 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 580 -800 0 0 {name=MRP21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -770 0 1 {name=l78 lab=H1}
C {lab_pin.sym} 600 -830 0 1 {name=l79 lab=X2}
C {lab_pin.sym} 560 -800 0 0 {name=l80 lab=RT1B}
C {lab_pin.sym} 600 -800 0 1 {name=l81 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -600 0 0 {name=MRN31 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -630 0 1 {name=l82 lab=X3}
C {lab_pin.sym} 380 -570 0 1 {name=l83 lab=H2}
C {lab_pin.sym} 340 -600 0 0 {name=l84 lab=RT1}
C {lab_pin.sym} 380 -600 0 1 {name=l85 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 580 -600 0 0 {name=MRP31 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -570 0 1 {name=l86 lab=H2}
C {lab_pin.sym} 600 -630 0 1 {name=l87 lab=X3}
C {lab_pin.sym} 560 -600 0 0 {name=l88 lab=RT1B}
C {lab_pin.sym} 600 -600 0 1 {name=l89 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -1200 0 0 {name=MRN02 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -1230 0 1 {name=l90 lab=X0}
C {lab_pin.sym} 940 -1170 0 1 {name=l91 lab=H2}
C {lab_pin.sym} 900 -1200 0 0 {name=l92 lab=RT2}
C {lab_pin.sym} 940 -1200 0 1 {name=l93 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -1200 0 0 {name=MRP02 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -1170 0 1 {name=l94 lab=H2}
C {lab_pin.sym} 1160 -1230 0 1 {name=l95 lab=X0}
C {lab_pin.sym} 1120 -1200 0 0 {name=l96 lab=RT2B}
C {lab_pin.sym} 1160 -1200 0 1 {name=l97 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -1000 0 0 {name=MRN12 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -1030 0 1 {name=l98 lab=X1}
C {lab_pin.sym} 940 -970 0 1 {name=l99 lab=H3}
C {lab_pin.sym} 900 -1000 0 0 {name=l100 lab=RT2}
C {lab_pin.sym} 940 -1000 0 1 {name=l101 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -1000 0 0 {name=MRP12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -970 0 1 {name=l102 lab=H3}
C {lab_pin.sym} 1160 -1030 0 1 {name=l103 lab=X1}
C {lab_pin.sym} 1120 -1000 0 0 {name=l104 lab=RT2B}
C {lab_pin.sym} 1160 -1000 0 1 {name=l105 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -800 0 0 {name=MRN22 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -830 0 1 {name=l106 lab=X2}
C {lab_pin.sym} 940 -770 0 1 {name=l107 lab=H0}
C {lab_pin.sym} 900 -800 0 0 {name=l108 lab=RT2}
C {lab_pin.sym} 940 -800 0 1 {name=l109 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -800 0 0 {name=MRP22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -770 0 1 {name=l110 lab=H0}
C {lab_pin.sym} 1160 -830 0 1 {name=l111 lab=X2}
C {lab_pin.sym} 1120 -800 0 0 {name=l112 lab=RT2B}
C {lab_pin.sym} 1160 -800 0 1 {name=l113 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -600 0 0 {name=MRN32 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -630 0 1 {name=l114 lab=X3}
C {lab_pin.sym} 940 -570 0 1 {name=l115 lab=H1}
C {lab_pin.sym} 900 -600 0 0 {name=l116 lab=RT2}
C {lab_pin.sym} 940 -600 0 1 {name=l117 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -600 0 0 {name=MRP32 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -570 0 1 {name=l118 lab=H1}
C {lab_pin.sym} 1160 -630 0 1 {name=l119 lab=X3}
C {lab_pin.sym} 1120 -600 0 0 {name=l120 lab=RT2B}
C {lab_pin.sym} 1160 -600 0 1 {name=l121 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -1200 0 0 {name=MRN03 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 -1230 0 1 {name=l122 lab=X0}
C {lab_pin.sym} 1500 -1170 0 1 {name=l123 lab=H1}
C {lab_pin.sym} 1460 -1200 0 0 {name=l124 lab=RT3}
C {lab_pin.sym} 1500 -1200 0 1 {name=l125 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1200 0 0 {name=MRP03 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -1170 0 1 {name=l126 lab=H1}
C {lab_pin.sym} 1720 -1230 0 1 {name=l127 lab=X0}
C {lab_pin.sym} 1680 -1200 0 0 {name=l128 lab=RT3B}
C {lab_pin.sym} 1720 -1200 0 1 {name=l129 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -1000 0 0 {name=MRN13 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 -1030 0 1 {name=l130 lab=X1}
C {lab_pin.sym} 1500 -970 0 1 {name=l131 lab=H2}
C {lab_pin.sym} 1460 -1000 0 0 {name=l132 lab=RT3}
C {lab_pin.sym} 1500 -1000 0 1 {name=l133 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1000 0 0 {name=MRP13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -970 0 1 {name=l134 lab=H2}
C {lab_pin.sym} 1720 -1030 0 1 {name=l135 lab=X1}
C {lab_pin.sym} 1680 -1000 0 0 {name=l136 lab=RT3B}
C {lab_pin.sym} 1720 -1000 0 1 {name=l137 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -800 0 0 {name=MRN23 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 -830 0 1 {name=l138 lab=X2}
C {lab_pin.sym} 1500 -770 0 1 {name=l139 lab=H3}
C {lab_pin.sym} 1460 -800 0 0 {name=l140 lab=RT3}
C {lab_pin.sym} 1500 -800 0 1 {name=l141 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -800 0 0 {name=MRP23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -770 0 1 {name=l142 lab=H3}
C {lab_pin.sym} 1720 -830 0 1 {name=l143 lab=X2}
C {lab_pin.sym} 1680 -800 0 0 {name=l144 lab=RT3B}
C {lab_pin.sym} 1720 -800 0 1 {name=l145 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -600 0 0 {name=MRN33 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 1 {name=l146 lab=X3}
C {lab_pin.sym} 1500 -570 0 1 {name=l147 lab=H0}
C {lab_pin.sym} 1460 -600 0 0 {name=l148 lab=RT3}
C {lab_pin.sym} 1500 -600 0 1 {name=l149 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MRP33 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -570 0 1 {name=l150 lab=H0}
C {lab_pin.sym} 1720 -630 0 1 {name=l151 lab=X3}
C {lab_pin.sym} 1680 -600 0 0 {name=l152 lab=RT3B}
C {lab_pin.sym} 1720 -600 0 1 {name=l153 lab=VDDA}
T {Connect: X_k to CR_k in PA} -200 -440 0 0 0.4 0.4 {}
T {nfet_01v8_lvt 2.4/0.15: twice the rotator, which gives the least X-node load for the series resistance since four rotator gates share each X node} -200 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -300 0 0 {name=MCN0 L=0.15 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l154 lab=X0}
C {lab_pin.sym} -180 -270 0 1 {name=l155 lab=CR0}
C {lab_pin.sym} -220 -300 0 0 {name=l156 lab=CON}
C {lab_pin.sym} -180 -300 0 1 {name=l157 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 20 -300 0 0 {name=MCP0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -270 0 1 {name=l158 lab=CR0}
C {lab_pin.sym} 40 -330 0 1 {name=l159 lab=X0}
C {lab_pin.sym} 0 -300 0 0 {name=l160 lab=CONB}
C {lab_pin.sym} 40 -300 0 1 {name=l161 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -300 0 0 {name=MCN1 L=0.15 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -330 0 1 {name=l162 lab=X1}
C {lab_pin.sym} 380 -270 0 1 {name=l163 lab=CR1}
C {lab_pin.sym} 340 -300 0 0 {name=l164 lab=CON}
C {lab_pin.sym} 380 -300 0 1 {name=l165 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 580 -300 0 0 {name=MCP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -270 0 1 {name=l166 lab=CR1}
C {lab_pin.sym} 600 -330 0 1 {name=l167 lab=X1}
C {lab_pin.sym} 560 -300 0 0 {name=l168 lab=CONB}
C {lab_pin.sym} 600 -300 0 1 {name=l169 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -300 0 0 {name=MCN2 L=0.15 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -330 0 1 {name=l170 lab=X2}
C {lab_pin.sym} 940 -270 0 1 {name=l171 lab=CR2}
C {lab_pin.sym} 900 -300 0 0 {name=l172 lab=CON}
C {lab_pin.sym} 940 -300 0 1 {name=l173 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -300 0 0 {name=MCP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -270 0 1 {name=l174 lab=CR2}
C {lab_pin.sym} 1160 -330 0 1 {name=l175 lab=X2}
C {lab_pin.sym} 1120 -300 0 0 {name=l176 lab=CONB}
C {lab_pin.sym} 1160 -300 0 1 {name=l177 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -300 0 0 {name=MCN3 L=0.15 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l178 lab=X3}
C {lab_pin.sym} 1500 -270 0 1 {name=l179 lab=CR3}
C {lab_pin.sym} 1460 -300 0 0 {name=l180 lab=CON}
C {lab_pin.sym} 1500 -300 0 1 {name=l181 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MCP3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -270 0 1 {name=l182 lab=CR3}
C {lab_pin.sym} 1720 -330 0 1 {name=l183 lab=X3}
C {lab_pin.sym} 1680 -300 0 0 {name=l184 lab=CONB}
C {lab_pin.sym} 1720 -300 0 1 {name=l185 lab=VDDA}
T {Reset: CR_k to VCM in PB} -200 -60 0 0 0.4 0.4 {}
T {nfet_01v8_lvt 1/0.15: 6.8 kOhm at worst, C_R settles to VCM with a 12 ns time constant in the 110 ns of PB} -200 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 80 0 0 {name=MSN0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 50 0 1 {name=l186 lab=CR0}
C {lab_pin.sym} -180 110 0 1 {name=l187 lab=VCM}
C {lab_pin.sym} -220 80 0 0 {name=l188 lab=RST}
C {lab_pin.sym} -180 80 0 1 {name=l189 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 20 80 0 0 {name=MSP0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 110 0 1 {name=l190 lab=VCM}
C {lab_pin.sym} 40 50 0 1 {name=l191 lab=CR0}
C {lab_pin.sym} 0 80 0 0 {name=l192 lab=RSTB}
C {lab_pin.sym} 40 80 0 1 {name=l193 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 80 0 0 {name=MSN1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 50 0 1 {name=l194 lab=CR1}
C {lab_pin.sym} 380 110 0 1 {name=l195 lab=VCM}
C {lab_pin.sym} 340 80 0 0 {name=l196 lab=RST}
C {lab_pin.sym} 380 80 0 1 {name=l197 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 580 80 0 0 {name=MSP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 110 0 1 {name=l198 lab=VCM}
C {lab_pin.sym} 600 50 0 1 {name=l199 lab=CR1}
C {lab_pin.sym} 560 80 0 0 {name=l200 lab=RSTB}
C {lab_pin.sym} 600 80 0 1 {name=l201 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 80 0 0 {name=MSN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 50 0 1 {name=l202 lab=CR2}
C {lab_pin.sym} 940 110 0 1 {name=l203 lab=VCM}
C {lab_pin.sym} 900 80 0 0 {name=l204 lab=RST}
C {lab_pin.sym} 940 80 0 1 {name=l205 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 80 0 0 {name=MSP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 110 0 1 {name=l206 lab=VCM}
C {lab_pin.sym} 1160 50 0 1 {name=l207 lab=CR2}
C {lab_pin.sym} 1120 80 0 0 {name=l208 lab=RSTB}
C {lab_pin.sym} 1160 80 0 1 {name=l209 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 80 0 0 {name=MSN3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 50 0 1 {name=l210 lab=CR3}
C {lab_pin.sym} 1500 110 0 1 {name=l211 lab=VCM}
C {lab_pin.sym} 1460 80 0 0 {name=l212 lab=RST}
C {lab_pin.sym} 1500 80 0 1 {name=l213 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 80 0 0 {name=MSP3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 110 0 1 {name=l214 lab=VCM}
C {lab_pin.sym} 1720 50 0 1 {name=l215 lab=CR3}
C {lab_pin.sym} 1680 80 0 0 {name=l216 lab=RSTB}
C {lab_pin.sym} 1720 80 0 1 {name=l217 lab=VDDA}
T {Precharge: H_k to VCM while PCH} -200 320 0 0 0.4 0.4 {}
T {nfet_01v8_lvt 1/0.15: 6.8 kOhm at worst, C_H settles with a 70 ns time constant, well inside the 1 us of precharge} -200 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 460 0 0 {name=MPN0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 430 0 1 {name=l218 lab=H0}
C {lab_pin.sym} -180 490 0 1 {name=l219 lab=VCM}
C {lab_pin.sym} -220 460 0 0 {name=l220 lab=PCH}
C {lab_pin.sym} -180 460 0 1 {name=l221 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 20 460 0 0 {name=MPP0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 490 0 1 {name=l222 lab=VCM}
C {lab_pin.sym} 40 430 0 1 {name=l223 lab=H0}
C {lab_pin.sym} 0 460 0 0 {name=l224 lab=PCHB}
C {lab_pin.sym} 40 460 0 1 {name=l225 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 460 0 0 {name=MPN1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 430 0 1 {name=l226 lab=H1}
C {lab_pin.sym} 380 490 0 1 {name=l227 lab=VCM}
C {lab_pin.sym} 340 460 0 0 {name=l228 lab=PCH}
C {lab_pin.sym} 380 460 0 1 {name=l229 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 580 460 0 0 {name=MPP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 490 0 1 {name=l230 lab=VCM}
C {lab_pin.sym} 600 430 0 1 {name=l231 lab=H1}
C {lab_pin.sym} 560 460 0 0 {name=l232 lab=PCHB}
C {lab_pin.sym} 600 460 0 1 {name=l233 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 460 0 0 {name=MPN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 430 0 1 {name=l234 lab=H2}
C {lab_pin.sym} 940 490 0 1 {name=l235 lab=VCM}
C {lab_pin.sym} 900 460 0 0 {name=l236 lab=PCH}
C {lab_pin.sym} 940 460 0 1 {name=l237 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 460 0 0 {name=MPP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 490 0 1 {name=l238 lab=VCM}
C {lab_pin.sym} 1160 430 0 1 {name=l239 lab=H2}
C {lab_pin.sym} 1120 460 0 0 {name=l240 lab=PCHB}
C {lab_pin.sym} 1160 460 0 1 {name=l241 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 460 0 0 {name=MPN3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 430 0 1 {name=l242 lab=H3}
C {lab_pin.sym} 1500 490 0 1 {name=l243 lab=VCM}
C {lab_pin.sym} 1460 460 0 0 {name=l244 lab=PCH}
C {lab_pin.sym} 1500 460 0 1 {name=l245 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 460 0 0 {name=MPP3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 490 0 1 {name=l246 lab=VCM}
C {lab_pin.sym} 1720 430 0 1 {name=l247 lab=H3}
C {lab_pin.sym} 1680 460 0 0 {name=l248 lab=PCHB}
C {lab_pin.sym} 1720 460 0 1 {name=l249 lab=VDDA}
T {History and rotating capacitors, one cap_mim_m3_1 of 15.65 x 15.65 um (0.5 pF) per unit} -200 860 0 0 0.4 0.4 {}
T {C_H = 18 units and C_R = 3 units, alpha1 = 0.857 before leaks. Every unit is a separate instance with its own mismatch draw.} -200 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 1000 0 0 {name=CH0[17:0] model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 970 0 1 {name=l250 lab=H0}
C {lab_pin.sym} -200 1030 0 1 {name=l251 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=CR0[1:0] model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l252 lab=CR0}
C {lab_pin.sym} 1000 1030 0 1 {name=l253 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1000 0 0 {name=CH1[17:0] model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 970 0 1 {name=l254 lab=H1}
C {lab_pin.sym} 80 1030 0 1 {name=l255 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1000 0 0 {name=CR1[1:0] model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 970 0 1 {name=l256 lab=CR1}
C {lab_pin.sym} 1280 1030 0 1 {name=l257 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1000 0 0 {name=CH2[17:0] model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 970 0 1 {name=l258 lab=H2}
C {lab_pin.sym} 360 1030 0 1 {name=l259 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1000 0 0 {name=CR2[1:0] model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 970 0 1 {name=l260 lab=CR2}
C {lab_pin.sym} 1560 1030 0 1 {name=l261 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1000 0 0 {name=CH3[17:0] model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 970 0 1 {name=l262 lab=H3}
C {lab_pin.sym} 640 1030 0 1 {name=l263 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 1000 0 0 {name=CR3[1:0] model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 970 0 1 {name=l264 lab=CR3}
C {lab_pin.sym} 1840 1030 0 1 {name=l265 lab=VSSA}
T {Unit plan of the capacitor array as drawn (21 x 7 units, top view)
0-3: C_H units of H0-H3, A-D: C_R units of CR0-CR3, -: dummy unit tied to VSSA,
O T: switch hub with the connect and reset gates (no unit), |: dummy under the X lines

---------------------
-0213230--A--0323120-
-13022311CCDB1322031-
-0213010DBOA-0103120-
-1302231-BTD11322031-
-0213230-A|C-0323120-
----------|----------

Each C_R has its centroid on the centre (O), and the C_H units are
point mirrors about it, so all eight capacitors share that centroid.
The C_R units sit around the hub, which keeps each C_R top plate
route short; the X lines come up the centre column to the hub.} 2100 -1420 0 0 0.3 0.3 {font=monospace}
T {Narrow mode: the third unit of every C_R (CRN) leaves C_R and is held at VCM} -200 1200 0 0 0.4 0.4 {}
T {Join gate nfet_01v8_lvt 1.2/0.15: in series with the connect gate it carries one unit's share, and its resistance adds 2 ns to that unit's settling at ss in a 110 ns window} -200 1240 0 0 0.25 0.25 {}
T {Hold gate 1.0/0.15 as the reset gates. Both gates are static and change only at an update boundary, with C_R at VCM.} -200 1265 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 1400 0 0 {name=MJN0 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 1370 0 1 {name=l266 lab=CR0}
C {lab_pin.sym} -180 1430 0 1 {name=l267 lab=CRN0}
C {lab_pin.sym} -220 1400 0 0 {name=l268 lab=HLDB}
C {lab_pin.sym} -180 1400 0 1 {name=l269 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 20 1400 0 0 {name=MJP0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 1370 0 1 {name=l270 lab=CR0}
C {lab_pin.sym} 40 1430 0 1 {name=l271 lab=CRN0}
C {lab_pin.sym} 0 1400 0 0 {name=l272 lab=HLD}
C {lab_pin.sym} 40 1400 0 1 {name=l273 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 1600 0 0 {name=MHN0 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 1570 0 1 {name=l274 lab=CRN0}
C {lab_pin.sym} -180 1630 0 1 {name=l275 lab=VCM}
C {lab_pin.sym} -220 1600 0 0 {name=l276 lab=HLD}
C {lab_pin.sym} -180 1600 0 1 {name=l277 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 20 1600 0 0 {name=MHP0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 1570 0 1 {name=l278 lab=CRN0}
C {lab_pin.sym} 40 1630 0 1 {name=l279 lab=VCM}
C {lab_pin.sym} 0 1600 0 0 {name=l280 lab=HLDB}
C {lab_pin.sym} 40 1600 0 1 {name=l281 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 1800 0 0 {name=CRN0 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 1770 0 1 {name=l282 lab=CRN0}
C {lab_pin.sym} -100 1830 0 1 {name=l283 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1400 0 0 {name=MJN1 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1370 0 1 {name=l284 lab=CR1}
C {lab_pin.sym} 380 1430 0 1 {name=l285 lab=CRN1}
C {lab_pin.sym} 340 1400 0 0 {name=l286 lab=HLDB}
C {lab_pin.sym} 380 1400 0 1 {name=l287 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 580 1400 0 0 {name=MJP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 1 {name=l288 lab=CR1}
C {lab_pin.sym} 600 1430 0 1 {name=l289 lab=CRN1}
C {lab_pin.sym} 560 1400 0 0 {name=l290 lab=HLD}
C {lab_pin.sym} 600 1400 0 1 {name=l291 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1600 0 0 {name=MHN1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1570 0 1 {name=l292 lab=CRN1}
C {lab_pin.sym} 380 1630 0 1 {name=l293 lab=VCM}
C {lab_pin.sym} 340 1600 0 0 {name=l294 lab=HLD}
C {lab_pin.sym} 380 1600 0 1 {name=l295 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 580 1600 0 0 {name=MHP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 1 {name=l296 lab=CRN1}
C {lab_pin.sym} 600 1630 0 1 {name=l297 lab=VCM}
C {lab_pin.sym} 560 1600 0 0 {name=l298 lab=HLDB}
C {lab_pin.sym} 600 1600 0 1 {name=l299 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1800 0 0 {name=CRN1 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 1770 0 1 {name=l300 lab=CRN1}
C {lab_pin.sym} 460 1830 0 1 {name=l301 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1400 0 0 {name=MJN2 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 1370 0 1 {name=l302 lab=CR2}
C {lab_pin.sym} 940 1430 0 1 {name=l303 lab=CRN2}
C {lab_pin.sym} 900 1400 0 0 {name=l304 lab=HLDB}
C {lab_pin.sym} 940 1400 0 1 {name=l305 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1400 0 0 {name=MJP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1370 0 1 {name=l306 lab=CR2}
C {lab_pin.sym} 1160 1430 0 1 {name=l307 lab=CRN2}
C {lab_pin.sym} 1120 1400 0 0 {name=l308 lab=HLD}
C {lab_pin.sym} 1160 1400 0 1 {name=l309 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1600 0 0 {name=MHN2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 1570 0 1 {name=l310 lab=CRN2}
C {lab_pin.sym} 940 1630 0 1 {name=l311 lab=VCM}
C {lab_pin.sym} 900 1600 0 0 {name=l312 lab=HLD}
C {lab_pin.sym} 940 1600 0 1 {name=l313 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1600 0 0 {name=MHP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1570 0 1 {name=l314 lab=CRN2}
C {lab_pin.sym} 1160 1630 0 1 {name=l315 lab=VCM}
C {lab_pin.sym} 1120 1600 0 0 {name=l316 lab=HLDB}
C {lab_pin.sym} 1160 1600 0 1 {name=l317 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1800 0 0 {name=CRN2 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l318 lab=CRN2}
C {lab_pin.sym} 1020 1830 0 1 {name=l319 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 1400 0 0 {name=MJN3 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 1 {name=l320 lab=CR3}
C {lab_pin.sym} 1500 1430 0 1 {name=l321 lab=CRN3}
C {lab_pin.sym} 1460 1400 0 0 {name=l322 lab=HLDB}
C {lab_pin.sym} 1500 1400 0 1 {name=l323 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1400 0 0 {name=MJP3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 1 {name=l324 lab=CR3}
C {lab_pin.sym} 1720 1430 0 1 {name=l325 lab=CRN3}
C {lab_pin.sym} 1680 1400 0 0 {name=l326 lab=HLD}
C {lab_pin.sym} 1720 1400 0 1 {name=l327 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 1600 0 0 {name=MHN3 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 1 {name=l328 lab=CRN3}
C {lab_pin.sym} 1500 1630 0 1 {name=l329 lab=VCM}
C {lab_pin.sym} 1460 1600 0 0 {name=l330 lab=HLD}
C {lab_pin.sym} 1500 1600 0 1 {name=l331 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1600 0 0 {name=MHP3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1570 0 1 {name=l332 lab=CRN3}
C {lab_pin.sym} 1720 1630 0 1 {name=l333 lab=VCM}
C {lab_pin.sym} 1680 1600 0 0 {name=l334 lab=HLDB}
C {lab_pin.sym} 1720 1600 0 1 {name=l335 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 1800 0 0 {name=CRN3 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 1 {name=l336 lab=CRN3}
C {lab_pin.sym} 1580 1830 0 1 {name=l337 lab=VSSA}
